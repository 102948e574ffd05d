PIGRA noise: output noise from 10 Hz to 100 kHz at 1 mA
* ----------------------------------------------------------------------------
* noise.sp : integrated output noise
* ----------------------------------------------------------------------------
* The default solver stays on: KLU breaks the noise analysis.
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/noise.ctl
.endc
.end
