loadstep known answer
* ----------------------------------------------------------------------------
* loadstep_known.sp : stand-in output with a known dip and peak
* ----------------------------------------------------------------------------
* OUT rests at 1.5 V, falls to 1.1 V after the rise at 20 us and peaks
* after the fall at 50 us, at a height set for each edge. The fastest edge
* within 1.65 V is known: 2u in the first list, where 500n passes alone
* after 1u has failed, and none in the second.
.param edge  = 100n
.param p5u   = 2.1
.param p2u   = 2.1
.param p1u   = 2.1
.param p500n = 2.1
.param peak  = {edge > 4e-6 ? p5u : (edge > 1.5e-6 ? p2u : (edge > 0.7e-6 ? p1u : p500n))}
VOUT out 0 pwl(0 1.5 20u 1.5 20.5u 1.1 30u 1.5 50u 1.5 50.5u {peak} 60u 1.5)
ROUT out 0 1k

.control
set ls_up = 20e-6
set ls_down = 50e-6
set ls_stop = 80e-6
set ls_limit = 1.65

* ---- Dip and peak ----
set ls_edge_ok = none
set ls_chain = 1
set ls_edge = 100n
tran 0.1u 80u
source benches/lib/loadstep.ctl
echo "dip_mv = $ls_dip_mv"
echo "peak_v = $ls_peak_v"

* ---- Cut short ----
tran 0.1u 60u
source benches/lib/loadstep.ctl
echo "short_dip_mv = $ls_dip_mv"
echo "short_peak_v = $ls_peak_v"

* ---- Fastest edge within the limit ----
alterparam p5u = 1.5
alterparam p2u = 1.6
alterparam p1u = 1.7
alterparam p500n = 1.6
set ls_edge_ok = none
set ls_chain = 1
foreach ls_edge 5u 2u 1u 500n
  alterparam edge = $ls_edge
  reset
  tran 0.1u 80u
  source benches/lib/loadstep.ctl
end
echo "edge_ok_first = $ls_edge_ok"

alterparam p5u = 1.7
set ls_edge_ok = none
set ls_chain = 1
foreach ls_edge 5u 2u
  alterparam edge = $ls_edge
  reset
  tran 0.1u 80u
  source benches/lib/loadstep.ctl
end
echo "edge_ok_second = $ls_edge_ok"
.endc
.end
