* Block benches of the model, in one DC sweep of the held core along a path of X
* and X0 (cells_path.inc, written by the model bench), so that one operating point
* starts every block sweep. The deck in front of this file includes the corner,
* the cells and core.inc.

* bias, with the current into the divider's VTOP sensed
Xbias vbn vbp vtopb vtop en_h en_l vdd vss ferla_bias
Vtop vtopb vtop 0

* X and X0 about VCM, each a differential source set by the path
Vcmx cmx 0 1.4
Vpath path 0 0
Exp xp cmx xd 0 0.5
Exn xn cmx xd 0 -0.5
Ex0p x0p cmx x0d 0 0.5
Ex0n x0n cmx x0d 0 -0.5
.include cells_path.inc

* A cell whose input sits 10% of full scale below zero is off, with its
* keep-alive cancelled, so the current into VTOP is the other cell's output
* plus the quad's base current.
.control
set wr_singlescale
option numdgt=10

* each cell swept with the other off, and both off
dc vpath 0 $&last_step 1
wrdata cells.txt v(xd) v(x0d) i(vtop) v(out) v(sum) v(voref)

* the reference cell at a second reference, X at full scale and X0 off
alter vpath dc = $&reference_step
alter vrefp dc = 1.7
op
let ref_v = v(vrefp)-v(vrefn)
let ref_top = i(vtop)
let ref_out = v(out)
let ref_sum = v(sum)
let ref_voref = v(voref)
print ref_v ref_top ref_out ref_sum ref_voref > reference.txt
.endc
