# vce bench stops in sleep at ff_hot

**Seen:** in the clean-clone CI run of commit 17391b2 the vce bench at ff_hot stopped with "timestep too small" (step 1.25e-20 s) at 24.951 us, naming the bias block's npn xbias.xqc, and gave no figure; `signoff sim` of the same commit stopped at the same time. The bench had run to its end at every corner in the CI run of commit 3b4bc2f, before the reset holds, the blind pixel's follower, the transconductors' compensation and the VTOP bleed changed.

**Cause:** the stop falls 651 ns after EN falls at 24.30 us, with no control edge within 50 ns of it. A run of the same deck to 24.9509 us with every node saved shows the macro asleep: the beta-multiplier's nq and nb at 0 V, pb, sense and the power-down lines at their rails, and xqc's internal nodes within 2e-11 V of 0 V. Nothing moves; no node changed by more than 0.5 mV over the last 5 ns. The stop is numerical, in a state where every junction of xqc is at zero bias, and the changes above only moved the step sequence onto it. With the deck otherwise unchanged, a 5 ns step limit, abstol 1e-12, the sparse solver in place of KLU and the trapezoidal method each ran to the end; gmin 1e-11 stopped at 24.960 us and vntol 1e-7 at 24.946 us, both on xqc.

**Fix:** none in the circuit. The vce bench's step limit is 5 ns at every corner (it was 10 ns). With it the bench ran to its end at tt, ss_cold and ff_hot on the same cells: vce_max_v 0.90, 0.81 and 0.99 V, and the quad's lowest VCE 0.07, 0.05 and 0.11 V and highest VBC 0.46, 0.59 and 0.27 V, as before the stop.
