# Output amplifier offset of 6.9 mV sigma

**Cause:** unit-density folding sinks and short 3u/0.5u loads.

**Fix:** 3u/8u folding sinks on a local diode and 2u/4u loads give 2.84 mV sigma.
