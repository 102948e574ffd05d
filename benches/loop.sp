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
set macro = xdut.xo
source benches/lib/loop.ctl
.endc
.end
