FERLA output noise of the held chain at X = X0 = 30% of full scale
.include ../cells/ferla_column.spice
.include core.inc

* bias, with the VTOP regulator closed
Xbias vbn vbp vtop vtop en_h en_l vdd vss ferla_bias
.include held.inc

* The holds are in their hold state, so ngspice's .noise of the loops joined at
* their breaks gives the electronic noise; the post step adds the sampled kT/C
* of the 0.5 pF signal and reset caps of both holds. This is an estimate.
.param xh=0.3 x0h=0.3

.control
set wr_singlescale
echo "ktc 0.24 0.24 0.5e-12"
alter vxp acmag = 1
noise v(out) vxp dec 20 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
