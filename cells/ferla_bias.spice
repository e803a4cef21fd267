* FERLA bias block

* Every npn13G2 sets selft=0: self-heating at a few uA is far below 0.1 K, and
* the thermal node stalls ngspice at zero current and at -40 C.
* Multi-finger junctions are written as unshared fingers,
* as=ad=W*0.38u and ps=pd=2*(W+ng*0.38u).
* Operating points cited below are at tt.

* VTOP supply, with the error amplifier input on its own pin for loop probing
.subckt ferla_bias_vtop vtop fb nbias pbias en enb ready notready vdd vss

* replica of the divider, two VBE at 2 uA over the tail level
* 2 PMOS units, gm/ID 9.3 at 0.25 uA/um, copies of the core PMOS diode
XMS1 ref pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=3.04p ad=3.04p ps=17.52u pd=17.52u
* Each replica diode is 40 emitter units (4 instances of Nx=10), so it runs
* 50 nA a unit like the quad near X = X0 = 30 % and VTOP puts the tail at the
* replica's own level. One Nx=1 device at 2 uA set the tail 0.2 V high.
XQ1A ref ref mid vss npn13G2 Nx=10 selft=0
XQ1B ref ref mid vss npn13G2 Nx=10 selft=0
XQ1C ref ref mid vss npn13G2 Nx=10 selft=0
XQ1D ref ref mid vss npn13G2 Nx=10 selft=0
XQ2A mid mid tail vss npn13G2 Nx=10 selft=0
XQ2B mid mid tail vss npn13G2 Nx=10 selft=0
XQ2C mid mid tail vss npn13G2 Nx=10 selft=0
XQ2D mid mid tail vss npn13G2 Nx=10 selft=0
* 25 units for a tail level of 0.52 V
XRT1 tail rt1 vss rppd w=1u l=40u b=0
XRT2 rt1 rt2 vss rppd w=1u l=40u b=0
XRT3 rt2 rt3 vss rppd w=1u l=40u b=0
XRT4 rt3 rt4 vss rppd w=1u l=40u b=0
XRT5 rt4 rt5 vss rppd w=1u l=40u b=0
XRT6 rt5 rt6 vss rppd w=1u l=40u b=0
XRT7 rt6 rt7 vss rppd w=1u l=40u b=0
XRT8 rt7 rt8 vss rppd w=1u l=40u b=0
XRT9 rt8 rt9 vss rppd w=1u l=40u b=0
XRT10 rt9 rt10 vss rppd w=1u l=40u b=0
XRT11 rt10 rt11 vss rppd w=1u l=40u b=0
XRT12 rt11 rt12 vss rppd w=1u l=40u b=0
XRT13 rt12 rt13 vss rppd w=1u l=40u b=0
XRT14 rt13 rt14 vss rppd w=1u l=40u b=0
XRT15 rt14 rt15 vss rppd w=1u l=40u b=0
XRT16 rt15 rt16 vss rppd w=1u l=40u b=0
XRT17 rt16 rt17 vss rppd w=1u l=40u b=0
XRT18 rt17 rt18 vss rppd w=1u l=40u b=0
XRT19 rt18 rt19 vss rppd w=1u l=40u b=0
XRT20 rt19 rt20 vss rppd w=1u l=40u b=0
XRT21 rt20 rt21 vss rppd w=1u l=40u b=0
XRT22 rt21 rt22 vss rppd w=1u l=40u b=0
XRT23 rt22 rt23 vss rppd w=1u l=40u b=0
XRT24 rt23 rt24 vss rppd w=1u l=40u b=0
XRT25 rt24 vss vss rppd w=1u l=40u b=0

* error amplifier
* NMOS input because the input sits at up to 2.13 V with VDD at 3.0 V
* 3 NMOS units, 3 uA sets the slew rate into the Miller capacitor
XMA1 atail nbias vss vss sg13_hv_nmos w=6u l=2u ng=3 as=2.28p ad=2.28p ps=14.28u pd=14.28u
* NMOS units, gm/ID 9.7 at 1.5 uA, low gm keeps the loop inside the pass pole
XMA2 adiode fb atail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMA3 gate ref atail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* PMOS unit mirror, gm/ID 7.9 at 1.5 uA
XMA4 adiode adiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMA5 gate adiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* pass device and bleed
* 25 uA at VSG 1.25 V at ss_cold, L 2u keeps its leakage low in power-down
XMP vtop gate vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.56p ad=4.56p ps=25.52u pd=25.52u
* 5 NMOS units, 5 uA, hold the pass pole above the loop's crossing while the
* clamped quad draws almost nothing (X = X0 = 0)
XMB vtop nbias vss vss sg13_hv_nmos w=10u l=2u ng=5 as=3.8p ad=3.8p ps=23.8u pd=23.8u

* Miller compensation
* 0.38 pF sets a loop bandwidth of 4.6 to 6 MHz with no load
XCC gate comp cap_cmim w=16u l=16u
* 6 units put the zero onto the pass pole at light load
XRZ1 comp rz1 vss rppd w=1u l=40u b=0
XRZ2 rz1 rz2 vss rppd w=1u l=40u b=0
XRZ3 rz2 rz3 vss rppd w=1u l=40u b=0
XRZ4 rz3 rz4 vss rppd w=1u l=40u b=0
XRZ5 rz4 rz5 vss rppd w=1u l=40u b=0
XRZ6 rz5 vtop vss rppd w=1u l=40u b=0

* power-down clamps
XMD1 gate en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD2 vtop enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD3 ref enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD4 mid enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* hold the pass device off until the core runs
* During a fast supply ramp the Miller capacitor holds the pass gate near VTOP,
* so the pass device opens with VDD and VTOP would follow it.
XMH1 gate ready vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMH2 vtop notready vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends ferla_bias_vtop

.subckt ferla_bias vbn vbp vtop fb en enb vdd vss

* beta-multiplier core with a VBE in the diode branch, 2 uA a branch
* The resistor carries VBE plus the gate-voltage difference, so the current
* stays within 5 % over the corners and the loop barely sees VDD.
XQC nq nq vss vss npn13G2 Nx=1 selft=0
* 2 NMOS units, gm/ID 11.4 at 0.5 uA/um
XMN1 nb nb nq vss sg13_hv_nmos w=4u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
* 16 units for a ratio of 8, gm/ID 22 at 0.06 uA/um
XMN2 pb nb ns vss sg13_hv_nmos w=32u l=2u ng=16 as=12.16p ad=12.16p ps=76.16u pd=76.16u
* 2 PMOS units, gm/ID 9.3 at 0.25 uA/um, the diode sits at the vbp level
XMP1 nb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=3.04p ad=3.04p ps=17.52u pd=17.52u
XMP2 pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=3.04p ad=3.04p ps=17.52u pd=17.52u
* 38 units set 2.02 uA at tt
XRC1 ns rc1 vss rppd w=1u l=40u b=0
XRC2 rc1 rc2 vss rppd w=1u l=40u b=0
XRC3 rc2 rc3 vss rppd w=1u l=40u b=0
XRC4 rc3 rc4 vss rppd w=1u l=40u b=0
XRC5 rc4 rc5 vss rppd w=1u l=40u b=0
XRC6 rc5 rc6 vss rppd w=1u l=40u b=0
XRC7 rc6 rc7 vss rppd w=1u l=40u b=0
XRC8 rc7 rc8 vss rppd w=1u l=40u b=0
XRC9 rc8 rc9 vss rppd w=1u l=40u b=0
XRC10 rc9 rc10 vss rppd w=1u l=40u b=0
XRC11 rc10 rc11 vss rppd w=1u l=40u b=0
XRC12 rc11 rc12 vss rppd w=1u l=40u b=0
XRC13 rc12 rc13 vss rppd w=1u l=40u b=0
XRC14 rc13 rc14 vss rppd w=1u l=40u b=0
XRC15 rc14 rc15 vss rppd w=1u l=40u b=0
XRC16 rc15 rc16 vss rppd w=1u l=40u b=0
XRC17 rc16 rc17 vss rppd w=1u l=40u b=0
XRC18 rc17 rc18 vss rppd w=1u l=40u b=0
XRC19 rc18 rc19 vss rppd w=1u l=40u b=0
XRC20 rc19 rc20 vss rppd w=1u l=40u b=0
XRC21 rc20 rc21 vss rppd w=1u l=40u b=0
XRC22 rc21 rc22 vss rppd w=1u l=40u b=0
XRC23 rc22 rc23 vss rppd w=1u l=40u b=0
XRC24 rc23 rc24 vss rppd w=1u l=40u b=0
XRC25 rc24 rc25 vss rppd w=1u l=40u b=0
XRC26 rc25 rc26 vss rppd w=1u l=40u b=0
XRC27 rc26 rc27 vss rppd w=1u l=40u b=0
XRC28 rc27 rc28 vss rppd w=1u l=40u b=0
XRC29 rc28 rc29 vss rppd w=1u l=40u b=0
XRC30 rc29 rc30 vss rppd w=1u l=40u b=0
XRC31 rc30 rc31 vss rppd w=1u l=40u b=0
XRC32 rc31 rc32 vss rppd w=1u l=40u b=0
XRC33 rc32 rc33 vss rppd w=1u l=40u b=0
XRC34 rc33 rc34 vss rppd w=1u l=40u b=0
XRC35 rc34 rc35 vss rppd w=1u l=40u b=0
XRC36 rc35 rc36 vss rppd w=1u l=40u b=0
XRC37 rc36 rc37 vss rppd w=1u l=40u b=0
XRC38 rc37 vss vss rppd w=1u l=40u b=0

* output diodes
* 4 units at 4 uA, so 20 gate loads settle in about 0.4 us
XMO1 ncasout pb vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u
XMO2 ncasout ncasout vbn vss sg13_hv_nmos w=8u l=2u ng=4 as=3.04p ad=3.04p ps=19.04u pd=19.04u
XMO3 vbn vbn vss vss sg13_hv_nmos w=8u l=2u ng=4 as=3.04p ad=3.04p ps=19.04u pd=19.04u
* cascode holds the drain of XMO5 at the vbn level of XMO3
XMO4 vbp ncasout nvbp vss sg13_hv_nmos w=8u l=2u ng=4 as=3.04p ad=3.04p ps=19.04u pd=19.04u
XMO5 nvbp vbn vss vss sg13_hv_nmos w=8u l=2u ng=4 as=3.04p ad=3.04p ps=19.04u pd=19.04u
XMO6 vbp vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=6.08p ad=6.08p ps=35.04u pd=35.04u

* NMOS bias for the VTOP supply
* It is lightly loaded and settles with the core, well before vbn, so the
* error amplifier holds the pass device during a fast supply ramp.
XMO7 nreg pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMO8 nreg nreg vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* start-up
* sense is held high in power-down, so the kick starts with en
XMK1 sense en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* weak pull-up, 0.12 to 0.21 uA left over in normal operation
XMK2 sense vbn pu vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
XMK3 pu vbn vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
* couple sense to VDD because the pull-up alone lags a 1 us supply ramp
XCS sense vdd cap_cmim w=8u l=8u
* 2 NMOS units pull sense low once the core runs
XMK4 sense nb vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
* kick from the PMOS gate into the NMOS gate
XMK5 pb sense kick vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMK6 kick en nb vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* ready flag for the VTOP supply
XMK7 ready sense vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMK8 ready sense vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* Decouple the unit biases: the column sinks' drains swing 2 V at every row
* select and kick vbn through their gate-drain capacitance.
XCVBN vbn vss cap_cmim w=26u l=26u
XCVBP vbp vdd cap_cmim w=26u l=26u

* power-down clamps
XMD1 nb enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD2 nq enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD3 pb en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD4 vbn enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD5 vbp en vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMD6 nreg enb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* VTOP supply, its loop joined at fb by the level above
XVT vtop fb nreg pb en enb ready sense vdd vss ferla_bias_vtop
.ends ferla_bias
