* ----------------------------------------------------------------------------
* pigra_bias.spice : sink bias, cascode gate and bleeds
* ----------------------------------------------------------------------------

.subckt pigra_bias VDDA VSS D VB NB VCAS ENH ENB C1 C2

* ---- Sink bias from the mirror ----
* same device as MP1: copies the pair's 10 uA
XMPB NB D VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u
XMNB NB NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Cascode gate follows VB ----
* quarter of MP1: 2.5 uA that does not move with VDDA
XMPC VCAS D VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* The keeper holds VCAS up when the mirror is off. Without it the cascodes
* starve and the saturated pair pulls VB down into a second stable state. It
* follows VDDA, so it is kept near 0.3 uA, a tenth of the follower's current.
XMPK VCAS ENB VDDA VDDA sg13_hv_pmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS follower at the cascodes' density. Its Vsg matches Vgs(MC) less the
* cascodes' body effect, and ROFF adds 0.2 V, so C1 and C2 sit above VB.
XROFF1 VCAS RF1 VSS rppd w=1u l=170u
XROFF2 RF1 FS VSS rppd w=1u l=170u
* 5 pF with ROFF: a pole near 180 kHz. Without it VB reaches OUT through the
* cascodes and Cm1 with the wrong sign, and the gain margin stays near 5 dB.
XCCAS VCAS VSS cap_cmim w=58u l=58u
XMPF VSS VB FS FS sg13_hv_pmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Matched cascode bleeds ----
* 1/20 of NB: 0.5 uA keeps C1 and C2 from floating when the pair is off
XMBL1 C1 NB VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBL2 C2 NB VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Power-down ----
XMOFFD D ENH VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOFFN NB ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOFFC VCAS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pigra_bias
