* Pixel-like followers on the X and mean columns

* The gates step through 10 kOhm. The mean column shows x0 at tx0; the X column
* shows x1 to x9 in the read slots from tread, and the reset level (vdd) between.
* A column level of vdd - x*fs/gain gives about x of full scale.
.param fs=0.8 gain=0.845
Xfola vbench gxa cola vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xfolv vbench gxv colavg vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Rgxa gxa_src gxa 10k
Rgxv gxv_src gxv 10k
Vgxv gxv_src 0 PWL(0 {vdd-x0*fs/gain} {tx0+300n} {vdd-x0*fs/gain} {tx0+310n} {vdd})
Vgxa gxa_src 0 PWL(0 {vdd}
+ {tread-50n} {vdd} {tread-40n} {vdd-x1*fs/gain} {tread+200n} {vdd-x1*fs/gain} {tread+210n} {vdd}
+ {tread+1*tslot-50n} {vdd} {tread+1*tslot-40n} {vdd-x2*fs/gain} {tread+1*tslot+200n} {vdd-x2*fs/gain} {tread+1*tslot+210n} {vdd}
+ {tread+2*tslot-50n} {vdd} {tread+2*tslot-40n} {vdd-x3*fs/gain} {tread+2*tslot+200n} {vdd-x3*fs/gain} {tread+2*tslot+210n} {vdd}
+ {tread+3*tslot-50n} {vdd} {tread+3*tslot-40n} {vdd-x4*fs/gain} {tread+3*tslot+200n} {vdd-x4*fs/gain} {tread+3*tslot+210n} {vdd}
+ {tread+4*tslot-50n} {vdd} {tread+4*tslot-40n} {vdd-x5*fs/gain} {tread+4*tslot+200n} {vdd-x5*fs/gain} {tread+4*tslot+210n} {vdd}
+ {tread+5*tslot-50n} {vdd} {tread+5*tslot-40n} {vdd-x6*fs/gain} {tread+5*tslot+200n} {vdd-x6*fs/gain} {tread+5*tslot+210n} {vdd}
+ {tread+6*tslot-50n} {vdd} {tread+6*tslot-40n} {vdd-x7*fs/gain} {tread+6*tslot+200n} {vdd-x7*fs/gain} {tread+6*tslot+210n} {vdd}
+ {tread+7*tslot-50n} {vdd} {tread+7*tslot-40n} {vdd-x8*fs/gain} {tread+7*tslot+200n} {vdd-x8*fs/gain} {tread+7*tslot+210n} {vdd}
+ {tread+8*tslot-50n} {vdd} {tread+8*tslot-40n} {vdd-x9*fs/gain} {tread+8*tslot+200n} {vdd-x9*fs/gain} {tread+8*tslot+210n} {vdd})

