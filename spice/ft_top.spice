* ft_top
.subckt ft_top CLK CLKOUT DLO DHI
+ REC_A REC_B MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D VDD VSS

* front end and mirror array
* Keep these two first. ngspice draws mismatch in the order of expansion, and the whole bench's DC
* deck, which has only these two, must see the same draw.
XFE IP IC VDD VSS ft_frontend
XMIR IP IC IA IB I0 IINP IINN ICAL IOFF CMPLO CMPHI VBN VNC VDD VSS ft_mirror

* residue loop
XLOOP IA IB I0 IINP IINN ICAL IOFF VBN VNC CMPLO CMPHI
+ REC_A REC_B MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D CLKOUT VDD VSS ft_loop

* comparators, each input nets its level against the doubled idle copier
XCMPLO CMPLO CLKOUT DLO VDD VSS ft_comparator
XCMPHI CMPHI CLKOUT DHI VDD VSS ft_comparator

* clock buffer
XMC1N CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; first stage, small load on the clock pad
XMC1P CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; 2:1 for equal edges
XMC2N CLKOUT CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; two comparators and the logic input
XMC2P CLKOUT CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3   ; 2:1 for equal edges
CCLKOUT CLKOUT VSS 50f   ; wire estimate
CCMPLO CMPLO VSS 30f   ; wire estimate
CCMPHI CMPHI VSS 30f   ; wire estimate
.ends
