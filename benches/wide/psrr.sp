PIGRA wide-input variant PSRR: supply rejection at 5 mA
* ----------------------------------------------------------------------------
* psrr.sp : variant, supply rejection at 1 kHz and 100 kHz
* ----------------------------------------------------------------------------
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/psrr.ctl
.endc
.end
