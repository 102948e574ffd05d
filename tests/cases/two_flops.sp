Two kit flip-flops on one clock through 1 kOhm
* ----------------------------------------------------------------------------
* two_flops.sp : ngspice stop at a slow clock edge
* ----------------------------------------------------------------------------
* make flops puts the kit's models and cells ahead of this deck. Each
* flip-flop divides the clock by two. The run with 2 ns edges stops with
* "timestep too small"; the same run with 0.1 ns edges reaches 100 us.

.param vddd   = 1.2
.param edge   = 2n
.param period = 100n

VLOGIC vddd 0 dc {vddd}
VCLK clk_src 0 pulse(0 {vddd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk 1k
X1 q1 clk d1 vddd vddd 0 sg13g2_dfrbpq_1
X2 d1 q1 vddd 0 sg13g2_inv_1
X3 q2 clk d2 vddd vddd 0 sg13g2_dfrbpq_1
X4 d2 q2 vddd 0 sg13g2_inv_1

.control
save v(clk)
tran 20n 100u
let reached = time[length(time) - 1] * 1e6
echo "reached_2ns_us = $&reached"

alterparam edge = 0.1n
reset
tran 20n 100u
let reached = time[length(time) - 1] * 1e6
echo "reached_0p1ns_us = $&reached"
.endc
.end
