# Transconductor shunt and copies in triode at full scale

**Seen:** 0.6% gain error and an iqtr/iout ratio 1.3% off at full-scale input.

**Cause:** the shunt units were W2/L4 and the cascode gate sat too high.

**Fix:** W4/L4 shunt units, a W16/L1 cascode and a W1/L20 cascode-gate diode.
