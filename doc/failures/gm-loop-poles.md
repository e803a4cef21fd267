# Transconductor loop poles after the common-mode fix

**Seen:** with the midpoint held, margins were still 38 degrees at ss_cold, and the output mirror left a 45 to 65 ns tail.

**Cause:** a 1 to 2 pF midpoint cap left a pole-zero pair from the follower's 1/gm; the 64 um2 input pairs put a pole near 15 MHz at the string ends; a 103 kOhm zero resistor kept the loop gain flat and pushed the full-scale crossover to 18 MHz; the output mirror's L = 8 um gates made its node the slowest.

**Fix:** 4 pF at the midpoint, 32 um2 input pairs, 52 kOhm zero resistors and 2/4 output mirror units. The halved input pairs raise the offset estimate to about 51 nA sigma of output current.
