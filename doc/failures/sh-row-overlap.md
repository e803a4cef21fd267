# Row-1 hold tracked the row-0 level

**Seen:** in the first frame run at tt, the reads of P10 and P11 came out 0.16 to 0.19 of X0 low, while the row-0 reads were right.

**Cause:** the level shifter's falling edge is ratioed and takes 13 ns (1.6 ns rising). The row-1 sample switch and the row swap were timed on the same edge, so the row-1 hold cap was still connected when the column moved to the row-0 level.

**Fix:** every ordered pair of edges in the frame is at least 20 ns apart after the falling delay, with the clamp opening 30 to 40 ns before its sample switch (scripts/frame.py).
