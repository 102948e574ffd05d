* ----------------------------------------------------------------------------
* pigra_pre_amp.spice : pre-regulator error amplifier and VPRE guards
* ----------------------------------------------------------------------------

.subckt pigra_pre_amp VIN VSSH VCN VPRE VFB VREFP GA VSS ENH_P ENB_P ENH_N ENB_N

* ============================================================================
* Error amplifier
* ============================================================================

* ---- Tail ----
* VREFP less the pair's Vgs across 160 kOhm, 2.9 uA typical, so no bias
* branch is needed
XRT    cs    ts    VSS   rhigh w=0.5u l=50u
XMTE   ts    ENH_N VSS   VSS  sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Input pair ----
* W/L 10, weak inversion at 1.5 uA each
XM1    d1    VFB   cs    VSS  sg13_hv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XM2    d2    VREFP cs    VSS  sg13_hv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* ---- Cascodes ----
* W/L 20 keeps Vgs low, so d2 stays high while GA is still at VIN just
* after EN rises (3.58 V across MC2, slow at -20 C, and 3.61 V at W/L 10)
XMC1   d     VCN   d1    VSS  sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMC2   k     VCN   d2    VSS  sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* ---- Mirror on VIN ----
* W/L 4, small gates keep the pole at d clear of the crossover
XMPD   d     d     VIN   VIN  sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMPO   GA    d     VIN   VIN  sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ---- GA floor ----
* The pull-down reaches GA through this PMOS, so GA stops near VSSH + 0.6 V
* and MPA never sees more than VIN - VSSH. Wide for a small drop in
* regulation. Its gate is ENB_P, which equals VSSH while enabled and turns it
* off while disabled, so MC2 does not hold VIN.
XML    k     ENB_P GA    GA   sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* k keepers while disabled, 0.24 uA from VIN into VSSH, k near VSSH + 0.5 V
XMKU   k     ENH_P VIN   VIN  sg13_hv_pmos w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKK   VSSH  ENH_P k     k    sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Compensation ----
* Cm 2.5 pF from VPRE to GA sets the dominant pole
XCM    VPRE  GA    cap_cmim w=41u l=41u
* Cbal 3 pF on d1 cancels the current that VIN ripple draws through Cm. GA
* follows VIN and Cm's other plate is quiet, so without Cbal the loop itself
* supplied that current and VPRE rejection was 12 dB at 100 kHz (5 pF Cm). d1 follows
* VCN, which follows VIN above 4 V, and its charge returns to GA through the
* mirror. Sized for VIN 5.0 and 5.5 V. On d instead it slowed d on a falling
* VIN and left 3.9 V across MC1.
XCBAL  VSS   d1    cap_cmim w=45u l=45u

* ---- Disabled ----
* MPA off while disabled
XMGOFF GA    ENH_P VIN   VIN  sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ============================================================================
* Over-voltage comparator and shunt
* ============================================================================

* ---- Comparator on VPRE ----
* Runs from VPRE, so its devices stay below 3.6 V and it is idle while VPRE
* is low. Width ratios set offsets at VFB. g rises at VPRE 3.22 V and s at
* 3.35 V typical, 3.17 and 3.28 V slow and cold, 3.30 and 3.48 V fast and
* hot. 1.4 uA tail.
XRO    co    tso   VSS   rhigh w=0.5u l=85u
XMTO   tso   ENH_N VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO1   g1    VFB   co    VSS  sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO2   g     VREFP co    VSS  sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMO3   s     VREFP co    VSS  sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMOD   g1    g1    VPRE  VPRE sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOG   g     g1    VPRE  VPRE sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOS   s     g1    VPRE  VPRE sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- GA boost up ----
* g switches a PMOS mirror on VIN into GA, 80 uA with GA 1.5 V below VIN.
* MBC keeps bs below VCN less a threshold.
XMSW   bs    g     VSS   VSS  sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBC   bd    VCN   bs    VSS  sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBD   bd    bd    VIN   VIN  sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMUP   up    bd    VIN   VIN  sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Diode in series: the boost fades within 0.5 V of VIN, so MPA keeps about
* a light load. Pulled fully to VIN, MPA went off, VPRE fell to the
* under-voltage trip and the two boosts ran a 0.65 us limit cycle at 0.1 mA.
XMUC   GA    GA    up    up   sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Shunt ----
* 5.5 mA at VPRE 3.4 V, typical
XMSH   VPRE  s     VSS   VSS  sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ============================================================================
* Under-voltage boost and start-up
* ============================================================================

* ---- Comparator on VPRE ----
* 8x on the VFB side, u rises below VPRE 2.75 V typical. 0.6 uA tail.
XRU    cu    tsu   VSS   rhigh w=0.5u l=215u
XMTU   tsu   ENH_N VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMU1   u     VFB   cu    VSS  sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMU2   u2    VREFP cu    VSS  sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMUD   u2    u2    VPRE  VPRE sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMUO   u     u2    VPRE  VPRE sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- GA boost down ----
* 6 uA into d2, so GA follows VIN falling 2.5 V/us against Cm. At W/L
* 1/10 it drove the limit cycle above.
XMDN   d2    u     VSS   VSS  sg13_hv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- Start-up pull-down ----
* Inverter on ENH_N: nst is high until VPRE reaches 1.5 V, before the
* comparators have a supply. The tail alone took 4 to 6 us to bring GA down
* from VIN after EN.
XMSP   nst   VFB   ENH_N ENH_N sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN   nst   VFB   VSS   VSS  sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* W/L 1/4. At 1/2 it pulled d2 low while GA was still at VIN, 3.64 V on MC2.
XMST   d2    nst   VSS   VSS  sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends pigra_pre_amp
