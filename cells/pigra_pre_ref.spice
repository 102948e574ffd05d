* ----------------------------------------------------------------------------
* pigra_pre_ref.spice : pre-regulator bandgap reference with RC filter
* ----------------------------------------------------------------------------

* ENB_P is not used.
.subckt pigra_pre_ref VIN VSSH VCN VSS VREFP ENH_P ENB_P ENH_N ENB_N

* ==== Core ====

* ---- Mirror, about 0.55 uA a branch at 27 C ----
* 2u/8u: moderate inversion, 16 um2 a device for matching
XMP1 S1 PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 S2 PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 S3 PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPD PG PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* The cascodes sit in their own wells so their Vsg stays low and the
* core nodes keep their voltage below 3.3 V at VIN 5.5 V.
XMPC1 C1 VSSH S1 S1 sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPC2 VB VSSH S2 S2 sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPC3 GR VSSH S3 S3 sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPCD DD VSSH PG PG sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gate on VCN: holds DN below 3.3 V whatever PG does
XMNCD DD VCN DN VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Loop: C1 diode and its 4x copy ----
* Q1 collector current flows into the MNC1 diode, and MND returns four times
* that to the mirror. The loop gain is about 6 (16 dB), so C1 is a low
* impedance node, never a gain node, and holds Vce of Q1 near 0.66 V.
XMNC1 C1 C1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND DN C1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 0.47 pF MOS gate and 190 kOhm at PG: 2.7 MHz crossover, 70 deg margin.
* A MOS gate is used because it stays in depletion for most of the first
* volt of PG travel at start-up, which takes about half the charge of a MIM.
XMCC VIN PZ VIN VIN sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XRZ PG PZ VSS rhigh w=0.5u l=60u

* ---- Pair: 5 Q1 units, 40 Q2 units ----
* Separate unit instances, because the kit draws one area mismatch per
* instance. Self-heating off as in pigra_core.
XQ1_1 C1 VB VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 C1 VB VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VB VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VB VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 C1 VB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_2 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_3 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_4 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_5 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_6 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_7 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_8 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_9 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_10 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_11 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_12 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_13 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_14 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_15 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_16 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_17 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_18 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_19 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_20 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_21 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_22 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_23 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_24 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_25 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_26 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_27 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_28 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_29 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_30 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_31 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_32 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_33 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_34 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_35 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_36 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_37 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_38 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_39 VB VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_40 VB VB E2 VSS npn13G2 Nx=1 selft=0
* R1, two units of about 54 kOhm
XR1_1 E2 R1N1 VSS rhigh w=0.5u l=16.5u
XR1_2 R1N1 VSS VSS rhigh w=0.5u l=16.5u
* R3 adds Vbe/R3 to the mirror current. About 10 MOhm: with rhigh the PTAT
* alone zeroes the tempco near 1.0 V, and this CTAT share moves it to 1.21 V.
XR3_1 VB R3N1 VSS rhigh w=0.5u l=82.5u
XR3_2 R3N1 R3N2 VSS rhigh w=0.5u l=82.5u
XR3_3 R3N2 R3N3 VSS rhigh w=0.5u l=82.5u
XR3_4 R3N3 R3N4 VSS rhigh w=0.5u l=82.5u
XR3_5 R3N4 R3N5 VSS rhigh w=0.5u l=82.5u
XR3_6 R3N5 R3N6 VSS rhigh w=0.5u l=82.5u
XR3_7 R3N6 R3N7 VSS rhigh w=0.5u l=82.5u
XR3_8 R3N7 R3N8 VSS rhigh w=0.5u l=82.5u
XR3_9 R3N8 R3N9 VSS rhigh w=0.5u l=82.5u
XR3_10 R3N9 R3N10 VSS rhigh w=0.5u l=82.5u
XR3_11 R3N10 R3N11 VSS rhigh w=0.5u l=82.5u
XR3_12 R3N11 R3N12 VSS rhigh w=0.5u l=82.5u
XR3_13 R3N12 R3N13 VSS rhigh w=0.5u l=82.5u
XR3_14 R3N13 R3N14 VSS rhigh w=0.5u l=82.5u
XR3_15 R3N14 R3N15 VSS rhigh w=0.5u l=82.5u
XR3_16 R3N15 R3N16 VSS rhigh w=0.5u l=82.5u
XR3_17 R3N16 R3N17 VSS rhigh w=0.5u l=82.5u
XR3_18 R3N17 R3N18 VSS rhigh w=0.5u l=82.5u
XR3_19 R3N18 R3N19 VSS rhigh w=0.5u l=82.5u
XR3_20 R3N19 R3N20 VSS rhigh w=0.5u l=82.5u
XR3_21 R3N20 R3N21 VSS rhigh w=0.5u l=82.5u
XR3_22 R3N21 R3N22 VSS rhigh w=0.5u l=82.5u
XR3_23 R3N22 R3N23 VSS rhigh w=0.5u l=82.5u
XR3_24 R3N23 R3N24 VSS rhigh w=0.5u l=82.5u
XR3_25 R3N24 R3N25 VSS rhigh w=0.5u l=82.5u
XR3_26 R3N25 R3N26 VSS rhigh w=0.5u l=82.5u
XR3_27 R3N26 R3N27 VSS rhigh w=0.5u l=82.5u
XR3_28 R3N27 R3N28 VSS rhigh w=0.5u l=82.5u
XR3_29 R3N28 R3N29 VSS rhigh w=0.5u l=82.5u
XR3_30 R3N29 R3N30 VSS rhigh w=0.5u l=82.5u
XR3_31 R3N30 R3N31 VSS rhigh w=0.5u l=82.5u
XR3_32 R3N31 R3N32 VSS rhigh w=0.5u l=82.5u
XR3_33 R3N32 R3N33 VSS rhigh w=0.5u l=82.5u
XR3_34 R3N33 R3N34 VSS rhigh w=0.5u l=82.5u
XR3_35 R3N34 R3N35 VSS rhigh w=0.5u l=82.5u
XR3_36 R3N35 R3N36 VSS rhigh w=0.5u l=82.5u
XR3_37 R3N36 R3N37 VSS rhigh w=0.5u l=82.5u
XR3_38 R3N37 VSS VSS rhigh w=0.5u l=82.5u

* ---- Output branch: replica, R2 and Q3 ----
* MRD is the replica for the filter resistor: GR sits one Vgs above VRAW.
XMRD GR GR VRAW VSS sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* R2, 21 units against R1: VRAW 1.21 V at the zero-tempco point
XR2_1 VRAW R2N1 VSS rhigh w=0.5u l=16.5u
XR2_2 R2N1 R2N2 VSS rhigh w=0.5u l=16.5u
XR2_3 R2N2 R2N3 VSS rhigh w=0.5u l=16.5u
XR2_4 R2N3 R2N4 VSS rhigh w=0.5u l=16.5u
XR2_5 R2N4 R2N5 VSS rhigh w=0.5u l=16.5u
XR2_6 R2N5 R2N6 VSS rhigh w=0.5u l=16.5u
XR2_7 R2N6 R2N7 VSS rhigh w=0.5u l=16.5u
XR2_8 R2N7 R2N8 VSS rhigh w=0.5u l=16.5u
XR2_9 R2N8 R2N9 VSS rhigh w=0.5u l=16.5u
XR2_10 R2N9 R2N10 VSS rhigh w=0.5u l=16.5u
XR2_11 R2N10 R2N11 VSS rhigh w=0.5u l=16.5u
XR2_12 R2N11 R2N12 VSS rhigh w=0.5u l=16.5u
XR2_13 R2N12 R2N13 VSS rhigh w=0.5u l=16.5u
XR2_14 R2N13 R2N14 VSS rhigh w=0.5u l=16.5u
XR2_15 R2N14 R2N15 VSS rhigh w=0.5u l=16.5u
XR2_16 R2N15 R2N16 VSS rhigh w=0.5u l=16.5u
XR2_17 R2N16 R2N17 VSS rhigh w=0.5u l=16.5u
XR2_18 R2N17 R2N18 VSS rhigh w=0.5u l=16.5u
XR2_19 R2N18 R2N19 VSS rhigh w=0.5u l=16.5u
XR2_20 R2N19 R2N20 VSS rhigh w=0.5u l=16.5u
XR2_21 R2N20 VBE3 VSS rhigh w=0.5u l=16.5u
* 5 units, 0.1 uA each
XQ3_1 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_2 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_3 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_4 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_5 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0

* ---- Start-up ----
* A 1/4 copy of the mirror pulls SUB up against MSD once the core runs.
* While SUB is low MK feeds C1 from ENH_N, so C1 never exceeds 1.2 V.
XMK C1 SUB ENH_N ENH_N sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long: weaker than the 1/4 copy at any corner
XMSD SUB ENH_N VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 24 fF: holds SUB down while ENH_N rises, small so SUB follows the core
XCSU SUB VSS cap_cmim w=4u l=4u
* SUB charges to 2.4 V while disabled at 5.5 V and would delay the kick
XMSR SUB ENB_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPK SK1 PG VIN VIN sg13_hv_pmos w=1u l=16u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPKC SUB VSSH SK1 SK1 sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two diodes take the copy current and hold SUB at 1.5 V, above ENH_N
XMSC1 SUB SUB SC VSS sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSC2 SC SC VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Power-down ----
XMOFF PG ENH_P VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC1OFF C1 ENB_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Disabled-state holds ----
* The node between each PG-driven PMOS and its VSSH cascode floats once
* PG goes to VIN, and leakage would pull it down until the top device
* takes the whole of VIN. Every such node is tied to VSSH while EN is
* low, which splits VIN into two parts of at most 3.2 V. A PMOS switch
* only pulls down to VSSH, so it never pushes current into the cascodes,
* and no device of this group has a drain at VIN.
* HOLD is 0 when EN is low and VCN when EN is high. Long PMOS against
* short NMOS, so the 1.2 V inputs flip the pair.
XMLP1 HOLD HOLDB VCN VCN sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLP2 HOLDB HOLD VCN VCN sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLN1 HOLD ENB_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN2 HOLDB ENH_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.3u/2u: 0.6 um2 of gate, so the HOLD edge kicks these nodes little
XMH1 VSSH HOLD S1 S1 sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMH2 VSSH HOLD S2 S2 sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMHK VSSH HOLD SK1 SK1 sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 6 um long: S3 sits above VCN at VIN 3.0 V, and the output branch must
* not lose its subthreshold current
XMH3 VSSH HOLD S3 S3 sg13_hv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ==== Output ====

* ---- Output filter ----
* A light RC only, corner about 500 kHz, so VREFP is within 1% once the
* core has settled. The 6 Hz filter of an earlier cut needed a precharge
* window with latches, and its DC operating point was then no longer unique.
* about 300 kOhm
XRF VRAW VREFP VSS rhigh w=0.5u l=92u
* 1 pF
XCF VREFP VSS cap_cmim w=26u l=26u
* discharged while disabled
XMDV VREFP ENB_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pigra_pre_ref
