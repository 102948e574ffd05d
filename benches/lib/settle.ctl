*ng_script
* ----------------------------------------------------------------------------
* settle.ctl : 10 us of transient from a fresh operating point
* ----------------------------------------------------------------------------
* Leaves OUT at the end in settle_end_uv (uV from 1.5 V, because a variable
* holds six digits), its move from the transient's own operating point in
* settle_move_mv, and its spread over the last 5 us in settle_tail_mv. A
* transient that failed or stopped short of 10 us leaves -1e12 uV and 1e9 mV,
* which no check accepts: a failed let would otherwise keep an old value,
* and a transient cut short reads as no move at all.

tran 50n 10u
let settle_end = -1e12
let settle_move = 1e9
let settle_tail = 1e9
let settle_last = time[length(time) - 1]
if settle_last > 9.99e-6
  let settle_out = v(out)[length(v(out)) - 1]
  let settle_late = v(out) * (time ge 5e-6) + settle_out * (time lt 5e-6)
  let settle_end = (settle_out - 1.5) * 1e6
  let settle_move = abs(settle_out - v(out)[0]) * 1000
  let settle_tail = (vecmax(settle_late) - vecmin(settle_late)) * 1000
end
set settle_end_uv = "$&settle_end"
set settle_move_mv = "$&settle_move"
set settle_tail_mv = "$&settle_tail"
