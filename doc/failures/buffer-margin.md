# Output amplifier had 35 degrees of margin

**Cause:** plain Miller compensation (390 fF). The summing node's capacitance and RL's own distributed capacitance (about 280 fF) put up to 32 degrees of lag into the feedback factor.

**Fix:** the compensation capacitor returns to the folding cascode's source, the input stage runs at 3 uA, the output at 19 uA, and CF is 152 fF. The loop has 63 to 76 degrees over the corners.
