* FERLA translinear divider

.subckt ferla_divider ix ix0 iref sum out vtop voref vbn en enb vdd vss

* Every npn13G2 sets selft=0. Self-heating at a few uA is far below 0.1 K,
* and the thermal node stalls ngspice at zero current and at -40 C.

* 24 Nx=1 units per device: VBE sigma 2.5 mV per unit in hbt_typ_mismatch,
* and more units slow the log tail of ix when Ix falls to zero

* Q1 diode, Ix side
Xq1_01 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_02 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_03 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_04 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_05 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_06 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_07 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_08 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_09 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_10 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_11 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_12 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_13 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_14 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_15 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_16 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_17 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_18 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_19 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_20 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_21 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_22 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_23 vtop vtop ix vss npn13G2 Nx=1 selft=0
Xq1_24 vtop vtop ix vss npn13G2 Nx=1 selft=0

* Q2 diode, Ix0 side
Xq2_01 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_02 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_03 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_04 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_05 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_06 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_07 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_08 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_09 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_10 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_11 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_12 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_13 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_14 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_15 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_16 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_17 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_18 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_19 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_20 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_21 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_22 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_23 vtop vtop ix0 vss npn13G2 Nx=1 selft=0
Xq2_24 vtop vtop ix0 vss npn13G2 Nx=1 selft=0

* Q3, returns to vdd
Xq3_01 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_02 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_03 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_04 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_05 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_06 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_07 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_08 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_09 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_10 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_11 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_12 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_13 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_14 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_15 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_16 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_17 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_18 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_19 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_20 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_21 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_22 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_23 col3 ix iref vss npn13G2 Nx=1 selft=0
Xq3_24 col3 ix iref vss npn13G2 Nx=1 selft=0

* Q4, drives the summing node
Xq4_01 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_02 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_03 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_04 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_05 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_06 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_07 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_08 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_09 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_10 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_11 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_12 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_13 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_14 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_15 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_16 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_17 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_18 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_19 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_20 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_21 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_22 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_23 sum ix0 iref vss npn13G2 Nx=1 selft=0
Xq4_24 sum ix0 iref vss npn13G2 Nx=1 selft=0

* Q3 cascode, 0 to 2.4 uA
XMcascode vdd vcas col3 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* cascode gate at voref plus one PMOS VSG
* The follower runs at 1 uA/um so that its VSG covers the cascode VGS
* with body effect, which puts col3 within 30 mV of sum at mid scale.
XMbiassink pbias vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMbiasdiode pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMbiassource vcas pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMfollower vss voref vcas vcas sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* power-down clamps
* The emitter and tail clamps are 0.5u/2u to keep their off leakage
* in the pA range, because it adds straight to Ix, Ix0 and Iref.
XMoffbias pbias en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMoffgate vcas enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffcol col3 enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffix ix enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMoffix0 ix0 enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMofftail iref enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* RL, 48 units
Xrl01 sum rl01 vss rppd w=1u l=40u b=0
Xrl02 rl01 rl02 vss rppd w=1u l=40u b=0
Xrl03 rl02 rl03 vss rppd w=1u l=40u b=0
Xrl04 rl03 rl04 vss rppd w=1u l=40u b=0
Xrl05 rl04 rl05 vss rppd w=1u l=40u b=0
Xrl06 rl05 rl06 vss rppd w=1u l=40u b=0
Xrl07 rl06 rl07 vss rppd w=1u l=40u b=0
Xrl08 rl07 rl08 vss rppd w=1u l=40u b=0
Xrl09 rl08 rl09 vss rppd w=1u l=40u b=0
Xrl10 rl09 rl10 vss rppd w=1u l=40u b=0
Xrl11 rl10 rl11 vss rppd w=1u l=40u b=0
Xrl12 rl11 rl12 vss rppd w=1u l=40u b=0
Xrl13 rl12 rl13 vss rppd w=1u l=40u b=0
Xrl14 rl13 rl14 vss rppd w=1u l=40u b=0
Xrl15 rl14 rl15 vss rppd w=1u l=40u b=0
Xrl16 rl15 rl16 vss rppd w=1u l=40u b=0
Xrl17 rl16 rl17 vss rppd w=1u l=40u b=0
Xrl18 rl17 rl18 vss rppd w=1u l=40u b=0
Xrl19 rl18 rl19 vss rppd w=1u l=40u b=0
Xrl20 rl19 rl20 vss rppd w=1u l=40u b=0
Xrl21 rl20 rl21 vss rppd w=1u l=40u b=0
Xrl22 rl21 rl22 vss rppd w=1u l=40u b=0
Xrl23 rl22 rl23 vss rppd w=1u l=40u b=0
Xrl24 rl23 rl24 vss rppd w=1u l=40u b=0
Xrl25 rl24 rl25 vss rppd w=1u l=40u b=0
Xrl26 rl25 rl26 vss rppd w=1u l=40u b=0
Xrl27 rl26 rl27 vss rppd w=1u l=40u b=0
Xrl28 rl27 rl28 vss rppd w=1u l=40u b=0
Xrl29 rl28 rl29 vss rppd w=1u l=40u b=0
Xrl30 rl29 rl30 vss rppd w=1u l=40u b=0
Xrl31 rl30 rl31 vss rppd w=1u l=40u b=0
Xrl32 rl31 rl32 vss rppd w=1u l=40u b=0
Xrl33 rl32 rl33 vss rppd w=1u l=40u b=0
Xrl34 rl33 rl34 vss rppd w=1u l=40u b=0
Xrl35 rl34 rl35 vss rppd w=1u l=40u b=0
Xrl36 rl35 rl36 vss rppd w=1u l=40u b=0
Xrl37 rl36 rl37 vss rppd w=1u l=40u b=0
Xrl38 rl37 rl38 vss rppd w=1u l=40u b=0
Xrl39 rl38 rl39 vss rppd w=1u l=40u b=0
Xrl40 rl39 rl40 vss rppd w=1u l=40u b=0
Xrl41 rl40 rl41 vss rppd w=1u l=40u b=0
Xrl42 rl41 rl42 vss rppd w=1u l=40u b=0
Xrl43 rl42 rl43 vss rppd w=1u l=40u b=0
Xrl44 rl43 rl44 vss rppd w=1u l=40u b=0
Xrl45 rl44 rl45 vss rppd w=1u l=40u b=0
Xrl46 rl45 rl46 vss rppd w=1u l=40u b=0
Xrl47 rl46 rl47 vss rppd w=1u l=40u b=0
Xrl48 rl47 out vss rppd w=1u l=40u b=0

* CF, 152 fF, 75 ns with RL
* The bottom plate goes to out, the low-impedance side.
Xcf sum out cap_cmim w=10u l=10u

.ends
