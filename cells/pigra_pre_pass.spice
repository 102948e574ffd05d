* ----------------------------------------------------------------------------
* pigra_pre_pass.spice : pre-regulator pass pair, divider and VPRE rail
* ----------------------------------------------------------------------------

.subckt pigra_pre_pass VIN VSSH VPRE GP VFB VSS ENH_P ENB_P ENH_N ENB_N

* ---- Pass pair ----
* 100 mV or less for both at 5.2 mA and VIN 3.0 V, slow and at 85 C, with GP
* held 0.6 V above VSSH by the limiter in pigra_pre_amp. 48 fingers of 25 um.
XMPA   m     GP    VIN   VIN  sg13_hv_pmos w=1200u l=0.45u ng=48 ad=228p as=235.5p pd=1218u ps=1269u
* Gate on VSSH keeps M at VSSH plus a threshold, so neither device sees more
* than VIN - VSSH while VPRE is low. Its own well on M: with the bulk on VIN
* the body effect left 3.6 V across it at start-up. 40 fingers of 25 um.
XMPB   VPRE  VSSH  m     m    sg13_hv_pmos w=1000u l=0.45u ng=40 ad=190p as=197.5p pd=1015u ps=1066u

* ---- Feedback divider ----
* VFB = VPRE / 2.5 from ten equal rhigh units of about 280 kOhm, 1.1 uA at
* 3.0 V typical and 1.4 uA at the low-resistance corner
XRP1   VPRE  r1    VSS  rhigh w=0.5u l=86u
XRP2   r1    r2    VSS  rhigh w=0.5u l=86u
XRP3   r2    r3    VSS  rhigh w=0.5u l=86u
XRP4   r3    r4    VSS  rhigh w=0.5u l=86u
XRP5   r4    r5    VSS  rhigh w=0.5u l=86u
XRP6   r5    VFB   VSS  rhigh w=0.5u l=86u
XRP7   VFB   r7    VSS  rhigh w=0.5u l=86u
XRP8   r7    r8    VSS  rhigh w=0.5u l=86u
XRP9   r8    r9    VSS  rhigh w=0.5u l=86u
XRP10  r9    VSS   VSS  rhigh w=0.5u l=86u
* 150 fF lead across the upper leg against the 0.7 MOhm divider node
XCFF   VPRE  VFB   cap_cmim w=10u l=10u

* ---- Rail capacitor ----
* 92 pF of gate at 3.0 V, 21000 um2 in 42 fingers of 25 um x 20 um
XCPRE  VSS   VPRE  VSS   VSS  sg13_hv_nmos w=1050u l=20u ng=42 ad=199.5p as=207p pd=1066u ps=1117u

* ---- Power-down ----
* M keepers while disabled: with MPA off and VPRE discharged, leakage alone
* would set M, and at -20 C it let MPA see 3.56 V. The long keeper feeds
* 0.24 uA from VIN and the short one returns it to VSSH, so M rests near
* VSSH plus 0.5 V.
XMKM   m     ENH_P VIN   VIN  sg13_hv_pmos w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKD   VSSH  ENH_P m     m    sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* VPRE discharge, under 0.1 V 0.44 us after EN falls
XMDIS  VPRE  ENB_N VSS   VSS  sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends pigra_pre_pass
