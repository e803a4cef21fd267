FERLA transfer: X against three values of X0, one power-up
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* Slot 1 is the first conversion after wake-up and is not judged. Slots 2 to 8
* hold X0 at 30%, 9 to 15 at 60%, 16 to 22 at 10% of full scale.
.param tread=3u tslot=2.1u thold=1.1u tadc=1u first=2 count=21
.param x1=0.3 a1=0.3
.param x2=0.02 x3=0.05 x4=0.1 x5=0.2 x6=0.4 x7=0.7 x8=1.0
.param a2=0.3 a3=0.3 a4=0.3 a5=0.3 a6=0.3 a7=0.3 a8=0.3
.param x9=0.02 x10=0.05 x11=0.1 x12=0.2 x13=0.4 x14=0.7 x15=1.0
.param a9=0.6 a10=0.6 a11=0.6 a12=0.6 a13=0.6 a14=0.6 a15=0.6
.param x16=0.02 x17=0.05 x18=0.1 x19=0.15 x20=0.2 x21=0.3 x22=0.4
.param a16=0.1 a17=0.1 a18=0.1 a19=0.1 a20=0.1 a21=0.1 a22=0.1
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
save v(cola) v(colavg) v(vadc) v(xdut.xp) v(xdut.xn) v(xdut.x0p) v(xdut.x0n)
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
tran 20n $&tstopc 0 10n uic
wrdata transfer.txt v(cola) v(colavg) v(vadc) v(xdut.xp)-v(xdut.xn) v(xdut.x0p)-v(xdut.x0n)
.endc
.end
