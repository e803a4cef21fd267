# X0 cell's loops under 45 deg at full scale

**Seen:** once the stability bench ran X0 at 0, 2% and full scale with X at 30% (commit 460b7ae), gm_phase_margin read 43.77 deg at ss_cold: the X0 cell's low-end loop at X = 30%, X0 = 100% (gm_l0), with its high end at 46.1 deg. The X cell at full scale had 46.1 (low end) and 48.3 deg (high end), and the loops at ss_cold, 3.6 V had 43.55 deg. The bench had held X0 at 30% in every case, so it never ran the X0 cell at full scale.

**Cause:** the three cells share one schematic, but the drawn X0 cell's compensation nodes (between each compensation cap and its Rz) carried about twice the X cell's Metal2: 57.8 and 61.6 fF on chz_x0 and clz_x0 against 36.8 and 37.7 fF. The layout script put each vertical trunk at the first clear position nearest the middle of its pins, and nothing was clear within 59 um of it for those two nets. That capacitance adds a pole just above the Rz zero, near the 10 to 12.6 MHz crossover at full scale. In a reduced ss_cold deck (double injection, X = 30%, X0 = 100%) that reproduced 43.77 deg, making every X0 node equal to its X twin lifted gm_l0 to 46.2 deg only, because the X cell's own low loop had just 46.1 deg at full scale.

**Attempts:**
1. Every trunk placed where it adds the least Metal2, no schematic change: reduced deck 44.99 deg on gm_l0, short of 47, and settling at tt 1.43 us (1.31 before). Left out.
2. Attempt 1 with CL at 16u: 48.4 deg at ss_cold, but settling at tt 1.46 us and at ff_hot 1.23 us, both more than a tenth worse. Left out. CL at 16u on the old layout settled in 1.31 us at tt, so the loss came from moving every trunk.
3. Both CH and CL at 16u on the old layout: reduced deck 46.8 deg on gm_l0. Kept as part of the fix.

**Fix:** CH and CL at 0.38 pF (16u) in the X and X0 cells and 0.78 pF (23u) in the reference cell, which lowers each zero, and only the compensation nodes' trunks placed last, where they add the least Metal2 (chz_x0 46 fF and clz_x0 44 fF, X cell 35 and 37 fF). gm_phase_margin is 57.8, 47.8 and 52.7 deg at tt, ss_cold and ff_hot and 47.6 deg at ss_cold, 3.6 V, the worst loop still gm_l0 at full X0. The drawn core passes its own sign-off (DRC, LVS, core bench, planted fault caught) on 0.283 mm2. Settling moved from 1.306, 0.846 and 1.133 us to 0.904, 0.794 and 1.119 us at tt, ss_cold and ff_hot, and from 1.015 to 1.056 us at the hot slow-passive crossing, where the worst read became the dark read. The step from -5 mV settles in 1.090, 1.112 and 1.130 us (1.107, 1.127 and 1.149 before). All by `signoff sim` at commit 798cba6 against 460b7ae.

**Left open:** gm_l0 still sits 1.6 deg under gm_lx at full scale, from rl0 (64 against 57 fF of wiring) and clz_x0.
