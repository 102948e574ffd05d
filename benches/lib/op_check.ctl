*ng_script
* ----------------------------------------------------------------------------
* op_check.ctl : confirms a DC point by a short transient
* ----------------------------------------------------------------------------
* Reads OUT from the operating point just taken, or at index op_index of a
* sweep when the deck sets op_index to 0 or more, runs 10 us
* of transient from the same operating point (settle.ctl) and keeps the largest
* change of OUT, in mV, in op_dev_mv, which the deck sets to 0. A point that the
* circuit does not settle to, such as a transient fallback cut short or a
* second DC solution, moves here or differs from the transient's own
* operating point.

* A reference that cannot be read leaves a 1e12 uV fill, and a failed
* transient settle.ctl's -1e12 uV, so either gives a move of 1e9 mV or more
let op_ref = 1e12
if $op_index < 0
  let op_ref = (vecmax(v(out)) - 1.5) * 1e6
else
  let op_ref = (v(out)[$op_index] - 1.5) * 1e6
end
set op_ref_uv = "$&op_ref"
source benches/lib/settle.ctl
let op_dev = abs(settle_end - $op_ref_uv) / 1000
if op_dev > $op_dev_mv
  set op_dev_mv = "$&op_dev"
end
