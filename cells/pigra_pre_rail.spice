* ----------------------------------------------------------------------------
* pigra_pre_rail.spice : floating low rail VSSH and cascode gate VCN
* ----------------------------------------------------------------------------

.subckt pigra_pre_rail VIN VSSH VCN VSS

* ---- Diode string, VIN to VSSH ----
* W/L 0.6 at about 0.9 uA puts each diode near 1.0 V, just below its
* zero-TC point, so the rising rhigh reference current cancels the rest.
XD3    t2    t2    VIN   VIN   sg13_hv_pmos w=3u l=5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD2    t1    t1    t2    t2    sg13_hv_pmos w=3u l=5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD1    VSSH  VSSH  t1    t1    sg13_hv_pmos w=3u l=5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- Reference ----
* The reference current is (VIN - VSSH - Vsg)/R and feeds VSSH. A slow corner
* raises the string drop but also rhigh, which lowers the current and the drop.
* wide: low Vsg leaves 2.5 V across XRR
XPR    ref   ref   VIN   VIN   sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 9 MOhm for about 0.28 uA
XRR    ref   VSSH  VSS   rhigh w=0.5u l=3000u

* ---- Sink ----
* 1:4 copy of the reference
XPC    copy  ref   VIN   VIN   sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* keeps 2 V of Vds off XPC
XPCC   nbias VSSH  copy  copy  sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long L for output resistance over 0 to 2.6 V of VSSH
XND    nbias nbias VSS   VSS   sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 14:1, about 1 uA
XNS    VSSH  nbias VSS   VSS   sg13_hv_nmos w=14u l=10u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u

* ---- Falling-VIN pull-down ----
* XPF mirrors XPH 25:1. At rest XPH carries a few nA from XNB, so XPF sits
* just below threshold. A falling VIN pulls fall down through XCF, the
* charging current through XPH is copied into XPF, and the pull-down stops
* by itself once VSSH falls as fast as VIN.
* 2 pF, times 25 gives 50 pF of tracking against the 5 pF load
XCF    VIN   fall  cap_cmim w=36u l=36u
XPH    fall  fall  VSSH  VSSH  sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1:20 of XND, a few nA
XNB    fall  nbias VSS   VSS   sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 12 uA with 0.3 V more than at rest
XPF    VSS   fall  VSSH  VSSH  sg13_hv_pmos w=25u l=1u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
* clamps fall at a Vbe above VSSH on a rising VIN
XQF    fall  fall  VSSH  VSS   npn13G2 Nx=1 selft=0

* ---- Cascode gate VCN ----
* VCN = max(floor, VSSH + Vsg of XPW). The pull-up copies XD3, so it grows
* with the string current on a rising VIN.
* 1:40 of XD3, about 25 nA
XPV    vtop  t2    VIN   VIN   sg13_hv_pmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* keeps XPV off VIN - 1.5 V at low VIN
XPVC   VCN   VSSH  vtop  vtop  sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* wide: 0.5 V of Vsg keeps VCN under 3.2 V at VIN 5.5 V
XPW    floor VSSH  VCN   VCN   sg13_hv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* long L: two diodes make the 1.4 to 1.7 V floor
XNF2   floor floor fmid  VSS   sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNF1   fmid  fmid  VSS   VSS   sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Floor sink ----
* The string and the reference sink both stop when the drop collapses, so
* without this VSSH had a second DC state near VIN with every branch off,
* which the operating point found beside the level shifter. About 20 MOhm,
* 0.12 uA at VSSH 2.5 V.
XRMIN  VSSH  VSS   VSS   rhigh w=0.5u l=6000u

.ends pigra_pre_rail
