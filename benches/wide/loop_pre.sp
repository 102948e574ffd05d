PIGRA wide-input variant pre-regulator loop: stability at its pass gate
* ----------------------------------------------------------------------------
* loop_pre.sp : pre-regulator loop gain and margins
* ----------------------------------------------------------------------------
* Every loop of the pre-regulator (the divider through the amplifier, Cm from
* VPRE) reaches the pass gate through its break. The macro is closed and is
* the load, with its own load of 0 to 5 mA on OUT.
.include benches/drivers.inc
.include cells/pigra_prereg.spice
.include cells/pigra_wide.spice
.nodeset v(out)=1.5 v(xdut.xo.xm.vb)=1.04 v(xdut.xo.xm.vcas)=2.0 v(xdut.xo.vpre)=3.0

.param probe_v_pg = 0
.param probe_i_pg = 0

.subckt pigra_probe VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT
XO VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT OUT G G PGA PGP pigra_wide_open
VLP PGP PGA dc 0 ac {probe_v_pg}
ILP VSS PGP dc 0 ac {probe_i_pg}
.ends pigra_probe

XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra_probe
CLOAD out 0 100p
RLOAD out 0 {rload}

.control
set macro = xdut.xo.xm
set appendwrite
set stress_raw = stress.raw
save all
set wr_singlescale
set wr_vecnames
set vce_run = 0

* ---- Operating points ----
foreach lp_load 0u 100u 300u 1m 3m 5m
  alterparam iload = $lp_load
  reset
  op
  source benches/lib/vce.ctl
end

* ---- Break at the pass gate ----
set lp_break = pre
set lp_v = probe_v_pg
set lp_i = probe_i_pg
set lp_a = xdut.pga
set lp_b = xdut.pgp
set lp_source = v.xdut.vlp
foreach lp_load 0u 100u 300u 1m 3m 5m
  source benches/lib/loop_point.ctl
end

echo "vce_max_v = $vce_run"
.endc
.end
