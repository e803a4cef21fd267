FERLA bias start-up: fast and slow supply ramps, EN rising, zero-current start
.include ../cells/ferla_column.spice

* Four bias blocks start side by side, each with the gate loads of its consumers
* and a unit probe on vbn and on vbp. EN comes from a level shifter fed from a
* 1 kOhm source, as in the macro.
.subckt startup_load vbn vbp vtop vdd nprobe pprobe
* twenty consumer units on each bias net, wiring to 30 fF a gate
Xnload nd vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=20 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xpload pd vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=20 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vnd vdd nd 0
Vpd pd 0 0
Cvbn vbn 0 400f
Cvbp vbp vdd 400f
* the divider's current through VTOP and its capacitance
Xdiv vtop vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=22 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Cvtop vtop 0 500f
* unit probes at 1 V drain-source
Xnprobe nprobe vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xpprobe pprobe vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
.ends startup_load

* one start: supply, level-shifted EN, bias block, loads and probes
.subckt startup_case vddd vdd en nprobe pprobe
Xls en en_h en_l vddd vdd 0 ferla_ls
Xbias vbn vbp vtop vtop en_h en_l vdd 0 ferla_bias
Xload vbn vbp vtop vdd nprobe pprobe startup_load
.ends startup_case

* probe sources: the n probe's drain at 1 V, the p probe's drain 1 V below its supply
.subckt probes vdd nprobe pprobe
Vn nprobe 0 1
Ep pref 0 vdd 0 1
Vp pprobe pref -1
.ends probes

* logic supply, up from the start
Vddd vddd 0 {vddd}

* fast ramp, EN tied high
Vfast vfast 0 PWL(0 0 1u {vdd})
Venf enf 0 {vddd}
Xfast vddd vfast enf nfast pfast startup_case
Xpfast vfast nfast pfast probes

* slow ramp, EN tied high
Vslow vslow 0 PWL(0 0 1m {vdd})
Vens ens 0 {vddd}
Xslow vddd vslow ens nslow pslow startup_case
Xpslow vslow nslow pslow probes

* EN rising at 2 us with the supply up
Ven ven 0 PWL(0 0 10n {vdd})
Vene ene_src 0 PWL(0 0 2u 0 2.001u {vddd})
Rene ene_src ene 1k
Xen vddd ven ene nen pen startup_case
Xpen ven nen pen probes

* Zero-current state: every node starts at 0 V through uic. The supply takes
* 10 ns to rise because a step at t = 0 stalls the npn model.
Vzero vzero 0 PWL(0 0 10n {vdd})
Venz enz 0 {vddd}
Xzero vddd vzero enz nzero pzero startup_case
Xpzero vzero nzero pzero probes

.control
set wr_singlescale
echo "windows 5.9e-6 905e-6 3.5e-6 1.5e-6 2e-6 1e-3"
tran 2n 1.01m 0 0.5u uic
let fast_n = -i(v.xpfast.vn)
let fast_p = i(v.xpfast.vp)
let slow_n = -i(v.xpslow.vn)
let slow_p = i(v.xpslow.vp)
let en_n = -i(v.xpen.vn)
let en_p = i(v.xpen.vp)
let zero_n = -i(v.xpzero.vn)
let zero_p = i(v.xpzero.vp)
wrdata startup.txt fast_n fast_p slow_n slow_p en_n en_p zero_n zero_p
.endc
.end
