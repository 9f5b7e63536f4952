ft_pnp_pair delta-VBE at equal emitter currents
VDD vdd 0 {vdd}

* pair under test
XDUT e1 e8 0 ft_pnp_pair

* bias reference, about 9 uA at tt, 5 uA at slow and 15 uA at fast
XMR g g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRR g 0 0 sky130_fd_pr__res_high_po_0p35 l=41

* matched mirror outputs, one into each emitter
XM1 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 d8 g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
VI1 d1 e1 0
VI8 d8 e8 0

* circuit temperature as a voltage
BT temp 0 V=temper

.control
set num_threads=1
save v(e1) v(e8) v(temp) i(vi1) i(vi8)
op

* scale delta-VBE to 27 C so that one window holds at every corner
let kelvin = v(temp) + 273.15
let dvbe_mv = 1000 * (v(e1) - v(e8))
let dvbe_27c_mv = dvbe_mv * 300.15 / kelvin
let i1_ua = 1e6 * i(vi1)
let i8_ua = 1e6 * i(vi8)
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_27c_mv = $&dvbe_27c_mv"
echo "i1_ua = $&i1_ua"
echo "i8_ua = $&i8_ua"
.endc
.end
