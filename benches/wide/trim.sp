PIGRA wide-input variant trim: output after the code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* trim.sp : variant, output error after trim
* ----------------------------------------------------------------------------
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/trim.ctl
.endc
.end
