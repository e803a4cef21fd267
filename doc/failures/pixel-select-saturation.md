# Pixel follower gain sagged near reset

**Seen:** a DC sweep of one pixel at 3.0 V gave a follower gain of 0.85 at mid range but 0.58 with the photodiode near its reset level.

**Cause:** the NMOS row select, its gate at VDD, saturated as the column rose above about VDD - 1.1 V, and acted as a second follower in series.

**Fix:** the select is a transmission gate. The gain now stays between 0.82 and 0.85 over the photodiode range at 3.0 V.
