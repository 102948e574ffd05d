*ng_script
* ----------------------------------------------------------------------------
* op_check.ctl : confirms a DC point by a short transient
* ----------------------------------------------------------------------------
* Reads OUT from the operating point just taken, or at index op_index of a
* sweep when the deck sets op_index to 0 or more, runs 10 us
* of transient from the same operating point and keeps the largest change of
* OUT, in mV, in op_dev_mv, which the deck sets to 0. ngspice's transient
* fallback stops short of the settled state, and a point taken from it
* moves here. OUT is carried in uV from 1.5 V, because a variable holds six
* digits.

if $op_index < 0
  let op_ref = (vecmax(v(out)) - 1.5) * 1e6
else
  let op_ref = (v(out)[$op_index] - 1.5) * 1e6
end
set op_ref_uv = "$&op_ref"
tran 50n 10u
let op_end = (v(out)[length(v(out)) - 1] - 1.5) * 1e6
let op_dev = abs(op_end - $op_ref_uv) / 1000
if op_dev > $op_dev_mv
  set op_dev_mv = "$&op_dev"
end
