* ----------------------------------------------------------------------------
* pigra_pass.spice : pass device, minimum-load bleed and switches
* ----------------------------------------------------------------------------

.subckt pigra_pass VDDA VSS G OUT ENH ENB

* ---- Pass device ----
* 5 mA at 1.5 V dropout with Vsg about 1.6 V, slow and hot, so G keeps 1.2 V above MN3's limit
* Junctions as drawn: drains on 10 inner stripes of 0.38 um, sources on 9 inner stripes and
* the two 0.34 um ends, with whole perimeters as in the kit's own formula
XMPASS OUT G VDDA VDDA sg13_hv_pmos w=200u l=0.45u ng=20 ad=38p as=41p pd=207.6u ps=228.2u

* ---- Miller compensation across the pass device ----
* Cm2 sits here, after the gate break of the loop bench, so its local loop
* stays on the pass side and no loop bypasses the break.
* 7 pF splits the G and OUT poles. Rz of 6 kOhm puts its zero in the left half
* plane low enough to hold 45 degrees with no load, fast and hot.
XCM2 G GZ cap_cmim w=68u l=68u
XRZ GZ OUT VSS rppd w=2u l=45u

* ---- Minimum-load bleed ----
* 60 uA at 1.5 V holds gm(MPASS) up with no load
XRBL OUT RBL1 VSS rppd w=2u l=48u
XRBL2 RBL1 RBL2 VSS rppd w=2u l=48u
XRBL3 RBL2 RBL3 VSS rppd w=2u l=48u
XRBL4 RBL3 VSS VSS rppd w=2u l=48u

* ---- Power-down ----
* gate to VDDA and OUT discharged while disabled
XMOFFG G ENH VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDIS OUT ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends pigra_pass
