# npn13G2 pSD rings too close

**Seen:** 130 pSD.b errors (pSD space 0.31 um) along the rows of the quad.

**Cause:** at a 7.0 um pitch the pSD rings of neighbouring npn13G2 cells, 6.7 um wide, were 0.30 um apart.

**Fix:** the quad is placed at a 7.1 um pitch.
