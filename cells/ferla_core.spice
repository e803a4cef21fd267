* FERLA core

* The loop break pins (rh/fh and rl/fl of each transconductor) are joined at
* the column level, so the stability bench can open each loop at its pin.
* Parallel MOS units are one instance with m; the layout draws each unit.
.subckt ferla_core xp xn x0p x0n vrefp vrefn vcm sum out vtop voref
+ rhx fhx rlx flx rh0 fh0 rl0 fl0 rhr fhr rlr flr vbn vbp en enb vdd vss

* X transconductor

* degeneration string, two halves of 4 units
XR1_x rhx r1_x vss rppd w=1u l=40u b=0
XR2_x r1_x r2_x vss rppd w=1u l=40u b=0
XR3_x r2_x r3_x vss rppd w=1u l=40u b=0
XR4_x r3_x mid_x vss rppd w=1u l=40u b=0
XR5_x mid_x r5_x vss rppd w=1u l=40u b=0
XR6_x r5_x r6_x vss rppd w=1u l=40u b=0
XR7_x r6_x r7_x vss rppd w=1u l=40u b=0
XR8_x r7_x rlx vss rppd w=1u l=40u b=0

* midpoint follower
* Its only job is a resistive common-mode path for the two loops. The output
* averages both halves, so its offset and finite gain do not reach iout.
XMNMT_x mt_x vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ bias unit, 1 uA
XMNMA_x md_x vcm mt_x vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 17 at L 2u, 0.125 uA/um
XMNMB_x mid_x mid_x mt_x vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMA_x md_x md_x vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMB_x mid_x md_x vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XCM_x mid_x vss cap_cmim w=52u l=52u $ 4 pF, mid stays stiff from 1 MHz up

* high-end OTA
XMNT_x tn_x vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3 $ bias unit, 1 uA
XMNA_x da_x fhx tn_x vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ gm/ID 12 at L 4u, 0.19 uA/um; 32 um2, more gate area at rh costs phase margin
XMNB_x gp_x xp tn_x vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMPA_x da_x da_x vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 6, low for offset, small for the mirror pole
XMPB_x gp_x da_x vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* high-end compensation, 0.38 pF and 52 kOhm
* The drawn core adds 100 to 120 fF on rh and gp, and 0.22 pF left 39 deg at ss_cold.
* A larger Rz lifts the flat loop gain above the zero and with it the full-scale crossover.
XCH_x gp_x chz_x cap_cmim w=16u l=16u $ the zero this low adds the lead that the full-scale crossover needs at ss_cold
XRZH1_x chz_x rzh1_x vss rppd w=1u l=40u b=0
XRZH2_x rzh1_x rzh2_x vss rppd w=1u l=40u b=0
XRZH3_x rzh2_x rzh3_x vss rppd w=1u l=40u b=0
XRZH4_x rzh3_x rzh4_x vss rppd w=1u l=40u b=0
XRZH5_x rzh4_x vdd vss rppd w=1u l=40u b=0

* high-end shunt and copies
XMP1_x p1_x gp_x vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8 $ shunt unit, 8 units carry up to 11.7 uA, gm/ID 3.2 at L 4u, small gates keep gp fast
XMP2_x rhx vcp_x p1_x vdd sg13_hv_pmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ cascode, keeps shunt and copies at equal VDS
XMP3_x p3_x gp_x vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2 $ quarter copy for iout
XMP4_x na_x vcp_x p3_x vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMP5_x p5_x gp_x vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ eighth copy for iqtr
XMP6_x nb_x vcp_x p5_x vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNSH_x rhx vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8 $ standing sink, 8 local units, 2 uA keeps the X = 0 crossover near 5 MHz

* low-end OTA
XMPT_x tp_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=3 $ bias unit, 1 uA
XMPC_x dc_x flx tp_x tp_x sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ pair in its own well, 32 um2 for the same reason as the high-end pair
XMPD_x gn_x xn tp_x tp_x sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMNC_x dc_x dc_x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 9, small for the mirror pole
XMND_x gn_x dc_x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* low-end compensation, 0.38 pF and 52 kOhm
XCL_x gn_x clz_x cap_cmim w=16u l=16u $ as CH
XRZL1_x clz_x rzl1_x vss rppd w=1u l=40u b=0
XRZL2_x rzl1_x rzl2_x vss rppd w=1u l=40u b=0
XRZL3_x rzl2_x rzl3_x vss rppd w=1u l=40u b=0
XRZL4_x rzl3_x rzl4_x vss rppd w=1u l=40u b=0
XRZL5_x rzl4_x vss vss rppd w=1u l=40u b=0

* low-end shunt and copies
XMN1_x n1_x gn_x vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8 $ shunt unit, long so that gm rises little from X = 0 to full scale
XMN2_x rlx vco_x n1_x vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ cascode on vco, gds/ID of the units is 0.02 /V
XMN3_x n3_x gn_x vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3 $ three-eighths copy, folded into na and nb
XMN4_x fd_x vco_x n3_x vss sg13_hv_nmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPSL_x rlx vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=2 $ standing source, 2 units, 2 uA

* fold mirror, low-end copies into na and nb
XMPF1_x pf1_x fd_x vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3 $ fold diode, 3 units; L 8u halves the fold's share of the output mismatch
XMPF2_x fd_x vcp_x pf1_x vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPF3_x pf3_x fd_x vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2 $ quarter of the low shunt into na
XMPF4_x na_x vcp_x pf3_x vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPF5_x pf5_x fd_x vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ eighth into nb
XMPF6_x nb_x vcp_x pf5_x vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* iout path
XMNS1_x na_x vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3 $ removes 0.75 uA of the 1 uA standing share
XMNDC_x na_x vco_x cd_x vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ diode-side cascode
XMND1_x cd_x na_x vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2 $ diode, 2 units of 2u/8u: the inversion of one 2u/4u unit at 4x the area, for matching
XMNO_x co_x na_x vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=4 $ output, twice the diode; the gate on na sets the dim read's settling
XMNOC_x ix vco_x co_x vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ output cascode

* keep-alive cancel
XMNK_x kp_x vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2 $ 0.5 uA reference, 2 local units
XMPK_x kp_x kp_x vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC1_x ks_x kp_x vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ returns the 0.5 uA kept in the output mirror
XMPSW_x kz_x det_x ks_x vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ opens while iout is tied to vss
XMNZ_x kz_x vz_x co_x vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ takes the cancel current while iout would go negative, see vz
XMPKC_x vss co_x kz_x kz_x sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ holds kz a threshold above co while the cancel exceeds the mirror, so a read from X = 0 starts sooner
XMNDET_x det_x ix vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ iout at 0.9 V or more pulls det low
XMPDU1_x du1_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 4 units in series, about 0.25 uA
XMPDU2_x du2_x vbp du1_x vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU3_x du3_x vbp du2_x vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU4_x det_x vbp du3_x vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* iqtr path
XMNS2_x nb_x vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2 $ removes the 0.5 uA standing share
XMNDC2_x nb_x vcq_x cq2_x vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ diode-side cascode
XMND2_x cq2_x nb_x vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u m=4 $ diode, 4 x 64 um2 for the Iref ratio
XMNQA_x cq_x nb_x vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u m=4 $ output, gm/ID 13 so VDS 0.2 V is enough
XMNQCAS_x vss vcq_x cq_x vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ output cascode

* local bias
XMPBN_x vns_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMNBN_x vns_x vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=4 $ local unit, 0.25 uA, gm/ID 6 for matching
XMNCB_x vcp_x vns_x vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMPCB_x vcp_x vcp_x vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ shunt VDS about 0.6 V
XMPCO1_x vc1_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2 units in series, about 0.5 uA
XMPCO2_x vco_x vbp vc1_x vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCO_x vco_x vco_x vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ output mirror VDS about 0.4 V at full scale
XMPZ1_x vz1_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2 units in series, about 0.5 uA
XMPZ2_x vz_x vbp vz1_x vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNZB_x vz_x vz_x vss vss sg13_hv_nmos w=0.5u l=36u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ about 0.2 V above vco
XMPCQ_x vcq_x vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMNCQ_x vcq_x vcq_x vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ iqtr mirror VDS about 0.2 V

* power-down clamps
XMPPD1_x gp_x en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD2_x gn_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD3_x na_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD4_x nb_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD5_x vcp_x en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD6_x vco_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD7_x vcq_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD8_x vns_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD9_x kp_x en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD11_x vz_x enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD12_x fd_x en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* X0 transconductor, sized as the X cell

XR1_x0 rh0 r1_x0 vss rppd w=1u l=40u b=0
XR2_x0 r1_x0 r2_x0 vss rppd w=1u l=40u b=0
XR3_x0 r2_x0 r3_x0 vss rppd w=1u l=40u b=0
XR4_x0 r3_x0 mid_x0 vss rppd w=1u l=40u b=0
XR5_x0 mid_x0 r5_x0 vss rppd w=1u l=40u b=0
XR6_x0 r5_x0 r6_x0 vss rppd w=1u l=40u b=0
XR7_x0 r6_x0 r7_x0 vss rppd w=1u l=40u b=0
XR8_x0 r7_x0 rl0 vss rppd w=1u l=40u b=0

XMNMT_x0 mt_x0 vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNMA_x0 md_x0 vcm mt_x0 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNMB_x0 mid_x0 mid_x0 mt_x0 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMA_x0 md_x0 md_x0 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMB_x0 mid_x0 md_x0 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XCM_x0 mid_x0 vss cap_cmim w=52u l=52u

XMNT_x0 tn_x0 vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3
XMNA_x0 da_x0 fh0 tn_x0 vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNB_x0 gp_x0 x0p tn_x0 vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMPA_x0 da_x0 da_x0 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPB_x0 gp_x0 da_x0 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XCH_x0 gp_x0 chz_x0 cap_cmim w=16u l=16u
XRZH1_x0 chz_x0 rzh1_x0 vss rppd w=1u l=40u b=0
XRZH2_x0 rzh1_x0 rzh2_x0 vss rppd w=1u l=40u b=0
XRZH3_x0 rzh2_x0 rzh3_x0 vss rppd w=1u l=40u b=0
XRZH4_x0 rzh3_x0 rzh4_x0 vss rppd w=1u l=40u b=0
XRZH5_x0 rzh4_x0 vdd vss rppd w=1u l=40u b=0

XMP1_x0 p1_x0 gp_x0 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8
XMP2_x0 rh0 vcp_x0 p1_x0 vdd sg13_hv_pmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMP3_x0 p3_x0 gp_x0 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMP4_x0 na_x0 vcp_x0 p3_x0 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMP5_x0 p5_x0 gp_x0 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP6_x0 nb_x0 vcp_x0 p5_x0 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNSH_x0 rh0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8

XMPT_x0 tp_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=3
XMPC_x0 dc_x0 fl0 tp_x0 tp_x0 sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMPD_x0 gn_x0 x0n tp_x0 tp_x0 sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMNC_x0 dc_x0 dc_x0 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMND_x0 gn_x0 dc_x0 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XCL_x0 gn_x0 clz_x0 cap_cmim w=16u l=16u
XRZL1_x0 clz_x0 rzl1_x0 vss rppd w=1u l=40u b=0
XRZL2_x0 rzl1_x0 rzl2_x0 vss rppd w=1u l=40u b=0
XRZL3_x0 rzl2_x0 rzl3_x0 vss rppd w=1u l=40u b=0
XRZL4_x0 rzl3_x0 rzl4_x0 vss rppd w=1u l=40u b=0
XRZL5_x0 rzl4_x0 vss vss rppd w=1u l=40u b=0

XMN1_x0 n1_x0 gn_x0 vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8
XMN2_x0 rl0 vco_x0 n1_x0 vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMN3_x0 n3_x0 gn_x0 vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3
XMN4_x0 fd_x0 vco_x0 n3_x0 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPSL_x0 rl0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=2

XMPF1_x0 pf1_x0 fd_x0 vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3
XMPF2_x0 fd_x0 vcp_x0 pf1_x0 vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPF3_x0 pf3_x0 fd_x0 vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2
XMPF4_x0 na_x0 vcp_x0 pf3_x0 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPF5_x0 pf5_x0 fd_x0 vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPF6_x0 nb_x0 vcp_x0 pf5_x0 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

XMNS1_x0 na_x0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3
XMNDC_x0 na_x0 vco_x0 cd_x0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMND1_x0 cd_x0 na_x0 vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2
XMNO_x0 co_x0 na_x0 vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=4
XMNOC_x0 ix0 vco_x0 co_x0 vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

XMNK_x0 kp_x0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMPK_x0 kp_x0 kp_x0 vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC1_x0 ks_x0 kp_x0 vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPSW_x0 kz_x0 det_x0 ks_x0 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNZ_x0 kz_x0 vz_x0 co_x0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPKC_x0 vss co_x0 kz_x0 kz_x0 sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNDET_x0 det_x0 ix0 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU1_x0 du1_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU2_x0 du2_x0 vbp du1_x0 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU3_x0 du3_x0 vbp du2_x0 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU4_x0 det_x0 vbp du3_x0 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XMNS2_x0 nb_x0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMNDC2_x0 nb_x0 vcq_x0 cq2_x0 vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMND2_x0 cq2_x0 nb_x0 vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u m=4
XMNQA_x0 cq_x0 nb_x0 vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u m=4
XMNQCAS_x0 vss vcq_x0 cq_x0 vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u

XMPBN_x0 vns_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNBN_x0 vns_x0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=4
XMNCB_x0 vcp_x0 vns_x0 vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMPCB_x0 vcp_x0 vcp_x0 vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPCO1_x0 vc1_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPCO2_x0 vco_x0 vbp vc1_x0 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCO_x0 vco_x0 vco_x0 vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPZ1_x0 vz1_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPZ2_x0 vz_x0 vbp vz1_x0 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNZB_x0 vz_x0 vz_x0 vss vss sg13_hv_nmos w=0.5u l=36u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPCQ_x0 vcq_x0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCQ_x0 vcq_x0 vcq_x0 vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

XMPPD1_x0 gp_x0 en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD2_x0 gn_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD3_x0 na_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD4_x0 nb_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD5_x0 vcp_x0 en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD6_x0 vco_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD7_x0 vcq_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD8_x0 vns_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD9_x0 kp_x0 en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD11_x0 vz_x0 enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD12_x0 fd_x0 en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* reference transconductor, sized as the X cell but for the larger Iref mirror and
* its 0.78 pF compensation caps. Its inputs are static, so slower loops cost nothing,
* and at full scale its loops had the least margin once the core was drawn.

XR1_r rhr r1_r vss rppd w=1u l=40u b=0
XR2_r r1_r r2_r vss rppd w=1u l=40u b=0
XR3_r r2_r r3_r vss rppd w=1u l=40u b=0
XR4_r r3_r mid_r vss rppd w=1u l=40u b=0
XR5_r mid_r r5_r vss rppd w=1u l=40u b=0
XR6_r r5_r r6_r vss rppd w=1u l=40u b=0
XR7_r r6_r r7_r vss rppd w=1u l=40u b=0
XR8_r r7_r rlr vss rppd w=1u l=40u b=0

XMNMT_r mt_r vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNMA_r md_r vcm mt_r vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNMB_r mid_r mid_r mt_r vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMA_r md_r md_r vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMB_r mid_r md_r vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XCM_r mid_r vss cap_cmim w=52u l=52u

XMNT_r tn_r vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3
XMNA_r da_r fhr tn_r vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNB_r gp_r vrefp tn_r vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMPA_r da_r da_r vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPB_r gp_r da_r vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XCH_r gp_r chz_r cap_cmim w=23u l=23u $ 0.78 pF, in the X cell's proportion
XRZH1_r chz_r rzh1_r vss rppd w=1u l=40u b=0
XRZH2_r rzh1_r rzh2_r vss rppd w=1u l=40u b=0
XRZH3_r rzh2_r rzh3_r vss rppd w=1u l=40u b=0
XRZH4_r rzh3_r rzh4_r vss rppd w=1u l=40u b=0
XRZH5_r rzh4_r vdd vss rppd w=1u l=40u b=0

XMP1_r p1_r gp_r vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8
XMP2_r rhr vcp_r p1_r vdd sg13_hv_pmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMP3_r p3_r gp_r vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMP4_r na_r vcp_r p3_r vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMP5_r p5_r gp_r vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP6_r nb_r vcp_r p5_r vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNSH_r rhr vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8

XMPT_r tp_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=3
XMPC_r dc_r flr tp_r tp_r sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMPD_r gn_r vrefn tp_r tp_r sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMNC_r dc_r dc_r vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMND_r gn_r dc_r vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XCL_r gn_r clz_r cap_cmim w=23u l=23u
XRZL1_r clz_r rzl1_r vss rppd w=1u l=40u b=0
XRZL2_r rzl1_r rzl2_r vss rppd w=1u l=40u b=0
XRZL3_r rzl2_r rzl3_r vss rppd w=1u l=40u b=0
XRZL4_r rzl3_r rzl4_r vss rppd w=1u l=40u b=0
XRZL5_r rzl4_r vss vss rppd w=1u l=40u b=0

XMN1_r n1_r gn_r vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=8
XMN2_r rlr vco_r n1_r vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMN3_r n3_r gn_r vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3
XMN4_r fd_r vco_r n3_r vss sg13_hv_nmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPSL_r rlr vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u m=2

XMPF1_r pf1_r fd_r vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=3
XMPF2_r fd_r vcp_r pf1_r vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPF3_r pf3_r fd_r vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2
XMPF4_r na_r vcp_r pf3_r vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPF5_r pf5_r fd_r vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPF6_r nb_r vcp_r pf5_r vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

XMNS1_r na_r vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=3
XMNDC_r na_r vco_r cd_r vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMND1_r cd_r na_r vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=2
XMNO_r co_r na_r vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u m=4
XMNOC_r vss vco_r co_r vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

XMNK_r kp_r vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMPK_r kp_r kp_r vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC1_r ks_r kp_r vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPSW_r kz_r det_r ks_r vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNZ_r kz_r vz_r co_r vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPKC_r vss co_r kz_r kz_r sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNDET_r det_r vss vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU1_r du1_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU2_r du2_r vbp du1_r vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU3_r du3_r vbp du2_r vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU4_r det_r vbp du3_r vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

XMNS2_r nb_r vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMNDC2_r nb_r vcq_r cq2_r vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMND2_r cq2_r nb_r vss vss sg13_hv_nmos w=16u l=16u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u m=4 $ diode, 4 x 256 um2, since Iref's error scales the output; nb is static
XMNQA_r cq_r nb_r vss vss sg13_hv_nmos w=16u l=16u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u m=4 $ output, same inversion as the X cell's 8u/8u, VDS 0.2 V
XMNQCAS_r iref vcq_r cq_r vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u

XMPBN_r vns_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNBN_r vns_r vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=4
XMNCB_r vcp_r vns_r vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u m=2
XMPCB_r vcp_r vcp_r vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPCO1_r vc1_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPCO2_r vco_r vbp vc1_r vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCO_r vco_r vco_r vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPZ1_r vz1_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPZ2_r vz_r vbp vz1_r vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNZB_r vz_r vz_r vss vss sg13_hv_nmos w=0.5u l=36u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPCQ_r vcq_r vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCQ_r vcq_r vcq_r vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

XMPPD1_r gp_r en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD2_r gn_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD3_r na_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD4_r nb_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD5_r vcp_r en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD6_r vco_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD7_r vcq_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD8_r vns_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD9_r kp_r en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD11_r vz_r enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD12_r fd_r en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* translinear divider

* Every npn13G2 sets selft=0. Self-heating at a few uA is far below 0.1 K,
* and the thermal node stalls ngspice at zero current and at -40 C.

* 64 Nx=1 units per device. The kit draws each unit's area with 10% sigma
* whatever its Nx, so only the unit count averages: 0.50% FS of output sigma
* at 64 units against 0.85% at 24. More units slow the log tail of ix when Ix
* falls to zero and load the summing node, which CF pays for.

* Q1 diode, Ix side
Xq1_001_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_002_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_003_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_004_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_005_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_006_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_007_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_008_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_009_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_010_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_011_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_012_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_013_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_014_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_015_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_016_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_017_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_018_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_019_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_020_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_021_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_022_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_023_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_024_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_025_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_026_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_027_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_028_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_029_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_030_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_031_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_032_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_033_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_034_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_035_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_036_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_037_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_038_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_039_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_040_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_041_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_042_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_043_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_044_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_045_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_046_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_047_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_048_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_049_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_050_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_051_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_052_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_053_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_054_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_055_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_056_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_057_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_058_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_059_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_060_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_061_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_062_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_063_d vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_064_d vtop vtop ix vss npn13G2 Nx=1 selft=0

* Q2 diode, Ix0 side
Xq2_001_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_002_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_003_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_004_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_005_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_006_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_007_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_008_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_009_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_010_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_011_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_012_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_013_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_014_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_015_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_016_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_017_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_018_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_019_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_020_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_021_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_022_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_023_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_024_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_025_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_026_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_027_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_028_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_029_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_030_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_031_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_032_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_033_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_034_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_035_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_036_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_037_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_038_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_039_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_040_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_041_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_042_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_043_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_044_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_045_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_046_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_047_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_048_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_049_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_050_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_051_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_052_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_053_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_054_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_055_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_056_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_057_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_058_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_059_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_060_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_061_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_062_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_063_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_064_d vtop vtop ix0 vss npn13G2 Nx=1 selft=0

* Q3, returns to vdd
Xq3_001_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_002_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_003_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_004_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_005_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_006_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_007_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_008_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_009_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_010_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_011_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_012_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_013_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_014_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_015_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_016_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_017_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_018_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_019_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_020_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_021_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_022_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_023_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_024_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_025_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_026_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_027_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_028_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_029_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_030_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_031_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_032_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_033_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_034_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_035_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_036_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_037_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_038_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_039_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_040_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_041_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_042_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_043_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_044_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_045_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_046_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_047_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_048_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_049_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_050_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_051_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_052_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_053_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_054_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_055_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_056_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_057_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_058_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_059_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_060_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_061_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_062_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_063_d col3_d ix iref vss npn13G2 Nx=1 selft=0
Xq3_064_d col3_d ix iref vss npn13G2 Nx=1 selft=0

* Q4, drives the summing node
Xq4_001_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_002_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_003_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_004_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_005_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_006_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_007_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_008_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_009_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_010_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_011_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_012_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_013_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_014_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_015_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_016_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_017_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_018_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_019_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_020_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_021_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_022_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_023_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_024_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_025_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_026_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_027_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_028_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_029_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_030_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_031_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_032_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_033_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_034_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_035_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_036_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_037_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_038_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_039_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_040_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_041_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_042_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_043_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_044_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_045_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_046_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_047_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_048_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_049_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_050_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_051_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_052_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_053_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_054_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_055_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_056_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_057_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_058_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_059_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_060_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_061_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_062_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_063_d sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_064_d sum ix0 iref vss npn13G2 Nx=1 selft=0

* Q3 cascode, 0 to 2.4 uA
XMcascode_d vdd vcas_d col3_d vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* cascode gate at voref plus one PMOS VSG
* The follower runs at 1 uA/um so that its VSG covers the cascode VGS
* with body effect, which puts col3 within 30 mV of sum at mid scale.
XMbiassink_d pbias_d vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMbiasdiode_d pbias_d pbias_d vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMbiassource_d vcas_d pbias_d vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMfollower_d vss voref vcas_d vcas_d sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* power-down clamps
* The emitter and tail clamps are 0.5u/2u to keep their off leakage
* in the pA range, because it adds straight to Ix, Ix0 and Iref.
XMoffbias_d pbias_d en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMoffgate_d vcas_d enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffcol_d col3_d enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffix_d ix enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffix0_d ix0 enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMofftail_d iref enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* RL, 48 units
Xrl01_d sum rl01_d vss rppd w=1u l=40u b=0
Xrl02_d rl01_d rl02_d vss rppd w=1u l=40u b=0
Xrl03_d rl02_d rl03_d vss rppd w=1u l=40u b=0
Xrl04_d rl03_d rl04_d vss rppd w=1u l=40u b=0
Xrl05_d rl04_d rl05_d vss rppd w=1u l=40u b=0
Xrl06_d rl05_d rl06_d vss rppd w=1u l=40u b=0
Xrl07_d rl06_d rl07_d vss rppd w=1u l=40u b=0
Xrl08_d rl07_d rl08_d vss rppd w=1u l=40u b=0
Xrl09_d rl08_d rl09_d vss rppd w=1u l=40u b=0
Xrl10_d rl09_d rl10_d vss rppd w=1u l=40u b=0
Xrl11_d rl10_d rl11_d vss rppd w=1u l=40u b=0
Xrl12_d rl11_d rl12_d vss rppd w=1u l=40u b=0
Xrl13_d rl12_d rl13_d vss rppd w=1u l=40u b=0
Xrl14_d rl13_d rl14_d vss rppd w=1u l=40u b=0
Xrl15_d rl14_d rl15_d vss rppd w=1u l=40u b=0
Xrl16_d rl15_d rl16_d vss rppd w=1u l=40u b=0
Xrl17_d rl16_d rl17_d vss rppd w=1u l=40u b=0
Xrl18_d rl17_d rl18_d vss rppd w=1u l=40u b=0
Xrl19_d rl18_d rl19_d vss rppd w=1u l=40u b=0
Xrl20_d rl19_d rl20_d vss rppd w=1u l=40u b=0
Xrl21_d rl20_d rl21_d vss rppd w=1u l=40u b=0
Xrl22_d rl21_d rl22_d vss rppd w=1u l=40u b=0
Xrl23_d rl22_d rl23_d vss rppd w=1u l=40u b=0
Xrl24_d rl23_d rl24_d vss rppd w=1u l=40u b=0
Xrl25_d rl24_d rl25_d vss rppd w=1u l=40u b=0
Xrl26_d rl25_d rl26_d vss rppd w=1u l=40u b=0
Xrl27_d rl26_d rl27_d vss rppd w=1u l=40u b=0
Xrl28_d rl27_d rl28_d vss rppd w=1u l=40u b=0
Xrl29_d rl28_d rl29_d vss rppd w=1u l=40u b=0
Xrl30_d rl29_d rl30_d vss rppd w=1u l=40u b=0
Xrl31_d rl30_d rl31_d vss rppd w=1u l=40u b=0
Xrl32_d rl31_d rl32_d vss rppd w=1u l=40u b=0
Xrl33_d rl32_d rl33_d vss rppd w=1u l=40u b=0
Xrl34_d rl33_d rl34_d vss rppd w=1u l=40u b=0
Xrl35_d rl34_d rl35_d vss rppd w=1u l=40u b=0
Xrl36_d rl35_d rl36_d vss rppd w=1u l=40u b=0
Xrl37_d rl36_d rl37_d vss rppd w=1u l=40u b=0
Xrl38_d rl37_d rl38_d vss rppd w=1u l=40u b=0
Xrl39_d rl38_d rl39_d vss rppd w=1u l=40u b=0
Xrl40_d rl39_d rl40_d vss rppd w=1u l=40u b=0
Xrl41_d rl40_d rl41_d vss rppd w=1u l=40u b=0
Xrl42_d rl41_d rl42_d vss rppd w=1u l=40u b=0
Xrl43_d rl42_d rl43_d vss rppd w=1u l=40u b=0
Xrl44_d rl43_d rl44_d vss rppd w=1u l=40u b=0
Xrl45_d rl44_d rl45_d vss rppd w=1u l=40u b=0
Xrl46_d rl45_d rl46_d vss rppd w=1u l=40u b=0
Xrl47_d rl46_d rl47_d vss rppd w=1u l=40u b=0
Xrl48_d rl47_d out vss rppd w=1u l=40u b=0

* CF, 254 fF, 127 ns with RL
* The quad's 64 collectors and the drawn wiring add about 250 fF to sum, and CF
* must grow with them to hold the buffer's margin at ff_hot (drawn core: 57.9 deg
* with 216 fF, 64.7 deg with 254 fF).
* The bottom plate goes to out, the low-impedance side.
Xcf_d sum out cap_cmim w=13u l=13u
.ends ferla_core
