*ng_script
* ----------------------------------------------------------------------------
* loop.ctl : loop gain and margins, load-step ring-down and peak
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set wr_singlescale
set wr_vecnames
set vce_run = 0
set vout_peak = 0
source benches/lib/trim_search.ctl

* ---- Operating points ----
foreach lp_load 0u 100u 300u 1m 3m 5m
  alterparam iload = $lp_load
  reset
  op
  source benches/lib/vce.ctl
end

* ---- Break at the pass gate ----
set lp_break = g
set lp_v = probe_v_g
set lp_i = probe_i_g
set lp_a = xdut.g
set lp_b = xdut.gp
set lp_source = v.xdut.vlg
foreach lp_load 0u 100u 300u 1m 3m 5m
  source benches/lib/loop_point.ctl
end

* ---- Break at the divider top ----
set lp_break = fb
set lp_v = probe_v_fb
set lp_i = probe_i_fb
set lp_a = out
set lp_b = xdut.fb
set lp_source = v.xdut.vlf
foreach lp_load 0u 100u 300u 1m 3m 5m
  source benches/lib/loop_point.ctl
end

* ---- Load step ----
alterparam iload = 100u
reset
tran 20n 60u
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let stepn = v(stepg) / 3.3
wrdata loadstep.dat v(out) stepn

echo "trim_code = $trim_best"
echo "vce_max_v = $vce_run"
echo "loadstep_peak_v = $vout_peak"
