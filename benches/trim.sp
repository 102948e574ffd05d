PIGRA trim: output after the code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* trim.sp : output error after trim
* ----------------------------------------------------------------------------
.include benches/harness.inc

.control
set vce_run = 0
source benches/lib/trim_search.ctl

* ---- Trimmed output at the search conditions ----
alterparam vsearch = 1
reset
dc temp 27 27 1
source benches/lib/vce.ctl
let vout_err = (v(out) - 1.5) / 1.5 * 100
echo "trim_code = $trim_best"
echo "trim_step_mv = $trim_step_mv"
echo "vout_err_pct = $&vout_err"
echo "vce_max_v = $vce_run"
.endc
.end
