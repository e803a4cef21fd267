# npn13G2 stalls ngspice

**Seen:** "timestep too small" at an npn13G2 of the bias block, once when a bench started every node at 0 V with uic and stepped the supply at t = 0, and later at arbitrary times in the chain and transfer runs (0.5 us into the power-up, or 100 us into the frame) with method=gear.

**Cause:** not found in the model. With selft = 0 and gear integration the failure came and went with the time step; with self-heating on it moved to ff_hot.

**Fix:** every run uses trapezoidal integration (method=trap), which passed the same runs at tt, ss_cold and ff_hot. The zero-state start of the start-up bench raises its supply over 10 ns, every other bench ramps VDD from 0 V over 1 us, and every npn13G2 sets selft = 0 (self-heating at a few uA is far below 0.1 K).
