* ft_loop

.subckt ft_loop IA IB I0 IINP IINN ICAL IOFF VBN VNC REPLO REPHI
+ REC_A REC_B MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D CLK VDD VSS

* drive every switch, break-before-make at each rising CLK edge
XDRV CLK
+ REC_A REC_B MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D
+ RECOVER_A RECOVER_B RECEIVE_A1 RECEIVE_A2 RECEIVE_B1 RECEIVE_B2 SEND_GATE_A1 SEND_GATE_A2 SEND_GATE_B1 SEND_GATE_B2 REPLICA_A REPLICA_B
+ G_IA_A G_IA_B G_IA_D G_IB_A G_IB_B G_IB_D G_I0_A G_I0_B G_I0_D G_IIN G_IIN_D G_ICAL_ON G_ICAL_D G_IOFF_ON G_IOFF_D
+ SAMPLE_A1 SAMPLE_A2 SAMPLE_B1 SAMPLE_B2 VDD VSS ft_switch_driver

* place the copier pairs
XA1 BUS_A BUS_B REP SAMPLE_A1 RECEIVE_A1 SEND_GATE_A1 REPLICA_A RECOVER_A VBN VNC VDD VSS ft_copier
XA2 BUS_A BUS_B REP SAMPLE_A2 RECEIVE_A2 SEND_GATE_A2 VSS RECOVER_A VBN VNC VDD VSS ft_copier
XB1 BUS_B BUS_A REP SAMPLE_B1 RECEIVE_B1 SEND_GATE_B1 REPLICA_B RECOVER_B VBN VNC VDD VSS ft_copier
XB2 BUS_B BUS_A REP SAMPLE_B2 RECEIVE_B2 SEND_GATE_B2 VSS RECOVER_B VBN VNC VDD VSS ft_copier

* steer the reference halves and I0
XSIAA IA G_IA_A BUS_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; passes 5 uA into a 0.85 V bus at ss, -40 C, 1.62 V
XSIAB IA G_IA_B BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSIAD IA G_IA_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIBA IB G_IB_A BUS_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSIBB IB G_IB_B BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSIBD IB G_IB_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI0A I0 G_I0_A BUS_A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSI0B I0 G_I0_B BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSI0D I0 G_I0_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steer the input, calibration and offset currents
XSINP IINP G_IIN BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINPD IINP G_IIN_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINN IINN G_IIN BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINND IINN G_IIN_D VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dumps at VDD minus one Vt, inside the sink's range
XSCAL ICAL G_ICAL_ON BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSCALD ICAL G_ICAL_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOFF IOFF G_IOFF_ON BUS_B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSOFFD IOFF G_IOFF_D VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* receive the replica current
XMRD REP REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; wide, so REP stays low and the replica switch keeps its drive
XMRL REPLO REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRH REPHI REP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* set the copier loop crossover
XCCA BUS_A VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, crossover 3.6 to 21 MHz over held range and corners
XCCB BUS_B VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* add wire estimates
CBA BUS_A VSS 60f ; wire estimate
CBB BUS_B VSS 60f ; wire estimate
CREP REP VSS 30f ; wire estimate
CRECA RECOVER_A VSS 30f ; wire estimate, the recovery drive runs to both copiers of a pair
CRECB RECOVER_B VSS 30f ; wire estimate

.ends
