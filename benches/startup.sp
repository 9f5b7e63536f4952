* startup

.include spice/ft_frontend.spice

* supplies, 10 us and 1 ms ramps through 10 Ohm
* The dc value serves only the ac runs at the final supply. The transient starts from the ramp.
VS1 S1 0 dc {vdd} pwl(0 0 10u {vdd})
RS1 S1 VDD1 10
VS2 S2 0 pwl(0 0 1m {vdd})
RS2 S2 VDD2 10

* front ends into the mirror arrays, with current sense
XFE1 IP1 IC1 VDD1 0 ft_frontend
VP1 IP1 MP1 0
VC1 IC1 MC1 0
XMIR1 MP1 MC1 IA1 IB1 BC1 BI1 BI1 ICAL1 IOFF1 LVLLO1 LVLHI1 VBN1 VNC1 VDD1 0 ft_mirror
XFE2 IP2 IC2 VDD2 0 ft_frontend
VP2 IP2 MP2 0
VC2 IC2 MC2 0
XMIR2 MP2 MC2 IA2 IB2 BC2 BI2 BI2 ICAL2 IOFF2 LVLLO2 LVLHI2 VBN2 VNC2 VDD2 0 ft_mirror

* reference halves, each into a copier bus
VA1 IA1 BA1 0
XBA1 BA1 BA1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the copier's bus sense device, 0.7 to 0.85 V at 5 uA
VB1 IB1 BB1 0
XBB1 BB1 BB1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus
VA2 IA2 BA2 0
XBA2 BA2 BA2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus
VB2 IB2 BB2 0
XBB2 BB2 BB2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus

* input pair, netted on one bus as its switches do
XBI1 BI1 BI1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus
XBI2 BI2 BI2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus

* calibration, loop offset and sampling offset, netted on one bus
VCAL1 ICAL1 BC1 0
VOFF1 BC1 IOFF1 0
XBC1 BC1 BC1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus
VCAL2 ICAL2 BC2 0
VOFF2 BC2 IOFF2 0
XBC2 BC2 BC2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus

* comparator inputs
* A diode stands in for the replica sink that takes most of each level, so the inputs sit near mid supply.
XLLN1 LVLLO1 LVLLO1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the comparator's input inverter
XLLP1 LVLLO1 LVLLO1 VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; the comparator's input inverter
XLLS1 LVLLO1 LVLLO1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.85 to 0.95 V at 12 to 19 uA
XLHN1 LVLHI1 LVLHI1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter
XLHP1 LVLHI1 LVLHI1 VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input inverter
XLHS1 LVLHI1 LVLHI1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica sink
XLLN2 LVLLO2 LVLLO2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter
XLLP2 LVLLO2 LVLLO2 VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input inverter
XLLS2 LVLLO2 LVLLO2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica sink
XLHN2 LVLHI2 LVLHI2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter
XLHP2 LVLHI2 LVLHI2 VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input inverter
XLHS2 LVLHI2 LVLHI2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica sink

* copier bias J, with current sense
XJB1 JN1 VBN1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's bias device
XJC1 JD1 VNC1 JN1 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's cascode
VJ1 JL1 JD1 0
XJL1 JL1 JL1 VDD1 VDD1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the drain at 0.6 to 1.3 V, near the memory drain
XJB2 JN2 VBN2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's bias device
XJC2 JD2 VNC2 JN2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's cascode
VJ2 JL2 JD2 0
XJL2 JL2 JL2 VDD2 VDD2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; near the memory drain

* injectors for the bias line bands, zero current except in the ac runs
IREFB 0 XMIR1.REFB dc 0 ac 0
IVNC 0 VNC1 dc 0 ac 0
IREFP 0 XMIR1.REFP dc 0 ac 0
IVBN 0 VBN1 dc 0 ac 0
IVPC 0 XMIR1.VPC dc 0 ac 0

* Tighten the tolerances, because the default reltol of 1e-3 is coarser than the 0.02% band.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
save vp1#branch vc1#branch va1#branch vb1#branch vcal1#branch voff1#branch vj1#branch
save vp2#branch vc2#branch va2#branch vb2#branch vcal2#branch voff2#branch vj2#branch
save vdd1 vbn1 vnc1 xmir1.refp xmir1.refb xmir1.vpc
save vdd2 vbn2 vnc2 xmir2.refp xmir2.refb xmir2.vpc

* run both ramps
echo "startup: 10 us and 1 ms ramps"
tran 20n 1.03m 0 100n
set ramps = $curplot
let last = length(time) - 1
let ramp_end1 = 10u
let ramp_end2 = 1m

* gather the judged quantities of each front end
* The P-side lines are taken from VDD, because their devices see only VDD minus the line.
foreach k 1 2
  let ip_{$k} = i(vp{$k})
  let ic_{$k} = i(vc{$k})
  let scale_{$k} = i(va{$k}) + i(vb{$k})
  let ical_{$k} = i(vcal{$k})
  let ioff_{$k} = i(voff{$k})
  let bias_{$k} = i(vj{$k})
  let refb_{$k} = v(vdd{$k}) - v(xmir{$k}.refb)
  let vnc_{$k} = v(vnc{$k})
  let refp_{$k} = v(vdd{$k}) - v(xmir{$k}.refp)
  let vbn_{$k} = v(vbn{$k})
  let vpc_{$k} = v(vdd{$k}) - v(xmir{$k}.vpc)
end

* print the final currents
foreach q ip ic scale ical ioff bias
  let final_{$q} = {$q}_1[last]
  let {$q}_ua = final_{$q}*1e6
  print {$q}_ua
end

* check that the ac runs start from the transient's final state
* The front end has a zero-current state, and with the transient's tolerances the operating point can
* land there. The pulls need no such precision, so the ac runs take the usual tolerances and go straight
* to source stepping, which powers the circuit up as the ramp does.
option reltol=1e-4 abstol=1e-12 vntol=1e-6 gminsteps=0
op
let op_ip = i(vp1)
let op_ic = i(vc1)
let op_scale = i(va1) + i(vb1)
let op_ical = i(vcal1)
let op_ioff = i(voff1)
let op_bias = i(vj1)
let stray = 0
foreach q ip ic scale ical ioff bias
  let stray = max(stray, abs(op_{$q}/{$ramps}.final_{$q} - 1))
end
set operating = $curplot
setplot $ramps
let op_stray = {$operating}.stray
let failed = 0
if op_stray gt 1e-2
  echo "startup: the operating point is $&op_stray away from the final currents"
  let failed = 1
end

* find how hard each line pulls the judged currents
* A 1 Hz ac run at the final supply, driven from the line's injector, gives the largest relative shift of
* a judged current per volt on the line. A line's distance from its final value times that pull is the
* current error that it would leave, so the lines share the current bands.
echo "startup: line pulls"
foreach line refb vnc refp vbn vpc
  alter @i{$line}[acmag] = 1
  ac lin 1 1 1
  let refb = v(vdd1) - v(xmir1.refb)
  let vnc = v(vnc1)
  let refp = v(vdd1) - v(xmir1.refp)
  let vbn = v(vbn1)
  let vpc = v(vdd1) - v(xmir1.vpc)
  let shift = max(mag(i(vp1))/{$ramps}.final_ip, mag(i(vc1))/{$ramps}.final_ic)
  let shift = max(shift, mag(i(va1) + i(vb1))/{$ramps}.final_scale)
  let shift = max(shift, mag(i(vcal1))/{$ramps}.final_ical)
  let shift = max(shift, mag(i(voff1))/{$ramps}.final_ioff)
  let shift = max(shift, mag(i(vj1))/{$ramps}.final_bias)
  let pull = shift/mag({$line})
  set pulls = $curplot
  setplot $ramps
  let pull_{$line} = {$pulls}.pull
  alter @i{$line}[acmag] = 0
end

* print the line bands as the voltage that moves a judged current by 0.02%
foreach line refb vnc refp vbn vpc
  let band_fine_{$line}_uv = 2e-4/pull_{$line}*1e6
  print band_fine_{$line}_uv
end

* express every quantity as a relative current error
foreach k 1 2
  foreach q ip ic scale ical ioff bias
    let error_{$q}_{$k} = abs({$q}_{$k}/final_{$q} - 1)
  end
  foreach line refb vnc refp vbn vpc
    let error_{$line}_{$k} = abs({$line}_{$k} - {$line}_{$k}[last])*pull_{$line}
  end
end

* find the last exit from each band, counted from the end of its ramp
echo "startup: settling"
let settle_us = 0
let settle_fine_us = 0
foreach q ip ic scale ical ioff bias refb vnc refp vbn vpc
  let missing = 0
  let coarse = 0
  let fine = 0
  foreach k 1 2
    let exit_{$q}_{$k} = -1
    let exit_fine_{$q}_{$k} = -1
    meas tran exit_{$q}_{$k} when error_{$q}_{$k} = 1e-3 cross = last
    meas tran exit_fine_{$q}_{$k} when error_{$q}_{$k} = 2e-4 cross = last
    let coarse_exit = exit_{$q}_{$k}
    let fine_exit = exit_fine_{$q}_{$k}
    let missing = missing + (coarse_exit lt 0) + (fine_exit lt 0)
    let coarse = max(coarse, coarse_exit - ramp_end{$k})
    let fine = max(fine, fine_exit - ramp_end{$k})
  end

  * print a quantity only if all four of its measures ran
  if missing = 0
    let settle_{$q}_us = coarse*1e6
    let settle_fine_{$q}_us = fine*1e6
    print settle_{$q}_us settle_fine_{$q}_us
    let settle_us = max(settle_us, settle_{$q}_us)
    let settle_fine_us = max(settle_fine_us, settle_fine_{$q}_us)
  else
    echo "startup: {$q} left no band exit in $&missing measures"
    let failed = failed + missing
  end
end

* print the worst only if every measure ran
if failed = 0
  print settle_us settle_fine_us
else
  echo "startup: $&failed checks failed, so no settling figure is printed"
end
.endc

.end
