* FERLA transconductor
.subckt ferla_gm inp inn vcm iout iqtr rh fh rl fl vbn vbp en enb vdd vss

* degeneration string, two halves of 4 units
XR1 rh r1 vss rppd w=1u l=40u b=0
XR2 r1 r2 vss rppd w=1u l=40u b=0
XR3 r2 r3 vss rppd w=1u l=40u b=0
XR4 r3 mid vss rppd w=1u l=40u b=0
XR5 mid r5 vss rppd w=1u l=40u b=0
XR6 r5 r6 vss rppd w=1u l=40u b=0
XR7 r6 r7 vss rppd w=1u l=40u b=0
XR8 r7 rl vss rppd w=1u l=40u b=0

* midpoint follower
* Its only job is a resistive common-mode path for the two loops. The output
* averages both halves, so its offset and finite gain do not reach iout.
XMNMT mt vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ bias unit, 1 uA
XMNMA md vcm mt vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 17 at L 2u, 0.125 uA/um
XMNMB mid mid mt vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMA md md vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPMB mid md vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XCM mid vss cap_cmim w=52u l=52u ; 4 pF, mid stays stiff from 1 MHz up

* high-end OTA
XMNT1 tn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ bias unit, 1 uA
XMNT2 tn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ bias unit, 1 uA
XMNT3 tn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ bias unit, 1 uA
XMNA da fh tn vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ gm/ID 12 at L 4u, 0.19 uA/um; 32 um2, more gate area at rh costs phase margin
XMNB gp inp tn vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMPA da da vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 6, low for offset, small for the mirror pole
XMPB gp da vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* high-end compensation, 0.22 pF and 52 kOhm
* A larger Rz lifts the flat loop gain above the zero and with it the full-scale crossover.
XCH gp chz cap_cmim w=12u l=12u
XRZH1 chz rzh1 vss rppd w=1u l=40u b=0
XRZH2 rzh1 rzh2 vss rppd w=1u l=40u b=0
XRZH3 rzh2 rzh3 vss rppd w=1u l=40u b=0
XRZH4 rzh3 rzh4 vss rppd w=1u l=40u b=0
XRZH5 rzh4 vdd vss rppd w=1u l=40u b=0

* high-end shunt and copies
XMP1A p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ shunt unit, 8 units carry up to 11.7 uA, gm/ID 3.2 at L 4u, small gates keep gp fast
XMP1B p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1C p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1D p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1E p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1F p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1G p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1H p1 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP2 rh vcp p1 vdd sg13_hv_pmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ cascode, keeps shunt and copies at equal VDS
XMP3A p3 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ quarter copy for iout
XMP3B p3 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP4 na vcp p3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMP5 p5 gp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ eighth copy for iqtr
XMP6 nb vcp p5 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNSH1 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ standing sink, 8 local units, 2 uA keeps the X = 0 crossover near 5 MHz
XMNSH2 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH3 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH4 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH5 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH6 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH7 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNSH8 rh vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* low-end OTA
XMPT1 tp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMPT2 tp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMPT3 tp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMPC dc fl tp tp sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ pair in its own well, 32 um2 for the same reason as the high-end pair
XMPD gn inn tp tp sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMNC dc dc vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ gm/ID 9, small for the mirror pole
XMND gn dc vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* low-end compensation, 0.22 pF and 52 kOhm
XCL gn clz cap_cmim w=12u l=12u
XRZL1 clz rzl1 vss rppd w=1u l=40u b=0
XRZL2 rzl1 rzl2 vss rppd w=1u l=40u b=0
XRZL3 rzl2 rzl3 vss rppd w=1u l=40u b=0
XRZL4 rzl3 rzl4 vss rppd w=1u l=40u b=0
XRZL5 rzl4 vss vss rppd w=1u l=40u b=0

* low-end shunt and copies
XMN1A n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ shunt unit, long so that gm rises little from X = 0 to full scale
XMN1B n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1C n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1D n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1E n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1F n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1G n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN1H n1 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN2 rl vco n1 vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ cascode on vco, gds/ID of the units is 0.02 /V
XMN3A n3 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ three-eighths copy, folded into na and nb
XMN3B n3 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN3C n3 gn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN4 fd vco n3 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPSL1 rl vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ standing source, 2 units, 2 uA
XMPSL2 rl vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* fold mirror, low-end copies into na and nb
XMPF1A pf1 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ fold diode, 3 units
XMPF1B pf1 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPF1C pf1 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPF2 fd vcp pf1 vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMPF3A pf3 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ quarter of the low shunt into na
XMPF3B pf3 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPF4 na vcp pf3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPF5 pf5 fd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ eighth into nb
XMPF6 nb vcp pf5 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* iout path
XMNS1A na vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ removes 0.75 uA of the 1 uA standing share
XMNS1B na vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNS1C na vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNDC na vco cd vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ diode-side cascode
XMND1 cd na vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ diode, 24 um2 of gate on na keeps the X = 16 mV read short
XMNO1 co na vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ output, twice the diode
XMNO2 co na vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMNOC iout vco co vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ output cascode

* keep-alive cancel
XMNK1 kp vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ 0.5 uA reference, 2 local units
XMNK2 kp vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPK kp kp vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC1 ks kp vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ returns the 0.5 uA kept in the output mirror
XMPSW kz det ks vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ opens while iout is tied to vss
XMNZ kz vz co vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ takes the cancel current while iout would go negative, see vz
XMPKC vss co kz kz sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ holds kz a threshold above co while the cancel exceeds the mirror, so a read from X = 0 starts sooner
XMNDET det iout vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ iout at 0.9 V or more pulls det low
XMPDU1 du1 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 4 units in series, about 0.25 uA
XMPDU2 du2 vbp du1 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU3 du3 vbp du2 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMPDU4 det vbp du3 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* iqtr path
XMNS2A nb vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ removes the 0.5 uA standing share
XMNS2B nb vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNDC2 nb vcq cq2 vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ diode-side cascode
XMND2A cq2 nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ diode, 4 x 64 um2 for the Iref ratio
XMND2B cq2 nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMND2C cq2 nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMND2D cq2 nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNQA cq nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ output, gm/ID 13 so VDS 0.2 V is enough
XMNQB cq nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNQC cq nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNQD cq nb vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMNQCAS iqtr vcq cq vss sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ output cascode

* local bias
XMPBN vns vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMNBN1 vns vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ local unit, 0.25 uA, gm/ID 6 for matching
XMNBN2 vns vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNBN3 vns vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNBN4 vns vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNCB1 vcp vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNCB2 vcp vns vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPCB vcp vcp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ shunt VDS about 0.6 V
XMPCO1 vc1 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2 units in series, about 0.5 uA
XMPCO2 vco vbp vc1 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNCO vco vco vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ output mirror VDS about 0.4 V at full scale
XMPZ1 vz1 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2 units in series, about 0.5 uA
XMPZ2 vz vbp vz1 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMNZB vz vz vss vss sg13_hv_nmos w=0.5u l=36u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ about 0.2 V above vco
XMPCQ vcq vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ bias unit, 1 uA
XMNCQ vcq vcq vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ iqtr mirror VDS about 0.2 V

* power-down clamps
XMPPD1 gp en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD2 gn enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD3 na enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD4 nb enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD5 vcp en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD6 vco enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD7 vcq enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD8 vns enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD9 kp en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMNPD11 vz enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPPD12 fd en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends
