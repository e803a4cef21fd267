* FERLA control level shifters

* Differential (DCVS) level shifter. Each side of a cross-coupled PMOS pair has
* its own pull-down, so both edges are driven and the flip follows the input
* edge. The input drives the gate of one pull-down and the source of the other,
* whose gate sits on VDDD, so the input pin sees no PMOS gate and the cell needs
* no inverter. Nothing but the weak pull-up on n draws current while a is high.
* With VDDD absent both pull-downs are off, and the pull-up takes n to VDD,
* so y goes low and yb high: power-down with every switch open.
.subckt ferla_ls a y yb vddd vdd vss wm=1u wdrv=1u
* Pull-downs, each at least twice its PMOS load at ss_cold and VDDD = 1.08 V. Xpdn
* is off in power-down with VDD across it, and L = 0.6 um cuts its leak fivefold at ff_hot.
Xpdn n a vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xpdnb nb vddd a vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* Cross-coupled loads, unequal on purpose. On a VDD ramp with VDDD absent both
* pull-downs are off and both loads start on; n carries the output inverter's
* gate, so equal loads let nb rise first and latch the wrong state (y high,
* a switch closed) until the weak pull-up rescues it. Xlatnb at a fifth of
* Xlatn's W/L and 9 fF on nb make n win, so the latch sets with n high, on
* ramps from 20 ns to 200 us at every corner. Until n is up the output stages
* follow VDD from their discharged state, so y can rise with VDD early in a ramp.
* Xlatnb only has to lift nb to turn Xlatn off, so it may be weak; the cap
* delays the falling output by 0.14 to 0.27 ns.
Xlatn n nb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xlatnb nb n vdd vdd sg13_hv_pmos w=0.3u l=3u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
Xcnb nb vss cap_cmim w=2.5u l=2.5u

* Gate the pull-up from VDDD: about 0.25 uA while a is high, three times that
* with VDDD absent, when it alone sets the state.
Xpull n vddd vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u

* output stages, tapered for the EN load
Xmn m n vss vss sg13_hv_nmos w={wm/2} l=0.6u ng=1 as={0.19u*wm} ad={0.19u*wm} ps={wm+0.76u} pd={wm+0.76u}
Xmp m n vdd vdd sg13_hv_pmos w={wm} l=0.6u ng=1 as={0.38u*wm} ad={0.38u*wm} ps={2*wm+0.76u} pd={2*wm+0.76u}
Xybn yb m vss vss sg13_hv_nmos w={wdrv} l=0.6u ng=1 as={0.38u*wdrv} ad={0.38u*wdrv} ps={2*wdrv+0.76u} pd={2*wdrv+0.76u}
Xybp yb m vdd vdd sg13_hv_pmos w={2*wdrv} l=0.6u ng=1 as={0.76u*wdrv} ad={0.76u*wdrv} ps={4*wdrv+0.76u} pd={4*wdrv+0.76u}
Xyn y yb vss vss sg13_hv_nmos w={wdrv} l=0.6u ng=1 as={0.38u*wdrv} ad={0.38u*wdrv} ps={2*wdrv+0.76u} pd={2*wdrv+0.76u}
Xyp y yb vdd vdd sg13_hv_pmos w={1.5*wdrv} l=0.6u ng=1 as={0.57u*wdrv} ad={0.57u*wdrv} ps={3*wdrv+0.76u} pd={3*wdrv+0.76u}
.ends ferla_ls

.subckt ferla_ctrl en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r zr
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra zra
+ en_h en_l frz_h frz_l shr_h shr_l rst0_h rst0_l rst1_h rst1_l rstb_h rstb_l
+ sel0_h sel0_l sel1_h sel1_l selb_h selb_l s0_h s0_l s1_h s1_l zs0_h zs0_l zs1_h zs1_l r_h r_l zr_h zr_l
+ c00_h c00_l c01_h c01_l c10_h c10_l c11_h c11_l o00_h o00_l o01_h o01_l o10_h o10_l o11_h o11_l
+ zo_h zo_l sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l vddd vdd vss
* power-down
* EN drives about 0.2 pF on en_h and 0.35 pF on en_l
Xen en en_h en_l vddd vdd vss ferla_ls wm=2u wdrv=5u

* pixel controls
Xfrz frz frz_h frz_l vddd vdd vss ferla_ls
Xshr shr shr_h shr_l vddd vdd vss ferla_ls
Xrst0 rst0 rst0_h rst0_l vddd vdd vss ferla_ls
Xrst1 rst1 rst1_h rst1_l vddd vdd vss ferla_ls
Xrstb rstb rstb_h rstb_l vddd vdd vss ferla_ls
Xsel0 sel0 sel0_h sel0_l vddd vdd vss ferla_ls
Xsel1 sel1 sel1_h sel1_l vddd vdd vss ferla_ls
Xselb selb selb_h selb_l vddd vdd vss ferla_ls

* pixel sample-and-holds
Xs0 s0 s0_h s0_l vddd vdd vss ferla_ls
Xs1 s1 s1_h s1_l vddd vdd vss ferla_ls
Xzs0 zs0 zs0_h zs0_l vddd vdd vss ferla_ls
Xzs1 zs1 zs1_h zs1_l vddd vdd vss ferla_ls
Xr r r_h r_l vddd vdd vss ferla_ls
Xzr zr zr_h zr_l vddd vdd vss ferla_ls
Xc00 c00 c00_h c00_l vddd vdd vss ferla_ls
Xc01 c01 c01_h c01_l vddd vdd vss ferla_ls
Xc10 c10 c10_h c10_l vddd vdd vss ferla_ls
Xc11 c11 c11_h c11_l vddd vdd vss ferla_ls
Xo00 o00 o00_h o00_l vddd vdd vss ferla_ls
Xo01 o01 o01_h o01_l vddd vdd vss ferla_ls
Xo10 o10 o10_h o10_l vddd vdd vss ferla_ls
Xo11 o11 o11_h o11_l vddd vdd vss ferla_ls
Xzo zo zo_h zo_l vddd vdd vss ferla_ls

* mean sample-and-hold
Xsa sa sa_h sa_l vddd vdd vss ferla_ls
Xzsa zsa zsa_h zsa_l vddd vdd vss ferla_ls
Xra ra ra_h ra_l vddd vdd vss ferla_ls
Xzra zra zra_h zra_l vddd vdd vss ferla_ls
.ends ferla_ctrl
