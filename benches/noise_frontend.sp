* noise_frontend

.include spice/ft_frontend.spice
.param share=0.37

* hold the mirror outputs at the bus voltage
VDD VDD 0 dc {vdd}
XFE IP IC VDD 0 ft_frontend
XMIR IP IC IA IB I0 IINP IINN ICAL IOFF LVLLO LVLHI VBN VNC VDD 0 ft_mirror
VIA IA 0 0.8
VIB IB 0 0.8
VI0 I0 0 0.8
VINP IINP 0 0.8
VINN IINN 0 0.8
VCAL ICAL 0 0.8
VOFF IOFF 0 0.8
VLL LVLLO 0 0.9
VLH LVLHI 0 0.9

* sum the sampled errors, 1 V per A
* A conversion samples Iin - Ioff. Calibration samples Ical - Ioff once, and its scale I_A + I_B
* enters every code in proportion to the share (Iin - Ical)/(I_A + I_B).
HCONV CONV 0 poly(3) VINP VINN VOFF 0 1 1 1
HCAL CAL 0 poly(4) VCAL VOFF VIA VIB 0 1 1 {share} {share}

* give the noise analysis a reference input
VNREF NREF 0 dc 0 ac 1
RNREF NREF 0 1k

.control
set num_threads=1
set sqrnoise = no
set wr_singlescale
set wr_vecnames

* find the share at the operating point
op
let scale = i(via) + i(vib)
let share_now = (i(vinp) + i(vinn) - i(vcal))/scale
let iin_now = i(vinp) + i(vinn)
let ioff_now = -i(voff)
echo "front end: Iref $&scale A, Iin $&iin_now A, Ioff $&ioff_now A, share $&share_now"
alterparam share = $&share_now
reset

* write the conversion error spectrum
noise v(conv) vnref dec 20 1 1g
setplot previous
wrdata noise_conversion.txt onoise_spectrum

* write the calibration error spectrum
noise v(cal) vnref dec 20 1 1g
setplot previous
wrdata noise_calibration.txt onoise_spectrum

* print the scale and the code
setplot op1
let code_now = 1024 + 1024*(-0.25 + 2*share_now)
echo "iref = $&scale"
echo "code = $&code_now"
echo "share = $&share_now"
.endc
.end
