mirror array outputs at their operating voltages
VDD vdd 0 {vdd}
* front-end stand-in: bench currents through PMOS-like compliance
IPIN vdd ip 10u
ICIN vdd ic 6u
X1 ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror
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
op
let iref = -(i(via)+i(vib))
let iref_ua = -iref*1e6
echo "iref_ua = $&iref_ua"
let u = iref/8
let a = -i(via)/u
let b = -i(vib)/u
let z = -i(vi0)/u
let p = -i(vinp)/u
let n = i(vinn)/u
let c = -i(vcal)/u
let o = i(voff)/u
let ll = -i(vll)/u
let lh = -i(vlh)/u
echo "units ia $&a ib $&b i0 $&z inp $&p inn $&n cal $&c off $&o lvllo $&ll lvlhi $&lh"
print v(ip) v(ic) v(x1.refp) v(x1.pip) v(vbn) v(vnc) v(x1.vpc) v(x1.iam)
print -i(vdd)
.endc
.end
