* ----------------------------------------------------------------------------
* harness.inc : PIGRA macro with its drivers and load
* ----------------------------------------------------------------------------

.include benches/drivers.inc

XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra
CLOAD out 0 100p
RLOAD out 0 {rload}
