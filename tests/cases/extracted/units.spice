* a cut of an extracted core, written for the merge test
.subckt cut a g vdd vss
X0 n1 g vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X1 vss g n1 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X2 n1 g vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=3.35872n ps=0.01545 w=4u l=4u pre_layout=0
X4 a a n1 vss npn13g2 nx=1
X5 a a n1 vss npn13g2 nx=1
X6 vss vss vss vss npn13g2 nx=1
X7 a n2 vss rppd l=40u w=1u
X8 a vss cap_cmim l=13u w=13u
Cw0 a n1 7.3e-16
Rfloat0 n2 0 1e15
.ends
