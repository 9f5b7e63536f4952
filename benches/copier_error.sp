copier error against held current

.include spice/ft_frontend.spice

VDD VDD 0 {vdd}
VSS VSS 0 0

* drive the clock through the pad's source impedance
VCLK CLKSRC 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
RCLK CLKSRC CLK 100

* buffer the clock as in ft_top
XMC1N CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; first stage of the top's buffer
XMC1P CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; 2:1 for equal edges
XMC2N CLKOUT CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives both comparators and the switch driver
XMC2P CLKOUT CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; 2:1 for equal edges
CCLKOUT CLKOUT VSS 50f ; wire estimate

* bias from the front end and mirror array
XFE IP IC VDD VSS ft_frontend
XMIR IP IC IA_SRC UD I0_SRC IINP_SRC IINN_SRC ICAL_SRC IOFF_SRC LVLLO LVLHI VBN VNC VDD VSS ft_mirror

* meter the reference half I_A
VMIA IA_SRC IA 0

* dump the input current
XDINP IINP_SRC VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch
XDINN IINN_SRC VDD VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch

* Sink one and two units of Iref/8 from I_B through four mirror n units. The two-unit sink stands in for
* the mirror's offset sink, a single narrow device that runs about 16 % low at tt, so that the held
* currents reach the ends of their range.
XUD1 UD UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the mirror's n unit, four take I_B
XUD2 UD UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUD3 UD UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUD4 UD UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUO UM UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit out
XUOC IUNIT VNC UM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode as on the input sink
XWO1 WM UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units out
XWO2 WM UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWOC ITWO VNC WM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at twice the unit's current
XDOFF IOFF_SRC VDD VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch

* steer the sources into bus B as in ft_loop
XSIAA IA G_IA_A BUS_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSIAB IA G_IA_B BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSIAD IA G_IA_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch
XSI0A I0_SRC G_I0_A BUS_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSI0B I0_SRC G_I0_B BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSI0D I0_SRC G_I0_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch
XSCAL ICAL_SRC G_ICAL_ON BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSCALD ICAL_SRC G_ICAL_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch
XSOFF ITWO G_IOFF_ON BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSOFFD ITWO G_IOFF_D VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch
XSINN IUNIT G_IIN BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the input's steering switch
XSINND IUNIT G_IIN_D VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the input's dump switch

* meter the copier under test on both buses
VMRX BUS_B RX_DUT 0
VMTX BUS_A TX_DUT 0
XB1 RX_DUT TX_DUT REP SAMPLE_B1 RECEIVE_B1 SEND_GATE_B1 REPLICA_B VSS VBN VNC VDD VSS ft_copier

* let A1 receive what B1 sends and hold bus A, as in operation
XA1 BUS_A BUS_B REP SAMPLE_A1 RECEIVE_A1 SEND_GATE_A1 REPLICA_A VSS VBN VNC VDD VSS ft_copier

* load the replica line as in ft_loop and ft_top
XMRD REP REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the loop's replica receiver
XMRL LVLLO REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the loop's low-level copy
XMRH LVLHI REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the loop's high-level copy
XCMPLO LVLLO CLKOUT DLO VDD VSS ft_comparator
XCMPHI LVLHI CLKOUT DHI VDD VSS ft_comparator
CDLO DLO VSS 5f ; logic input
CDHI DHI VSS 5f ; logic input
CCMPLO LVLLO VSS 30f ; wire estimate
CCMPHI LVLHI VSS 30f ; wire estimate

* add the bus capacitors and wire estimates of ft_loop
XCCA BUS_A VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; the loop's 1 pF crossover capacitor
XCCB BUS_B VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; the loop's 1 pF crossover capacitor
CBA BUS_A VSS 60f ; wire estimate
CBB BUS_B VSS 60f ; wire estimate
CREP REP VSS 30f ; wire estimate

* drive the switches
XDRV CLKOUT
+ VSS VSS MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D
+ RECOVER_A RECOVER_B RECEIVE_A1 RECEIVE_A2 RECEIVE_B1 RECEIVE_B2 SEND_GATE_A1 SEND_GATE_A2 SEND_GATE_B1 SEND_GATE_B2 REPLICA_A REPLICA_B
+ G_IA_A G_IA_B G_IA_D G_IB_A G_IB_B G_IB_D G_I0_A G_I0_B G_I0_D G_IIN G_IIN_D G_ICAL_ON G_ICAL_D G_IOFF_ON G_IOFF_D
+ SAMPLE_A1 SAMPLE_A2 SAMPLE_B1 SAMPLE_B2 VDD VSS ft_switch_driver

* Drive the sequencer outputs 1.5 ns after each rising clock edge. B1 receives each of nine bus currents
* from 3 Iref/4 down to -Iref/4 (held Iref/4 up to 5 Iref/4) and sends it into A1 in the next period.
* It starts on the first current, so every step is one unit and the curve holds no slew error.
VMA1 MEM_A1 0 {vdd}
VMA2 MEM_A2 0 0
VMB2 MEM_B2 0 0
VSA1 SEND_A1 0 0
VSA2 SEND_A2 0 0
VSB2 SEND_B2 0 0
VRPA RPA 0 0
VRPB RPB 0 0
VIAA IA_A 0 0
VIBA IB_A 0 0
VIBB IB_B 0 0
VIBD IB_D 0 {vdd}
VI0A I0_A 0 0
VMB1 MEM_B1 0 pwl(0n {vdd} 1251.5n {vdd} 1252.5n 0 1751.5n 0 1752.5n {vdd} 2251.5n {vdd}
+ 2252.5n 0 2751.5n 0 2752.5n {vdd} 3251.5n {vdd} 3252.5n 0 3751.5n 0
+ 3752.5n {vdd} 4251.5n {vdd} 4252.5n 0 4751.5n 0 4752.5n {vdd} 5251.5n {vdd}
+ 5252.5n 0 5751.5n 0 5752.5n {vdd} 6251.5n {vdd} 6252.5n 0 6751.5n 0
+ 6752.5n {vdd} 7251.5n {vdd} 7252.5n 0 7751.5n 0 7752.5n {vdd} 8251.5n {vdd}
+ 8252.5n 0 8751.5n 0 8752.5n {vdd} 9251.5n {vdd} 9252.5n 0)
VSB1 SEND_B1 0 pwl(0n 0 1251.5n 0 1252.5n {vdd} 1751.5n {vdd} 1752.5n 0 2251.5n 0
+ 2252.5n {vdd} 2751.5n {vdd} 2752.5n 0 3251.5n 0 3252.5n {vdd} 3751.5n {vdd}
+ 3752.5n 0 4251.5n 0 4252.5n {vdd} 4751.5n {vdd} 4752.5n 0 5251.5n 0
+ 5252.5n {vdd} 5751.5n {vdd} 5752.5n 0 6251.5n 0 6252.5n {vdd} 6751.5n {vdd}
+ 6752.5n 0 7251.5n 0 7252.5n {vdd} 7751.5n {vdd} 7752.5n 0 8251.5n 0
+ 8252.5n {vdd} 8751.5n {vdd} 8752.5n 0 9251.5n 0 9252.5n {vdd})
VIAB IA_B 0 pwl(0n {vdd} 1251.5n {vdd} 1252.5n 0 2751.5n 0 2752.5n {vdd} 3251.5n {vdd}
+ 3252.5n 0)
VIAD IA_D 0 pwl(0n 0 1251.5n 0 1252.5n {vdd} 2751.5n {vdd} 2752.5n 0 3251.5n 0
+ 3252.5n {vdd})
VI0B I0_B 0 pwl(0n {vdd} 1251.5n {vdd} 1252.5n 0 1751.5n 0 1752.5n {vdd} 2251.5n {vdd}
+ 2252.5n 0 4751.5n 0 4752.5n {vdd} 5251.5n {vdd} 5252.5n 0)
VI0D I0_D 0 pwl(0n 0 1251.5n 0 1252.5n {vdd} 1751.5n {vdd} 1752.5n 0 2251.5n 0
+ 2252.5n {vdd} 4751.5n {vdd} 4752.5n 0 5251.5n 0 5252.5n {vdd})
VCAL ICAL_ON 0 pwl(0n 0 1751.5n 0 1752.5n {vdd} 2251.5n {vdd} 2252.5n 0 3751.5n 0
+ 3752.5n {vdd} 4251.5n {vdd} 4252.5n 0 5751.5n 0 5752.5n {vdd} 6251.5n {vdd}
+ 6252.5n 0)
VCALD ICAL_D 0 pwl(0n {vdd} 1751.5n {vdd} 1752.5n 0 2251.5n 0 2252.5n {vdd} 3751.5n {vdd}
+ 3752.5n 0 4251.5n 0 4252.5n {vdd} 5751.5n {vdd} 5752.5n 0 6251.5n 0
+ 6252.5n {vdd})
VOFF IOFF_ON 0 pwl(0n 0 5751.5n 0 5752.5n {vdd} 6251.5n {vdd} 6252.5n 0 8751.5n 0
+ 8752.5n {vdd} 9251.5n {vdd} 9252.5n 0)
VOFFD IOFF_D 0 pwl(0n {vdd} 5751.5n {vdd} 5752.5n 0 6251.5n 0 6252.5n {vdd} 8751.5n {vdd}
+ 8752.5n 0 9251.5n 0 9252.5n {vdd})
VIIN IIN 0 pwl(0n 0 7751.5n 0 7752.5n {vdd} 8251.5n {vdd} 8252.5n 0)
VIIND IIN_D 0 pwl(0n {vdd} 7751.5n {vdd} 7752.5n 0 8251.5n 0 8252.5n {vdd})

.control
set num_threads=1
save vmrx#branch vmtx#branch vmia#branch
echo "copier_error: nine held currents in 9.75 us"
tran 5n 9.75u

let received = vector(9)*0
let sent = vector(9)*0
meas tran ia avg vmia#branch from=500n to=9.5u
let iref = 2*ia
let lsb = iref/2048
let k = 0
repeat 9
  * average the last 50 ns of the receive and of the send period
  let t_receive = 250n + 500n*(2 + 2*k)
  let t_send = t_receive + 500n
  let r1 = t_receive - 55n
  let r2 = t_receive - 5n
  let s1 = t_send - 55n
  let s2 = t_send - 5n
  let rx = 1
  let tx = 1
  meas tran rx avg vmrx#branch from=$&r1 to=$&r2
  meas tran tx avg vmtx#branch from=$&s1 to=$&s2
  if (rx eq 1) + (tx eq 1) > 0
    echo "copier_error: a measure failed at point $&k"
    quit 1
  end
  let received[k] = rx
  let sent[k] = tx
  let k = k + 1
end

* fit a line through the errors
let error = sent - received
let rm = mean(received)
let em = mean(error)
let slope = mean((received - rm)*(error - em))/mean((received - rm)*(received - rm))
let offset = em - slope*rm
let deviation = error - offset - slope*received

* print each point
let k = 0
repeat 9
  let held_ua = (iref - received[k])*1e6
  let e_na = error[k]*1e9
  let e_lsb = error[k]/lsb
  let d_na = deviation[k]*1e9
  echo "point $&k: held $&held_ua uA, error $&e_na nA, $&e_lsb LSB, off the line $&d_na nA"
  echo "copier_error_na_$&k = $&e_na"
  let k = k + 1
end

let iref_ua = iref*1e6
let gain = 1 + slope
let offset_na = offset*1e9
let error_max_na = vecmax(abs(error))*1e9
let error_max_lsb = vecmax(abs(error))/lsb
let dev_na = vecmax(abs(deviation))*1e9
let dev_lsb = vecmax(abs(deviation))/lsb
echo "iref_ua = $&iref_ua"
echo "copier_gain = $&gain"
echo "copier_offset_na = $&offset_na"
echo "copier_error_max_na = $&error_max_na"
echo "copier_error_max_lsb = $&error_max_lsb"
echo "copier_curve_dev_na = $&dev_na"
echo "copier_curve_dev_lsb = $&dev_lsb"
.endc
.end
