FERLA wake-up: EN rising with held inputs at Y = 0.2 and Y = 0.8
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc
.include drive.inc

* One long read slot holds X and X0 through a 5 us sleep; the ADC switch
* closes just before EN rises and stays closed.
.param tx0=3u tread=4.2u tslot=30u toff={tread+2u} ten={toff+5u} tend={ten+8u}
.param tadc={ten-tread-100n} wadc=10u
.param x0=0.4 x1=0.1 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0 x9=0

Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd} {toff} {vddd} {toff+1n} 0 {ten} 0 {ten+1n} {vddd})
Ren en_src en 1k

.csparam tenc={ten} tendc={tend}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(out)
echo "timing $&tenc $&tendc"
tran 10n $&tendc 0 10n uic
wrdata wake_0.txt v(out)
alterparam x0=0.2
alterparam x1=0.8
reset
tran 10n $&tendc 0 10n uic
wrdata wake_1.txt v(out)
.endc
.end
