# Mean offset from the blind node's own charge

**Seen:** the mean X0 read about 8% high in the first frame run. The blind node sat 0.24 V above VDD after its reset, and closing the share switches pulled the shared level down by 34 mV.

**Cause:** the blind node was a separate node of about 8 fF. Its reset feedthrough was 20 times a pixel's, its charge before the share added to the mean, and the channel charge of the three share switches was taken from the shared MIMs between the two samples of X0.

**Fix:** the blind node is pixel 00's MIM node, so it has no history of its own. The mean's reset level is taken with the four MIMs still shared, through a reset twice a pixel's width, so its feedthrough in volts matches the pixels'. A dummy as wide as the three share switches returns their channel charge, and half-width dummies cancel the freeze switches' charge on the MIMs. The pixel reads reconnect the MIM before each reset, so a pixel's reset level is taken on the same capacitance as at the start of exposure.
