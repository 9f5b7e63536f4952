* loops

.include spice/ft_frontend.spice

* supply
VDD VDD 0 {vdd}

* front end with both loops opened at the amplifier outputs
XFE IP IC GPO GP GCO GC VDD 0 ft_frontend_core
VPT GP GPO dc 0 ac 0
IPT 0 GPO dc 0 ac 0
VCT GC GCO dc 0 ac 0
ICT 0 GCO dc 0 ac 0

* mirror array
XMIR IP IC IA IB BC BI BI BC BC LVLLO LVLHI VBN VNC VDD 0 ft_mirror

* reference halves, each into a copier bus
XBA IA IA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the copier's bus sense device, 0.7 to 0.85 V at 5 uA
XBB IB IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus

* input pair, then calibration and both offsets, each netted on one bus
XBI BI BI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus
XBC BC BC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same bus

* comparator inputs, with a diode for the replica sink
XLLN LVLLO LVLLO 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the comparator's input inverter
XLLP LVLLO LVLLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; the comparator's input inverter
XLLS LVLLO LVLLO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.85 to 0.95 V at 12 to 19 uA
XLHN LVLHI LVLHI 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input inverter
XLHP LVLHI LVLHI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input inverter
XLHS LVLHI LVLHI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica sink

* copier bias J
XJB JN VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's bias device
XJC JD VNC JN 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's cascode
XJL JD JD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the drain at 0.6 to 1.3 V, near the memory drain

* amplifier bias for the common-mode checks
IB VDD NBR 2.5u
XNB NBR NBR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* amplifiers as followers at 0.45 and 0.85 V, dc feedback only
VCM1 INP1 0 dc 0.45 ac 0
XA1 INP1 INN1 OUT1 NBR VDD 0 ft_opamp cc_w=60 cc_l=60 rz_l=60
LF1 OUT1 INN1 1e9
CF1 INN1 0 1
CL1 OUT1 0 1p
VCM2 INP2 0 dc 0.85 ac 0
XA2 INP2 INN2 OUT2 NBR VDD 0 ft_opamp cc_w=60 cc_l=60 rz_l=60
LF2 OUT2 INN2 1e9
CF2 INN2 0 1
CL2 OUT2 0 1p

.control
set num_threads=1
save GP GPO GC GCO OUT1 OUT2 vpt#branch vct#branch

* ptat loop, voltage then current injection
echo "loops: PTAT loop"
alter @vpt[acmag] = 1
ac dec 20 10 1e9
let tv = -v(gpo)/v(gp)
alter @vpt[acmag] = 0
alter @ipt[acmag] = 1
ac dec 20 10 1e9
let ti = (1 + vpt#branch)/(-vpt#branch)
let tp = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter @ipt[acmag] = 0

* ctat loop, voltage then current injection
echo "loops: CTAT loop"
alter @vct[acmag] = 1
ac dec 20 10 1e9
let tv = -v(gco)/v(gc)
alter @vct[acmag] = 0
alter @ict[acmag] = 1
ac dec 20 10 1e9
let ti = (1 + vct#branch)/(-vct#branch)
let tc = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tp = ac2.tp
alter @ict[acmag] = 0

* combine the two injections
let tp_db = db(tp)
let tc_db = db(tc)
let tp_ph = 180/pi*cph(tp)
let tc_ph = 180/pi*cph(tc)
meas ac ptat_ugf_hz when tp_db = 0 fall = 1
meas ac ctat_ugf_hz when tc_db = 0 fall = 1
if ptat_ugf_hz > 0
  meas ac ptat_phase find tp_ph at = ptat_ugf_hz
  let ptat_pm_deg = 180 + ptat_phase
  print ptat_pm_deg
else
  echo "loops: PTAT loop gain never crosses unity"
end
if ctat_ugf_hz > 0
  meas ac ctat_phase find tc_ph at = ctat_ugf_hz
  let ctat_pm_deg = 180 + ctat_phase
  print ctat_pm_deg
else
  echo "loops: CTAT loop gain never crosses unity"
end
meas ac ptat_dc_db find tp_db at = 10
meas ac ctat_dc_db find tc_db at = 10

* open-loop gain at both ends of the common-mode range
echo "loops: amplifier gain at 0.45 and 0.85 V common mode"
alter @vcm1[acmag] = 1
alter @vcm2[acmag] = 1
ac dec 5 1 10
meas ac opamp_gain_cm045_db find vdb(out1) at = 1
meas ac opamp_gain_cm085_db find vdb(out2) at = 1
.endc

.end
