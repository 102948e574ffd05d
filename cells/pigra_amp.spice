* ----------------------------------------------------------------------------
* pigra_amp.spice : mirror load, second stage and compensation
* ----------------------------------------------------------------------------

.subckt pigra_amp VDDA VSS C1 C2 D G OUT VCAS NB

* ---- Cascodes ----
* W/L 8 at 10 uA. With body effect their Vgs exceeds the VCAS follower's Vsg,
* so C1 and C2 rest below VB. At W/L 4, sf and 85 C left Q2 0.22 V of Vce,
* where its soft saturation turned the supply's pull on C2 into an offset.
* Drawn as two separate 4u units each, in the order MC1 MC2 MC2 MC1
XMC2 D VCAS C2 VSS sg13_hv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMC1 X VCAS C1 VSS sg13_hv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* ---- Mirror, diode on the Q2 side ----
* W/L 5 keeps Vsg near 1.1 V, slow and cold. 80 um2 a side: larger gates put
* the D pole inside the Cm1 loop's crossover and it peaks.
* Four 5u fingers each, MP1 MP1 MP2 MP2 MP2 MP2 MP1 MP1 between end dummies,
* so every source and drain stripe is shared
XMP1 D D VDDA VDDA sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XMP2 X D VDDA VDDA sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u

* ---- Second stage, 10 uA ----
* MP3 at the mirror's density, so X rests at D and adds no systematic offset
XMP3 G X VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* 1:1 copy of the NB diode
XMN3 G NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Compensation ----
* A MIM may not exceed 5625 um2 (MIM.g), so CX is drawn as two units of
* 90u x 58.94u, and Cm1 and Cbal as four units of 63u x 63u each
* CX 16 pF sets the gain of the Cm1 loop through the mirror
XCX VDDA X cap_cmim w=103u l=103u
* Cm1 24 pF into the low-impedance cascode source, where the mirror inverts it
* into negative feedback. It sets the outer crossover near 85 kHz.
XCM1 OUT C2 cap_cmim w=126u l=126u
* Cbal matches Cm1 on the Q1 side. VCAS moves with VDDA and C1 and C2 with
* it, so Cm1 alone drew a supply current into C2 that the loop takes for an
* input error. Equal charge on both cascode sources cancels in the mirror.
* Top plate on VSS: C1 then sits on the bottom plate, as C2 does on Cm1, so
* the bottom plates' substrate capacitance loads both sides alike.
XCBAL VSS C1 cap_cmim w=126u l=126u

.ends pigra_amp
