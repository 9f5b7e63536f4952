* ft_logic d_cosim smoke test

.param vdd=1.8

* Drive clock, reset and decisions with real edges
Vclk clk_source 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 1.2u 0 1.202u {vdd})
Rrst rst_source rst_n 1k
* Play the digits of the whole bench's tt run (calibrations A and B, then its first temperature
* conversion twice), each 0.4 us before the clock edge that reads it, so that the logic accepts the
* calibration.
Vlo lo_source 0 PWL(0 0 7.6u 0 7.602u {vdd} 13.6u {vdd} 13.602u 0 14.6u 0 14.602u {vdd} 22.1u {vdd}
+ 22.102u 0 23.1u 0 23.102u {vdd} 27.1u {vdd} 27.102u 0 28.1u 0 28.102u {vdd} 33.1u {vdd} 33.102u 0
+ 34.6u 0 34.602u {vdd} 38.6u {vdd} 38.602u 0 39.6u 0 39.602u {vdd} 42.6u {vdd} 42.602u 0
+ 43.6u 0 43.602u {vdd} 52.1u {vdd} 52.102u 0 53.1u 0 53.102u {vdd} 56.1u {vdd} 56.102u 0
+ 57.1u 0 57.102u {vdd})
Rlo lo_source d_lo 1k
Vhi hi_source 0 PWL(0 0 8.6u 0 8.602u {vdd} 12.6u {vdd} 12.602u 0 15.6u 0 15.602u {vdd} 16.6u {vdd}
+ 16.602u 0 18.6u 0 18.602u {vdd} 19.6u {vdd} 19.602u 0 21.1u 0 21.102u {vdd} 22.1u {vdd} 22.102u 0
+ 23.1u 0 23.102u {vdd} 26.1u {vdd} 26.102u 0 35.6u 0 35.602u {vdd} 37.6u {vdd} 37.602u 0
+ 40.6u 0 40.602u {vdd} 41.6u {vdd} 41.602u 0 49.1u 0 49.102u {vdd} 51.1u {vdd} 51.102u 0
+ 54.1u 0 54.102u {vdd} 55.1u {vdd} 55.102u 0)
Rhi hi_source d_hi 1k
Rtrim trim_low 0 1k

* Logic in Icarus
Ain [clk rst_n d_lo d_hi trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low]
+ [dclk drst_n dd_lo dd_hi dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] bridge_in
Alogic [dclk drst_n dd_lo dd_hi dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [rec_a rec_b mem_a1 mem_a2 mem_b1 mem_b2 send_a1 send_a2 send_b1 send_b2 rpa rpb
+  ia_a ia_b ia_d ib_a ib_b ib_d i0_a i0_b i0_d iin iin_d ical_on ical_d ioff_on ioff_d
+  code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready] ft_logic_model
Aout [valid ready mem_b1] [valid_out ready_out mem_b1_out] bridge_out

* Equal thresholds keep a slow edge from passing through an unknown state.
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0.9 t_rise=1n t_fall=1n
.model ft_logic_model d_cosim simulation="ivlng" sim_args=["build/logic/ft_logic_cosim.vvp"]

.control
set num_threads=1
tran 5n 62u

* Count VALID pulses
let valid_high = v(valid_out) gt 0.9
let points = length(valid_high)
let rises = valid_high[1,points-1] gt valid_high[0,points-2]
let valid_pulses = floor(mean(rises) * (points - 1) + 0.5)
let switch_high = v(mem_b1_out) gt 0.9
let switch_edges = floor(mean(switch_high[1,points-1] gt switch_high[0,points-2]) * (points - 1) + 0.5)
let ready_at_end = v(ready_out)[points-1] gt 0.9

* Time the first code
let first_valid = -1
meas tran first_valid when v(valid_out)=0.9 rise=1
if first_valid < 0
  echo "error: no VALID pulse"
  quit 1
end

echo "valid_pulses = $&valid_pulses"
echo "mem_b1_pulses = $&switch_edges"
echo "ready = $&ready_at_end"
print first_valid
quit 0
.endc

.end
