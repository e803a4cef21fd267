FERLA power-down current with the pixels reset and EN low
.include ../cells/ferla_column.spice
.include column.inc
.include frame.inc

* Only the pixel reset at tpr falls inside the run; EN and the frame lie beyond it.
.param tpr=2u texp=1m tf={tpr+1u+texp} ten={tf-5u}
.param tm={tf+460n} thold=1.1u tadc=1u
.param tr0={tf+1u} tslot=2u tr1={tr0+tslot} tr2={tr1+tslot} tr3={tr2+tslot} tend={tr3+tslot}
.param tstop=40u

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
