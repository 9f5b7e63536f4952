front end and mirror array at both supply limits, ideal conversion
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
save i(via) i(vib) i(vinp) i(vinn) i(vcal)

* convert at 1.62 V and at 1.98 V
alter VDD dc=1.62
op
let code_low = 1024 + 1024*(-0.25 + 2*(-i(vinp) - i(vinn) + i(vcal))/(-(i(via) + i(vib))))
echo "code_162 = $&code_low"
set low = $&code_low
alter VDD dc=1.98
op
let code_high = 1024 + 1024*(-0.25 + 2*(-i(vinp) - i(vinn) + i(vcal))/(-(i(via) + i(vib))))
echo "code_198 = $&code_high"
let shift = code_high - $low
echo "shift_lsb = $&shift"
.endc
.end
