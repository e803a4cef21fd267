FERLA core transfer from held inputs over the transfer grid
.include ../cells/ferla_column.spice
.include core.inc

* bias, with the VTOP regulator closed
Xbias vbn vbp vtop vtop en_h en_l vdd vss ferla_bias

* Start the output amplifier near its level at Y = 0.5: at ff_hot, with the VTOP
* bleed in place, the operating point failed from the bias nodesets alone
* (design failure note "Held-core operating point at ff_hot").
.nodeset v(sum)=1.2 v(out)=1.8

* X0 at 30% (points 1 to 7), 60% (8 to 14) and 10% (15 to 21) of full scale
* after a warm-up at X = X0 = 30%; each point is held for tstep and read at
* its end. Then X sits at -5 mV, as a transconductor offset leaves it at the
* clamp, and steps to 2% at X0 = 10%, held for tsettle.
.param tw=5u tstep=2u count=21 tsettle=3.2u
.param toffset={tw+count*tstep+2u}
.param tstop={toffset+tsettle}

* held inputs, stepped in 10 ns
Vxp xp 0 PWL(0 {1.4+0.3*fs/2} {tw} {1.4+0.3*fs/2} {tw+10n} {1.4+0.02*fs/2}
+ {tw+1*tstep} {1.4+0.02*fs/2} {tw+1*tstep+10n} {1.4+0.05*fs/2} {tw+2*tstep} {1.4+0.05*fs/2}
+ {tw+2*tstep+10n} {1.4+0.1*fs/2} {tw+3*tstep} {1.4+0.1*fs/2} {tw+3*tstep+10n} {1.4+0.2*fs/2}
+ {tw+4*tstep} {1.4+0.2*fs/2} {tw+4*tstep+10n} {1.4+0.4*fs/2} {tw+5*tstep} {1.4+0.4*fs/2}
+ {tw+5*tstep+10n} {1.4+0.7*fs/2} {tw+6*tstep} {1.4+0.7*fs/2} {tw+6*tstep+10n} {1.4+1.0*fs/2}
+ {tw+7*tstep} {1.4+1.0*fs/2} {tw+7*tstep+10n} {1.4+0.02*fs/2} {tw+8*tstep} {1.4+0.02*fs/2}
+ {tw+8*tstep+10n} {1.4+0.05*fs/2} {tw+9*tstep} {1.4+0.05*fs/2} {tw+9*tstep+10n} {1.4+0.1*fs/2}
+ {tw+10*tstep} {1.4+0.1*fs/2} {tw+10*tstep+10n} {1.4+0.2*fs/2} {tw+11*tstep} {1.4+0.2*fs/2}
+ {tw+11*tstep+10n} {1.4+0.4*fs/2} {tw+12*tstep} {1.4+0.4*fs/2} {tw+12*tstep+10n} {1.4+0.7*fs/2}
+ {tw+13*tstep} {1.4+0.7*fs/2} {tw+13*tstep+10n} {1.4+1.0*fs/2} {tw+14*tstep} {1.4+1.0*fs/2}
+ {tw+14*tstep+10n} {1.4+0.02*fs/2} {tw+15*tstep} {1.4+0.02*fs/2} {tw+15*tstep+10n} {1.4+0.05*fs/2}
+ {tw+16*tstep} {1.4+0.05*fs/2} {tw+16*tstep+10n} {1.4+0.1*fs/2} {tw+17*tstep} {1.4+0.1*fs/2}
+ {tw+17*tstep+10n} {1.4+0.15*fs/2} {tw+18*tstep} {1.4+0.15*fs/2} {tw+18*tstep+10n} {1.4+0.2*fs/2}
+ {tw+19*tstep} {1.4+0.2*fs/2} {tw+19*tstep+10n} {1.4+0.3*fs/2} {tw+20*tstep} {1.4+0.3*fs/2}
+ {tw+20*tstep+10n} {1.4+0.4*fs/2}
+ {tw+21*tstep} {1.4+0.4*fs/2} {tw+21*tstep+10n} {1.4-0.00625*fs/2}
+ {tw+21*tstep+2u} {1.4-0.00625*fs/2} {tw+21*tstep+2u+10n} {1.4+0.02*fs/2})
Vxn xn 0 PWL(0 {1.4-0.3*fs/2} {tw} {1.4-0.3*fs/2} {tw+10n} {1.4-0.02*fs/2}
+ {tw+1*tstep} {1.4-0.02*fs/2} {tw+1*tstep+10n} {1.4-0.05*fs/2} {tw+2*tstep} {1.4-0.05*fs/2}
+ {tw+2*tstep+10n} {1.4-0.1*fs/2} {tw+3*tstep} {1.4-0.1*fs/2} {tw+3*tstep+10n} {1.4-0.2*fs/2}
+ {tw+4*tstep} {1.4-0.2*fs/2} {tw+4*tstep+10n} {1.4-0.4*fs/2} {tw+5*tstep} {1.4-0.4*fs/2}
+ {tw+5*tstep+10n} {1.4-0.7*fs/2} {tw+6*tstep} {1.4-0.7*fs/2} {tw+6*tstep+10n} {1.4-1.0*fs/2}
+ {tw+7*tstep} {1.4-1.0*fs/2} {tw+7*tstep+10n} {1.4-0.02*fs/2} {tw+8*tstep} {1.4-0.02*fs/2}
+ {tw+8*tstep+10n} {1.4-0.05*fs/2} {tw+9*tstep} {1.4-0.05*fs/2} {tw+9*tstep+10n} {1.4-0.1*fs/2}
+ {tw+10*tstep} {1.4-0.1*fs/2} {tw+10*tstep+10n} {1.4-0.2*fs/2} {tw+11*tstep} {1.4-0.2*fs/2}
+ {tw+11*tstep+10n} {1.4-0.4*fs/2} {tw+12*tstep} {1.4-0.4*fs/2} {tw+12*tstep+10n} {1.4-0.7*fs/2}
+ {tw+13*tstep} {1.4-0.7*fs/2} {tw+13*tstep+10n} {1.4-1.0*fs/2} {tw+14*tstep} {1.4-1.0*fs/2}
+ {tw+14*tstep+10n} {1.4-0.02*fs/2} {tw+15*tstep} {1.4-0.02*fs/2} {tw+15*tstep+10n} {1.4-0.05*fs/2}
+ {tw+16*tstep} {1.4-0.05*fs/2} {tw+16*tstep+10n} {1.4-0.1*fs/2} {tw+17*tstep} {1.4-0.1*fs/2}
+ {tw+17*tstep+10n} {1.4-0.15*fs/2} {tw+18*tstep} {1.4-0.15*fs/2} {tw+18*tstep+10n} {1.4-0.2*fs/2}
+ {tw+19*tstep} {1.4-0.2*fs/2} {tw+19*tstep+10n} {1.4-0.3*fs/2} {tw+20*tstep} {1.4-0.3*fs/2}
+ {tw+20*tstep+10n} {1.4-0.4*fs/2}
+ {tw+21*tstep} {1.4-0.4*fs/2} {tw+21*tstep+10n} {1.4+0.00625*fs/2}
+ {tw+21*tstep+2u} {1.4+0.00625*fs/2} {tw+21*tstep+2u+10n} {1.4-0.02*fs/2})
Vx0p x0p 0 PWL(0 {1.4+0.3*fs/2} {tw} {1.4+0.3*fs/2} {tw+10n} {1.4+0.3*fs/2}
+ {tw+1*tstep} {1.4+0.3*fs/2} {tw+1*tstep+10n} {1.4+0.3*fs/2} {tw+2*tstep} {1.4+0.3*fs/2}
+ {tw+2*tstep+10n} {1.4+0.3*fs/2} {tw+3*tstep} {1.4+0.3*fs/2} {tw+3*tstep+10n} {1.4+0.3*fs/2}
+ {tw+4*tstep} {1.4+0.3*fs/2} {tw+4*tstep+10n} {1.4+0.3*fs/2} {tw+5*tstep} {1.4+0.3*fs/2}
+ {tw+5*tstep+10n} {1.4+0.3*fs/2} {tw+6*tstep} {1.4+0.3*fs/2} {tw+6*tstep+10n} {1.4+0.3*fs/2}
+ {tw+7*tstep} {1.4+0.3*fs/2} {tw+7*tstep+10n} {1.4+0.6*fs/2} {tw+8*tstep} {1.4+0.6*fs/2}
+ {tw+8*tstep+10n} {1.4+0.6*fs/2} {tw+9*tstep} {1.4+0.6*fs/2} {tw+9*tstep+10n} {1.4+0.6*fs/2}
+ {tw+10*tstep} {1.4+0.6*fs/2} {tw+10*tstep+10n} {1.4+0.6*fs/2} {tw+11*tstep} {1.4+0.6*fs/2}
+ {tw+11*tstep+10n} {1.4+0.6*fs/2} {tw+12*tstep} {1.4+0.6*fs/2} {tw+12*tstep+10n} {1.4+0.6*fs/2}
+ {tw+13*tstep} {1.4+0.6*fs/2} {tw+13*tstep+10n} {1.4+0.6*fs/2} {tw+14*tstep} {1.4+0.6*fs/2}
+ {tw+14*tstep+10n} {1.4+0.1*fs/2} {tw+15*tstep} {1.4+0.1*fs/2} {tw+15*tstep+10n} {1.4+0.1*fs/2}
+ {tw+16*tstep} {1.4+0.1*fs/2} {tw+16*tstep+10n} {1.4+0.1*fs/2} {tw+17*tstep} {1.4+0.1*fs/2}
+ {tw+17*tstep+10n} {1.4+0.1*fs/2} {tw+18*tstep} {1.4+0.1*fs/2} {tw+18*tstep+10n} {1.4+0.1*fs/2}
+ {tw+19*tstep} {1.4+0.1*fs/2} {tw+19*tstep+10n} {1.4+0.1*fs/2} {tw+20*tstep} {1.4+0.1*fs/2}
+ {tw+20*tstep+10n} {1.4+0.1*fs/2})
Vx0n x0n 0 PWL(0 {1.4-0.3*fs/2} {tw} {1.4-0.3*fs/2} {tw+10n} {1.4-0.3*fs/2}
+ {tw+1*tstep} {1.4-0.3*fs/2} {tw+1*tstep+10n} {1.4-0.3*fs/2} {tw+2*tstep} {1.4-0.3*fs/2}
+ {tw+2*tstep+10n} {1.4-0.3*fs/2} {tw+3*tstep} {1.4-0.3*fs/2} {tw+3*tstep+10n} {1.4-0.3*fs/2}
+ {tw+4*tstep} {1.4-0.3*fs/2} {tw+4*tstep+10n} {1.4-0.3*fs/2} {tw+5*tstep} {1.4-0.3*fs/2}
+ {tw+5*tstep+10n} {1.4-0.3*fs/2} {tw+6*tstep} {1.4-0.3*fs/2} {tw+6*tstep+10n} {1.4-0.3*fs/2}
+ {tw+7*tstep} {1.4-0.3*fs/2} {tw+7*tstep+10n} {1.4-0.6*fs/2} {tw+8*tstep} {1.4-0.6*fs/2}
+ {tw+8*tstep+10n} {1.4-0.6*fs/2} {tw+9*tstep} {1.4-0.6*fs/2} {tw+9*tstep+10n} {1.4-0.6*fs/2}
+ {tw+10*tstep} {1.4-0.6*fs/2} {tw+10*tstep+10n} {1.4-0.6*fs/2} {tw+11*tstep} {1.4-0.6*fs/2}
+ {tw+11*tstep+10n} {1.4-0.6*fs/2} {tw+12*tstep} {1.4-0.6*fs/2} {tw+12*tstep+10n} {1.4-0.6*fs/2}
+ {tw+13*tstep} {1.4-0.6*fs/2} {tw+13*tstep+10n} {1.4-0.6*fs/2} {tw+14*tstep} {1.4-0.6*fs/2}
+ {tw+14*tstep+10n} {1.4-0.1*fs/2} {tw+15*tstep} {1.4-0.1*fs/2} {tw+15*tstep+10n} {1.4-0.1*fs/2}
+ {tw+16*tstep} {1.4-0.1*fs/2} {tw+16*tstep+10n} {1.4-0.1*fs/2} {tw+17*tstep} {1.4-0.1*fs/2}
+ {tw+17*tstep+10n} {1.4-0.1*fs/2} {tw+18*tstep} {1.4-0.1*fs/2} {tw+18*tstep+10n} {1.4-0.1*fs/2}
+ {tw+19*tstep} {1.4-0.1*fs/2} {tw+19*tstep+10n} {1.4-0.1*fs/2} {tw+20*tstep} {1.4-0.1*fs/2}
+ {tw+20*tstep+10n} {1.4-0.1*fs/2})

.csparam twc={tw} tstepc={tstep} countc={count} tstopc={tstop} toffsetc={toffset}
.options klu
.control
set wr_singlescale
save v(xp) v(xn) v(x0p) v(x0n) v(out)
echo "grid $&twc $&tstepc $&countc"
echo "offset $&toffsetc $&tstopc"
tran 20n $&tstopc 0 10n
wrdata core.txt v(xp)-v(xn) v(x0p)-v(x0n) v(out)
.endc
.end
