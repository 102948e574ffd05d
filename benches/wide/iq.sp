PIGRA wide-input variant quiescent current at no load, enabled, disabled and without VDDD
* ----------------------------------------------------------------------------
* iq.sp : variant, supply current from a transient
* ----------------------------------------------------------------------------
* EN rises at 5 us. Currents are averaged once each state has settled.
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
source benches/lib/iq.ctl
.endc
.end
