*ng_script
* ----------------------------------------------------------------------------
* logic_sequence.ctl : enable, ready and trim-write figures
* ----------------------------------------------------------------------------
* Reads the transient of the logic decks, whose sequence requests enable at
* 1 us and writes code 5 on the clock edge at 69.55 us. OUT's final value at
* code 4 is taken over the 2.5 us before that edge, well after ready, so a
* slow settling shows at ready. Sets request_us, ready_us, ready_err_pct and
* step_mv, and out_before and out_after for the deck's own step reference.

* a failed meas keeps the value before it, so each starts from -1
let t_request = -1
let t_en = -1
let t_ready = -1
let out_ready = -1
let out_before = -1
let out_after = -1
let en_low = -1
meas tran en_low max v(en) from=0 to=1u
meas tran t_request when v(en_req)=$half_v rise=1
meas tran t_en when v(en)=$half_v rise=1
meas tran t_ready when v(ready)=$half_v rise=1
meas tran out_before avg v(out) from=67u to=69.5u
meas tran out_after avg v(out) from=75u to=77u
if t_ready > 0
  meas tran out_ready find v(out) at=$&t_ready
end
if en_low < -0.5 | t_request < 0 | t_en < 0 | t_ready < 0 | out_ready < 0 | out_before < 1 | out_after < 1
  echo "Error: logic: a transient measurement failed"
  quit 1
end
if en_low > 0.1 * $half_v
  echo "Error: logic: EN rose before the enable request"
  quit 1
end
if t_ready > 67u
  echo "Error: logic: ready rose inside the final-value window"
  quit 1
end

let request_us = (t_en - t_request) * 1e6
let ready_us = (t_ready - t_en) * 1e6
let ready_err = abs(out_ready - out_before) / out_before * 100
let step_mv = (out_after - out_before) * 1000
set request_us = "$&request_us"
set ready_us = "$&ready_us"
set ready_err_pct = "$&ready_err"
set step_mv = "$&step_mv"
