* ----------------------------------------------------------------------------
* pigra_pre_ls.spice : enable level shifter into the VIN domain
* ----------------------------------------------------------------------------

.subckt pigra_pre_ls VDDD VIN VSSH VCN VSS EN ENH_P ENB_P ENH_N ENB_N

* ---- VDDD logic ----
* Every switch below is driven from these nodes, never from EN, so all of
* them are off when VDDD is absent whatever EN does.
* inverter and buffer, a few gates each
XMI1N en_n      EN        VSS      VSS     sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMI1P en_n      EN        VDDD     VDDD    sg13_hv_pmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMI2N en_buf    en_n      VSS      VSS     sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMI2P en_buf    en_n      VDDD     VDDD    sg13_hv_pmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
* 200 fF within 7 ns at 1.08 V, slow and cold
XMHNN ENH_N     en_n      VSS      VSS     sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMHNP ENH_N     en_n      VDDD     VDDD    sg13_hv_pmos w=6u   l=0.45u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMBNN ENB_N     en_buf    VSS      VSS     sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMBNP ENB_N     en_buf    VDDD     VDDD    sg13_hv_pmos w=6u   l=0.45u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
* minimum size: only leakage to hold off
XMI2X en_buf    unpowered VSS      VSS     sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMHNX ENH_N     unpowered VSS      VSS     sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMBNX ENB_N     unpowered VSS      VSS     sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ---- Latch on VIN ----
* latch_a low is enabled
* short switches keep the gate load on the latch nodes small
XMLA  latch_a   latch_b   limit_a  VIN     sg13_hv_pmos w=0.3u l=0.5u  ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMLB  latch_b   latch_a   limit_b  VIN     sg13_hv_pmos w=0.3u l=0.5u  ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* limiters, 7 to 9 uA: half of the weakest pull-down
XMLAL limit_a   VSSH      VIN      VIN     sg13_hv_pmos w=0.3u l=3u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMLBL limit_b   VSSH      VIN      VIN     sg13_hv_pmos w=0.3u l=3u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ---- Latch pull-downs ----
* Clamp, cascode and switch in series: the clamp stops its latch node near
* VSSH + |Vth| and the cascode keeps foot below VCN - Vth. The switch limits
* the current to 16 to 39 uA, slow to fast, so the cascode's Vgs stays near
* threshold. It still sees VIN - VCN + 1 V for the few ns its node takes to
* fall, 3.57 V at VIN 5.5 V, slow and cold.
* clamps, linear at the switch current
XMCA  mid_a     VSSH      latch_a  latch_a sg13_hv_pmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMCB  mid_b     VSSH      latch_b  latch_b sg13_hv_pmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
* cascodes, W/L 9 for a low Vgs
XMKA  mid_a     VCN       foot_a   VSS     sg13_hv_nmos w=4u   l=0.45u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMKB  mid_b     VCN       foot_b   VSS     sg13_hv_nmos w=4u   l=0.45u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* switches, 16 uA from 1.08 V of gate drive, slow and cold
XMSA  foot_a    en_buf    VSS      VSS     sg13_hv_nmos w=1.5u l=1u    ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMSB  foot_b    en_n      VSS      VSS     sg13_hv_nmos w=1.5u l=1u    ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMXB  foot_b    unpowered VSS      VSS     sg13_hv_nmos w=1.5u l=1u    ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
* Ties to VSSH while a side is pulled down: without them the clamp's leakage
* carried the low node 2.4 V below VSSH at DC. Gated by mid, which stays low
* until the node rises past the clamp, so they must lose clearly against the
* limiters, or the latch can hold both nodes low (W/L 0.03).
XMFA  VSSH      mid_a     latch_a  latch_a sg13_hv_pmos w=0.3u l=10u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMFB  VSSH      mid_b     latch_b  latch_b sg13_hv_pmos w=0.3u l=10u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ---- ENH_P driver ----
* 200 fF up within 16 ns
XMHU  ENH_P     latch_a   VIN      VIN     sg13_hv_pmos w=1u   l=0.45u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Down through a clamp, cascode and switch as in the latch, into VSS, so no
* output edge dumps its charge into the soft VSSH rail. The switch's 12 to
* 26 uA keeps the cascode within 3.56 V at VIN 5.5 V.
* wide, so enh_mid follows ENH_P up on a rising edge
XMHC  enh_mid   VSSH      ENH_P    ENH_P   sg13_hv_pmos w=6u   l=0.45u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
* W/L 11 cascode
XMHK  enh_mid   VCN       enh_foot VSS     sg13_hv_nmos w=5u   l=0.45u ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
* switches, W/L 1
XMHS  enh_foot  en_n      VSS      VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMHX  enh_foot  unpowered VSS      VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* VSSH tie from the clamp's threshold down, 0.4 um against the pull-up
XMHF  VSSH      enh_mid   ENH_P    ENH_P   sg13_hv_pmos w=0.4u l=1u    ng=1 ad=0.136p as=0.136p pd=1.48u  ps=1.48u
* Below VIN 3.6 V VSSH is under a threshold, so the tie cannot act and this
* pair pulls ENH_P onto VSSH. Above that its switch is cut off by VSSH.
XMHTK ENH_P     VCN       enh_tail VSS     sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMHTS enh_tail  en_n      VSSH     VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMHTX enh_tail  unpowered VSSH     VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Leaks enh_tail to VSSH: with both switches cut off the cascode's leakage
* lifted it to 3.5 V, fast and hot.
XMHTL enh_tail  VSSH      VSSH     VSS     sg13_hv_nmos w=0.3u l=1u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ---- ENB_P driver ----
* as ENH_P
XMBU  ENB_P     latch_b   VIN      VIN     sg13_hv_pmos w=1u   l=0.45u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBC  enb_mid   VSSH      ENB_P    ENB_P   sg13_hv_pmos w=6u   l=0.45u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMBK  enb_mid   VCN       enb_foot VSS     sg13_hv_nmos w=5u   l=0.45u ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
XMBS  enb_foot  en_buf    VSS      VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBF  VSSH      enb_mid   ENB_P    ENB_P   sg13_hv_pmos w=0.4u l=1u    ng=1 ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMBTK ENB_P     VCN       enb_tail VSS     sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMBTS enb_tail  en_buf    VSSH     VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBTL enb_tail  VSSH      VSSH     VSS     sg13_hv_nmos w=0.3u l=1u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ---- VDDD absent ----
* unpowered sits at VCN without VDDD and forces the disabled state
* wins against the bleed and the kick mirror
XMUN  unpowered VDDD      VSS      VSS     sg13_hv_nmos w=1u   l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Bleed: the VDDD gate starves it at low VIN, the VSSH gate at high VIN, so it
* is below 4 nA with VDDD present. Without VDDD it is strong only below VIN
* 4 V and falls to pA at high VIN, slow and cold.
XMUB  bleed     VDDD      VCN      VCN     sg13_hv_pmos w=0.3u l=4u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMUC  unpowered VSSH      bleed    bleed   sg13_hv_pmos w=0.3u l=4u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* Kick: a falling VDDD pulls kick down through XCK, the diode carries the
* displacement current and the mirror copies it fourfold into unpowered, so
* the cell is off before a 1 us VDDD fall ends, also at high VIN.
XMKD  kick      kick      VCN      VCN     sg13_hv_pmos w=0.3u l=2u    ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMKM  unpowered kick      VCN      VCN     sg13_hv_pmos w=1.2u l=2u    ng=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u
* Returns kick to VCN after VDDD rises, within a few us, and holds its rise
* under VCN + 0.45 V. At rest its Vsg is VCN - VSSH.
XMKR  kick      VSSH      VCN      VCN     sg13_hv_pmos w=0.3u l=10u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* 96 fF
XCK   VDDD      kick      cap_cmim                      w=8u l=8u
* 13 fF, lifts unpowered with VCN while VIN ramps
XCU   VCN       unpowered cap_cmim                      w=3u l=3u

* ---- VCN decoupling ----
* 96 fF: without it the cascode gates kicked the 100 kOhm VCN on every edge
XCN   VCN       VSS       cap_cmim                      w=8u l=8u

.ends pigra_pre_ls
