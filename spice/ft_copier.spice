* ft_copier

.subckt ft_copier RX TX REP SAMPLE RECEIVE SEND REPLICA RECOVER VBN VNC VDD VSS

* hold the current
XMM D G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W/L 10 keeps G above 0.3 V at 12.5 uA, ss, 1.62 V
XCM C VDD sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF puts the loop zero near 2.5 MHz, below the 4 MHz crossover at ff, 125 C
XRZ G C VSS sky130_fd_pr__res_high_po_0p35 l=8 ; 8 kOhm, gate pole near 70 MHz with 0.27 pF on G

* D and G are both high-impedance nodes, so the loop has two integrators. Rz in series with the hold
* capacitor adds the zero that gives it phase margin. No dc flows in Rz, so the gate keeps the capacitor
* voltage once the sample switch opens.

* bias the drain
XMB N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 units, J = 10 uA
XMC D VNC N VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide enough to keep XMB saturated with D at 0.7 V

* sense the bus
XMI P S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VGS at 5 uA holds the bus at 0.7 to 0.8 V
XMPD P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt keeps XMI saturated at ss
XMPO X P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:2, so the output branch carries 10 uA
XMS X VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 units, slews the hold capacitor at 1.25 V/us

* recover a saturated gate
* A gate left off after an out-of-range residue slews back through XMS alone at about 1 V/us,
* which takes longer than a period. Three more units of XMS pull X down during the first half
* of a precharge period, and the loop settles on XMS alone in the second half.
XSV X RECOVER XV VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the sink, not the switch, sets the pull
XMV1 XV VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; XMS's unit, so the pull follows J
XMV2 XV VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV3 XV VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch the gate and the drain
XSG X SAMPLE G VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, for low charge injection
XSR D RECEIVE RX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 3 kOhm at ss, 0.6 nA off at ff
XSS S RECEIVE RX VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; carries no current
XST D SEND TX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XSR

* The amplifier senses the bus through its own switch, so the drop across the receive switch stays out
* of the loop. The send switch has the same size and carries the same current, so its drop cancels it.

* tap the gate twice
XMR1 R G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; two units of XMM's geometry make an exact x2
XMR2 R G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP R REPLICA REP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; saturates at 38 uA at ss, -40 C, 1.62 V, the full-range replica needs 21.5

.ends
