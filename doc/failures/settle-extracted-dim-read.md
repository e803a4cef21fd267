# Dim read over 1 us at ff_hot on the extracted core

**Seen:** with the drawn core in the column, the settle bench's dim read (X = 2% at X0 = 10%, after X = 0.8 at X0 = 0.2) settles in 0.88, 0.87 and 1.10 us at tt, ss_cold and ff_hot (signoff run at commit 61c7c26). The schematic core took 0.70, 0.75 and 0.93 us for the same bench.

**Cause:** before the crowbar both transconductors sit at X = 0, so Ix and Ix0 fall to the base currents and ix and ix0 drift up in their log tails (0.87 to 1.05 V at ff_hot over the 1 us between reads). The dim read must pull them back with 0.19 uA on ix, and the drawn core adds about 350 fF of wiring to each of these nodes on top of 64 emitters and 64 bases. The slope of the tail, VT over the current, is steepest at 105 C.

**Attempts:**
1. Quad rows that pair Q1 with Q3 and Q2 with Q4, with the quad's channels at 2 um track pitch (commit e9309bf): ix fell from 500 to 349 fF and the dim read at tt from 1.03 to 0.98 us, but the dark read rose from 1.66 to 1.90 us (design failure note "Slow read from a negative transconductor offset").
2. The kz clamp moved to cd_x, and the na pull-down moved behind a switch (design failure note "Dark read held up by the keep-alive cancel"): no gain, or a gain that came only from shifted outputs.
3. The input clamp closed whenever no hold is selected (commit 61c7c26): tt and ss_cold now meet the limit, with their worst read the dim one, and ff_hot stays at 1.10 us, as it was with the old sequence (1.10 us).

**Left open:** the best figure is 1.10 us at ff_hot. Less capacitance on ix and ix0 (the log nodes on a higher metal, fewer crossings in the quad) or a standing current through Q1 and Q2 that the output does not see would shorten the tail. Neither has been tried.
