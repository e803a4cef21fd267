FERLA chain: one frame from the photocurrents, four reads, run by the sequencer
.include ../cells/ferla_column.spice
.include column.inc

* Frame: the sequencer is reset until 1 us, resets the pixels on the request at
* tpr, and wakes the macro on the request at treq, 5 us before its freeze. The
* exposure runs asleep for about 100 us.
.param trst=1u tpr=2u texp=100u treq={tpr+1u+texp-5u} tstop={treq+14.2u}
.include seq.inc

* Photocurrents for drops of 0.02, 0.20, 0.40 and 0.50 V on 100 fF of photodiode and
* 100 fF of MIM: P00 is a dim pixel, near 2% of full scale in a block whose mean is near 30%.
.param cint=205f
Iph00 pd00 0 PWL(0 0 {tpr} 0 {tpr+1n} {0.02*cint/texp})
Iph01 pd01 0 PWL(0 0 {tpr} 0 {tpr+1n} {0.20*cint/texp})
Iph10 pd10 0 PWL(0 0 {tpr} 0 {tpr+1n} {0.40*cint/texp})
Iph11 pd11 0 PWL(0 0 {tpr} 0 {tpr+1n} {0.50*cint/texp})

.csparam tstopc={tstop}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(pd00) v(pd01) v(pd10) v(pd11) v(vadc)
* every control, in the order of the sequencer's output vector
save v(en) v(frz) v(shr) v(rst0) v(rst1) v(rstb) v(sel0) v(sel1) v(selb) v(s0) v(s1) v(zs0) v(zs1) v(r) v(zr) v(c00) v(c01) v(c10) v(c11) v(o00) v(o01) v(o10) v(o11) v(zo) v(sa) v(zsa) v(ra) v(zra) v(adc)
tran 20n $&tstopc 0 20n uic
wrdata chain.txt v(pd00) v(pd01) v(pd10) v(pd11) v(vadc)
+ v(en) v(frz) v(shr) v(rst0) v(rst1) v(rstb) v(sel0) v(sel1) v(selb) v(s0) v(s1) v(zs0) v(zs1) v(r) v(zr) v(c00) v(c01) v(c10) v(c11) v(o00) v(o01) v(o10) v(o11) v(zo) v(sa) v(zsa) v(ra) v(zra) v(adc)
.endc
.end
