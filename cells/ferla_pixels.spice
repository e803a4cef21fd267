* FERLA 2x2 pixel group with blind averaging pixel

* One 3T pixel with its exposure MIM
.subckt ferla_px pd col mim rst_l sel_h sel_l frz_h frz_l vdd vss
* hard reset to vdd
Xrst pd rst_l vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* follower, 5 uA from its column sink
Xfol vdd pd src vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* Select by transmission gate. An NMOS alone saturates with its gate at vdd and the
* photodiode near reset, and the follower gain then sags from 0.85 to 0.6.
Xseln src sel_h col vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xselp src sel_l col vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* exposure cap, 100 fF, about the photodiode's own
Xcap mim vss cap_cmim w=8u l=8u
* closed through exposure, sleep and the reads, open from the freeze to the mean's reset sample
Xfrz pd frz_h mim vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* Cancel the switch's charge on the MIM at the freeze: half-width dummy, shorted, driven the other way.
Xdum mim frz_l mim vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
.ends ferla_px

* The blind node is pixel 00's MIM node, so it carries no charge history of its own.
* The other three MIMs are shorted onto it at the freeze.
.subckt ferla_pixels pd00 pd01 pd10 pd11 cola colb colavg
+ rst0_l rst1_l rstb_l sel0_h sel0_l sel1_h sel1_l selb_h selb_l frz_h frz_l shr_h shr_l vbn vdd vss
* row 0 and row 1
X00 pd00 cola blind rst0_l sel0_h sel0_l frz_h frz_l vdd vss ferla_px
X01 pd01 colb mim01 rst0_l sel0_h sel0_l frz_h frz_l vdd vss ferla_px
X10 pd10 cola mim10 rst1_l sel1_h sel1_l frz_h frz_l vdd vss ferla_px
X11 pd11 colb mim11 rst1_l sel1_h sel1_l frz_h frz_l vdd vss ferla_px

* share switches, held closed through both samples of the mean so that their charge cancels
Xsh01 mim01 shr_l blind vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xsh10 mim10 shr_l blind vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xsh11 mim11 shr_l blind vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* Return the channel charge that the closing switches take from the shared MIMs: a dummy
* as wide as the three switches, shorted on the blind node, turns off as they turn on.
Xshd blind shr_h blind vdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u

* Blind reset, twice a pixel's: it resets four MIMs where a pixel resets one MIM and its
* photodiode, so its feedthrough in volts matches the pixels'.
Xbrst1 blind rstb_l vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xbrst2 blind rstb_l vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* Blind follower, select and column sink are two pixels' worth, because colavg charges
* four holds where a pixel column charges two. The equal current density keeps the
* follower's gain equal to the pixels'.
Xbfol vdd blind bsrc vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
Xbseln bsrc selb_h colavg vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
Xbselp bsrc selb_l colavg vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u

* column sinks, 5 uA from five bias units, and 10 uA for the blind pixel
Xska cola vbn vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xskb colb vbn vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
Xskv colavg vbn vss vss sg13_hv_nmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* column wire loads, estimated
Cwa cola vss 150f
Cwb colb vss 150f
Cwv colavg vss 150f
.ends ferla_pixels
