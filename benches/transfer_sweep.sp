front end and mirror array over temperature, ideal conversion for the nominal transfer
.include spice/ft_frontend.spice
VDD vdd 0 {vdd}
XFE ip ic vdd 0 ft_frontend
XMIR ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror

* outputs held at the bus voltage of the copiers
VIA ia 0 0.8
VIB ib 0 0.8
VI0 i0 0 0.8
VINP iinp 0 0.8
VINN iinn 0 0.8
VCAL ical 0 0.8
VOFF ioff 0 0.8
VLL lvllo 0 0.9
VLH lvlhi 0 0.9

.control
set num_threads=1
save i(via) i(vib) i(vinp) i(vinn) i(vcal) i(voff)
dc temp -40 125 15

* convert as a converter calibrated on the same currents would
let scale = -(i(via) + i(vib))
let iin = -i(vinp) - i(vinn)
let ical = -i(vcal)
let code = 1024 + 1024*(-0.25 + 2*(iin - ical)/scale)
let ratio = iin/scale

* print the code at each temperature step
let k = 0
while k < length(code)
  let c = code[k]
  let r = ratio[k]
  let t = -40 + 15*k
  echo "temp_$&k = $&t"
  echo "code_$&k = $&c"
  echo "ratio_$&k = $&r"
  let k = k + 1
end
let span = code[length(code)-1] - code[0]
echo "code_span = $&span"
.endc
.end
