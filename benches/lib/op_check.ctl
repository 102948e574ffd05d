*ng_script
* ----------------------------------------------------------------------------
* op_check.ctl : confirms a DC point by a short transient
* ----------------------------------------------------------------------------
* Reads OUT from the operating point just taken, or at index op_index of a
* sweep when the deck sets op_index to 0 or more, runs 10 us
* of transient from the same operating point and keeps the largest change of
* OUT, in mV, in op_dev_mv, which the deck sets to 0. A point that the
* circuit does not settle to, such as a transient fallback cut short or a
* second DC solution, moves here or differs from the transient's own
* operating point. OUT is carried in uV from 1.5 V, because a variable holds six
* digits.

* A reference that cannot be read (a 1e12 uV fill), or a transient that
* failed or stopped short of 10 us, gives a move of 1e9 mV or more, which no
* row accepts: a failed let would otherwise keep an old value, and a
* transient cut short reads as no move at all.
let op_ref = 1e12
if $op_index < 0
  let op_ref = (vecmax(v(out)) - 1.5) * 1e6
else
  let op_ref = (v(out)[$op_index] - 1.5) * 1e6
end
set op_ref_uv = "$&op_ref"
tran 50n 10u
let op_dev = 1e9
let op_last = time[length(time) - 1]
if op_last > 9.99e-6
  let op_dev = abs((v(out)[length(v(out)) - 1] - 1.5) * 1e6 - $op_ref_uv) / 1000
end
if op_dev > $op_dev_mv
  set op_dev_mv = "$&op_dev"
end
