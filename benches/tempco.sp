PIGRA tempco: trimmed output from -20 to 85 C
* ----------------------------------------------------------------------------
* tempco.sp : output against temperature after trim
* ----------------------------------------------------------------------------
.include benches/harness.inc

.control
set wr_singlescale
set wr_vecnames
set vce_run = 0
source benches/lib/trim_search.ctl

* ---- Sweep at the corner's supply, 1 mA ----
dc temp -20 85 5
source benches/lib/vce.ctl
wrdata tempco.dat v(out)
let vout_cold = v(out)[0]
let vout_hot = v(out)[21]
echo "trim_code = $trim_best"
echo "vout_cold_v = $&vout_cold"
echo "vout_hot_v = $&vout_hot"
echo "vce_max_v = $vce_run"
.endc
.end
