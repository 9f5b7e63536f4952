* ft_frontend

* The core brings both amplifier outputs out so that the loops bench can open them.
.subckt ft_frontend_core IP IC GPO GP GCO GC VDD VSS

* bipolar pair
XQ E1 E8 VSS ft_pnp_pair

* ptat resistor
XR1 ER E8 VSS sky130_fd_pr__res_high_po_1p41 l=22.6 ; unit of 5.5 kOhm sets Ip near 10 uA

* ctat resistor, 22 units
XR2_0 EC R2_1 VSS sky130_fd_pr__res_high_po_1p41 l=22.6 ; same unit as R1 so the ratio tracks
XR2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_3 R2_3 R2_4 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_4 R2_4 R2_5 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_5 R2_5 R2_6 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_6 R2_6 R2_7 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_7 R2_7 R2_8 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_8 R2_8 R2_9 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_9 R2_9 R2_10 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_10 R2_10 R2_11 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_11 R2_11 R2_12 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_12 R2_12 R2_13 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_13 R2_13 R2_14 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_14 R2_14 R2_15 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_15 R2_15 R2_16 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_16 R2_16 R2_17 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_17 R2_17 R2_18 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_18 R2_18 R2_19 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_19 R2_19 R2_20 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_20 R2_20 R2_21 VSS sky130_fd_pr__res_high_po_1p41 l=22.6
XR2_21 R2_21 VSS VSS sky130_fd_pr__res_high_po_1p41 l=22.6

* ptat loop amplifier
XA1 ER E1 GPO NBF VDD VSS ft_opamp cc_w=48 cc_l=48 rz_l=80 ; 4.6 pF for a 0.7 MHz crossover, the lower zero buys back the phase that the l=4 mirror costs on GP

* ctat loop amplifier
XA2 EC E1 GCO NBF VDD VSS ft_opamp cc_w=95 cc_l=95 rz_l=55 ; 18 pF, this loop has several times the gain

* ptat mirror
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; l=4 halves gm/Id and so the delta-VBE error from mismatch, VSG still fits at ss, -40 C
XMP2 P2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP3 P3 GP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP4 P4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; quarter of Ip for the bias line, same l as the mirror
XMK1 E1 VCAS P1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMK2 ER VCAS P2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMK3 IP VCAS P3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMK4 NB VCAS P4 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ctat mirror
XRS1 VDD S1 VSS sky130_fd_pr__res_high_po_0p69 l=64 ; 0.2 V of degeneration cuts the ctat loop gain fourfold, 0.69 um wide for matching
XRS2 VDD S2 VSS sky130_fd_pr__res_high_po_0p69 l=64
XMC1 C1 GC S1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; low Vt leaves room for the degeneration at ss, -40 C, l=4 halves the Ic ratio error
XMC2 C2 GC S2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMKC1 EC VCASC C1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMKC2 IC VCASC C2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail bias line
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference for the amplifier tails

* amplifier bias filter
XRF NB NBF VSS sky130_fd_pr__res_high_po_0p35 l=60 ; the second-stage sinks would otherwise feed GP back to GPO in phase
XCF NBF VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; 0.4 us, fast enough for start-up and slow enough for the loop

* cascode bias
XRC VDD CS VSS sky130_fd_pr__res_high_po_0p35 l=120 ; leaves the ptat mirror about 0.3 V below its cascodes, which the l=4 mirror needs to stay saturated
XMD VCAS VCAS CS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches the cascodes
XRX VCAS VCASC VSS sky130_fd_pr__res_high_po_0p35 l=130 ; lower cascode gate for the degenerated ctat mirror
XRB VCASC VSS VSS sky130_fd_pr__res_high_po_0p35 l=280 ; a resistor, not a copy of NB, so the cascodes never cut the core off at power-up

* start-up, off once GP conducts
XMSS SUB GP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; half of Ip holds SUB near VDD once the core runs, same l as the mirror
* Keep the sinks 0.6 um wide. At 0.42 um by 20 um the ss model bin has a negative Pclm and the solver returns NaN.
XMSR1 SUB VDD SR1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; three in series sink about 1.3 uA
XMSR2 SR1 VDD SR2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMSR3 SR2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMSA E1 SUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lifts E1 into the amplifier input range
XMSB NB SUB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; biases the amplifiers before the core does
XMSIP SU SUB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSIN SU SUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 NB SU NBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bypasses the filter while starting, so NBF never lags NB
XMSG GC SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=6 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; weak enough for the amplifier to override, it only speeds the 18 pF slew down

* wire estimates
CW1 GP VSS 100f
CW2 GC VSS 100f
CW3 E1 VSS 50f
CW4 ER VSS 50f
CW5 EC VSS 50f
CW6 NB VSS 50f
CW7 VCAS VSS 50f
CW8 VCASC VSS 50f
CW9 IP VSS 50f
CW10 IC VSS 50f

.ends ft_frontend_core

.subckt ft_frontend IP IC VDD VSS
XCORE IP IC GP GP GC GC VDD VSS ft_frontend_core
.ends ft_frontend
