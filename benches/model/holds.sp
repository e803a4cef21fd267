FERLA holds: column levels against the transconductor inputs, one power-up
.include ../../cells/ferla_column.spice
.include ../column.inc
.include ../reads.inc

* Slots 1 and 2 are not judged. At ss_cold the second read after wake-up still
* carries about 1.5 mV more offset on both holds than later reads, and a fit
* through it would shift every read's offset. Slots 3 to 6 step X at X0 = 30%, slots 7 and 8
* step X0 at X = 20% of full scale. Every read gives a point on both paths.
.param tread=3u tslot=2.1u thold=1.1u tadc=1u first=3 count=6
.param x1=0.3 a1=0.3 x2=0.3 a2=0.3
.param x3=0 x4=0.05 x5=0.5 x6=1.0 a3=0.3 a4=0.3 a5=0.3 a6=0.3
.param x7=0.2 x8=0.2 a7=0.1 a8=0.6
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
