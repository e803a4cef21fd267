FERLA supply current over a conversion with every input at full scale
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc
.include drive.inc

.param tx0=3u tread=4.2u tslot=2u tadc=470n wadc=1u nslot=2
.param x0=1.0 x1=1.0 x2=1.0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0 x9=0
.param tstop={tread+nslot*tslot}

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

* the second slot is the conversion measured
.csparam t1={tread+tslot} t2={tread+2*tslot} tstopc={tstop}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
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
