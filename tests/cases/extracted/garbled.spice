* a cut of an extracted core with a size that is no number, written for the merge test
.subckt cut a g vdd vss
X0 n1 g vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.3x4p ps=2.68u w=1u l=8u pre_layout=0
X1 n1 g vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
.ends
