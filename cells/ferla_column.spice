* FERLA column slice
.include ferla_ctrl.spice
.include ferla_bias.spice
.include ferla_pixels.spice
.include ferla_sh.spice
.include ferla_core.spice
.include ferla_buffer.spice

.subckt ferla_column pd00 pd01 pd10 pd11 cola colb colavg vcm vrefp vrefn voref out
+ en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r zr
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra zra vddd vdd vss
* level shifters
Xctrl en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r zr
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra zra
+ en_h en_l frz_h frz_l shr_h shr_l rst0_h rst0_l rst1_h rst1_l rstb_h rstb_l
+ sel0_h sel0_l sel1_h sel1_l selb_h selb_l s0_h s0_l s1_h s1_l zs0_h zs0_l zs1_h zs1_l r_h r_l zr_h zr_l
+ c00_h c00_l c01_h c01_l c10_h c10_l c11_h c11_l o00_h o00_l o01_h o01_l o10_h o10_l o11_h o11_l
+ zo_h zo_l sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l vddd vdd vss ferla_ctrl

* bias and divider supply, VTOP fed back to its own fb pin
Xbias vbn vbp vtop vtop en_h en_l vdd vss ferla_bias

* pixels and column sinks
Xpix pd00 pd01 pd10 pd11 cola colb colavg rst0_l rst1_l rstb_l sel0_h sel0_l sel1_h sel1_l
+ selb_h selb_l frz_h frz_l shr_h shr_l vbn vdd vss ferla_pixels

* One hold per pixel read on each transconductor. Read k selects pixel hold k and
* mean hold k with the same o and c lines, so X and X0 pass the same clamp, select
* and crowbar edges at the same instants.
Xh00 cola vcm xp xn s0_h s0_l zs0_h zs0_l r_h r_l zr_h zr_l c00_h c00_l o00_h o00_l vdd vss ferla_sh
Xh01 colb vcm xp xn s0_h s0_l zs0_h zs0_l r_h r_l zr_h zr_l c01_h c01_l o01_h o01_l vdd vss ferla_sh
Xh10 cola vcm xp xn s1_h s1_l zs1_h zs1_l r_h r_l zr_h zr_l c10_h c10_l o10_h o10_l vdd vss ferla_sh
Xh11 colb vcm xp xn s1_h s1_l zs1_h zs1_l r_h r_l zr_h zr_l c11_h c11_l o11_h o11_l vdd vss ferla_sh
Xa00 colavg vcm x0p x0n sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l c00_h c00_l o00_h o00_l vdd vss ferla_sh
Xa01 colavg vcm x0p x0n sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l c01_h c01_l o01_h o01_l vdd vss ferla_sh
Xa10 colavg vcm x0p x0n sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l c10_h c10_l o10_h o10_l vdd vss ferla_sh
Xa11 colavg vcm x0p x0n sa_h sa_l zsa_h zsa_l ra_h ra_l zra_h zra_l c11_h c11_l o11_h o11_l vdd vss ferla_sh

* input clamps, one line for both transconductors
Xclxp xp vcm zo_h zo_l vdd vss ferla_tg
Xclxn xn vcm zo_h zo_l vdd vss ferla_tg
Xcl0p x0p vcm zo_h zo_l vdd vss ferla_tg
Xcl0n x0n vcm zo_h zo_l vdd vss ferla_tg

* transconductors; an unused output tied to vss carries nothing
Xcore xp xn x0p x0n vrefp vrefn vcm sum out vtop voref
+ rhx rhx rlx rlx rh0 rh0 rl0 rl0 rhr rhr rlr rlr vbn vbp en_h en_l vdd vss ferla_core
Xbuf sum voref out vbn vbp en_h en_l vdd vss ferla_buffer
.ends ferla_column
