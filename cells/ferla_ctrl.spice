* FERLA control level shifters

* Ratioed level shifter: a low or absent logic input leaves y low and yb high,
* so power-down and a missing logic supply both land in the safe state.
.subckt ferla_ls a y yb vdd vss
* pull-down, wins against the load at 1.08 V, ss, -40 C
Xin n a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* always-on load, about 1.5 uA while a is high
Xload n vss vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* half latch to finish the rising edge of n
Xkeep n y vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* output inverters
Xn1 y n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xp1 y n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xn2 yb y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xp2 yb y vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
.ends ferla_ls

.subckt ferla_ctrl en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r zr
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra zra
+ en_h en_l frz_h frz_l shr_h shr_l rst0_h rst0_l rst1_h rst1_l rstb_h rstb_l
+ sel0_h sel0_l sel1_h sel1_l selb_h selb_l s0_h s0_l s1_h s1_l zs0_h zs0_l zs1_h zs1_l r_h r_l zr_h zr_l
+ c00_h c00_l c01_h c01_l c10_h c10_l c11_h c11_l o00_h o00_l o01_h o01_l o10_h o10_l o11_h o11_l
+ zo_h zo_l sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l vdd vss
* power-down
Xen en en_h en_l vdd vss ferla_ls

* pixel controls
Xfrz frz frz_h frz_l vdd vss ferla_ls
Xshr shr shr_h shr_l vdd vss ferla_ls
Xrst0 rst0 rst0_h rst0_l vdd vss ferla_ls
Xrst1 rst1 rst1_h rst1_l vdd vss ferla_ls
Xrstb rstb rstb_h rstb_l vdd vss ferla_ls
Xsel0 sel0 sel0_h sel0_l vdd vss ferla_ls
Xsel1 sel1 sel1_h sel1_l vdd vss ferla_ls
Xselb selb selb_h selb_l vdd vss ferla_ls

* pixel sample-and-holds
Xs0 s0 s0_h s0_l vdd vss ferla_ls
Xs1 s1 s1_h s1_l vdd vss ferla_ls
Xzs0 zs0 zs0_h zs0_l vdd vss ferla_ls
Xzs1 zs1 zs1_h zs1_l vdd vss ferla_ls
Xr r r_h r_l vdd vss ferla_ls
Xzr zr zr_h zr_l vdd vss ferla_ls
Xc00 c00 c00_h c00_l vdd vss ferla_ls
Xc01 c01 c01_h c01_l vdd vss ferla_ls
Xc10 c10 c10_h c10_l vdd vss ferla_ls
Xc11 c11 c11_h c11_l vdd vss ferla_ls
Xo00 o00 o00_h o00_l vdd vss ferla_ls
Xo01 o01 o01_h o01_l vdd vss ferla_ls
Xo10 o10 o10_h o10_l vdd vss ferla_ls
Xo11 o11 o11_h o11_l vdd vss ferla_ls
Xzo zo zo_h zo_l vdd vss ferla_ls

* mean sample-and-hold
Xsa sa sa_h sa_l vdd vss ferla_ls
Xzsa zsa zsa_h zsa_l vdd vss ferla_ls
Xra ra ra_h ra_l vdd vss ferla_ls
Xzra zra zra_h zra_l vdd vss ferla_ls
.ends ferla_ctrl
