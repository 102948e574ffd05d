Known device voltages for the variant's stress figures
* ----------------------------------------------------------------------------
* stress_known.sp : MOS, npn13G2 and VPRE on sources, DC and transient
* ----------------------------------------------------------------------------
* Resistors stand in for the kit's devices, which the stress figures take by
* name. XN's VDS is 2.8 V at DC and 3.2 V at its peak, XP's |VDS| is vp_dc
* less 0.3 V at DC and vp_peak less 0.3 V at its peak.
.param vp_dc = 2.0
.param vp_peak = 2.2
.param vce = 0.9

.subckt sg13_hv_nmos d g s b w=1u l=1u
R1 d s 1meg
R2 g b 1meg
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u
R1 d s 1meg
R2 g b 1meg
.ends

.subckt npn13G2 c b e s Nx=1
R1 c e 1meg
R2 b e 1meg
.ends

.subckt block top mid vpre
XN top gate mid 0 sg13_hv_nmos w=1u
+ l=1u
VG gate 0 1.0
XQ qc qb 0 0 npn13G2 Nx=1
VQC qc 0 {vce}
VQB qb 0 0.8
.ends

.subckt outer top mid vpre
XB top mid vpre block
XP mid low vpre vpre sg13_hv_pmos w=1u l=1u
VL low 0 0.4
.ends

VTOP top 0 pwl(0 3.1 1u 3.1 1.1u 3.5 1.5u 3.5 1.6u 3.1 3u 3.1)
VMID mid 0 0.3
VPRE vpre 0 dc {vp_dc} pwl(0 {vp_dc} 2u {vp_dc} 2.1u {vp_peak} 2.5u {vp_peak} 2.6u {vp_dc})
VDDA vdda 0 3.3
XO top mid vpre outer

.control
set appendwrite
op
write stress.raw
tran 10n 3u
write stress.raw
.endc
.end
