# npn13G2 failed the kit deck once placed

**Seen:** every npn13G2 of the quad gave four CntB.h1 and one nSDB.e error in the kit's DRC deck, although the same cell alone was clean.

**Cause:** the layout script stripped the text labels of the cells it placed, and the deck recognises the kit's npn13G2 by its labels before it exempts the contact bars inside it.

**Fix:** the npn13G2 cells keep their labels. Labels are stripped only from the PCells.
