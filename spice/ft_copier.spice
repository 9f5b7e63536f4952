* ft_copier

.subckt ft_copier RX TX REP SAMPLE RECEIVE SEND REPLICA PARK RECOVER VBN VNC VDD VSS

* hold the current
XMM DM G VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 2 um long halves the replica mismatch, W/L 7 keeps G near 0.23 V at 12.5 uA, ss, 1.62 V
XMMC D PC DM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode, DM moves 25 mV while an idle D falls by 0.6 V
XCM C VDD sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF puts the loop zero near 2.5 MHz, below the 3.9 MHz crossover at ff, 125 C
XRZ G C VSS sky130_fd_pr__res_high_po_0p35 l=8 ; 8 kOhm, gate pole near 70 MHz with XMM alone on G

* D and G are both high-impedance nodes, so the loop has two integrators. Rz in series with the hold
* capacitor adds the zero that gives it phase margin. No dc flows in Rz, so the gate keeps the capacitor
* voltage once the sample switch opens.

* bias the p cascodes
XMQ PC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 1 uA
XMQD PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; leaves 0.44 V across XMM and 0.3 V of room on D at ss, -40 C, 1.62 V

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

* tap the held voltage twice
* The replica gates hang on C, the plate side of Rz, which carries no dc, so they see the held gate
* voltage while their capacitance adds to the hold capacitor rather than to the gate pole.
XMR1 RM C VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; two units of XMM's geometry make an exact x2
XMR2 RM C VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMRC1 R PC RM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; two units of XMMC, so RM sits at DM
XMRC2 R PC RM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Park the replica current whenever the comparators do not take it. A replica that stops conducting
* changes its gate charge and moves the held voltage by about 2 mV, so a replica in use never stops.
XSK R PARK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 uA with R under 30 mV at every corner
XSP R REPLICA REP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; saturates at 38 uA at ss, -40 C, 1.62 V, the full-range replica needs 21.5

.ends
