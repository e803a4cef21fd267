FERLA swing: reads at Y = 0 and Y = 0.98, slow corner at 3.0 V and -40 C among the rest
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc
.include drive.inc

* Y = 0.98 needs X0 = X/49, which no real block mean reaches, so the columns are driven
.param tx0=3u tread=4.2u tslot=2u tadc=470n wadc=1u
.param x0=0.3 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0 x9=0
.param tstop={tread+tslot}

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

.csparam tx0c={tx0} treadc={tread} tslotc={tslot} tstopc={tstop}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(cola) v(colavg) v(vadc)
echo "timing $&tx0c $&treadc $&tslotc"
tran 20n $&tstopc 0 10n uic
wrdata swing_0.txt v(cola) v(colavg) v(vadc)
alterparam x0=0.0204
alterparam x1=1.0
reset
tran 20n $&tstopc 0 10n uic
wrdata swing_1.txt v(cola) v(colavg) v(vadc)
.endc
.end
