* loop_step

.include spice/ft_frontend.spice
.include spice/ft_loop.spice

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from the front end and mirror array
XFE IP IC VDD VSS ft_frontend
XMIR IP IC IA_S IB_S I0_S IINP_MIR IINN_S ICAL IOFF_S REPLO REPHI VBN VNC VDD VSS ft_mirror

* meter the mirror outputs
VMIA IA_S IA 0
VMIB IB_S IB 0
VMI0 I0_S I0 0
VMINN IINN IINN_S 0
VMOFF IOFF IOFF_S 0

* Dump the mirror's own input current, so that its cascode and lines run as in the circuit. The loop
* takes the bench step below instead, because the front end gives Iin at one temperature only.
XDINP IINP_MIR VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's own dump switch

* Make the input step from a second front end, which keeps bench loads off the circuit's own IP and IC
* lines. Input 0 is six Ic/5 and 1.2 Ip/8 (IINN + 0.4 Iref), and input 1 adds 3 Iref/8, so both follow
* IINN and IOFF over the corners. They follow only roughly: at slow the fixed digits take the last pair
* sum of input 1 down to about -0.8 Iref.
XFE2 IP2 IC2 VDD VSS ft_frontend
XSDP IP2 IP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; the mirror's eight Ip diodes
XSDC IC2 IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; the mirror's five Ic diodes

* sum input 0
XSC0 SUM IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 ; six Ic/5 units
XSP0 SUM IP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 1.2 Ip/8 units

* add 3 Iref/8 at 12.5 us with a 1 ns edge
XSC1 STEP_D IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=8 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 ; 1.875 Ic/5 units
XSP1 STEP_D IP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=8 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 ; 1.125 Ip/8 units
XSSW SUM STEP STEP_D VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch size, 4 uA at most
VSTEP STEP_L 0 PWL(0 0 12500.5n 0 12501.5n {vdd})
RSTEP STEP_L STEP 500

* source the sum into IINP through the mirror's output stage
XSPD SUM SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 ; the mirror's PMOS unit, 8 for up to 13 uA
XSPO IINP_M SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 ; 1:1 copy
XSPC IINP_S VPC2 IINP_M VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; the mirror's IINP cascode
XSBC VPC2 IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=16 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 ; the mirror's two VPC devices
XSBP VPC2 IP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=16 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; the IP one, as in the mirror
XSBD VPC2 VPC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the mirror's VPC diode
VMINP IINP_S IINP 0

* decide on the levels as in ft_top
XCMPLO REPLO CLK DLO VDD VSS ft_comparator
XCMPHI REPHI CLK DHI VDD VSS ft_comparator
CDLO DLO VSS 5f ; logic input
CDHI DHI VSS 5f ; logic input
CCMPLO REPLO VSS 30f ; wire estimate
CCMPHI REPHI VSS 30f ; wire estimate

* clock at 2 MHz, and controls with 1 ns edges 0.5 ns after each rising clock edge
VCLK CLK_L 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
RCLK CLK_L CLK 500

VMEM_A1 MEM_A1_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 500.5n {vdd} 501.5n 0 3000.5n 0 3001.5n {vdd} 3500.5n {vdd} 3501.5n 0 7000.5n 0 7001.5n {vdd} 7500.5n {vdd} 7501.5n 0 9000.5n 0 9001.5n {vdd} 10000.5n {vdd} 10001.5n 0 10500.5n 0 10501.5n {vdd} 12000.5n {vdd} 12001.5n 0 12500.5n 0 12501.5n {vdd} 13000.5n {vdd} 13001.5n 0 15500.5n 0 15501.5n {vdd} 16000.5n {vdd} 16001.5n 0 19500.5n 0 19501.5n {vdd} 20000.5n {vdd} 20001.5n 0)
RMEM_A1 MEM_A1_L MEM_A1 500
VMEM_A2 MEM_A2_L 0 PWL(0 0 500.5n 0 501.5n {vdd} 1000.5n {vdd} 1001.5n 0 3500.5n 0 3501.5n {vdd} 4000.5n {vdd} 4001.5n 0 7500.5n 0 7501.5n {vdd} 8000.5n {vdd} 8001.5n 0 13000.5n 0 13001.5n {vdd} 13500.5n {vdd} 13501.5n 0 16000.5n 0 16001.5n {vdd} 16500.5n {vdd} 16501.5n 0 20000.5n 0 20001.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RMEM_A2 MEM_A2_L MEM_A2 500
VMEM_B1 MEM_B1_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 500.5n {vdd} 501.5n 0 1000.5n 0 1001.5n {vdd} 1500.5n {vdd} 1501.5n 0 5000.5n 0 5001.5n {vdd} 5500.5n {vdd} 5501.5n 0 12500.5n 0 12501.5n {vdd} 13000.5n {vdd} 13001.5n 0 13500.5n 0 13501.5n {vdd} 14000.5n {vdd} 14001.5n 0 17500.5n 0 17501.5n {vdd} 18000.5n {vdd} 18001.5n 0)
RMEM_B1 MEM_B1_L MEM_B1 500
VMEM_B2 MEM_B2_L 0 PWL(0 0 500.5n 0 501.5n {vdd} 1000.5n {vdd} 1001.5n 0 1500.5n 0 1501.5n {vdd} 2000.5n {vdd} 2001.5n 0 5500.5n 0 5501.5n {vdd} 6000.5n {vdd} 6001.5n 0 13000.5n 0 13001.5n {vdd} 13500.5n {vdd} 13501.5n 0 14000.5n 0 14001.5n {vdd} 14500.5n {vdd} 14501.5n 0 18000.5n 0 18001.5n {vdd} 18500.5n {vdd} 18501.5n 0)
RMEM_B2 MEM_B2_L MEM_B2 500
VSEND_A1 SEND_A1_L 0 PWL(0 0 4000.5n 0 4001.5n {vdd} 4500.5n {vdd} 4501.5n 0 5000.5n 0 5001.5n {vdd} 6000.5n {vdd} 6001.5n 0 8000.5n 0 8001.5n {vdd} 8500.5n {vdd} 8501.5n 0 10000.5n 0 10001.5n {vdd} 10500.5n {vdd} 10501.5n 0 12000.5n 0 12001.5n {vdd} 12500.5n {vdd} 12501.5n 0 16500.5n 0 16501.5n {vdd} 17000.5n {vdd} 17001.5n 0 17500.5n 0 17501.5n {vdd} 18500.5n {vdd} 18501.5n 0 20500.5n 0 20501.5n {vdd} 21000.5n {vdd} 21001.5n 0)
RSEND_A1 SEND_A1_L SEND_A1 500
VSEND_A2 SEND_A2_L 0 PWL(0 0 4500.5n 0 4501.5n {vdd} 6000.5n {vdd} 6001.5n 0 8500.5n 0 8501.5n {vdd} 9000.5n {vdd} 9001.5n 0 17000.5n 0 17001.5n {vdd} 18500.5n {vdd} 18501.5n 0 21000.5n 0 21001.5n {vdd} 21500.5n {vdd} 21501.5n 0)
RSEND_A2 SEND_A2_L SEND_A2 500
VSEND_B1 SEND_B1_L 0 PWL(0 0 2000.5n 0 2001.5n {vdd} 2500.5n {vdd} 2501.5n 0 3000.5n 0 3001.5n {vdd} 4000.5n {vdd} 4001.5n 0 6000.5n 0 6001.5n {vdd} 6500.5n {vdd} 6501.5n 0 7000.5n 0 7001.5n {vdd} 8000.5n {vdd} 8001.5n 0 14500.5n 0 14501.5n {vdd} 15000.5n {vdd} 15001.5n 0 15500.5n 0 15501.5n {vdd} 16500.5n {vdd} 16501.5n 0 18500.5n 0 18501.5n {vdd} 19000.5n {vdd} 19001.5n 0 19500.5n 0 19501.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RSEND_B1 SEND_B1_L SEND_B1 500
VSEND_B2 SEND_B2_L 0 PWL(0 0 2500.5n 0 2501.5n {vdd} 4000.5n {vdd} 4001.5n 0 6500.5n 0 6501.5n {vdd} 8000.5n {vdd} 8001.5n 0 15000.5n 0 15001.5n {vdd} 16500.5n {vdd} 16501.5n 0 19000.5n 0 19001.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RSEND_B2 SEND_B2_L SEND_B2 500
VRPA RPA_L 0 PWL(0 0 3500.5n 0 3501.5n {vdd} 4000.5n {vdd} 4001.5n 0 7500.5n 0 7501.5n {vdd} 8000.5n {vdd} 8001.5n 0 16000.5n 0 16001.5n {vdd} 16500.5n {vdd} 16501.5n 0 20000.5n 0 20001.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RRPA RPA_L RPA 500
VRPB RPB_L 0 PWL(0 0 1500.5n 0 1501.5n {vdd} 2000.5n {vdd} 2001.5n 0 5500.5n 0 5501.5n {vdd} 6000.5n {vdd} 6001.5n 0 14000.5n 0 14001.5n {vdd} 14500.5n {vdd} 14501.5n 0 18000.5n 0 18001.5n {vdd} 18500.5n {vdd} 18501.5n 0)
RRPB RPB_L RPB 500
VIA_A IA_A_L 0 PWL(0 0 3000.5n 0 3001.5n {vdd} 3500.5n {vdd} 3501.5n 0 7000.5n 0 7001.5n {vdd} 8000.5n {vdd} 8001.5n 0 9500.5n 0 9501.5n {vdd} 10000.5n {vdd} 10001.5n 0 10500.5n 0 10501.5n {vdd} 12000.5n {vdd} 12001.5n 0 15500.5n 0 15501.5n {vdd} 16500.5n {vdd} 16501.5n 0 19500.5n 0 19501.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RIA_A IA_A_L IA_A 500
VIA_B IA_B_L 0 PWL(0 0 5000.5n 0 5001.5n {vdd} 6000.5n {vdd} 6001.5n 0 17500.5n 0 17501.5n {vdd} 18000.5n {vdd} 18001.5n 0)
RIA_B IA_B_L IA_B 500
VIA_D IA_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 3000.5n {vdd} 3001.5n 0 3500.5n 0 3501.5n {vdd} 5000.5n {vdd} 5001.5n 0 6000.5n 0 6001.5n {vdd} 7000.5n {vdd} 7001.5n 0 8000.5n 0 8001.5n {vdd} 9500.5n {vdd} 9501.5n 0 10000.5n 0 10001.5n {vdd} 10500.5n {vdd} 10501.5n 0 12000.5n 0 12001.5n {vdd} 15500.5n {vdd} 15501.5n 0 16500.5n 0 16501.5n {vdd} 17500.5n {vdd} 17501.5n 0 18000.5n 0 18001.5n {vdd} 19500.5n {vdd} 19501.5n 0 20500.5n 0 20501.5n {vdd})
RIA_D IA_D_L IA_D 500
VIB_A IB_A_L 0 PWL(0 0 3500.5n 0 3501.5n {vdd} 4000.5n {vdd} 4001.5n 0 7000.5n 0 7001.5n {vdd} 8000.5n {vdd} 8001.5n 0 15500.5n 0 15501.5n {vdd} 16500.5n {vdd} 16501.5n 0 19500.5n 0 19501.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RIB_A IB_A_L IB_A 500
VIB_B IB_B_L 0 PWL(0 0 5000.5n 0 5001.5n {vdd} 6000.5n {vdd} 6001.5n 0 18000.5n 0 18001.5n {vdd} 18500.5n {vdd} 18501.5n 0)
RIB_B IB_B_L IB_B 500
VIB_D IB_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 3500.5n {vdd} 3501.5n 0 4000.5n 0 4001.5n {vdd} 5000.5n {vdd} 5001.5n 0 6000.5n 0 6001.5n {vdd} 7000.5n {vdd} 7001.5n 0 8000.5n 0 8001.5n {vdd} 15500.5n {vdd} 15501.5n 0 16500.5n 0 16501.5n {vdd} 18000.5n {vdd} 18001.5n 0 18500.5n 0 18501.5n {vdd} 19500.5n {vdd} 19501.5n 0 20500.5n 0 20501.5n {vdd})
RIB_D IB_D_L IB_D 500
VI0_A I0_A_L 0 PWL(0 0 3000.5n 0 3001.5n {vdd} 4000.5n {vdd} 4001.5n 0 7000.5n 0 7001.5n {vdd} 8000.5n {vdd} 8001.5n 0 9000.5n 0 9001.5n {vdd} 10000.5n {vdd} 10001.5n 0 10500.5n 0 10501.5n {vdd} 12000.5n {vdd} 12001.5n 0 15500.5n 0 15501.5n {vdd} 16500.5n {vdd} 16501.5n 0 19500.5n 0 19501.5n {vdd} 20500.5n {vdd} 20501.5n 0)
RI0_A I0_A_L I0_A 500
VI0_B I0_B_L 0 PWL(0 0 5000.5n 0 5001.5n {vdd} 6000.5n {vdd} 6001.5n 0 17500.5n 0 17501.5n {vdd} 18500.5n {vdd} 18501.5n 0)
RI0_B I0_B_L I0_B 500
VI0_D I0_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 3000.5n {vdd} 3001.5n 0 4000.5n 0 4001.5n {vdd} 5000.5n {vdd} 5001.5n 0 6000.5n 0 6001.5n {vdd} 7000.5n {vdd} 7001.5n 0 8000.5n 0 8001.5n {vdd} 9000.5n {vdd} 9001.5n 0 10000.5n 0 10001.5n {vdd} 10500.5n {vdd} 10501.5n 0 12000.5n 0 12001.5n {vdd} 15500.5n {vdd} 15501.5n 0 16500.5n 0 16501.5n {vdd} 17500.5n {vdd} 17501.5n 0 18500.5n 0 18501.5n {vdd} 19500.5n {vdd} 19501.5n 0 20500.5n 0 20501.5n {vdd})
RI0_D I0_D_L I0_D 500
VIIN IIN_L 0 PWL(0 0 1000.5n 0 1001.5n {vdd} 2000.5n {vdd} 2001.5n 0 13500.5n 0 13501.5n {vdd} 14500.5n {vdd} 14501.5n 0)
RIIN IIN_L IIN 500
VIIN_D IIN_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 1000.5n {vdd} 1001.5n 0 2000.5n 0 2001.5n {vdd} 13500.5n {vdd} 13501.5n 0 14500.5n 0 14501.5n {vdd})
RIIN_D IIN_D_L IIN_D 500
VICAL_ON ICAL_ON_L 0 PWL(0 0)
RICAL_ON ICAL_ON_L ICAL_ON 500
VICAL_D ICAL_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd})
RICAL_D ICAL_D_L ICAL_D 500
VIOFF_ON IOFF_ON_L 0 PWL(0 0 1000.5n 0 1001.5n {vdd} 2000.5n {vdd} 2001.5n 0 13500.5n 0 13501.5n {vdd} 14500.5n {vdd} 14501.5n 0)
RIOFF_ON IOFF_ON_L IOFF_ON 500
VIOFF_D IOFF_D_L 0 PWL(0 0 0.5n 0 1.5n {vdd} 1000.5n {vdd} 1001.5n 0 2000.5n 0 2001.5n {vdd} 13500.5n {vdd} 13501.5n 0 14500.5n 0 14501.5n {vdd})
RIOFF_D IOFF_D_L IOFF_D 500
VREAD_A READ_A_L 0 PWL(0 0 2000.5n 0 2001.5n {vdd} 3000.5n {vdd} 3001.5n 0 6000.5n 0 6001.5n {vdd} 7000.5n {vdd} 7001.5n 0 14500.5n 0 14501.5n {vdd} 15500.5n {vdd} 15501.5n 0 18500.5n 0 18501.5n {vdd} 19500.5n {vdd} 19501.5n 0)
RREAD_A READ_A_L READ_A 500
VREAD_B READ_B_L 0 PWL(0 0 4000.5n 0 4001.5n {vdd} 5000.5n {vdd} 5001.5n 0 8000.5n 0 8001.5n {vdd} 9000.5n {vdd} 9001.5n 0 10000.5n 0 10001.5n {vdd} 10500.5n {vdd} 10501.5n 0 12000.5n 0 12001.5n {vdd} 12500.5n {vdd} 12501.5n 0 16500.5n 0 16501.5n {vdd} 17500.5n {vdd} 17501.5n 0 20500.5n 0 20501.5n {vdd} 21500.5n {vdd} 21501.5n 0)
RREAD_B READ_B_L READ_B 500
VTRACK_A TRACK_A 0 PWL(0 0 50.0n 0 50.1n 1 999.0n 1 999.1n 0 3050.0n 0 3050.1n 1 3999.0n 1 3999.1n 0 7050.0n 0 7050.1n 1 7999.0n 1 7999.1n 0 9050.0n 0 9050.1n 1 9999.0n 1 9999.1n 0 10550.0n 0 10550.1n 1 11999.0n 1 11999.1n 0 12550.0n 0 12550.1n 1 13499.0n 1 13499.1n 0 15550.0n 0 15550.1n 1 16499.0n 1 16499.1n 0 19550.0n 0 19550.1n 1 20499.0n 1 20499.1n 0)
VTRACK_B TRACK_B 0 PWL(0 0 50.0n 0 50.1n 1 1999.0n 1 1999.1n 0 5050.0n 0 5050.1n 1 5999.0n 1 5999.1n 0 12550.0n 0 12550.1n 1 14499.0n 1 14499.1n 0 17550.0n 0 17550.1n 1 18499.0n 1 18499.1n 0)

XLOOP IA IB I0 IINP IINN ICAL IOFF VBN VNC REPLO REPHI
+ VSS VSS MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D CLK VDD VSS ft_loop

* Read a pair back by clamping the bus it sends to at the virtual ground of the pair's own last memorize,
* held by a bench track-and-hold. The floating bus itself moves by 15 mV with the charge of the opening
* switches, which is worth 60 nA through the sender's output conductance.
.model bench_track sw vt=0.5 vh=0.1 ron=1 roff=1e15
ETA TA 0 xloop.bus_a 0 1
STA TA HA TRACK_A 0 bench_track
CHA HA 0 1p
ETB TB 0 xloop.bus_b 0 1
STB TB HB TRACK_B 0 bench_track
CHB HB 0 1p
EA CLA 0 HB 0 1
VAMMA CLA CLA2 0
XRDA CLA2 READ_A xloop.bus_a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
EB CLB 0 HA 0 1
VAMMB CLB CLB2 0
XRDB CLB2 READ_B xloop.bus_b VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save i(vamma) i(vammb) i(vmia) i(vmib) i(vmi0) i(vminp) i(vminn) i(vmoff) v(replo) v(rephi)
echo "loop_step: 44 periods of 500 ns"
tran 0.5n 22000n
let bad = 0
let worst = 0

* take Iref from the reference halves
let ia_ref = 1e99
meas tran ia_ref avg i(vmia) from=1435n to=1495n
if ia_ref > 1e98
  let bad = bad + 1
end
let ib_ref = 1e99
meas tran ib_ref avg i(vmib) from=1435n to=1495n
if ib_ref > 1e98
  let bad = bad + 1
end
let iref = ia_ref + ib_ref
let iref_ua = iref/1u
echo "loop_step: Iref $&iref_ua uA from I_A + I_B"

* read each held current back over the last 60 ns of its period
* check input 0
let inp_p1 = 1e99
meas tran inp_p1 avg i(vminp) from=1435n to=1495n
if inp_p1 > 1e98
  let bad = bad + 1
end
let inn_p1 = 1e99
meas tran inn_p1 avg i(vminn) from=1435n to=1495n
if inn_p1 > 1e98
  let bad = bad + 1
end
let off_p1 = 1e99
meas tran off_p1 avg i(vmoff) from=1435n to=1495n
if off_p1 > 1e98
  let bad = bad + 1
end
let inp_p2 = 1e99
meas tran inp_p2 avg i(vminp) from=1935n to=1995n
if inp_p2 > 1e98
  let bad = bad + 1
end
let inn_p2 = 1e99
meas tran inn_p2 avg i(vminn) from=1935n to=1995n
if inn_p2 > 1e98
  let bad = bad + 1
end
let off_p2 = 1e99
meas tran off_p2 avg i(vmoff) from=1935n to=1995n
if off_p2 > 1e98
  let bad = bad + 1
end
let ideal = inp_p1 - inn_p1 - off_p1 + inp_p2 - inn_p2 - off_p2
meas tran replo_v find v(replo) at=1995n
meas tran rephi_v find v(rephi) at=1995n
echo "input 0: replica outputs at the end of sampling $&replo_v V (level Iref/4) and $&rephi_v V (level 3 Iref/4)"
let held1 = 1e99
meas tran held1 avg i(vamma) from=2435n to=2495n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vamma) from=2935n to=2995n
if held2 > 1e98
  let bad = bad + 1
end
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 0, sampling: copiers B1 $&h1 uA, B2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vammb) from=4435n to=4495n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vammb) from=4935n to=4995n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=3435n to=3495n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=3435n to=3495n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=3435n to=3495n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=3935n to=3995n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=3935n to=3995n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=3935n to=3995n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 0*ib_p1 + i0_p2 + 1*ib_p2 + 0*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 0, step 1, digits 10: copiers A1 $&h1 uA, A2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vamma) from=6435n to=6495n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vamma) from=6935n to=6995n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=5435n to=5495n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=5435n to=5495n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=5435n to=5495n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=5935n to=5995n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=5935n to=5995n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=5935n to=5995n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 1*ib_p1 + i0_p2 + 1*ib_p2 + 1*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 0, step 2, digits 11: copiers B1 $&h1 uA, B2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vammb) from=8435n to=8495n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vammb) from=8935n to=8995n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=7435n to=7495n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=7435n to=7495n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=7435n to=7495n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=7935n to=7995n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=7935n to=7995n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=7935n to=7995n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 1*ib_p1 + i0_p2 + 1*ib_p2 + 1*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 0, step 3, digits 11: copiers A1 $&h1 uA, A2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"

* check input 1
let inp_p1 = 1e99
meas tran inp_p1 avg i(vminp) from=13935n to=13995n
if inp_p1 > 1e98
  let bad = bad + 1
end
let inn_p1 = 1e99
meas tran inn_p1 avg i(vminn) from=13935n to=13995n
if inn_p1 > 1e98
  let bad = bad + 1
end
let off_p1 = 1e99
meas tran off_p1 avg i(vmoff) from=13935n to=13995n
if off_p1 > 1e98
  let bad = bad + 1
end
let inp_p2 = 1e99
meas tran inp_p2 avg i(vminp) from=14435n to=14495n
if inp_p2 > 1e98
  let bad = bad + 1
end
let inn_p2 = 1e99
meas tran inn_p2 avg i(vminn) from=14435n to=14495n
if inn_p2 > 1e98
  let bad = bad + 1
end
let off_p2 = 1e99
meas tran off_p2 avg i(vmoff) from=14435n to=14495n
if off_p2 > 1e98
  let bad = bad + 1
end
let ideal = inp_p1 - inn_p1 - off_p1 + inp_p2 - inn_p2 - off_p2
meas tran replo_v find v(replo) at=14495n
meas tran rephi_v find v(rephi) at=14495n
echo "input 1: replica outputs at the end of sampling $&replo_v V (level Iref/4) and $&rephi_v V (level 3 Iref/4)"
let held1 = 1e99
meas tran held1 avg i(vamma) from=14935n to=14995n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vamma) from=15435n to=15495n
if held2 > 1e98
  let bad = bad + 1
end
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 1, sampling: copiers B1 $&h1 uA, B2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vammb) from=16935n to=16995n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vammb) from=17435n to=17495n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=15935n to=15995n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=15935n to=15995n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=15935n to=15995n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=16435n to=16495n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=16435n to=16495n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=16435n to=16495n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 1*ib_p1 + i0_p2 + 1*ib_p2 + 1*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 1, step 1, digits 11: copiers A1 $&h1 uA, A2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vamma) from=18935n to=18995n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vamma) from=19435n to=19495n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=17935n to=17995n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=17935n to=17995n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=17935n to=17995n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=18435n to=18495n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=18435n to=18495n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=18435n to=18495n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 0*ib_p1 + i0_p2 + 1*ib_p2 + 0*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 1, step 2, digits 10: copiers B1 $&h1 uA, B2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"
let held1 = 1e99
meas tran held1 avg i(vammb) from=20935n to=20995n
if held1 > 1e98
  let bad = bad + 1
end
let held2 = 1e99
meas tran held2 avg i(vammb) from=21435n to=21495n
if held2 > 1e98
  let bad = bad + 1
end
let i0_p1 = 1e99
meas tran i0_p1 avg i(vmi0) from=19935n to=19995n
if i0_p1 > 1e98
  let bad = bad + 1
end
let ia_p1 = 1e99
meas tran ia_p1 avg i(vmia) from=19935n to=19995n
if ia_p1 > 1e98
  let bad = bad + 1
end
let ib_p1 = 1e99
meas tran ib_p1 avg i(vmib) from=19935n to=19995n
if ib_p1 > 1e98
  let bad = bad + 1
end
let i0_p2 = 1e99
meas tran i0_p2 avg i(vmi0) from=20435n to=20495n
if i0_p2 > 1e98
  let bad = bad + 1
end
let ia_p2 = 1e99
meas tran ia_p2 avg i(vmia) from=20435n to=20495n
if ia_p2 > 1e98
  let bad = bad + 1
end
let ib_p2 = 1e99
meas tran ib_p2 avg i(vmib) from=20435n to=20495n
if ib_p2 > 1e98
  let bad = bad + 1
end
let ideal = -2*s + i0_p1 + 1*ia_p1 + 1*ib_p1 + i0_p2 + 1*ib_p2 + 1*ia_p2
let s = held1 + held2
let err = 100*abs(s - ideal)/iref
if err > worst
  let worst = err
end
let h1 = held1/1u
let h2 = held2/1u
let su = s/iref
let iu = ideal/iref
echo "input 1, step 3, digits 11: copiers A1 $&h1 uA, A2 $&h2 uA, S $&su Iref, ideal $&iu Iref, error $&err %"

* compare A1 one period after a step of Iref/2 with A1 after three periods
let one = 1e99
meas tran one avg i(vammb) from=10435n to=10495n
if one > 1e98
  let bad = bad + 1
end
let three = 1e99
meas tran three avg i(vammb) from=12435n to=12495n
if three > 1e98
  let bad = bad + 1
end
let settle = 100*abs(one - three)/iref
let o1 = one/1u
let o3 = three/1u
echo "settling: A1 holds $&o1 uA after one period and $&o3 uA after three"
if bad > 0
  echo "loop_step: $&bad measurements failed"
  quit 1
end
echo "step_error_pct = $&worst"
echo "settle_error_pct = $&settle"
.endc
.end
