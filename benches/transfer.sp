FERLA transfer: X against three values of X0
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc
.include drive.inc

.param tx0=3u tread=4.2u tslot=1.8u npts=7 tadc=470n wadc=1u
.param x0=0.3
.param x1=0.02 x2=0.05 x3=0.1 x4=0.2 x5=0.4 x6=0.7 x7=1.0 x8=0 x9=0
.param tstop={tread+npts*tslot}

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

.csparam tx0c={tx0} treadc={tread} tslotc={tslot} tstopc={tstop} nptsc={npts}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(cola) v(colavg) v(vadc)
echo "timing $&tx0c $&treadc $&tslotc $&nptsc"
tran 20n $&tstopc 0 10n uic
wrdata transfer_0.txt v(cola) v(colavg) v(vadc)
alterparam x0=0.6
reset
tran 20n $&tstopc 0 10n uic
wrdata transfer_1.txt v(cola) v(colavg) v(vadc)
alterparam x0=0.1
alterparam x4=0.15
alterparam x5=0.2
alterparam x6=0.3
alterparam x7=0.4
reset
tran 20n $&tstopc 0 10n uic
wrdata transfer_2.txt v(cola) v(colavg) v(vadc)
.endc
.end
