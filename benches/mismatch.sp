FERLA mismatch: one read at X = X0 = 30% of full scale
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* slot 1 is the first conversion after wake-up, slot 2 is judged
.param tread=3u tslot=2.1u thold=1.1u tadc=1u first=2 count=1
.param x1=0.3 a1=0.3 x2=0.3 a2=0.3
.param tstop={tread+(first+count-1)*tslot}

* column followers on the bench supply
Vcol vcol vbench 0

* EN rises once VDD is up
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})
Ren en_src en 1k

.csparam treadc={tread} tslotc={tslot} tadcc={tadc} firstc={first} countc={count} tstopc={tstop}
.options klu
.control
set wr_singlescale
save v(cola) v(colavg) v(vadc)
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
tran 20n $&tstopc 0 10n uic
wrdata mismatch.txt v(cola) v(colavg) v(vadc)
.endc
.end
