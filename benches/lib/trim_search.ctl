*ng_script
* ----------------------------------------------------------------------------
* trim_search.ctl : trim code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* One DC sweep steps the codes from one solution to the next. The code whose
* output lies nearest 1.5 V is kept (the lower code on a tie), selected with
* the row's own supply and load, and left in the variable trim_best. The mean
* step from code 0 to code 7 goes to trim_step_mv, and the chosen code's
* output, in uV from 1.5 V, to trim_vout_uv.

alterparam vsearch = 1
reset
dc vcode 0 7 1 temp 27 27 1
source benches/lib/vce.ctl

* a failed expression leaves the 1 V fill, which no search accepts
let trim_dev = vector(8) * 0 + 1
let trim_dev = abs(v(out) - 1.5)
if length(trim_dev) <> 8
  echo "Error: trim_search: the code sweep stopped early"
  quit 1
end
let trim_index = 0
let trim_pick = 0
while trim_index < 8
  if trim_dev[trim_index] < trim_dev[trim_pick]
    let trim_pick = trim_index
  end
  let trim_index = trim_index + 1
end
if trim_dev[trim_pick] > 0.1
  echo "Error: trim_search: no code within 0.1 V of 1.5 V"
  quit 1
end
set trim_best = "$&trim_pick"
let trim_vout = (v(out)[trim_pick] - 1.5) * 1e6
set trim_vout_uv = "$&trim_vout"
let trim_step = (v(out)[7] - v(out)[0]) / 7 * 1000
set trim_step_mv = "$&trim_step"

alterparam vsearch = 0
alterparam trim_code = $trim_best
reset
