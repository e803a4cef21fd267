FERLA settling: reads stepping Y 0 to 0.8 and back, and a dim read at X0 = 10%
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* The ADC switch stays closed through each 3.2 us hold, so OUT drives its 2 pF
* from the crowbar edge to the settled value that the figure is judged against.
.param tread=3u tslot=4.2u thold=3.2u tadc=3.2u first=2 count=4
.param x1=0.3 a1=0.3 x2=0.8 a2=0.2 x3=0 a3=0.2 x4=0.8 a4=0.2 x5=0.02 a5=0.1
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
save v(out)
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
tran 20n $&tstopc 0 10n uic
wrdata settle.txt v(out)
.endc
.end
