# Output current at X = 0 from the negative-X path

**Seen:** 196 nA at the output with X = 0.

**Cause:** the first path for the surplus current at negative X, a PMOS with its gate at vss, conducted together with the output cascode, and with its body at vdd it turned on too late.

**Fix:** an NMOS steering device whose gate sits 0.15 V above the cascode gate takes the keep-alive cancel current, so the output shuts off instead of sourcing.
