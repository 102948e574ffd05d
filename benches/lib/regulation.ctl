*ng_script
* ----------------------------------------------------------------------------
* regulation.ctl : output against load after trim
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set wr_singlescale
set wr_vecnames
set vce_run = 0
set op_dev_mv = 0
set op_index = -1
source benches/lib/trim_search.ctl

* ---- Loads at the row's supply and temperature ----
* each result is kept in a variable, because every analysis opens a new plot
alterparam iload = 100u
reset
op
source benches/lib/vce.ctl
let vnow = v(out)
set vout_light = "$&vnow"
source benches/lib/op_check.ctl
alterparam iload = 1m
reset
op
source benches/lib/vce.ctl
let vnow = v(out)
set vout_mid = "$&vnow"
source benches/lib/op_check.ctl
alterparam iload = 5m
reset
op
source benches/lib/vce.ctl
let vnow = v(out)
set vout_heavy = "$&vnow"
source benches/lib/op_check.ctl

* ---- Table for the post script ----
setplot new
let load = vector(3) * 0
let vout = vector(3) * 0
let load[0] = 100u
let load[1] = 1m
let load[2] = 5m
let vout[0] = $vout_light
let vout[1] = $vout_mid
let vout[2] = $vout_heavy
setscale load
wrdata regulation.dat vout
echo "trim_code = $trim_best"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $op_dev_mv"
