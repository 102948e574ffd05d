op_check known answer
* ----------------------------------------------------------------------------
* op_check_known.sp : stand-in output that a transient moves by a known step
* ----------------------------------------------------------------------------
* OUT is 1.5 V plus 1 mV a volt of VIN. One microsecond into a transient it
* steps by step_mv with VSTEP, which holds 0 V in every DC analysis, so the
* DC point and the transient's end differ by that much: 2 mV in the first
* check and 0.5 mV in the second.
.param step_mv = 0

VIN in 0 0
VSTEP st 0 dc 0 pwl(0 0 1u 0 1.01u 1)
BOUT out 0 V = 1.5 + 0.001 * v(in) + {step_mv} / 1000 * v(st)
ROUT out 0 1k

.control
set op_dev_mv = 0
set op_index = -1
alterparam step_mv = 2.0
reset
op
source benches/lib/op_check.ctl
echo "first = $op_dev_mv"
alterparam step_mv = 0.5
reset
op
source benches/lib/op_check.ctl
echo "largest = $op_dev_mv"

* the reference at index 3 of the sweep reads 1.503 V, 1 mV above the
* transient's end with the 2 mV step; the reset puts VIN back to 0 V, where
* the sweep would leave it at 4 V
set op_dev_mv = 0
set op_index = 3
alterparam step_mv = 2
reset
dc vin 0 4 1
reset
source benches/lib/op_check.ctl
echo "indexed = $op_dev_mv"
.endc
.end
