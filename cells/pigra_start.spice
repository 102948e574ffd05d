* ----------------------------------------------------------------------------
* pigra_start.spice : start-up, soft start and cascode-ready hold
* ----------------------------------------------------------------------------

.subckt pigra_start VDDA VSS D VB NB ENH ENB VCAS FD G

* ---- Sense ----
* weak pull-up, on only while enabled: about 0.45 uA
XMSP S ENB VDDA VDDA sg13_hv_pmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1/8 copy of the NB diode: pulls S low once the pair's Q2 carries about 3.6 uA,
* so the kick holds D at that current until the pair itself exceeds it
XMSN S NB VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSD S ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Kick ----
* About 8 uA from D while the core is dead. MN3 copies it onto G, so a
* stronger kick overrides the hold below and slews G down.
XMSK D S VSS VSS sg13_hv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Cascode ready ----
* The VCAS follower drains through FD. LAG stays high until the follower
* carries more than the pull-up, which means VCAS has reached VB plus one
* Vsg and the cascodes have headroom.
* same size as MFS: LAG sees a 1:1 copy of the follower's 2.2 uA
* drawn side by side on one shared source strip, half of it to each
XMFD FD  FD  VSS  VSS  sg13_hv_nmos w=2u   l=2u    ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XMFS LAG FD  VSS  VSS  sg13_hv_nmos w=2u   l=2u    ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
* 0.45 uA threshold. Its gate is on VSS, not ENB, because an ENB edge on
* this long gate kicked LAG and stalled the transient at disable.
XMLP LAG VSS VDDA VDDA sg13_hv_pmos w=0.5u l=100u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter: LAG rests near VSS, so it draws no static current
XMIN LAGB LAG VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP LAGB LAG VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Soft start ----
* MSS raises VB by its current times RT||RB, so the loop regulates OUT to
* 1.5 V less the current times RT: 44 uA holds OUT near 0 V. SSN rises on
* a 1/25 copy of the mirror current and turns MSS off within about 25 us.
* The copy stops when the pair starves, so the ramp waits for the loop.
* switch and its pull-down: no injection and no floating NS while disabled
XMSW NS  ENB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSZ NS  ENB VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 44 uA at SSN = 0
XMSS VB  SSN NS   VDDA sg13_hv_pmos w=1u   l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.4 uA from D: W/L 1/25 of MP1, long for matching
XMSC SSN D   VDDA VDDA sg13_hv_pmos w=2u   l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSR SSN ENB VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 4 pF
XCSS SSN VSS cap_cmim w=52u l=52u

* ---- Hold and boost until the cascodes are ready ----
* On a VDDA ramp nothing else pulls G up, and G follows OUT through Cm2.
* 330 uA: beats MN3 carrying the kick
XMHL G    LAGB VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 20 uA into VCAS, ten times the always-on source, so VCAS keeps up with VB
XMBS VCAS LAGB NS   VDDA sg13_hv_pmos w=1u l=4u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pigra_start
