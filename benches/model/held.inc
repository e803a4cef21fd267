* The transistors' side of the model bench: the held chain over the transfer
* grid, from DC sweeps of X at each X0, and its output noise

* bias, with the VTOP regulator closed
Xbias vbn vbp vtop vtop en_h en_l vdd vss ferla_bias

* X and X0 about VCM, each a differential source
Vcmx cmx 0 1.4
Vxd xd 0 0
Exp xp cmx xd 0 0.5
Exn xn cmx xd 0 -0.5
Vx0d x0d 0 0
Ex0p x0p cmx x0d 0 0.5
Ex0n x0n cmx x0d 0 -0.5

.control
set wr_singlescale
option numdgt=10

* output noise at X = X0 = 30%, first, so that its plot is noise1
alter vxd dc = 0.24
alter vxd acmag = 1
alter vx0d dc = 0.24
noise v(out) vxd dec 20 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* X0 at 30%, 60% and 10% of full scale, X in 1% steps
alter vx0d dc=0.24
dc vxd 0.016 0.8 0.008
wrdata held_30.txt v(xd) v(x0d) v(out)
alter vx0d dc=0.48
dc vxd 0.016 0.8 0.008
wrdata held_60.txt v(xd) v(x0d) v(out)
alter vx0d dc=0.08
dc vxd 0.016 0.32 0.008
wrdata held_10.txt v(xd) v(x0d) v(out)
.endc
