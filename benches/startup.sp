PIGRA start-up: enable at 0.1 and 5 mA, and a supply ramp with EN high
* ----------------------------------------------------------------------------
* startup.sp : settling after enable and supply ramp, Vce throughout
* ----------------------------------------------------------------------------
* EN rises at 5 us and falls at 105 us. The supply ramps from 0 between 5 us
* and 15 us. Each case goes to startup_<case>.dat with a 0-to-1 trigger.
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/startup.ctl
.endc
.end
