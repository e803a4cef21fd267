FERLA npn collector-emitter voltage through power-up, sleep, wake and both ends of Y
.include ../cells/ferla_column.spice
.include column.inc
.include reads.inc

* VDD ramps over 5 us with every logic input at 0 V (VDDD absent), the macro
* then sleeps, wakes at ten, and reads Y near 0, Y near 1 and X = -5 mV before
* it sleeps again at toff.
.param tvdd=5u ten=15u tread={ten+3u} tslot=2.1u thold=1.1u tadc=1u
.param toff={tread+3*tslot} tstop={toff+5u} tlogic=10u first=1 count=3
.param x1=0 a1=0.0204 x2=1.0 a2=0.0204 x3=-0.00625 a3=0.0204

* column followers on the bench supply
Vcol vcol vbench 0

* logic supply absent until 10 us: EN low, then high at ten
Ven en_src 0 PWL(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0)
Ren en_src en 1k

* the quad's operating window: from the first read to sleep
.csparam tstopc={tstop} treadc={tread} toffc={toff} tslotc={tslot} tadcc={tadc} firstc={first} countc={count}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
echo "npn 7"
echo "operate $&treadc $&toffc"
echo "timing $&treadc $&tslotc $&tadcc $&firstc $&countc"
save xdut.vtop xdut.xcore.ix xdut.xcore.ix0 xdut.xcore.iref xdut.sum xdut.xcore.col3_d xdut.xbias.xvt.ref xdut.xbias.xvt.mid xdut.xbias.xvt.tail xdut.xbias.nq
* a 5 ns step limit: with 10 ns the run stopped in sleep at ff_hot, where every
* junction of the bias core sits at zero bias (design failure note "vce bench stops in sleep at ff_hot")
tran 20n $&tstopc 0 5n uic
let zero = 0*xdut.vtop
* collector, base and emitter of Q1 to Q4 and the bias block's three npns
wrdata vce.txt xdut.vtop xdut.vtop xdut.xcore.ix xdut.vtop xdut.vtop xdut.xcore.ix0 xdut.xcore.col3_d xdut.xcore.ix xdut.xcore.iref xdut.sum xdut.xcore.ix0 xdut.xcore.iref xdut.xbias.xvt.ref xdut.xbias.xvt.ref xdut.xbias.xvt.mid xdut.xbias.xvt.mid xdut.xbias.xvt.mid xdut.xbias.xvt.tail xdut.xbias.nq xdut.xbias.nq zero
.endc
.end
