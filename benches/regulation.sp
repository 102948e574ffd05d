PIGRA regulation: trimmed output at 0.1, 1 and 5 mA
* ----------------------------------------------------------------------------
* regulation.sp : output against load after trim
* ----------------------------------------------------------------------------
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/regulation.ctl
.endc
.end
