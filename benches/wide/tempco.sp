PIGRA wide-input variant tempco: trimmed output from -20 to 85 C
* ----------------------------------------------------------------------------
* tempco.sp : variant, output against temperature after trim
* ----------------------------------------------------------------------------
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
set wr_singlescale
set wr_vecnames
set vce_run = 0
set op_dev_mv = 0
source benches/lib/trim_search.ctl

* ---- Sweep at the corner's supply, 1 mA ----
* At the default reltol the continued point at 85 C stopped 56 uV short of
* a fresh one, so the sweep converges ten times tighter.
option reltol=1e-5
dc temp -20 85 5
set tempco_plot = "$curplot"
source benches/lib/vce.ctl
wrdata tempco.dat v(out)
let vout_cold = v(out)[0]
let vout_hot = v(out)[21]
set vout_cold_v = "$&vout_cold"
set vout_hot_v = "$&vout_hot"

* ---- Both ends confirmed ----
set op_index = 0
option temp = -20
source benches/lib/op_check.ctl
setplot $tempco_plot
set op_index = 21
option temp = 85
source benches/lib/op_check.ctl
echo "trim_code = $trim_best"
echo "vout_cold_v = $vout_cold_v"
echo "vout_hot_v = $vout_hot_v"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $op_dev_mv"
.endc
.end
