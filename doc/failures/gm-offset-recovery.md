# Slow read from a negative transconductor offset

**Seen:** the core bench (extracted core) steps the held X input from -5 mV to 2% at X0 = 10% and settled in 1.22, 1.21 and 1.28 us at tt, ss_cold and ff_hot. The settling limit is 1 us. The same step on the schematic core settles in 0.74 us at tt.

**Cause:** at X = -5 mV the output mirror carries less than the keep-alive cancel. The output cascode turns off with co 0.14 V up, and the cancel surplus lifts kz to co plus one PMOS VSG (1.31 V, 0.7 V above its working level). After the step kz and co can only come back with the signal current, so OUT does not move for about 400 ns while na ramps and kz and co discharge. Then ix, which floats 69 mV high with Ix = 0 (Q1 carries only Q3's base current), settles with a time constant of C(ix) x VT / Ix, about 800 ns together with RL x CF (127 ns). The first drawn core put 500 fF of wiring on ix (117 fF to VTOP, 115 fF to VSS, 97 fF to ix0), 41 fF on kz, 56 fF on co and 106 fF on na.

**Attempts (tt, extracted core):**
1. MPKC's gate on an ideal 0.30 V, a kz clamp near 0.88 V (diagnosis): 1.14 us. co's swing and the ramp of na remain.
2. Every channel of the layout at 2 um track pitch: ix fell to 413 fF and the step to 1.108 us, but the core grew from 0.278 to 0.375 mm2, so the change was not kept. Halving every wiring cap on ix (diagnosis) gave 1.04 us.
3. The quad rows pair Q1 with Q3 and Q2 with Q4, so ix and ix0 each run in half the quad's channels and never side by side, and only the quad's channels are at 2 um pitch: ix carries 349 fF, the core is 0.282 mm2, and the step settles in 1.107 us (signoff sim of the core bench at commit e9309bf). Kept.

**Left open:** the best figure is 1.107 us at tt. A fix needs the output path to come out of its off state without the swing on kz and co, for instance a clamp that holds kz within about 0.15 V of co and steals nothing in normal operation. In the column the input clamp now holds X at 0 between reads, so this step only arises from a transconductor offset of that size.
