# Transfer error of 18% FS at ss_cold

**Seen:** the transfer bench at ss_cold read high at small X: 8.4% FS at X = 2% with X0 = 30%, 4.6% at X0 = 60% and 18.2% at X0 = 10%, falling to about 1% at full scale. The errors of all three X0 values fit one constant offset of about 23 mV on X (column volts), about 0.22 uA in Ix. At tt the chain reads within 0.9% FS.

**Cause:** not traced yet. The figure fits a transconductor zero-input current at -40 C (the cell's keep-alive of 0.25 uA would account for it if it were not returned at the output) or an X-side hold offset that only the cold corner shows.

**Open:** transfer_error at ss_cold is listed in signoff/pending with its figure.
