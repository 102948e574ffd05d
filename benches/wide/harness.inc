* ----------------------------------------------------------------------------
* harness.inc : wide-input variant with its drivers and load
* ----------------------------------------------------------------------------
* The drivers' supply, through its 0.5 Ohm, feeds VIN on the node vdda.

.include benches/drivers.inc
.include cells/pigra_prereg.spice
.include cells/pigra_wide.spice

XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra_wide
CLOAD out 0 100p
RLOAD out 0 {rload}
