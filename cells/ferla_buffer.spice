* FERLA output buffer

.subckt ferla_buffer sum voref out vbn vbp en enb vdd vss

* tail, 3 units
XMtail tail vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3 as=4.56p ad=4.56p ps=26.28u pd=26.28u

* input pair, gm/ID 10.5 at L 2u, 0.19 uA/um
* sum drives the mirror side so that the loop through RL is negative
XMinsum foldsum sum tail tail sg13_hv_pmos w=8u l=2u ng=2 as=3.04p ad=3.04p ps=17.52u pd=17.52u
XMinref foldref voref tail tail sg13_hv_pmos w=8u l=2u ng=2 as=3.04p ad=3.04p ps=17.52u pd=17.52u

* folding sinks, 3 uA, gm/ID 4.5 at L 8u
* Long devices on a local diode keep their current mismatch, which the
* input pair sees directly, below 1 mV input-referred.
XMfoldsum foldsum vfold vss vss sg13_hv_nmos w=3u l=8u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XMfoldref foldref vfold vss vss sg13_hv_nmos w=3u l=8u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XMfoldsource vfold vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMfolddiode vfold vfold vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* cascodes, 1.5 uA, gm/ID 13 at L 1u
XMcassum mirror vcn foldsum vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMcasref stage1 vcn foldref vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* cascode gate, two diodes on one unit current
* vunit copies vbn and also biases the output sink
XMcnsource vcn vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMcndiode vcn vcn vunit vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMunitdiode vunit vunit vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* mirror load, 1.5 uA, gm/ID 6 at L 4u for low offset
XMloaddiode mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMload stage1 mirror vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* output stage, 19 uA, XMdrive about 240 uS at gm/ID 12.5
* XMsupply stacks with XMdrive in power-down, because XMdrive then
* sees the full supply.
XMsupply drive enb vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMdrive out stage1 drive vdd sg13_hv_pmos w=39u l=0.5u ng=13 as=14.82p ad=14.82p ps=87.88u pd=87.88u
XMsink out vunit vss vss sg13_hv_nmos w=38u l=2u ng=19 as=14.44p ad=14.44p ps=90.44u pd=90.44u

* Miller compensation into the cascode source
* Cc returns to foldref, so its current reaches stage1 through XMcasref.
* With no feedforward path the loop stays stable with the ADC switch
* open as well as closed.
Xcc out foldref cap_cmim w=9u l=9u

* power-down clamps
XMoffmirror mirror en vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMoffstage stage1 en vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMoffout out enb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.ends
