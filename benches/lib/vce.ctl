*ng_script
* ----------------------------------------------------------------------------
* vce.ctl : highest npn13G2 Vce of the current plot
* ----------------------------------------------------------------------------
* Keeps the highest value of the whole run in the variable vce_run, which the
* deck sets to 0 before its first analysis.

let vce_q1 = vecmax(v({$macro}.c1) - v({$macro}.xcore.e))
let vce_q2 = vecmax(v({$macro}.c2) - v({$macro}.xcore.e2))
if vce_q1 > $vce_run
  set vce_run = "$&vce_q1"
end
if vce_q2 > $vce_run
  set vce_run = "$&vce_q2"
end

* The variant's decks also keep every analysis in stress.raw, from which
* their post script takes VPRE and every device's terminal voltages.
if $?stress_raw
  write $stress_raw
end
