# vbp read 9% high

**Cause:** the vbp output device sat at 2.5 V drain-source while its diode sat at 0.7 V.

**Fix:** the vbp branch is cascoded from a cascode diode stacked on the vbn diode.
