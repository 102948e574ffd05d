PIGRA wide-input variant noise: output noise from 10 Hz to 100 kHz at 1 mA
* ----------------------------------------------------------------------------
* noise.sp : variant, integrated output noise
* ----------------------------------------------------------------------------
* The default solver stays on: KLU breaks the noise analysis.
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/noise.ctl
.endc
.end
