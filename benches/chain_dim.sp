FERLA dim chain: the first frame after power-up in a block whose mean is near 10% of full scale
.include ../cells/ferla_column.spice
.include column.inc

* Supplies and references come up from 0 V over 0.5 us, and the four holds of the mean
* start this frame uncharged. X runs from 2 to 20% of full scale (0.947 V on the
* photodiode), where an error in the mean's own sample weighs most.
.param tvdd=0.5u
.param drop00=0.019 drop01=0.057 drop10=0.114 drop11=0.190
.include chain.inc
.end
