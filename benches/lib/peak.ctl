*ng_script
* ----------------------------------------------------------------------------
* peak.ctl : highest output of the current plot
* ----------------------------------------------------------------------------
* Keeps the highest value of the whole run in the variable vout_peak, which
* the deck sets to 0 before its first analysis.

let peak_now = vecmax(v(out))
if peak_now > $vout_peak
  set vout_peak = "$&peak_now"
end
