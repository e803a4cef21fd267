* FERLA chain frame, run by the sequencer
* The deck sets drop00 to drop11, each pixel's photodiode drop over the exposure.

* Frame: the sequencer is reset until 1 us, resets the pixels on the request at
* tpr, and wakes the macro on the request at treq, 5 us before its freeze. The
* exposure runs asleep for about 100 us.
.param trst=1u tpr=2u texp=100u treq={tpr+1u+texp-5u} tstop={treq+14.2u}
.include seq.inc

* photocurrents on 100 fF of photodiode and 100 fF of MIM
.param cint=205f
Iph00 pd00 0 PWL(0 0 {tpr} 0 {tpr+1n} {drop00*cint/texp})
Iph01 pd01 0 PWL(0 0 {tpr} 0 {tpr+1n} {drop01*cint/texp})
Iph10 pd10 0 PWL(0 0 {tpr} 0 {tpr+1n} {drop10*cint/texp})
Iph11 pd11 0 PWL(0 0 {tpr} 0 {tpr+1n} {drop11*cint/texp})

.csparam tstopc={tstop}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save v(pd00) v(pd01) v(pd10) v(pd11) v(vadc) v(cola) v(colb) v(colavg)
* every control, in the order of the sequencer's output vector
save v(en) v(frz) v(shr) v(rst0) v(rst1) v(rstb) v(sel0) v(sel1) v(selb) v(s0) v(s1) v(zs0) v(zs1) v(r) v(zr) v(c00) v(c01) v(c10) v(c11) v(o00) v(o01) v(o10) v(o11) v(zo) v(sa) v(zsa) v(ra) v(zra) v(adc)
tran 20n $&tstopc 0 20n uic
wrdata chain.txt v(pd00) v(pd01) v(pd10) v(pd11) v(vadc) v(cola) v(colb) v(colavg)
+ v(en) v(frz) v(shr) v(rst0) v(rst1) v(rstb) v(sel0) v(sel1) v(selb) v(s0) v(s1) v(zs0) v(zs1) v(r) v(zr) v(c00) v(c01) v(c10) v(c11) v(o00) v(o01) v(o10) v(o11) v(zo) v(sa) v(zsa) v(ra) v(zra) v(adc)
.endc
