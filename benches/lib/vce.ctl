*ng_script
* ----------------------------------------------------------------------------
* vce.ctl : highest npn13G2 Vce of the current plot
* ----------------------------------------------------------------------------
* Keeps the highest value of the whole run in the variable vce_run, which the
* deck sets to 0 before its first analysis.

let vce_q1 = vecmax(v(xdut.xo.c1) - v(xdut.xo.xcore.e))
let vce_q2 = vecmax(v(xdut.xo.c2) - v(xdut.xo.xcore.e2))
if vce_q1 > $vce_run
  set vce_run = "$&vce_q1"
end
if vce_q2 > $vce_run
  set vce_run = "$&vce_q2"
end
