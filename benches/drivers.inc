* ----------------------------------------------------------------------------
* drivers.inc : supplies, EN and TRIM drivers, bench parameters
* ----------------------------------------------------------------------------
* trim_code selects TRIM[2:0] at the start; the search alters VCODE. vsearch = 1 holds the trim search conditions
* (3.3 V, 1 mA). iload = 0 leaves only the 100 pF. en_step = 1 holds EN low,
* then high from 5 us to 105 us. ramp = 1 ramps VDDA up from 0 between 5 us
* and 15 us. vddd_on = 0 removes the logic supply. The supply returns to
* vdda_back between back_at and back_end, after the run unless a deck moves
* them, and the ramp and EN edges can be moved by ramp_end and en_fall.

.include cells/pigra.spice

.param trim_code = 4
.param vsearch   = 0
.param iload     = 1m
.param en_step   = 0
.param ramp      = 0
.param vddd_on   = 1
.param sup_ac    = 0
.param rsup      = 0.5
.param ramp_end  = 15u
.param en_fall   = 105u
.param en_off    = 105.05u
.param back_at   = 1
.param back_end  = 2

.param vdda_row  = {vdd}
.param vdda_dc   = {vsearch > 0.5 ? 3.3 : vdda_row}
.param vdda_0    = {ramp > 0.5 ? 0 : vdda_dc}
.param vlogic    = {vddd_on > 0.5 ? vddd : 0}
.param en_in_off = {en_step > 0.5 ? vlogic : 0}
.param rload     = {vsearch > 0.5 ? 1.5k : (iload > 0 ? 1.5/iload : 1T)}
.param vdda_back = {vdda_dc}

* ---- Supplies ----
VSUP vsup 0 dc {vdda_0} ac {sup_ac}
+ pwl(0 {vdda_0} 5u {vdda_0} {ramp_end} {vdda_dc} {back_at} {vdda_dc} {back_end} {vdda_back})
RSUP vsup vdda {rsup}
VLOGIC vddd 0 dc {vlogic}

* ---- EN and TRIM from kit inverters on VDDD ----
* each inverter input is driven through 1 kOhm; a low input gives a high pin
VENI eni_src 0 pwl(0 {en_in_off} 5u {en_in_off} 5.05u 0 {en_fall} 0 {en_off} {en_in_off})
RENI eni_src eni 1k
XINVEN en eni vddd 0 sg13g2_inv_1
* VCODE holds the trim code as a voltage, so one DC sweep steps all codes
VCODE code 0 dc {trim_code}
BT0I t0i_src 0 V = {vlogic} * (1 - (floor(v(code) / 1 + 0.25) - 2 * floor(v(code) / 2 + 0.125)))
BT1I t1i_src 0 V = {vlogic} * (1 - (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625)))
BT2I t2i_src 0 V = {vlogic} * (1 - floor(v(code) / 4 + 0.0625))
RT0I t0i_src t0i 1k
RT1I t1i_src t1i 1k
RT2I t2i_src t2i 1k
XINV0 trim0 t0i vddd 0 sg13g2_inv_1
XINV1 trim1 t1i vddd 0 sg13g2_inv_1
XINV2 trim2 t2i vddd 0 sg13g2_inv_1
