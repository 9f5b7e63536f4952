* mirror array ratios with the front end

.include spice/ft_frontend.spice
.include spice/ft_opamp.spice
.include spice/ft_pnp_pair.spice
.include spice/ft_copier.spice

* supply, 10 us ramp
VS S 0 pwl(0 0 10u {vdd})
RS S VDD 10

* front end into the mirror array, with current sense
XFE IP IC VDD 0 ft_frontend
VP IP MP 0
VC IC MC 0
XMIR MP MC IA IB I0 IINP IINN ICAL IOFF LVLLO LVLHI VBN VNC VDD 0 ft_mirror

* steer each output into a receiving copier, as in ft_loop
* The input halves share one bus, because the loop takes Iin as their difference. The meters sit
* ahead of the switches, so each output is read on its own.
VIA IA IAS 0
VIB IB IBS 0
VI0 I0 I0S 0
VCAL ICAL ICALS 0
VOFF IOFF IOFFS 0
VINP IINP IINPS 0
VINN IINN IINNS 0
XSIA IAS VDD BUSA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XSIB IBS VDD BUSB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSI0 I0S VDD BUS0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSCAL ICALS VDD BUSCAL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSOFF IOFFS VDD BUSOFF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINP IINPS VDD BUSIN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINN IINNS VDD BUSIN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* receive every bus in a copier biased by the array's own VBN and VNC
XRA BUSA BUSA REPA VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
XRB BUSB BUSB REPB VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
XR0 BUS0 BUS0 REP0 VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
XRCAL BUSCAL BUSCAL REPCAL VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
XROFF BUSOFF BUSOFF REPOFF VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
XRIN BUSIN BUSIN REPIN VDD VDD VSS VSS VSS VBN VNC VDD 0 ft_copier
* tie the unused replica outputs
RREPA REPA 0 1meg
RREPB REPB 0 1meg
RREP0 REP0 0 1meg
RREPCAL REPCAL 0 1meg
RREPOFF REPOFF 0 1meg
RREPIN REPIN 0 1meg
VSS VSS 0 0

* load each bus as in ft_loop
CBUSA BUSA 0 1.06p
CBUSB BUSB 0 1.06p
CBUS0 BUS0 0 1.06p
CBUSCAL BUSCAL 0 1.06p
CBUSOFF BUSOFF 0 1.06p
CBUSIN BUSIN 0 1.06p

* Hold the level lines at the comparators' trip point near 0.9 V, where the decision reads them. Their
* real loads are in the decision bench.
VLL LVLLO 0 0.9
VLH LVLHI 0 0.9

* The default reltol of 1e-3 is close to the errors measured here.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
save vp#branch vc#branch via#branch vib#branch vi0#branch vcal#branch voff#branch
save vinp#branch vinn#branch vll#branch vlh#branch

* ramp up and let the front end settle
echo "mirror_array: 10 us ramp, 20 us settling"
tran 50n 30u 0 100n
let last = length(time) - 1

* take the final currents, sourced positive
let ip = i(vp)[last]
let ic = i(vc)[last]
let ia = i(via)[last]
let ib = i(vib)[last]
let i0 = i(vi0)[last]
let ical = i(vcal)[last]
let ioff = -i(voff)[last]
let iinp = i(vinp)[last]
let iinn = -i(vinn)[last]
let lvllo = i(vll)[last]
let lvlhi = i(vlh)[last]

* compare with the unit counts, from the currents that reach the array
let iref_ideal = ic + 3/8*ip
let iref = ia + ib
let ratio = (iinp - iinn)/iref
let ratio_ideal = (7/8*ip - 4/5*ic)/iref_ideal
let ip_ua = ip*1e6
let ic_ua = ic*1e6
let iref_ua = iref*1e6
print ip_ua ic_ua iref_ua ratio ratio_ideal

* express each error in percent of its ideal value
let scale_error_pct = 100*(iref/iref_ideal - 1)
let i0_error_pct = 100*(i0/(iref_ideal/4) - 1)
let ical_error_pct = 100*(ical/(3/8*iref_ideal) - 1)
let ioff_error_pct = 100*(ioff/(iref_ideal/4) - 1)
let lvllo_error_pct = 100*(lvllo/(14/8*iref_ideal) - 1)
let lvlhi_error_pct = 100*(lvlhi/(10/8*iref_ideal) - 1)
let iinp_error_pct = 100*(iinp/(7/8*ip) - 1)
let iinn_error_pct = 100*(iinn/(4/5*ic) - 1)
print scale_error_pct i0_error_pct ical_error_pct ioff_error_pct lvllo_error_pct lvlhi_error_pct
print iinp_error_pct iinn_error_pct

* the ratio error in percent of Iref, the judged figure
let ratio_error_pct = 100*(ratio - ratio_ideal)
print ratio_error_pct
.endc

.end
