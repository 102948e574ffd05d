PIGRA trim: output after the code search at 27 C, 3.3 V, 1 mA
* ----------------------------------------------------------------------------
* trim.sp : output error after trim
* ----------------------------------------------------------------------------
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/trim.ctl
.endc
.end
