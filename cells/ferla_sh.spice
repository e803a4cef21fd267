* FERLA column sample-and-hold

* Transmission gate. Every switch of the hold sees 0.9 to 2.3 V, where an NMOS
* alone runs out of drive at 3.0 V.
.subckt ferla_tg a b on off vdd vss
Xn a on b vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xp a off b vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends ferla_tg

* One pixel read. The column side is the MIM bottom plate, the output side the top plate.
.subckt ferla_sh col vcm outp outn s_h s_l r_h r_l zs_h zs_l c_h c_l o_h o_l zo_h zo_l vdd vss
* hold caps, 200 fF: kTC of 0.14 mV and 10% gate load
Xcs top_s bot_s cap_cmim w=11.5u l=11.5u
Xcr top_r bot_r cap_cmim w=11.5u l=11.5u

* sample signal and reset
Xsig col bot_s s_h s_l vdd vss ferla_tg
Xrst col bot_r r_h r_l vdd vss ferla_tg
Xzero top_s vcm zs_h zs_l vdd vss ferla_tg

* crowbar puts VCM +- X/2 on the top plates
Xbar bot_s bot_r c_h c_l vdd vss ferla_tg

* select onto the transconductor input
Xselp top_s outp o_h o_l vdd vss ferla_tg
Xseln top_r outn o_h o_l vdd vss ferla_tg

* clamp the transconductor input to VCM before a read
Xclp outp vcm zo_h zo_l vdd vss ferla_tg
Xcln outn vcm zo_h zo_l vdd vss ferla_tg
.ends ferla_sh
