# Systematic OTA offset of 1 mV in the transconductor

**Seen:** 12 nA of output at X = 0.

**Cause:** the OTA load diode's voltage did not match the shunt gate's.

**Fix:** each OTA load has the shunt's W/L at the same 1 uA.
