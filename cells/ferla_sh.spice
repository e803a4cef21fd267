* FERLA column sample-and-hold

* Transmission gate. Every switch of the hold sees 0.9 to 2.3 V, where an NMOS
* alone runs out of drive at 3.0 V.
.subckt ferla_tg a b on off vdd vss
Xn a on b vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xp a off b vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends ferla_tg

* One read's hold, used alike for a pixel and for the block mean. The column side
* is the MIM bottom plate. Each top plate is clamped to VCM while its bottom plate
* samples, and the clamp opens first, so the switch charge of the column side
* never reaches the top plate.
.subckt ferla_sh col vcm outp outn s_h s_l zs_h zs_l r_h r_l zr_h zr_l c_h c_l o_h o_l vdd vss
* hold caps, 0.5 pF: gate load of the transconductor under a quarter, kTC 0.09 mV
Xcs top_s bot_s cap_cmim w=18.2u l=18.2u
Xcr top_r bot_r cap_cmim w=18.2u l=18.2u

* signal sample
Xsig col bot_s s_h s_l vdd vss ferla_tg
Xzs top_s vcm zs_h zs_l vdd vss ferla_tg

* reset sample
Xrst col bot_r r_h r_l vdd vss ferla_tg
Xzr top_r vcm zr_h zr_l vdd vss ferla_tg

* crowbar puts VCM +- X/2 on the top plates
Xbar bot_s bot_r c_h c_l vdd vss ferla_tg

* select onto the transconductor input
Xselp top_s outp o_h o_l vdd vss ferla_tg
Xseln top_r outn o_h o_l vdd vss ferla_tg
.ends ferla_sh
