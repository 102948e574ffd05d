Trim search known answer
* ----------------------------------------------------------------------------
* trim_known.sp : stand-in output with a known best code
* ----------------------------------------------------------------------------
* The output rises 4.5 mV a code and 1 mV/K, and is 10 mV high away from the
* search conditions, so a search at the wrong temperature or supply picks
* another code. The hierarchy gives vce.ctl its nodes.
* Every DC solution lies false_mv above the state that a transient holds
* from its own operating point (VFALSE is 1 V in DC and 0 V from the
* transient's first point), as a sweep continued from a false start does.
* drift_mv makes the output ramp through the whole transient, so no code
* has a settled state. curve bends the output down on both sides of code 4.
.param trim_code = 0
.param vsearch = 0
.param offset = 1.4830
.param slope = 0.0045
.param false_mv = 0
.param drift_mv = 0
.param curve = 0
.temp 85

VCODE code 0 dc {trim_code}
VFALSE fs 0 dc 1 pwl(0 0 10u 0)
VRAMP ramp 0 dc 0 pwl(0 0 10u 1)
BOUT out 0 V = {offset} + {slope} * v(code) + 0.001 * (temper - 27) + 0.01 * (1 - {vsearch})
+ + ({false_mv} * v(fs) + {drift_mv} * v(ramp)) / 1000 - {curve} * (v(code) - 4) ^ 2
ROUT out 0 1k

.subckt fake_core C1 C2
RE1 C1 E 1k
RE2 E 0 1k
RE3 C2 E2 1k
RE4 E2 0 3k
.ends fake_core

.subckt fake_open VDD
VC1 c1 0 1.2
VC2 c2 0 1.0
XCORE c1 c2 fake_core
.ends fake_open

.subckt fake_top VDD
XO VDD fake_open
.ends fake_top

XDUT vdd fake_top
VDD vdd 0 3.3

.control
set macro = xdut.xo
set vce_run = 0
source benches/lib/trim_search.ctl
op
echo "picked = $trim_best"
echo "moved = $trim_move_mv"
echo "replaced = $trim_swept_mv"
echo "step = $trim_step_mv"
echo "vout_after = $&v(out)"
echo "vce_after = $vce_run"
.endc
.end
