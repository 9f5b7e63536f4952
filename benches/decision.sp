decision at the RSD levels

.include spice/ft_frontend.spice
.include spice/ft_loop.spice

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
XMIR IP IC IA_SRC HD I0_SRC IINP_SRC IINN_SRC ICAL_SRC IOFF_SRC LVLLO LVLHI VBN VNC VDD VSS ft_mirror

* meter the sources steered into the loop
VMIA IA_SRC IA 0
VMI0 I0_SRC I0 0
VMCAL ICAL_SRC ICAL 0

* dump the input current
XDINP IINP_SRC VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch
XDINN IINN_SRC VDD VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch

* The input and the offset sink are replaced by sinks of Iref/16 and Iref/4, made of mirror n units fed
* by I_B, so that S lands exactly an RSD tolerance (Iref/8) from a level. The mirror's own offset sink is
* a single narrow device and runs about 16 % low at tt, which would move S. The Iref/16 sink enters
* through the input's negative port, and the positive port carries no current.
XHD1 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the mirror's n unit, eight take I_B
XHD2 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD3 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD4 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD5 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD6 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD7 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD8 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHO HM HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit out, Iref/16
XHOC HOUT VNC HM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode as on the input sink
XQO1 QM HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units out, Iref/4
XQO2 QM HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQO3 QM HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQO4 QM HD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQOC QOUT VNC QM VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode at four times the unit's current
XDOFF IOFF_SRC VDD VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch
VMH HOUT IINN 0
VMOFF QOUT IOFF 0
CIINP IINP VSS 20f ; wire estimate

* meter the comparator inputs
VMLL LVLLO CMPLO 0
VMRL CMPLO REPLO 0
VMLH LVLHI CMPHI 0
VMRH CMPHI REPHI 0
CCMPLO CMPLO VSS 30f ; wire estimate
CCMPHI CMPHI VSS 30f ; wire estimate

* place the residue loop, pair B samples the bench input
XLOOP IA IB I0 IINP IINN ICAL IOFF VBN VNC REPLO REPHI
+ VSS VSS MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D CLKOUT VDD VSS ft_loop

* place the comparators with their latch loads
XCMPLO CMPLO CLKOUT DLO VDD VSS ft_comparator
XCMPHI CMPHI CLKOUT DHI VDD VSS ft_comparator
CDLO DLO VSS 5f ; logic input
CDHI DHI VSS 5f ; logic input

* Drive the sequencer outputs 1.5 ns after each rising clock edge. Each case takes four periods. B1
* then B2 sample a far value (held Iref/4 before the low cases, 5 Iref/4 before the high ones), so the
* memory gate slews across most of its range. Then B1 and B2 sample the case, and idle B1 drives the
* comparators through its replica while B2 receives. Pair A regulates its bus only in the far periods.
VSA1 SEND_A1 0 0
VSA2 SEND_A2 0 0
VSB1 SEND_B1 0 0
VSB2 SEND_B2 0 0
VRPA RPA 0 0
VIAA IA_A 0 0
VIBA IB_A 0 0
VIBB IB_B 0 0
VIBD IB_D 0 {vdd}
VI0A I0_A 0 0
VMA1 MEM_A1 0 pwl(0n {vdd} 251.5n {vdd} 252.5n 0 751.5n 0 752.5n {vdd} 1251.5n {vdd}
+ 1252.5n 0 2751.5n 0 2752.5n {vdd} 3251.5n {vdd} 3252.5n 0 4751.5n 0
+ 4752.5n {vdd} 5251.5n {vdd} 5252.5n 0 6751.5n 0 6752.5n {vdd} 7251.5n {vdd}
+ 7252.5n 0)
VMA2 MEM_A2 0 pwl(0n 0 251.5n 0 252.5n {vdd} 751.5n {vdd} 752.5n 0 1251.5n 0
+ 1252.5n {vdd} 1751.5n {vdd} 1752.5n 0 3251.5n 0 3252.5n {vdd} 3751.5n {vdd}
+ 3752.5n 0 5251.5n 0 5252.5n {vdd} 5751.5n {vdd} 5752.5n 0 7251.5n 0
+ 7252.5n {vdd} 7751.5n {vdd} 7752.5n 0)
VMB1 MEM_B1 0 pwl(0n {vdd} 251.5n {vdd} 252.5n 0 751.5n 0 752.5n {vdd} 1251.5n {vdd}
+ 1252.5n 0 1751.5n 0 1752.5n {vdd} 2251.5n {vdd} 2252.5n 0 2751.5n 0
+ 2752.5n {vdd} 3251.5n {vdd} 3252.5n 0 3751.5n 0 3752.5n {vdd} 4251.5n {vdd}
+ 4252.5n 0 4751.5n 0 4752.5n {vdd} 5251.5n {vdd} 5252.5n 0 5751.5n 0
+ 5752.5n {vdd} 6251.5n {vdd} 6252.5n 0 6751.5n 0 6752.5n {vdd} 7251.5n {vdd}
+ 7252.5n 0 7751.5n 0 7752.5n {vdd} 8251.5n {vdd} 8252.5n 0)
VMB2 MEM_B2 0 pwl(0n 0 251.5n 0 252.5n {vdd} 751.5n {vdd} 752.5n 0 1251.5n 0
+ 1252.5n {vdd} 1751.5n {vdd} 1752.5n 0 2251.5n 0 2252.5n {vdd} 2751.5n {vdd}
+ 2752.5n 0 3251.5n 0 3252.5n {vdd} 3751.5n {vdd} 3752.5n 0 4251.5n 0
+ 4252.5n {vdd} 4751.5n {vdd} 4752.5n 0 5251.5n 0 5252.5n {vdd} 5751.5n {vdd}
+ 5752.5n 0 6251.5n 0 6252.5n {vdd} 6751.5n {vdd} 6752.5n 0 7251.5n 0
+ 7252.5n {vdd} 7751.5n {vdd} 7752.5n 0 8251.5n 0 8252.5n {vdd})
VRPB RPB 0 pwl(0n 0 1251.5n 0 1252.5n {vdd} 1751.5n {vdd} 1752.5n 0 2251.5n 0
+ 2252.5n {vdd} 2751.5n {vdd} 2752.5n 0 3251.5n 0 3252.5n {vdd} 3751.5n {vdd}
+ 3752.5n 0 4251.5n 0 4252.5n {vdd} 4751.5n {vdd} 4752.5n 0 5251.5n 0
+ 5252.5n {vdd} 5751.5n {vdd} 5752.5n 0 6251.5n 0 6252.5n {vdd} 6751.5n {vdd}
+ 6752.5n 0 7251.5n 0 7252.5n {vdd} 7751.5n {vdd} 7752.5n 0 8251.5n 0
+ 8252.5n {vdd})
VIAB IA_B 0 pwl(0n 0 751.5n 0 752.5n {vdd} 1751.5n {vdd} 1752.5n 0 2751.5n 0
+ 2752.5n {vdd} 3751.5n {vdd} 3752.5n 0 7751.5n 0 7752.5n {vdd})
VIAD IA_D 0 pwl(0n {vdd} 751.5n {vdd} 752.5n 0 1751.5n 0 1752.5n {vdd} 2751.5n {vdd}
+ 2752.5n 0 3751.5n 0 3752.5n {vdd} 7751.5n {vdd} 7752.5n 0)
VI0B I0_B 0 pwl(0n 0 751.5n 0 752.5n {vdd} 1751.5n {vdd} 1752.5n 0 2751.5n 0
+ 2752.5n {vdd} 4751.5n {vdd} 4752.5n 0)
VI0D I0_D 0 pwl(0n {vdd} 751.5n {vdd} 752.5n 0 1751.5n 0 1752.5n {vdd} 2751.5n {vdd}
+ 2752.5n 0 4751.5n 0 4752.5n {vdd})
VCAL ICAL_ON 0 pwl(0n 0 1751.5n 0 1752.5n {vdd} 2751.5n {vdd} 2752.5n 0 5751.5n 0
+ 5752.5n {vdd} 6751.5n {vdd} 6752.5n 0)
VCALD ICAL_D 0 pwl(0n {vdd} 1751.5n {vdd} 1752.5n 0 2751.5n 0 2752.5n {vdd} 5751.5n {vdd}
+ 5752.5n 0 6751.5n 0 6752.5n {vdd})
VOFF IOFF_ON 0 pwl(0n 0 1751.5n 0 1752.5n {vdd} 2751.5n {vdd} 2752.5n 0 4751.5n 0
+ 4752.5n {vdd} 5751.5n {vdd} 5752.5n 0 6751.5n 0 6752.5n {vdd} 7751.5n {vdd}
+ 7752.5n 0)
VOFFD IOFF_D 0 pwl(0n {vdd} 1751.5n {vdd} 1752.5n 0 2751.5n 0 2752.5n {vdd} 4751.5n {vdd}
+ 4752.5n 0 5751.5n 0 5752.5n {vdd} 6751.5n {vdd} 6752.5n 0 7751.5n 0
+ 7752.5n {vdd})
VIIN IIN 0 pwl(0n 0 1751.5n 0 1752.5n {vdd} 2751.5n {vdd} 2752.5n 0 3751.5n 0
+ 3752.5n {vdd} 4751.5n {vdd} 4752.5n 0 5751.5n 0 5752.5n {vdd} 6751.5n {vdd}
+ 6752.5n 0 7751.5n 0 7752.5n {vdd})
VIIND IIN_D 0 pwl(0n {vdd} 1751.5n {vdd} 1752.5n 0 2751.5n 0 2752.5n {vdd} 3751.5n {vdd}
+ 3752.5n 0 4751.5n 0 4752.5n {vdd} 5751.5n {vdd} 5752.5n 0 6751.5n 0
+ 6752.5n {vdd} 7751.5n {vdd} 7752.5n 0)

.control
set num_threads=1
save vmll#branch vmrl#branch vmlh#branch vmrh#branch vmia#branch vmi0#branch vmcal#branch vmoff#branch vmh#branch v(dlo) v(dhi) v(vdd) v(cmplo) v(cmphi) v(xcmplo.ref) v(xcmphi.ref)
echo "decision: four cases in 8.75 us"
tran 5n 8.75u

* list the sources on the bus in each case
let use_ia = vector(4)*0
let use_i0 = vector(4)*0
let use_cal = vector(4)*0
let use_off = vector(4)*0
let use_ia[3] = 1
let use_i0[1] = 1
let use_cal[0] = 1
let use_cal[2] = 1
let use_off[0] = 1

* set the expected decisions
let want_lo = vector(4)*0 + 1
let want_lo[0] = 0
let want_hi = vector(4)*0
let want_hi[3] = 1

* take each comparator input against its reference
let input_lo = v(cmplo) - v(xcmplo.ref)
let input_hi = v(cmphi) - v(xcmphi.ref)

let margin = vector(4)*0
let deviation = vector(4)*0
let margin_mv = vector(4)*0
let errors = 0
let worst = 1e9
let worst_na = 0
let worst_mv = 1e9
meas tran supply find v(vdd) at=100n
let half = supply/2
let c = 0
repeat 4
  * set the windows: end of B1's sample, comparator edge, read edge
  let period = 4 + 4*c
  let t_sample = 250n + 500n*period
  let t_edge = 500n*(period + 1)
  let t_read = 250n + 500n*(period + 1) - 5n
  let s1 = t_sample - 60n
  let s2 = t_sample - 5n
  let e1 = t_edge - 40n
  let e2 = t_edge - 2n

  * measure the sampled input and both comparator inputs
  let src_ia = 1
  let src_i0 = 1
  let src_cal = 1
  let src_off = 1
  let src_h = 1
  let lvl_lo = 1
  let rep_lo = 1
  let lvl_hi = 1
  let rep_hi = 1
  let q_lo = -9
  let q_hi = -9
  let in_lo = -9
  let in_hi = -9
  meas tran src_ia avg vmia#branch from=$&s1 to=$&s2
  meas tran src_i0 avg vmi0#branch from=$&s1 to=$&s2
  meas tran src_cal avg vmcal#branch from=$&s1 to=$&s2
  meas tran src_off avg vmoff#branch from=$&s1 to=$&s2
  meas tran src_h avg vmh#branch from=$&s1 to=$&s2
  meas tran lvl_lo avg vmll#branch from=$&e1 to=$&e2
  meas tran rep_lo avg vmrl#branch from=$&e1 to=$&e2
  meas tran lvl_hi avg vmlh#branch from=$&e1 to=$&e2
  meas tran rep_hi avg vmrh#branch from=$&e1 to=$&e2
  meas tran q_lo find v(dlo) at=$&t_read
  meas tran q_hi find v(dhi) at=$&t_read
  meas tran in_lo avg input_lo from=$&e1 to=$&e2
  meas tran in_hi avg input_hi from=$&e1 to=$&e2
  let failed = (src_ia eq 1) + (src_i0 eq 1) + (src_cal eq 1) + (src_off eq 1) + (src_h eq 1)
  let failed = failed + (lvl_lo eq 1) + (rep_lo eq 1) + (lvl_hi eq 1) + (rep_hi eq 1) + (q_lo lt -1) + (q_hi lt -1) + (in_lo eq -9) + (in_hi eq -9)
  if failed > 0
    echo "decision: a measure failed in case $&c"
    quit 1
  end

  * compare with the expected decisions
  let x = use_ia[c]*src_ia + use_i0[c]*src_i0 + use_cal[c]*src_cal + use_off[c]*src_off + src_h
  let iref = 2*src_ia
  let s = 2*x/iref
  let net_lo = lvl_lo - rep_lo
  let net_hi = lvl_hi - rep_hi
  let got_lo = q_lo gt half
  let got_hi = q_hi gt half
  let errors = errors + abs(got_lo - want_lo[c]) + abs(got_hi - want_hi[c])

  * sign the margin at the level under test
  if c < 2
    let m = net_lo*(2*want_lo[c] - 1)
    let mv = in_lo*(2*want_lo[c] - 1)*1e3
    let deviation[c] = net_lo - (s - 0.25)*iref
  else
    let m = net_hi*(2*want_hi[c] - 1)
    let mv = in_hi*(2*want_hi[c] - 1)*1e3
    let deviation[c] = net_hi - (s - 0.75)*iref
  end
  let m_na = m*1e9
  let m_frac = m/(iref/8)
  let lo_na = net_lo*1e9
  let hi_na = net_hi*1e9
  echo "case $&c: S = $&s Iref, low input $&lo_na nA, high input $&hi_na nA, D_LO $&got_lo, D_HI $&got_hi, margin $&m_na nA, $&m_frac of Iref/8, $&mv mV"
  let margin[c] = m_na
  let margin_mv[c] = mv
  if mv < worst_mv
    let worst_mv = mv
  end
  if m_frac < worst
    let worst = m_frac
    let worst_na = m_na
  end
  let c = c + 1
end

* The input node swings far from the trip point and compresses the net current in both directions,
* so the mean deviation of the two cases at a level estimates the offset at the trip point.
let offset_lo = (deviation[0] + deviation[1])/2*1e9
let offset_hi = (deviation[2] + deviation[3])/2*1e9

* print the figures
let iref_ua = iref*1e6
let m0 = margin[0]
let m1 = margin[1]
let m2 = margin[2]
let m3 = margin[3]
echo "iref_ua = $&iref_ua"
echo "margin_lo_minus_na = $&m0"
echo "margin_lo_plus_na = $&m1"
echo "margin_hi_minus_na = $&m2"
echo "margin_hi_plus_na = $&m3"
echo "margin_min_na = $&worst_na"
echo "margin_min_frac = $&worst"
echo "margin_min_mv = $&worst_mv"
echo "level_offset_lo_na = $&offset_lo"
echo "level_offset_hi_na = $&offset_hi"
echo "decision_errors = $&errors"
.endc
.end
