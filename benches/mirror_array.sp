* mirror array ratios with the front end

.include spice/ft_frontend.spice
.include spice/ft_opamp.spice
.include spice/ft_pnp_pair.spice

* supply, 10 us ramp
VS S 0 pwl(0 0 10u {vdd})
RS S VDD 10

* front end into the mirror array, with current sense
XFE IP IC VDD 0 ft_frontend
VP IP MP 0
VC IC MC 0
XMIR MP MC IA IB I0 IINP IINN ICAL IOFF LVLLO LVLHI VBN VNC VDD 0 ft_mirror

* hold the copier buses near 0.8 V and the level lines near 0.9 V
VIA IA 0 0.8
VIB IB 0 0.8
VI0 I0 0 0.8
VCAL ICAL 0 0.8
VOFF IOFF 0 0.8
VINP IINP 0 0.8
VINN IINN 0 0.8
VLL LVLLO 0 0.9
VLH LVLHI 0 0.9

* The default reltol of 1e-3 is close to the errors measured here.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
save vp#branch vc#branch via#branch vib#branch vi0#branch vcal#branch voff#branch
save vinp#branch vinn#branch vll#branch vlh#branch

* ramp up and let the front end settle
echo "mirror_array: 10 us ramp, 20 us settling"
tran 50n 30u 0 100n
let last = length(time) - 1

* take the final currents, sourced positive
let ip = i(vp)[last]
let ic = i(vc)[last]
let ia = i(via)[last]
let ib = i(vib)[last]
let i0 = i(vi0)[last]
let ical = i(vcal)[last]
let ioff = -i(voff)[last]
let iinp = i(vinp)[last]
let iinn = -i(vinn)[last]
let lvllo = i(vll)[last]
let lvlhi = i(vlh)[last]

* compare with the unit counts, from the currents that reach the array
let iref_ideal = ic + 3/8*ip
let iref = ia + ib
let ratio = (iinp - iinn)/iref
let ratio_ideal = (7/8*ip - 4/5*ic)/iref_ideal
let ip_ua = ip*1e6
let ic_ua = ic*1e6
let iref_ua = iref*1e6
print ip_ua ic_ua iref_ua ratio ratio_ideal

* express each error in percent of its ideal value
let scale_error_pct = 100*(iref/iref_ideal - 1)
let i0_error_pct = 100*(i0/(iref_ideal/4) - 1)
let ical_error_pct = 100*(ical/(3/8*iref_ideal) - 1)
let ioff_error_pct = 100*(ioff/(iref_ideal/4) - 1)
let lvllo_error_pct = 100*(lvllo/(14/8*iref_ideal) - 1)
let lvlhi_error_pct = 100*(lvlhi/(10/8*iref_ideal) - 1)
let iinp_error_pct = 100*(iinp/(7/8*ip) - 1)
let iinn_error_pct = 100*(iinn/(4/5*ic) - 1)
print scale_error_pct i0_error_pct ical_error_pct ioff_error_pct lvllo_error_pct lvlhi_error_pct
print iinp_error_pct iinn_error_pct

* the ratio error in percent of Iref, the judged figure
let ratio_error_pct = 100*(ratio - ratio_ideal)
print ratio_error_pct
.endc

.end
