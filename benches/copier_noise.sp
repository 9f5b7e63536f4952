* copier_noise

.include spice/ft_frontend.spice
.include spice/ft_loop.spice

VDD VDD 0 dc {vdd}
VSS VSS 0 0

* feed the loop from the front end and the mirror array
XFE IP IC VDD VSS ft_frontend
XMIR IP IC IA IB I0 IINP IINN ICAL IOFF REPLO REPHI VBN VNC VDD VSS ft_mirror

* load the replica outputs with the comparator inputs
XCMPLO REPLO VDD DLO VDD VSS ft_comparator
XCMPHI REPHI VDD DHI VDD VSS ft_comparator

* set the logic-level controls per case
VMA1 MEM_A1 0 0
VMA2 MEM_A2 0 0
VMB1 MEM_B1 0 0
VMB2 MEM_B2 0 0
VSA1 SEND_A1 0 0
VSA2 SEND_A2 0 0
VSB1 SEND_B1 0 0
VSB2 SEND_B2 0 0
VRPA RPA 0 0
VRPB RPB 0 0
VIAA IA_A 0 0
VIAB IA_B 0 0
VIAD IA_D 0 {vdd}
VIBA IB_A 0 0
VIBB IB_B 0 0
VIBD IB_D 0 {vdd}
VI0A I0_A 0 0
VI0B I0_B 0 0
VI0D I0_D 0 {vdd}
VIIN IIN 0 0
VIIND IIN_D 0 {vdd}
VCAL ICAL_ON 0 0
VCALD ICAL_D 0 {vdd}
VOFF IOFF_ON 0 0
VOFFD IOFF_D 0 {vdd}

XLOOP IA IB I0 IINP IINN ICAL IOFF VBN VNC REPLO REPHI
+ VSS VSS MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB
+ IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D VSS VDD VSS ft_loop

* memorize 0 or 2 units in a bench copier, to hold the other gates
* The bench copier takes the mirror's bias through 10 MOhm, which keeps its gates off the lines above 100 kHz.
RCALBN VBN CALBN 10meg
RCALNC VNC CALNC 10meg
XCAL CALBUS CALTX CALREP VDD VDD VSS VSS VSS CALBN CALNC VDD VSS ft_copier
XCALS1 CALSM xmir.refp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCALS2 CALSM xmir.refp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCALSC CALS xmir.vpc CALSM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCALON CALON 0 0
XCALSW CALS CALON CALBUS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCALDP CALS CALOFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCALOFF CALOFF 0 {vdd}
RCALTX CALTX VSS 1g
RCALREP CALREP VSS 1g
EPIN PIN 0 xcal.g 0 1

* Pin resistors hold the idle and sending gates at dc only. 1 GOhm against the 8 pF hold capacitor
* is a 20 Hz pole.
RPA1 PIN xloop.xa1.g 1g
RPA2 PIN xloop.xa2.g 1g
RPB1 PIN xloop.xb1.g 1g
RPB2 PIN xloop.xb2.g 1g

* probe each bus with a small current
IPROBEA VSS xloop.bus_a dc 0 ac 0
IPROBEB VSS xloop.bus_b dc 0 ac 0

* give the noise analysis a reference input, unconnected to the loop
VNREF NREF 0 dc 0 ac 1
RNREF NREF 0 1k

.control
set num_threads=1
set sqrnoise = no
set wr_singlescale
set wr_vecnames
op
set supply = "$&v(vdd)"
setplot const
let hi = $supply

* sample the input into B1, pair A idle
alter vmb1 dc = $&hi
alter viin dc = $&hi
alter viind dc = 0
alter voff dc = $&hi
alter voffd dc = 0
alter rpb1 = 1e15

* measure the sampling transfer, bus current to held current
alter @iprobeb[acmag] = 1
ac dec 20 1 1g
let held = mag(v(xloop.xb1.c))
let transfer = held/held[0]
let f3 = -1
meas ac f3 when transfer=0.70710678 fall=1
if f3 < 0
  echo "copier_noise: the sampling transfer never fell 3 dB"
  quit 1
end
let f3_mhz = f3/1e6
let rg = held[0]
echo "sampling: transfer -3 dB at $&f3_mhz MHz, $&rg V/A on the hold capacitor"
echo "transfer_f3db_mhz = $&f3_mhz"
echo "held_ohm_sample = $&rg"
wrdata copier_transfer.txt transfer
alter @iprobeb[acmag] = 0

* write each device's noise on the hold capacitor while sampling
noise v(xloop.xb1.c) vnref dec 20 1 1g 1
setplot previous
write copier_sample.raw
setplot const

* return the loop to idle
alter vmb1 dc = 0
alter viin dc = 0
alter viind dc = $&hi
alter voff dc = 0
alter voffd dc = $&hi
alter rpb1 = 1e9

* memorize in A1 with B1 and B2 sending, at the lowest then the highest held current
alter vma1 dc = $&hi
alter vsb1 dc = $&hi
alter vsb2 dc = $&hi
alter vi0a dc = $&hi
alter vi0d dc = 0
alter rpa1 = 1e15
let k = 0
repeat 2
  let on = hi*(1-k)
  let off = hi*k
  alter viaa dc = $&on
  alter viad dc = $&off
  alter vcalon dc = $&off
  alter vcaloff dc = $&on

  * measure the gate voltage per unit held current
  alter @iprobea[acmag] = 1
  ac lin 1 1k 1k
  let rg = mag(v(xloop.xa1.c))
  set rgv = "$&rg"
  alter @iprobea[acmag] = 0

  * write each device's noise on the hold capacitor
  noise v(xloop.xa1.c) vnref dec 20 1 1g 1
  setplot previous
  echo "residue step, held current case $&k: $rgv V/A on the hold capacitor"
  if k = 0
    echo "held_ohm_low = $rgv"
    write copier_step_low.raw
  else
    echo "held_ohm_high = $rgv"
    write copier_step_high.raw
  end
  setplot const
  let k = k + 1
end
.endc
.end
