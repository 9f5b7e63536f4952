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
Vlo lo_source 0 PWL(0 0 8.6u 0 8.602u {vdd} 18.6u {vdd} 18.602u 0 21.1u 0 21.102u {vdd} 22.1u {vdd}
+ 22.102u 0 23.1u 0 23.102u {vdd} 28.1u {vdd} 28.102u 0 29.1u 0 29.102u {vdd} 31.1u {vdd} 31.102u 0
+ 34.6u 0 34.602u {vdd} 44.6u {vdd} 44.602u 0 45.6u 0 45.602u {vdd} 58.1u {vdd} 58.102u 0 59.1u 0
+ 59.102u {vdd})
Rlo lo_source d_lo 1k
Vhi hi_source 0 PWL(0 0 8.6u 0 8.602u {vdd} 9.6u {vdd} 9.602u 0 13.6u 0 13.602u {vdd} 17.6u {vdd}
+ 17.602u 0 21.1u 0 21.102u {vdd} 22.1u {vdd} 22.102u 0 35.6u 0 35.602u {vdd} 36.6u {vdd} 36.602u 0
+ 38.6u 0 38.602u {vdd} 40.6u {vdd} 40.602u 0 42.6u 0 42.602u {vdd} 43.6u {vdd} 43.602u 0 46.6u 0
+ 46.602u {vdd} 48.1u {vdd} 48.102u 0 49.1u 0 49.102u {vdd} 50.1u {vdd} 50.102u 0 52.1u 0
+ 52.102u {vdd} 54.1u {vdd} 54.102u 0 56.1u 0 56.102u {vdd} 57.1u {vdd} 57.102u 0 60.1u 0
+ 60.102u {vdd})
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
