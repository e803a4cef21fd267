FERLA supply current over conversions with every input at full scale
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* Every current of the macro and of its column sinks comes from VDD; the bench's
* followers and ADC switch run from vbench. Slots 2 and 3 are averaged.
.param tread=3u tslot=2.1u thold=1.1u tadc=1u first=2 count=2
.param x1=1.0 a1=1.0 x2=1.0 a2=1.0 x3=1.0 a3=1.0
.param tstop={tread+(first+count-1)*tslot}

* column followers on VDD, so that the column sinks count
Vcol vcol vdd 0

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

.csparam t1={tread+(first-1)*tslot} t2={tstop} tstopc={tstop}
.options klu
.control
set wr_singlescale
save i(vdd)
echo "timing $&t1 $&t2"
tran 20n $&tstopc 0 10n uic
let idd = -i(vdd)
wrdata supply.txt idd
.endc
.end
