* Held core: bias, the three transconductors, divider and output amplifier

* A bench adds the X and X0 inputs.

* Every local loop has a break at its feedback pin: a 0 V source for voltage
* injection and a 0 A source for current injection. At DC they join the loop.
.param fs=0.8 xh=0.3 x0h=0.3

* supplies and references through 1 kOhm and 10 pF
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 1.4
Rcm vcm_src vcm 1k
Ccm vcm 0 10p
Vrefp vrefp_src 0 1.8
Rrefp vrefp_src vrefp 1k
Crefp vrefp 0 10p
Vrefn vrefn_src 0 1.0
Rrefn vrefn_src vrefn 1k
Crefn vrefn 0 10p
Voref voref_src 0 1.2
Roref voref_src voref 1k
Coref voref 0 10p
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k

* Power-up. The deck places ferla_bias: the core and noise benches tie its fb to vtop,
* and the stability bench breaks the VTOP loop there.
Xls en en_h en_l vddd vdd vss ferla_ls

* Start the bias near its operating point. At ff_hot the held core's operating point
* converged for one order of the netlist's elements only, and failed once the VTOP
* loop's break sources were added (design failure note "Held-core operating point at ff_hot").
.nodeset v(vbn)=0.6 v(vbp)={vdd-0.7} v(vtop)=1.35 v(en_h)={vdd} v(en_l)=0

* core with its loop breaks
Xcore xp xn x0p x0n vrefp vrefn vcm sum out vtop voref
+ rhx fhx rlx flx rh0 fh0 rl0 fl0 rhr fhr rlr flr vbn vbp en_h en_l vdd vss ferla_core
Vbhx fhx rhx dc 0 ac 0
Ibhx 0 rhx dc 0 ac 0
Vblx flx rlx dc 0 ac 0
Iblx 0 rlx dc 0 ac 0
Vbh0 fh0 rh0 dc 0 ac 0
Ibh0 0 rh0 dc 0 ac 0
Vbl0 fl0 rl0 dc 0 ac 0
Ibl0 0 rl0 dc 0 ac 0
Vbhr fhr rhr dc 0 ac 0
Ibhr 0 rhr dc 0 ac 0
Vblr flr rlr dc 0 ac 0
Iblr 0 rlr dc 0 ac 0

* output amplifier, broken between the amplifier and OUT
Xbuf sum voref outb vbn vbp en_h en_l vdd vss ferla_buffer
Vbo out outb dc 0 ac 0
Ibo 0 outb dc 0 ac 0

* ADC sampling switch and its 2 pF, closed unless adc_closed=0
.param adc_closed=1
Vadc adc 0 {adc_closed*vdd}
Vadcb adcb 0 {(1-adc_closed)*vdd}
Xadcn out adc vadc 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xadcp out adcb vadc vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xadcc vadc 0 cap_cmim w=36.5u l=36.5u
