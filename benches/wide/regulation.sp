PIGRA wide-input variant regulation: trimmed output at 0.1, 1 and 5 mA
* ----------------------------------------------------------------------------
* regulation.sp : variant, output against load after trim
* ----------------------------------------------------------------------------
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/regulation.ctl
.endc
.end
