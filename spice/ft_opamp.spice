* ft_opamp

.subckt ft_opamp INP INN OUT VBIAS VDD VSS cc_w=60 cc_l=60 rz_l=60

* input pair
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 320 um2 each for 0.3 mV offset sigma
XM2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 320 um2 each for 0.3 mV offset sigma

* mirror load
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low Vt keeps the pair out of triode at ss, -40 C
XM4 X D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 128 um2, the loads set most of the input offset

* tail
XM5 TAIL VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice the bias line, 5 uA

* second stage
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same W/L as the load, no systematic offset, short for a fast output pole
XM7 OUT VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA from the bias line

* miller compensation
XRZ X Z VSS sky130_fd_pr__res_high_po_0p35 l={rz_l} ; above 1/gm6 so the zero moves into the left half-plane
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l} ; per instance, set by the loop gain

.ends ft_opamp
