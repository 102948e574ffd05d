*ng_script
* ----------------------------------------------------------------------------
* iq.ctl : supply current from a transient
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set vce_run = 0
source benches/lib/trim_search.ctl
save v(out) v({$macro}.c1) v({$macro}.c2) v({$macro}.xcore.e) v({$macro}.xcore.e2) vsup#branch vlogic#branch

* ---- Enabled and disabled ----
alterparam en_step = 1
alterparam iload = 0
reset
tran 20n 100u
source benches/lib/vce.ctl
let supply = -vsup#branch - vlogic#branch
meas tran iq_off avg supply from=1u to=4.5u
meas tran iq_on avg supply from=80u to=100u
let iq_ua = iq_on * 1e6
let iq_off_ua = iq_off * 1e6
echo "iq_ua = $&iq_ua"
echo "iq_off_ua = $&iq_off_ua"

* ---- Without VDDD ----
alterparam vddd_on = 0
reset
tran 20n 40u
source benches/lib/vce.ctl
let supply = -vsup#branch - vlogic#branch
meas tran iq_nolog avg supply from=20u to=40u
let iq_novddd_ua = iq_nolog * 1e6
let vout_novddd = vecmax(v(out))

echo "iq_novddd_ua = $&iq_novddd_ua"
echo "vout_novddd_max_v = $&vout_novddd"
echo "trim_code = $trim_best"
echo "vce_max_v = $vce_run"
