*ng_script
* ----------------------------------------------------------------------------
* trim_search.ctl : trim code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* One DC sweep steps the codes from one solution to the next, and the code
* whose output lies nearest 1.5 V is kept (the lower code on a tie),
* selected with the row's own supply and load, in the variable trim_best.
*
* A swept point is only a candidate. After ngspice's transient fallback the
* sweep goes on from that point, and Newton can then stop millivolts from
* the state that the circuit settles to. So the chosen code and the codes on
* either side are each confirmed by 10 us of transient from a fresh
* operating point at that code. OUT must stay within 0.01 mV over the last
* 5 us, or the deck ends with an error that names the code, and the
* transient's end is the code's settled value. A swept point more than
* 0.1 mV from it is replaced by it, said so in a line of the log, and the
* choice is made again until the chosen code and its neighbours are all
* settled values. Where the output rises with the code, neighbours on
* either side of 1.5 V, or a chosen end code, show that no other code lies
* nearer. Where they lie on one side, every code is confirmed.
*
* trim_vout_uv holds the chosen code's output in uV from 1.5 V, trim_step_mv
* the mean step over the confirmed codes around it, trim_move_mv the largest
* distance of a DC point (a swept point, or a transient's own operating
* point) from its code's settled value, and trim_swept_mv the largest of a
* replaced swept point (0 when none was).
*
* Every analysis here runs at 27 C. The sweep steps the temperature itself,
* and for a transient set temp holds until the next reset, so the last reset
* gives the deck its own temperature back. (The option command, read from a
* sourced script, does not reach the circuit.)

alterparam vsearch = 1
reset
dc vcode 0 7 1 temp 27 27 1
set trim_plot = "$curplot"
source benches/lib/vce.ctl

* a failed expression leaves the 2.5 V fill, which no search accepts
let trim_val = vector(8) * 0 + 2.5
let trim_val = v(out)
if length(trim_val) <> 8
  echo "Error: trim_search: the code sweep stopped early"
  quit 1
end
let trim_sure = vector(8) * 0
let trim_move = 0
let trim_swept = 0
let trim_wide = 0
let trim_open = 1
while trim_open > 0
  let trim_dev = abs(trim_val - 1.5)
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
  let trim_low = trim_pick - 1
  if trim_low < 0
    let trim_low = 0
  end
  let trim_high = trim_pick + 1
  if trim_high > 7
    let trim_high = 7
  end
  if trim_wide > 0.5
    let trim_low = 0
    let trim_high = 7
  end

  * ---- Each unconfirmed code around the choice, confirmed ----
  let trim_open = 0
  let trim_confirm = trim_low
  while trim_confirm <= trim_high
    if trim_sure[trim_confirm] < 0.5
      let trim_open = 1
      set trim_c = "$&trim_confirm"
      alterparam trim_code = $trim_c
      reset
      set temp = 27
      source benches/lib/settle.ctl
      setplot $trim_plot
      if $settle_tail_mv > 0.01
        echo "Error: trim_search: code $trim_c did not settle: OUT moved $settle_tail_mv mV over the last 5 us of 10 us of transient"
        quit 1
      end
      if $settle_move_mv > trim_move
        let trim_move = $settle_move_mv
      end
      let trim_settled = 1.5 + $settle_end_uv / 1e6
      let trim_kept = abs(trim_settled - trim_val[trim_confirm]) * 1000
      if trim_kept > trim_move
        let trim_move = trim_kept
      end
      if trim_kept > 0.1
        echo "trim_search: the swept point of code $trim_c lay $&trim_kept mV from its settled value, which stands in for it"
        if trim_kept > trim_swept
          let trim_swept = trim_kept
        end
        let trim_val[trim_confirm] = trim_settled
      end
      let trim_sure[trim_confirm] = 1
    end
    let trim_confirm = trim_confirm + 1
  end

  * ---- Neighbours on one side: every code confirmed ----
  if trim_open < 0.5
    if trim_wide < 0.5
      if trim_low < trim_pick
        if trim_high > trim_pick
          if (trim_val[trim_low] - 1.5) * (trim_val[trim_high] - 1.5) > 0
            echo "trim_search: codes $&trim_low and $&trim_high lie on one side of 1.5 V around code $&trim_pick, so every code is confirmed"
            let trim_wide = 1
            let trim_open = 1
          end
        end
      end
    end
  end
end
set trim_best = "$&trim_pick"
let trim_vout = (trim_val[trim_pick] - 1.5) * 1e6
set trim_vout_uv = "$&trim_vout"
let trim_step = (trim_val[trim_high] - trim_val[trim_low]) / (trim_high - trim_low) * 1000
set trim_step_mv = "$&trim_step"
set trim_move_mv = "$&trim_move"
set trim_swept_mv = "$&trim_swept"

alterparam vsearch = 0
alterparam trim_code = $trim_best
reset
