PIGRA quiescent current at no load, enabled, disabled and without VDDD
* ----------------------------------------------------------------------------
* iq.sp : supply current from a transient
* ----------------------------------------------------------------------------
* EN rises at 5 us. Currents are averaged once each state has settled.
.include benches/harness.inc
.include benches/dcpoint.inc

.control
set macro = xdut.xo
source benches/lib/iq.ctl
.endc
.end
