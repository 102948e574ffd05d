* ----------------------------------------------------------------------------
* pigra_start.spice : start-up for the dead core
* ----------------------------------------------------------------------------

.subckt pigra_start VDDA VSS D VB ENH ENB

* ---- Sense ----
* weak pull-up, on only while enabled: about 0.45 uA
XMSP S ENB VDDA VDDA sg13_hv_pmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* wide: pulls S low once VB passes about 0.57 V, well short of its 1.04 V
XMSN S VB VSS VSS sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMSD S ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Kick ----
* pulls about 160 uA from D while the core is dead
XMSK D S VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pigra_start
