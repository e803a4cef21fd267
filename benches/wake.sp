FERLA wake-up: EN rising with held inputs at Y = 0.2 and Y = 0.8
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* Each slot samples and reads, sleeps for 5 us from 1.5 us after its crowbar
* edge with the holds kept, and wakes at tenk; OUT is judged over the 8 us after.
.param tread=3u tslot=15.4u thold=14.5u tadc=14.5u first=1 count=2
.param x1=0.1 a1=0.4 x2=0.8 a2=0.2
.param tsleep=2.32u twake=7.32u ten1={tread+twake} ten2={tread+tslot+twake}
.param tstop={ten2+8u}

* column followers on the bench supply
Vcol vcol vbench 0

* EN rises once VDD is up, and drops for 5 us in each slot
Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd}
+ {tread+tsleep} {vddd} {tread+tsleep+1n} 0 {ten1} 0 {ten1+1n} {vddd}
+ {tread+tslot+tsleep} {vddd} {tread+tslot+tsleep+1n} 0 {ten2} 0 {ten2+1n} {vddd})
Ren en_src en 1k

.csparam treadc={tread} tslotc={tslot} tadcc={tadc} firstc={first} countc={count} twakec={twake} tstopc={tstop}
.options klu
.control
set wr_singlescale
save v(out)
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
echo "wake $&twakec 8e-6"
tran 20n $&tstopc 0 10n uic
wrdata wake.txt v(out)
.endc
.end
