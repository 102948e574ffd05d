*ng_script
* ----------------------------------------------------------------------------
* trim.ctl : output error after trim
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set vce_run = 0
source benches/lib/trim_search.ctl

* ---- Trimmed output at the search conditions ----
* The search took the chosen code's output, and those of the codes on
* either side, from 10 us of transient at each. op_dev_mv is the largest
* distance of a DC point that it read from its code's settled value, and
* sweep_dev_mv the largest of a swept point that it replaced.
let vout_err = $trim_vout_uv / 1.5e4
set vout_err_pct = "$&vout_err"
echo "trim_code = $trim_best"
echo "trim_step_mv = $trim_step_mv"
echo "vout_err_pct = $vout_err_pct"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $trim_move_mv"
echo "sweep_dev_mv = $trim_swept_mv"
