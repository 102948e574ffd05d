*ng_script
* ----------------------------------------------------------------------------
* startup.ctl : settling after enable and supply ramp, Vce throughout
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set wr_singlescale
set wr_vecnames
set vce_run = 0
set vout_peak = 0
source benches/lib/trim_search.ctl
save v(out) v(en) v(vddd) v(vsup) v({$macro}.c1) v({$macro}.c2) v({$macro}.xcore.e) v({$macro}.xcore.e2)

* ---- Enable, light and heavy load ----
alterparam en_step = 1
alterparam iload = 100u
reset
tran 20n 130u
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let trigger = v(en) / v(vddd)
wrdata startup_en_0m1.dat v(out) trigger

alterparam iload = 5m
reset
tran 20n 130u
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let trigger = v(en) / v(vddd)
wrdata startup_en_5m.dat v(out) trigger

* ---- Supply ramp with EN high ----
alterparam en_step = 0
alterparam ramp = 1
reset
tran 20n 80u
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let trigger = v(vsup) / vecmax(v(vsup))
wrdata startup_ramp_5m.dat v(out) trigger

echo "trim_code = $trim_best"
echo "vout_peak_v = $vout_peak"
echo "vce_max_v = $vce_run"
