PIGRA loop: stability at the pass gate and at the divider, and a load step
* ----------------------------------------------------------------------------
* loop.sp : loop gain and margins, load-step ring-down and peak
* ----------------------------------------------------------------------------
* Every loop through the amplifier (Cm1 through the mirror, the divider) passes
* the gate break, while Cm2's local loop stays on the pass side. The divider
* break shows the outer loop alone, with Cm1 and Cm2 closed.
.include benches/drivers.inc
.include benches/dcpoint.inc

.param probe_v_g = 0
.param probe_i_g = 0
.param probe_v_fb = 0
.param probe_i_fb = 0

.subckt pigra_probe VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT
XO VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT FB G GP pigra_open
VLG GP G dc 0 ac {probe_v_g}
ILG VSS GP dc 0 ac {probe_i_g}
VLF FB OUT dc 0 ac {probe_v_fb}
ILF VSS FB dc 0 ac {probe_i_fb}
.ends pigra_probe

XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra_probe
CLOAD out 0 100p
RLOAD out 0 {rload}

* ---- Load step, 0.1 to 5 mA ----
* a kit switch and resistor add 4.8 mA to the 0.1 mA load
VSTEP stepg 0 pwl(0 0 10u 0 10.1u 3.3 35u 3.3 35.1u 0)
RSTEP out out_step 290
XSTEP out_step stepg 0 0 sg13_hv_nmos w=100u l=0.45u ng=10 ad=17p as=18.7p pd=113.4u ps=124.7u

.control
set wr_singlescale
set wr_vecnames
set vce_run = 0
set vout_peak = 0
source benches/lib/trim_search.ctl

* ---- Operating points ----
foreach lp_load 0u 100u 300u 1m 3m 5m
  alterparam iload = $lp_load
  reset
  op
  source benches/lib/vce.ctl
end

* ---- Break at the pass gate ----
set lp_break = g
set lp_v = probe_v_g
set lp_i = probe_i_g
set lp_a = xdut.g
set lp_b = xdut.gp
set lp_source = v.xdut.vlg
foreach lp_load 0u 100u 300u 1m 3m 5m
  source benches/lib/loop_point.ctl
end

* ---- Break at the divider top ----
set lp_break = fb
set lp_v = probe_v_fb
set lp_i = probe_i_fb
set lp_a = out
set lp_b = xdut.fb
set lp_source = v.xdut.vlf
foreach lp_load 0u 100u 300u 1m 3m 5m
  source benches/lib/loop_point.ctl
end

* ---- Load step ----
alterparam iload = 100u
reset
tran 20n 60u
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let stepn = v(stepg) / 3.3
wrdata loadstep.dat v(out) stepn

echo "trim_code = $trim_best"
echo "vce_max_v = $vce_run"
echo "loadstep_peak_v = $vout_peak"
.endc
.end
