# First frame after power-up: reset samples short

**Seen:** the chain's first frame after power-up from 0 V, in a block whose mean is near 10% FS with X from 2 to 20% FS (the dim chain, `benches/chain_dim.sp`), read up to 8.86% FS above the law at slow MOS and passives, 3.0 V and 105 C, and 3.40% FS at tt. When zra opened, colavg stood 16.8 mV below its settled reset level (4.4 mV at tt), and X0 read 0.74 of the mean of the four double-sampled X. The first read's pixel reset sample was 3.3 mV short on cola (0.4 mV at tt). The transfer bench never showed it, because its bench follower drives colavg and its first conversion is not judged, and the chain ran only at the sign-off corners with a block near 30% FS.

**Cause:** the holds' MIMs start uncharged after power-up. When zra clamps the four mean reset holds' top plates to VCM, their bottom plates sit near VCM, and ra then joined 2 pF at about 1.4 V to colavg at its reset level near 1.9 V, 160 ns after the blind reset. colavg fell 0.33 V, and the blind pixel's follower, with its 5 uA sink, brought it back with a time constant of about 56 ns at that crossing, so 160 ns was not enough. In later frames a reset hold's bottom plate returns to the previous reset level when its top plate is clamped, so the step is small. The pixel reset sample has the same step with the two reset holds of a pixel column.

**Attempts:** a short deck of the same frame (10 us exposure, first frame) at that crossing, ngspice run directly, printed the reset shortfalls when the top plate let go.
1. Column sinks alone, with the reset sample as it was: 15 uA on colavg gave 2.65 mV, 10 uA on every column 5.56 mV, 20 uA on every column 1.45 mV, and the pixel shortfall stayed at 0.4 to 0.5 mV from 10 uA up.
2. The reset holds joined the column as the reset starts (zr and r, zra and ra, from tr and tm), which gives the column 320 ns: 1.12 mV on colavg and 0.03 mV on cola with the 5 uA sinks.
3. As 2, with colavg's sink at 10 uA on the pixel-sized blind follower: 0.16 mV, but the blind follower's gain fell to 0.809 against the pixels' 0.824 at tt (0.787 against 0.826 at the crossing), a 2% error in X0 that the law does not cancel.

**Fix:** attempt 2, with the blind pixel's follower and select at twice a pixel's width and its sink at 10 uA, so that colavg charges four holds at the pixels' current density and gain (blind gain 0.829 against 0.824 at tt). The short deck gave 0.01 mV on colavg at the crossing. The dim chain then read 2.67, 1.84 and 2.47% FS at tt, ss_cold and ff_hot, 1.88% FS at the crossing and 2.14 to 2.87% FS at the four other crossings, with every reset sample within 0.16 mV of its settled level (`make crossings` at commit 503c86f). A copy of the dim chain's deck that runs a second exposure and frame after the first (ngspice run directly at commit 503c86f, not kept in the project) read the second frame within 0.11% FS of the first at tt and within 0.29% FS at the crossing, with X0 within 0.3% of the first frame's. The supply bench at tt rose from 176.2 to 181.5 uA.

**Left open:** with the samples settled, X0 still reads 0.93 to 0.95 of the mean of the four double-sampled X. The short deck puts about 4 mV of that on the blind node itself: the freeze switches, whose half-width dummies leave about +4 mV on each MIM, and the share. Together with the holds' common offset at the dim point (design failure note "Dim-point offset after the corrected read sequence"), it puts the dim chain's dim pixel (X = 2%, X0 = 10%) at 2.67% FS at tt, within the limit. The row signal samples, which end 140 ns after the column is selected, stood about 1.2 mV short of their settled level at the crossing (0.3 mV at tt) in the first frame and in the next alike, which reads X high at the dim point. All three wait for the offset work that the dim point needs.
