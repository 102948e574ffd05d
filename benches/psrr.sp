PIGRA PSRR: supply rejection at 5 mA
* ----------------------------------------------------------------------------
* psrr.sp : supply rejection at 1 kHz and 100 kHz
* ----------------------------------------------------------------------------
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/psrr.ctl
.endc
.end
