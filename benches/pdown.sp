FERLA power-down current with the pixels reset and EN low
.include ../cells/ferla_column.spice
.include column.inc

* Only the pixel reset at tpr falls inside the run; EN and the frame lie beyond it.
.param tpr=2u texp=1m tf={tpr+1u+texp} tstop=40u
.include frame.inc

.csparam t1=20u t2={tstop} tstopc={tstop}
* KLU and a start from all nodes at 0 V, as at VDD = 0, help the npn13G2 converge
.options klu
.control
set wr_singlescale
save i(vdd)
echo "timing $&t1 $&t2"
tran 100n $&tstopc uic
let idd = -i(vdd)
wrdata pdown.txt idd
.endc
.end
