* FERLA column slice
.include ferla_ctrl.spice
.include ferla_bias.spice
.include ferla_pixels.spice
.include ferla_sh.spice
.include ferla_gm.spice
.include ferla_divider.spice
.include ferla_buffer.spice

.subckt ferla_column pd00 pd01 pd10 pd11 cola colb colavg vcm vrefp vrefn voref out
+ en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra ca oa zoa vdd vss
* level shifters
Xctrl en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra ca oa zoa
+ en_h en_l frz_h frz_l shr_h shr_l rst0_h rst0_l rst1_h rst1_l rstb_h rstb_l
+ sel0_h sel0_l sel1_h sel1_l selb_h selb_l s0_h s0_l s1_h s1_l zs0_h zs0_l zs1_h zs1_l r_h r_l
+ c00_h c00_l c01_h c01_l c10_h c10_l c11_h c11_l o00_h o00_l o01_h o01_l o10_h o10_l o11_h o11_l
+ zo_h zo_l sa_h sa_l zsa_h zsa_l ra_h ra_l ca_h ca_l oa_h oa_l zoa_h zoa_l vdd vss ferla_ctrl

* bias and divider supply
Xbias vbn vbp vtop en_h en_l vdd vss ferla_bias

* pixels and column sinks
Xpix pd00 pd01 pd10 pd11 cola colb colavg rst0_l rst1_l rstb_l sel0_h sel0_l sel1_h sel1_l
+ selb_h selb_l frz_h frz_l shr_h shr_l vbn vdd vss ferla_pixels

* one hold per pixel read onto the X transconductor
Xh00 cola vcm xp xn s0_h s0_l r_h r_l zs0_h zs0_l c00_h c00_l o00_h o00_l zo_h zo_l vdd vss ferla_sh
Xh01 colb vcm xp xn s0_h s0_l r_h r_l zs0_h zs0_l c01_h c01_l o01_h o01_l zo_h zo_l vdd vss ferla_sh
Xh10 cola vcm xp xn s1_h s1_l r_h r_l zs1_h zs1_l c10_h c10_l o10_h o10_l zo_h zo_l vdd vss ferla_sh
Xh11 colb vcm xp xn s1_h s1_l r_h r_l zs1_h zs1_l c11_h c11_l o11_h o11_l zo_h zo_l vdd vss ferla_sh

* mean hold, with three idle copies so that both transconductor inputs see the same load
Xha colavg vcm x0p x0n sa_h sa_l ra_h ra_l zsa_h zsa_l ca_h ca_l oa_h oa_l zoa_h zoa_l vdd vss ferla_sh
Xhd1 colavg vcm x0p x0n vss vdd vss vdd vss vdd vss vdd vss vdd zoa_h zoa_l vdd vss ferla_sh
Xhd2 colavg vcm x0p x0n vss vdd vss vdd vss vdd vss vdd vss vdd zoa_h zoa_l vdd vss ferla_sh
Xhd3 colavg vcm x0p x0n vss vdd vss vdd vss vdd vss vdd vss vdd zoa_h zoa_l vdd vss ferla_sh

* transconductors; an unused output tied to vss carries nothing
Xgx xp xn vcm ix vss rhx rhx rlx rlx vbn vbp en_h en_l vdd vss ferla_gm
Xgx0 x0p x0n vcm ix0 vss rh0 rh0 rl0 rl0 vbn vbp en_h en_l vdd vss ferla_gm
Xgr vrefp vrefn vcm vss iref rhr rhr rlr rlr vbn vbp en_h en_l vdd vss ferla_gm

* divider and output amplifier
Xdiv ix ix0 iref sum out vtop voref vbn en_h en_l vdd vss ferla_divider
Xbuf sum voref out vbn vbp en_h en_l vdd vss ferla_buffer
.ends ferla_column
