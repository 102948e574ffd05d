PIGRA trim: output after the code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* trim.sp : output error after trim
* ----------------------------------------------------------------------------
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set vce_run = 0
set op_dev_mv = 0
set op_index = -1
source benches/lib/trim_search.ctl

* ---- Trimmed output at the search conditions ----
alterparam vsearch = 1
reset
dc temp 27 27 1
source benches/lib/vce.ctl
let vout_err = (v(out) - 1.5) / 1.5 * 100
set vout_err_pct = "$&vout_err"

* ---- Search point and this point, confirmed ----
let search_dev = abs((v(out) - 1.5) * 1e6 - $trim_vout_uv) / 1000
set op_dev_mv = "$&search_dev"
source benches/lib/op_check.ctl
echo "trim_code = $trim_best"
echo "trim_step_mv = $trim_step_mv"
echo "vout_err_pct = $vout_err_pct"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $op_dev_mv"
.endc
.end
