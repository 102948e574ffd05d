*ng_script
* ----------------------------------------------------------------------------
* loadstep.ctl : dip and release peak of a load step
* ----------------------------------------------------------------------------
* The deck sets ls_up and ls_down, where the load rises and falls, ls_stop,
* where the transient ends, and ls_limit. The dip is taken from the mean
* output over the microsecond before ls_up, and the peak from ls_down on. A
* transient that failed or stopped short leaves 1e9 in both, which no check
* accepts, because a failed let would keep an old value.
*
* The deck steps the edges from the slowest to the fastest. ls_edge_ok keeps
* the fastest edge whose peak, and the peak of every slower edge, stayed
* within ls_limit. The deck sets it to none and ls_chain to 1 first.

let ls_dip = 1e9
let ls_peak = 1e9
let ls_last = time[length(time) - 1]
if ls_last > $ls_stop - 1e-9
  let ls_pre = (time ge $ls_up - 1e-6) * (time lt $ls_up)
  let ls_mid = (time ge $ls_up) * (time lt $ls_down)
  let ls_post = time ge $ls_down
  let ls_before = mean(v(out) * ls_pre) / mean(ls_pre)
  let ls_dip = (vecmin(v(out) * ls_mid + 10 * (1 - ls_mid)) - ls_before) * 1000
  let ls_peak = vecmax(v(out) * ls_post - 10 * (1 - ls_post))
end
set ls_dip_mv = "$&ls_dip"
set ls_peak_v = "$&ls_peak"

if $ls_chain > 0
  if ls_peak > $ls_limit
    set ls_chain = 0
  else
    set ls_edge_ok = "$ls_edge"
  end
end
