comparator offset and decision time
* clock through a source impedance
VCLK clksrc 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
RCLK clksrc clk 200
CCLK clk 0 20f
VDD vdd 0 {vdd}
* input: slow current ramp from -2 uA to +2 uA, net into IN
IIN 0 in pwl(0 -2u 40u 2u)
X1 in clk q vdd 0 ft_comparator
CQ q 0 5f
.control
set num_threads=1
save v(q) v(clk) v(in) v(x1.ref)
tran 1n 40u
* Skip the first microsecond, where the SR latch settles from its power-up state.
meas tran tflip when v(q)=0.9 rise=1 from=1u
let ioff = -2u + 4u*(tflip-250n)/40u
let ioffn = ioff*1e9
echo "offset_na = $&ioffn"
.endc
.end
