* pigra_core, extracted by Magic (short case written for the tests)
.subckt pigra_core OUT C1 C2 VB T0 T1 T2 VSS
X0 net_a net_b VSS rppd l=13.8u w=2u b=0
X1 VSS VSS VSS rppd l=13.8u w=2u b=0
X2 C1 VB e VSS npn13g2 nx=1
X3 C2 VB e2 VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 OUT VB cap_cmim l=48u w=48u
Cw0 C1 C2 1.1e-14
Rfloat0 net_c 0 1e15
.ends
