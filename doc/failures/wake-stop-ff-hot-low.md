# Wake bench stops at the fast, hot, low-supply crossing

**Seen:** in `make crossings` at commit 503c86f the wake bench at ff_hot_low (ff MOS, bcs passives, 3.0 V, 105 C) stopped with "timestep too small" at 3.373 us, naming xbias.xqc, and gave no figure. At commit 118ae24 the same bench ran there to its end (3.141 us). The wake bench ran to its end at tt, ss_cold and ff_hot on commit 503c86f (3.225, 3.657 and 2.914 us).

**Cause:** the stop falls 11 ns after zs0 and zsa fall in the first slot, while the three transconductors are still waking (gp_x rising from 2.02 to 2.40 V over the 70 ns before it), with the step grown back to 1.4 ns. A run of the same deck from 3.30 to 3.45 us with the step limited to 0.5 ns went through, and no node moved faster than 41 V/us between 370 and 385 ns (the fold mirror nodes pf3 and pf5). Nothing snaps there, so this is the Newton run-away of the kit's PSP model in a step that is too long, as in "Transient stops" of the project's ngspice notes. The larger blind-pixel sink and bench follower of commit 503c86f changed the load on vbn and colavg, and with it the step sequence.

**Fix:** none in the circuit. The crossings record runs this one case with the bench's step limit at 1 ns, which ran to its end at 3.147 us, and marks the cell with its step limit. The sign-off corners keep the bench's own 10 ns limit.
