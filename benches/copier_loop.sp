* copier_loop

.include spice/ft_frontend.spice
.include spice/ft_loop.spice

VDD VDD 0 {vdd}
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

* Pin resistors hold the idle and sending gates at dc only. 10 MOhm against the hold capacitor is a
* 2.7 kHz pole, and it still wins over the switch leakage at 125 C.
RPA1 PIN xloop.xa1.g 10meg
RPA2 PIN xloop.xa2.g 10meg
RPB1 PIN xloop.xb1.g 10meg
RPB2 PIN xloop.xb2.g 10meg

* Break each loop at its memory gate. The copier's own sample switch is pulled off, and a bench copy of it
* closes the loop through the injection sources, so the operating point stays that of operation.
.subckt bench_break X G SAMPLE PULL VDD VSS
XPULL SAMPLE PULL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW X CLOSE NA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
VCLOSE CLOSE VSS 0
VINJ NB NA dc 0 ac 0
VIX NB G 0
IINJ VSS NB dc 0 ac 0
.ends
VPA1 PULLA1 0 0
VPA2 PULLA2 0 0
VPB1 PULLB1 0 0
VPB2 PULLB2 0 0
XBA1 xloop.xa1.x xloop.xa1.g xloop.sample_a1 PULLA1 VDD VSS bench_break
XBA2 xloop.xa2.x xloop.xa2.g xloop.sample_a2 PULLA2 VDD VSS bench_break
XBB1 xloop.xb1.x xloop.xb1.g xloop.sample_b1 PULLB1 VDD VSS bench_break
XBB2 xloop.xb2.x xloop.xb2.g xloop.sample_b2 PULLB2 VDD VSS bench_break

.control
set num_threads=1
op
set supply = "$&v(vdd)"
setplot const
let hi = $supply
let pm = vector(8)
let ugf = vector(8)
let room_x = vector(4)
let room_n = vector(4)

* Read the headroom on the schematic only, because an extracted copier's devices are renumbered.
* make blocks runs a copy with headroom set to 1.
let headroom = 0
let k = 0

* cases k = 0..7: copier A1 A2 B1 B2, each at a = 3/4 Iref (lowest held current) then a = -1/4 Iref
repeat 8
  let dut = floor(k/2)
  let high = k - 2*dut
  let pair = floor(dut/2)

  * reset the switches
  alter vma1 dc = 0
  alter vma2 dc = 0
  alter vmb1 dc = 0
  alter vmb2 dc = 0
  alter vsa1 dc = 0
  alter vsa2 dc = 0
  alter vsb1 dc = 0
  alter vsb2 dc = 0
  alter vrpa dc = 0
  alter vrpb dc = 0
  alter vpa1 dc = 0
  alter vpa2 dc = 0
  alter vpb1 dc = 0
  alter vpb2 dc = 0
  alter @v.xba1.vclose[dc] = 0
  alter @v.xba2.vclose[dc] = 0
  alter @v.xbb1.vclose[dc] = 0
  alter @v.xbb2.vclose[dc] = 0
  alter rpa1 = 1e7
  alter rpa2 = 1e7
  alter rpb1 = 1e7
  alter rpb2 = 1e7
  alter @v.xba1.vinj[acmag] = 0
  alter @v.xba2.vinj[acmag] = 0
  alter @v.xbb1.vinj[acmag] = 0
  alter @v.xbb2.vinj[acmag] = 0
  alter @i.xba1.iinj[acmag] = 0
  alter @i.xba2.iinj[acmag] = 0
  alter @i.xbb1.iinj[acmag] = 0
  alter @i.xbb2.iinj[acmag] = 0

  * steer I0 and, for the lowest held current, IA to the receiving bus
  let sel_a = hi*(1-pair)
  let sel_b = hi*pair
  let on_a = sel_a*(1-high)
  let on_b = sel_b*(1-high)
  let off_ia = hi*high
  alter vi0a dc = $&sel_a
  alter vi0b dc = $&sel_b
  alter vi0d dc = 0
  alter viaa dc = $&on_a
  alter viab dc = $&on_b
  alter viad dc = $&off_ia

  * senders hold J for the lowest held current and J + Iref/4 for the highest
  let calon = hi*high
  let caloff = hi*(1-high)
  alter vcalon dc = $&calon
  alter vcaloff dc = $&caloff
  if pair = 0
    alter vsb1 dc = $&hi
    alter vsb2 dc = $&hi
  else
    alter vsa1 dc = $&hi
    alter vsa2 dc = $&hi
  end

  * memorize in the copier under test, with the idle partner's replica on in the second period
  if dut = 0
    alter vma1 dc = $&hi
    alter vpa1 dc = $&hi
    alter @v.xba1.vclose[dc] = $&hi
    alter rpa1 = 1e15
    alter @v.xba1.vinj[acmag] = 1
  end
  if dut = 1
    alter vma2 dc = $&hi
    alter vrpa dc = $&hi
    alter vpa2 dc = $&hi
    alter @v.xba2.vclose[dc] = $&hi
    alter rpa2 = 1e15
    alter @v.xba2.vinj[acmag] = 1
  end
  if dut = 2
    alter vmb1 dc = $&hi
    alter vpb1 dc = $&hi
    alter @v.xbb1.vclose[dc] = $&hi
    alter rpb1 = 1e15
    alter @v.xbb1.vinj[acmag] = 1
  end
  if dut = 3
    alter vmb2 dc = $&hi
    alter vrpb dc = $&hi
    alter vpb2 dc = $&hi
    alter @v.xbb2.vclose[dc] = $&hi
    alter rpb2 = 1e15
    alter @v.xbb2.vinj[acmag] = 1
  end
  echo "case $&k: copier $&dut, high held current $&high"

  * read the amplifier and J headroom at the top held current
  if high = 1 and headroom = 1
    op
    if dut = 0
      let hx = v(xloop.xa1.x) - @m.xloop.xa1.xms.msky130_fd_pr__nfet_01v8[vdsat]
      let hn = v(xloop.xa1.n) - @m.xloop.xa1.xmb.msky130_fd_pr__nfet_01v8[vdsat]
    end
    if dut = 1
      let hx = v(xloop.xa2.x) - @m.xloop.xa2.xms.msky130_fd_pr__nfet_01v8[vdsat]
      let hn = v(xloop.xa2.n) - @m.xloop.xa2.xmb.msky130_fd_pr__nfet_01v8[vdsat]
    end
    if dut = 2
      let hx = v(xloop.xb1.x) - @m.xloop.xb1.xms.msky130_fd_pr__nfet_01v8[vdsat]
      let hn = v(xloop.xb1.n) - @m.xloop.xb1.xmb.msky130_fd_pr__nfet_01v8[vdsat]
    end
    if dut = 3
      let hx = v(xloop.xb2.x) - @m.xloop.xb2.xms.msky130_fd_pr__nfet_01v8[vdsat]
      let hn = v(xloop.xb2.n) - @m.xloop.xb2.xmb.msky130_fd_pr__nfet_01v8[vdsat]
    end
    echo "  X - Vdsat(XMS) $&hx V, N - Vdsat(XMB) $&hn V"
    set hxv = "$&hx"
    set hnv = "$&hn"
    setplot const
    let room_x[dut] = $hxv
    let room_n[dut] = $hnv
  end

  * inject voltage
  ac dec 10 10k 1g
  if dut = 0
    let tv = -v(xba1.na)/v(xba1.nb)
  end
  if dut = 1
    let tv = -v(xba2.na)/v(xba2.nb)
  end
  if dut = 2
    let tv = -v(xbb1.na)/v(xbb1.nb)
  end
  if dut = 3
    let tv = -v(xbb2.na)/v(xbb2.nb)
  end
  set vplot = $curplot

  * inject current
  alter @v.xba1.vinj[acmag] = 0
  alter @v.xba2.vinj[acmag] = 0
  alter @v.xbb1.vinj[acmag] = 0
  alter @v.xbb2.vinj[acmag] = 0
  if dut = 0
    alter @i.xba1.iinj[acmag] = 1
  end
  if dut = 1
    alter @i.xba2.iinj[acmag] = 1
  end
  if dut = 2
    alter @i.xbb1.iinj[acmag] = 1
  end
  if dut = 3
    alter @i.xbb2.iinj[acmag] = 1
  end
  ac dec 10 10k 1g
  if dut = 0
    let ti = i(v.xba1.vinj)/i(v.xba1.vix)
  end
  if dut = 1
    let ti = i(v.xba2.vinj)/i(v.xba2.vix)
  end
  if dut = 2
    let ti = i(v.xbb1.vinj)/i(v.xbb1.vix)
  end
  if dut = 3
    let ti = i(v.xbb2.vinj)/i(v.xbb2.vix)
  end

  * combine both injections
  let tvc = {$vplot}.tv
  let tl = (tvc*ti - 1)/(tvc + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let fu = -1
  meas ac fu when tmag=1 fall=1
  let pmk = -1
  if fu > 0
    meas ac phu find tph at=fu
    let pmk = 180 + phu
  end
  let dcg = db(tmag[0])
  echo "  dc loop gain $&dcg dB, unity gain $&fu Hz, phase margin $&pmk deg"
  set fuv = "$&fu"
  set pmv = "$&pmk"
  setplot const
  let ugf[k] = $fuv/1e6
  let pm[k] = $pmv
  let k = k + 1
end

* summarize
let pml = vector(4)
let pmh = vector(4)
let ul = vector(4)
let uh = vector(4)
let j = 0
repeat 4
  let pml[j] = pm[2*j]
  let pmh[j] = pm[2*j+1]
  let ul[j] = ugf[2*j]
  let uh[j] = ugf[2*j+1]
  let j = j + 1
end
let worst = vecmin(pm)
let worst_low = vecmin(pml)
let worst_high = vecmin(pmh)
let u_low = vecmin(ul)
let u_high = vecmax(uh)
let least_x = vecmin(room_x)
let least_n = vecmin(room_n)
if vecmin(ugf) > 0
  echo "pm_deg = $&worst"
  echo "pm_low_deg = $&worst_low"
  echo "pm_high_deg = $&worst_high"
  echo "ugf_mhz_low = $&u_low"
  echo "ugf_mhz_high = $&u_high"
  if headroom = 1
    echo "headroom_x_v = $&least_x"
    echo "headroom_n_v = $&least_n"
  end
else
  echo "copier_loop: a loop gain never crossed unity"
  quit 1
end
.endc
.end
