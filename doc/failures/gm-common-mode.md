# Transconductor rang at 2 MHz

**Seen:** both loops of the first transconductor oscillated rail to rail, and with R-C zeros at the shunt gates they still rang with a Q of about 3, settling in 0.6 to 1.3 us with 4 to 19 degrees of margin.

**Cause:** both ends of R were driven by current sources, so the string's common mode had no resistive path. For a common-mode disturbance each loop saw only node capacitance, two integrators in a row. A 2 pF capacitor at the string's midpoint alone did not help.

**Fix:** R is split into two halves whose midpoint a 1 uA follower and 4 pF hold at VCM, so each loop drives R/2 into a fixed node. The output is the average of the two shunt copies, (Ip - Ishh + In - Ishl)/2, in which any midpoint error cancels. The loops now have 49 to 59 degrees and the cell settles in 105 to 300 ns.
