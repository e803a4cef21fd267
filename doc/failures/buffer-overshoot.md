# Output overshot by 60 to 100 mV while settling

**Cause:** the first stage and the class-A sink slewed at 6 to 10 V/us where about 17 V/us was needed, so the summing node was dragged 130 mV and recovered through RL*CF.

**Fix:** a larger output sink, a smaller compensation capacitor and a larger CF. The summing node now moves by less than 100 mV.
