PIGRA wide-input variant VIN stress: ramps, steps, EN at 5.5 V and a load release
* ----------------------------------------------------------------------------
* vin_stress.sp : variant, VIN ramps and steps, enable and release
* ----------------------------------------------------------------------------
* Each case starts from its own operating point. VIN ramps from 0 to 5.5 V in
* 1 and 10 us with EN high, steps from 3.0 to 5.5 V and back in 1 us at 5 mA,
* then holds 5.5 V with EN low, enabled from 5 to 30 us. Last, at 5.5 V, a
* release from 5 to 0.1 mA in 100 ns.
.include benches/wide/harness.inc
.include benches/wide/dcpoint.inc

* ---- Load release ----
* a kit switch and resistor add 4.8 mA to the 0.1 mA load until 10 us
.param release = 0
.param release_on = {release > 0.5 ? 3.3 : 0}
VREL relg 0 pwl(0 {release_on} 10u {release_on} 10.1u 0)
RREL out out_release 290
XREL out_release relg 0 0 sg13_hv_nmos w=100u l=0.45u ng=10 ad=17p as=18.7p pd=113.4u ps=124.7u

.control
set macro = xdut.xw.xm
set appendwrite
set stress_raw = stress.raw
save all
set vce_run = 0

* ---- VIN ramps with EN high ----
alterparam ramp = 1
alterparam vdda_row = 5.5
alterparam iload = 100u
alterparam ramp_end = 6u
reset
tran 10n 30u
source benches/lib/vce.ctl
alterparam ramp_end = 15u
reset
tran 10n 40u
source benches/lib/vce.ctl

* ---- VIN steps out of dropout and back ----
alterparam ramp = 0
alterparam vdda_0 = 3.0
alterparam ramp_end = 6u
alterparam back_at = 25u
alterparam back_end = 26u
alterparam vdda_back = 3.0
alterparam iload = 5m
reset
tran 10n 45u
source benches/lib/vce.ctl

* ---- EN low at 5.5 V, then enabled ----
alterparam vdda_0 = 5.5
alterparam back_at = 1
alterparam back_end = 2
alterparam en_step = 1
alterparam en_fall = 30u
alterparam en_off = 30.05u
alterparam iload = 1m
reset
tran 10n 45u
source benches/lib/vce.ctl

* ---- Load release at 5.5 V ----
alterparam en_step = 0
alterparam release = 1
alterparam iload = 100u
reset
tran 5n 30u
source benches/lib/vce.ctl

echo "vce_max_v = $vce_run"
.endc
.end
