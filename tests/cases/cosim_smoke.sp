* ft_logic d_cosim smoke test

.param vdd=1.8

* Drive clock, reset and decisions with real edges
Vclk clk_source 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 1.2u 0 1.202u {vdd})
Rrst rst_source rst_n 1k
Vlo lo_source 0 PULSE(0 {vdd} 0.3u 2n 2n 1.7u 3.1u)
Rlo lo_source d_lo 1k
Vhi hi_source 0 PULSE(0 {vdd} 0.8u 2n 2n 0.7u 2.3u)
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
