FERLA settling: Y steps 0 to 0.8 and back, and a dim read at X0 = 10%
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc
.include drive.inc

* The ADC switch closes at the clamp edge so that falling reads drive the 2 pF too
.param tx0=3u tread=4.2u tslot=2u tadc=200n wadc=1.27u nslot=4
.param x0=0.2 x1=0.8 x2=0 x3=0.8 x4=0 x5=0 x6=0 x7=0 x8=0 x9=0
.param tstop={tread+nslot*tslot}

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

.csparam tx0c={tx0} treadc={tread} tslotc={tslot} tstopc={tstop} nslotc={nslot}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(out)
echo "timing $&tx0c $&treadc $&tslotc $&nslotc"
tran 5n $&tstopc uic
wrdata settle_0.txt v(out)
alterparam x0=0.1
alterparam x1=0.02
alterparam x3=0.02
reset
tran 5n $&tstopc uic
wrdata settle_1.txt v(out)
.endc
.end
