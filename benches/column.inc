* FERLA column under test, with its references and the ADC load

* supplies; bench followers and the ADC run from vbench, outside the macro's current
* Every run powers up from 0 V over tvdd, as a sensor does. The references and
* the bench's own supply ramp with VDD, so that no input sits above an unpowered
* well and forward-biases it.
.param tvdd=20n
Vdd vdd 0 PWL(0 0 {tvdd} {vdd})
Vss vss 0 0
Vbench vbench 0 PWL(0 0 {tvdd} {vdd})

* logic supply, ramping with VDD from tlogic; a bench that starts with VDDD absent sets tlogic
.param tlogic=0
Vddd vddd 0 PWL(0 0 {tvdd} {vddd}) td={tlogic}

* references through 1 kOhm and 10 pF
Vcm vcm_src 0 PWL(0 0 {tvdd} 1.4)
Rcm vcm_src vcm 1k
Ccm vcm 0 10p
Vrefp vrefp_src 0 PWL(0 0 {tvdd} 1.8)
Rrefp vrefp_src vrefp 1k
Crefp vrefp 0 10p
Vrefn vrefn_src 0 PWL(0 0 {tvdd} 1.0)
Rrefn vrefn_src vrefn 1k
Crefn vrefn 0 10p
Voref voref_src 0 PWL(0 0 {tvdd} 1.2)
Roref voref_src voref 1k
Coref voref 0 10p

* idle photodiodes, junction capacitance only
Cpd00 pd00 0 100f
Cpd01 pd01 0 100f
Cpd10 pd10 0 100f
Cpd11 pd11 0 100f

* macro
Xdut pd00 pd01 pd10 pd11 cola colb colavg vcm vrefp vrefn voref out
+ en frz shr rst0 rst1 rstb sel0 sel1 selb s0 s1 zs0 zs1 r zr
+ c00 c01 c10 c11 o00 o01 o10 o11 zo sa zsa ra zra vddd vdd vss ferla_column

* ADC sampling switch and its 2 pF
Xadcn out adc vadc 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xadcp out adcb vadc vbench sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xadcc vadc 0 cap_cmim w=36.5u l=36.5u
