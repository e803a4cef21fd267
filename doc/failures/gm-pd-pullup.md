# 36 uA in power-down in the transconductor

**Cause:** a power-down pull-up on the output detector node fought the detector.

**Fix:** the pull-up was removed.
