# Track of a one-terminal net below the Metal2 minimum area

**Seen:** one M2.d error (Metal2 area 0.144 um2) on the track of voref.

**Cause:** voref reaches a single gate, so its channel track spanned only the via pad, 0.26 x 0.4 um.

**Fix:** every channel track is at least 0.6 um longer than its first terminal.
