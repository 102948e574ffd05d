* ----------------------------------------------------------------------------
* harness.inc : PIGRA macro with supplies, drivers and load
* ----------------------------------------------------------------------------
* trim_code selects TRIM[2:0]; vsearch = 1 holds the trim search conditions
* (3.3 V, 1 mA); iload = 0 leaves only the 100 pF.

.include cells/pigra.spice
.param trim_code = 4
.param vsearch = 0
.param iload = 1m
.param rsup = 0.5
.param vdda_dc = {vsearch > 0.5 ? 3.3 : vdd}
.param rload = {vsearch > 0.5 ? 1.5k : (iload > 0 ? 1.5/iload : 1T)}

* ---- Supplies ----
VSUP vsup 0 dc {vdda_dc} ac 0
RSUP vsup vdda {rsup}
VLOGIC vddd 0 dc {vddd}

* ---- EN and TRIM from kit inverters on VDDD ----
* each input is driven low through 1 kOhm for a high output
VENI eni_src 0 dc 0
RENI eni_src eni 1k
XINVEN en eni vddd 0 sg13g2_inv_1
VT0I t0i 0 dc {vddd*(1 - (trim_code - 2*floor(trim_code/2)))}
VT1I t1i 0 dc {vddd*(1 - (floor(trim_code/2) - 2*floor(trim_code/4)))}
VT2I t2i 0 dc {vddd*(1 - floor(trim_code/4))}
XINV0 trim0 t0i vddd 0 sg13g2_inv_1
XINV1 trim1 t1i vddd 0 sg13g2_inv_1
XINV2 trim2 t2i vddd 0 sg13g2_inv_1

* ---- Macro and load ----
XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra
CLOAD out 0 100p
RLOAD out 0 {rload}
