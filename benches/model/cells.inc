* Block benches of the model: the three transconductors, the divider's base
* current and the output amplifier, from DC sweeps of the held core.
* The deck in front of this file includes the corner, the cells and core.inc.

* bias, with the current into the divider's VTOP sensed
Xbias vbn vbp vtopb vtop en_h en_l vdd vss ferla_bias
Vtop vtopb vtop 0

* X and X0 about VCM, each a differential source
Vcmx cmx 0 1.4
Vxd xd 0 0
Exp xp cmx xd 0 0.5
Exn xn cmx xd 0 -0.5
Vx0d x0d 0 0
Ex0p x0p cmx x0d 0 0.5
Ex0n x0n cmx x0d 0 -0.5

* A cell whose input sits 10% of full scale below zero is off, with its
* keep-alive cancelled, so the current into VTOP is the other cell's output
* plus the quad's base current.
.control
set wr_singlescale
option numdgt=10

* X cell, X0 off, swept down from full scale
alter vx0d dc=-0.08
dc vxd 0.8 0.016 -0.016
wrdata gm_x.txt v(xd) i(vtop) v(out) v(sum) v(voref)

* X0 cell, X off
alter vxd dc=-0.08
dc vx0d 0.8 0.016 -0.016
wrdata gm_x0.txt v(x0d) i(vtop) v(out) v(sum) v(voref)

* both cells off: the quad carries only its base current
alter vx0d dc=-0.08
op
print i(vtop) > off.txt

* reference cell at two references, X at full scale, X0 off
alter vxd dc=0.8
dc vrefp 1.8 1.7 -0.1
wrdata ref.txt v(vrefp)-v(vrefn) i(vtop) v(out) v(sum) v(voref)
.endc
