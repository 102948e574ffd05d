* ----------------------------------------------------------------------------
* pigra_bias.spice : sink bias, cascode gate and bleeds
* ----------------------------------------------------------------------------

.subckt pigra_bias VDDA VSS D VB NB VCAS ENH ENB C1 C2 FD

* ---- Sink bias from the mirror ----
* MP1's W and L: copies the pair's 10 uA. Drawn as two 10 um fingers, where
* MP1 has four of 5 um, with two outer source strips and one inner drain
* strip 0.38 um wide
XMPB NB D VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNB NB NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Cascode gate follows VB ----
* Always-on 2.2 uA into the follower. The mirror cannot feed it: with the
* mirror off, VCAS would sink and the starved cascodes hold the saturated pair
* in a second stable state, and the loop's signal at D would reach OUT
* through the cascodes and Cm1.
XMPC VCAS ENB VDDA VDDA sg13_hv_pmos w=1u l=30u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The follower's gm, not a resistor, sets how far VCAS moves with that
* current's supply dependence. C1 and C2 rest just below VB. It drains
* through the diode at FD in pigra_start, which senses that VCAS is up.
XMPF FD VBF VCAS VCAS sg13_hv_pmos w=20u l=8u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* 200 kOhm and 4 pF at the gate: VB would otherwise reach OUT through the
* cascodes and Cm1 with the wrong sign and hold the gain margin near 5 dB.
XRG VB VBF VSS rhigh w=0.5u l=74u
XCG VBF VSS cap_cmim w=52u l=52u
* 5 pF holds VCAS as the cascodes' AC ground
XCCAS VCAS VSS cap_cmim w=58u l=58u

* ---- Matched cascode bleeds ----
* 1/20 of NB: 0.5 uA keeps C1 and C2 from floating when the pair is off
* drawn side by side on one shared source strip, half of it to each
XMBL1 C1 NB VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
XMBL2 C2 NB VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u

* ---- Power-down ----
XMOFFD D ENH VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOFFN NB ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOFFC VCAS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pigra_bias
