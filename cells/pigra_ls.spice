* ----------------------------------------------------------------------------
* pigra_ls.spice : enable level shifter and trim switch drivers
* ----------------------------------------------------------------------------

.subckt pigra_ls VDDD VDDA VSS EN TRIM0 TRIM1 TRIM2 ENH ENB T0 T1 T2

* ---- Enable level shifter ----

* enable complement
* small: loads one hv gate
* junctions of the lv devices from their drawn 0.34 um diffusions
XM1  en_n EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM2  en_n EN VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* latch pull-downs
* wide: 1.08 V gate drive must beat the long-L pull-ups fivefold
XM3  latch_n EN   VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4  latch   en_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* latch cross-coupled pull-ups
* long L: weak enough for the pull-downs to flip
XM5  latch_n latch   VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM6  latch   latch_n VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch restoring pull-down
* Latch follows latch_n through this device, so once latch_n is pulled up the
* latch regenerates to off with no help from the logic inputs.
XM7  latch   latch_n VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bleeder on latch_n
* Without VDDD neither pull-down is driven, so this stack pulls latch_n up and
* the latch cannot hold on. It is the only static current while enabled, and
* its gate on VDDD makes it stronger once the logic supply is gone.
* 160 um total L: at most 0.1 uA against XM3
* drawn as two abutted stacks split at bleed4: each shared diffusion counts
* half to either device (57f, 0.68u)
XM8  bleed1  VDDD VDDA   VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=0.102p pd=0.68u ps=1.28u
XM9  bleed2  VDDD bleed1 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=57f pd=0.68u ps=0.68u
XM10 bleed3  VDDD bleed2 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=57f pd=0.68u ps=0.68u
XM11 bleed4  VDDD bleed3 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.102p as=57f pd=1.28u ps=0.68u
XM12 bleed5  VDDD bleed4 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=0.102p pd=0.68u ps=1.28u
XM13 bleed6  VDDD bleed5 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=57f pd=0.68u ps=0.68u
XM14 bleed7  VDDD bleed6 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=57f as=57f pd=0.68u ps=0.68u
XM15 latch_n VDDD bleed7 VDDA sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.102p as=57f pd=1.28u ps=0.68u

* ---- Output drivers ----

* buffer
* small first stage: light load on the weakly pulled-up latch node
XM16 latch_buffer_n latch VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM17 latch_buffer_n latch VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* drives 200 fF of switch gates in a few ns
XM18 ENH latch_buffer_n VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 ENH latch_buffer_n VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM20 ENB ENH            VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM21 ENB ENH            VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- Trim switch drivers ----
* sized for a 50 fF shunt switch gate
XM22 T0 TRIM0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM23 T0 TRIM0 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XM24 T1 TRIM1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM25 T1 TRIM1 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XM26 T2 TRIM2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM27 T2 TRIM2 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

.ends pigra_ls
