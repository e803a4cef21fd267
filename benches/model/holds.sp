FERLA holds: column levels against the transconductor inputs, one power-up
.include ../../cells/ferla_column.spice
.include ../column.inc
.include ../reads.inc

* Slot 1 is the first conversion after wake-up and is not judged. Slots 2 to 4
* step X at X0 = 30%, slots 5 and 6 step X0 at X = 20% of full scale. Every read
* gives a point on both paths, so each hold is fitted over three levels.
.param tread=3u tslot=2.1u thold=1.1u tadc=1u first=2 count=5
.param x1=0.3 a1=0.3
.param x2=0 x3=0.5 x4=1.0 a2=0.3 a3=0.3 a4=0.3
.param x5=0.2 x6=0.2 a5=0.1 a6=0.6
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
save v(cola) v(colavg) v(xdut.xp) v(xdut.xn) v(xdut.x0p) v(xdut.x0n)
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
tran 20n $&tstopc 0 10n uic
wrdata holds.txt v(cola) v(colavg) v(xdut.xp)-v(xdut.xn) v(xdut.x0p)-v(xdut.x0n)
.endc
.end
