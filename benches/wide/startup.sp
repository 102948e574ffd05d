PIGRA wide-input variant start-up: enable at 0.1 and 5 mA, and a supply ramp with EN high
* ----------------------------------------------------------------------------
* startup.sp : variant, settling after enable and supply ramp, Vce throughout
* ----------------------------------------------------------------------------
* EN rises at 5 us and falls at 105 us. The supply ramps from 0 between 5 us
* and 15 us. Each case goes to startup_<case>.dat with a 0-to-1 trigger.
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/startup.ctl
.endc
.end
