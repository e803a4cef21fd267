* The transistors' side of the model bench: the held chain over the transfer grid
* in 1% steps, in one DC sweep along a path of X and X0 (held_path.inc, written by
* the model bench), and its output noise

* bias, with the VTOP regulator closed
Xbias vbn vbp vtop vtop en_h en_l vdd vss ferla_bias

* X and X0 about VCM, each a differential source set by the path
Vcmx cmx 0 1.4
Vpath path 0 0
Exp xp cmx xd 0 0.5
Exn xn cmx xd 0 -0.5
Ex0p x0p cmx x0d 0 0.5
Ex0n x0n cmx x0d 0 -0.5
.include held_path.inc

.control
set wr_singlescale
option numdgt=10

* output noise at X = X0 = 30%
alter vpath dc = $&noise_step
alter vcmx acmag = 1
noise v(out) vcmx dec 20 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* X at each X0 of the transfer grid
dc vpath 0 $&last_step 1
wrdata held.txt v(xd) v(x0d) v(out)
.endc
