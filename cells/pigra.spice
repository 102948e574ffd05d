* ----------------------------------------------------------------------------
* pigra.spice : PIGRA macro top level with its routing estimated
* ----------------------------------------------------------------------------

* ---- Macro with its two loop break points brought out ----
* GA/GP split the pass gate and OUT/FB the divider top. The loop benches open
* them; pigra below ties each pair.
.subckt pigra_open VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT FB GA GP

XLS VDDD VDDA VSS EN TRIM0 TRIM1 TRIM2 ENH ENB T0 T1 T2 pigra_ls
XCORE FB C1 C2 VB T0 T1 T2 VSS pigra_core
XAMP VDDA VSS C1 C2 D GA OUT VCAS NB pigra_amp
XBIAS VDDA VSS D VB NB VCAS ENH ENB C1 C2 FD pigra_bias
XSTART VDDA VSS D VB NB ENH ENB VCAS FD GP pigra_start
XPASS VDDA VSS GP OUT ENH ENB pigra_pass

* ---- Routing between the blocks ----
* Every block is drawn and its own wiring is extracted, but the routing
* between the blocks is not drawn yet. These loads stand for it; they were
* estimated for whole nets and are kept, which errs on the side of more
* capacitance. The core's nets (C1, C2, VB, FB, T0 to T2) have none.
CWD D VSS 30f
CWGA GA VSS 20f
CWGP GP VSS 30f
CWOUT OUT VSS 60f
CWCAS VCAS VSS 20f
CWNB NB VSS 20f
CWFD FD VSS 10f
CWENH ENH VSS 30f
CWENB ENB VSS 30f

.ends pigra_open

.subckt pigra VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT
XO VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 OUT OUT G G pigra_open
.ends pigra
