# Output amplifier unstable with the ADC switch open

**Seen:** 12 to 27 degrees of margin once the 2 pF was disconnected.

**Cause:** with a nulling resistor, the gain above the zero flattened near 0 dB (input gm times Rz times the feedback factor above 1), so the crossover ran out to 45 MHz without the load.

**Fix:** cascode compensation, which has no feedforward path. The open-switch margin is 76 degrees or more.
