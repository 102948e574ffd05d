* ----------------------------------------------------------------------------
* pigra_wide.spice : macro behind its pre-regulator, VIN 3.0 to 5.5 V
* ----------------------------------------------------------------------------

* ---- Variant with both loop breaks brought out ----
* FB, GA and GP are the macro's breaks as in pigra_open, PGA and PGP the
* pre-regulator's. pigra_wide below ties every pair.
.subckt pigra_wide_open VIN VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT FB GA GP PGA PGP

XPRE VIN VDDD VSS EN VPRE PGA PGP pigra_prereg_open
XM   VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT FB GA GP pigra_open

* ---- Routing between the two ----
* Not drawn yet: VPRE's strap to the macro's VDDA, 5.2 mA over about 200 um
RWPRE VPRE VDDA 0.2
CWPRE VPRE VSS  100f
CWVDD VDDA VSS  100f

.ends pigra_wide_open

.subckt pigra_wide VIN VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT
XW VIN VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT OUT G G PG PG pigra_wide_open
.ends pigra_wide
