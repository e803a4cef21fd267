FERLA chain: one frame from the photocurrents, four reads, run by the sequencer
.include ../cells/ferla_column.spice
.include column.inc

* drops on the photodiode: P00 is a dim pixel, near 2% of full scale in a block whose mean is near 30%
.param drop00=0.02 drop01=0.20 drop10=0.40 drop11=0.50
.include chain.inc
.end
