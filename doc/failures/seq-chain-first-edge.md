# Chain stops at the sequencer's edges

**Seen:** with the sequencer driving the chain through d_cosim and a 50 MHz clock made of XSPICE gates (a NAND gate fed back through a buffer), ngspice stopped with "timestep too small" (step 2.5e-20 s) exactly at the time of a sequencer output edge, naming a level shifter's internal node or the control pin itself (xdut.xctrl.xzs0.n at tt on the 100 us frame, xsel1.n and s1 on a 6 us frame). The stop fell on the edge itself, not 1 to 3 ns after it where a level shifter flips. d_cosim also warned "XSPICE time is behind vtime" a few times before each stop.

**Cause:** the gate clock sets no breakpoints, so the analog steps run at up to 20 ns right up to a sequencer output edge, and ngspice cannot go on from that edge. A small deck with one ferla_ls fed through 1 kOhm by a dac_bridge from a d_cosim output stopped at the first output edge. It ran to its end when the bridge was fed by an adc_bridge from a PWL source instead, when the shifter was replaced by 1 MOhm, and when the input node carried 1 fF. Which part of the bridge or of d_cosim leaves the step that cannot be taken was not traced.

**Attempts:**

1. 20 fF of wiring capacitance on each control input (the deck above with 1 fF had run). The 100 us chain at tt then got past the freeze but stopped at 106.28 us on zr's shifter.
2. d_cosim output delays of 0.1, 10, 19 and 25 ns, and a dac_bridge ramp of 2 ns instead of 1 ns, on the 6 us frame: each stopped at another edge, except the 2 ns ramp, which ran this frame to its end but stopped at 14.17 us once the clock was moved into the Verilog wrapper. A clock inside the wrapper (Verilator --timing) stopped at the row-1 sample. Bench-only bridges with slower ramps, whose breakpoints follow every edge, changed no time point at all.
3. A clock from a PULSE source through an adc_bridge. Every clock edge is then a breakpoint, so the steps are short when the sequencer's outputs change 1 ns after a rising edge. The 6 us frame ran to its end with no warning, and so did the 100 us chain at tt: all 100 control edges within 3 ns of the sequence table, function 1.52% FS.
4. A triangle clock (PULSE with 9.99 ns ramps and 20 ps at the top), to halve the breakpoints of a
   cycle. The chain at tt took 32,573 time points and 9.0 minutes on a lightly loaded machine, no
   fewer than the square clock, and the adc_bridge, which switches at the first time point past its
   threshold, put every sequencer edge 3.8 ns after the table, past the post step's 3 ns.

**Fix:** the bench clocks the sequencer from a PULSE source in two bursts, from 200 ns before each request until the sequencer is idle again, as a sensor that stops its clock between frames would. Each burst cycle costs about 34 time points, so the chain took 31,930 points and 10.3 minutes at tt on a loaded machine, against about 12,300 points and 3.3 minutes for the same chain with PWL controls. On the 6 us frame, clock edges of 2 ns instead of 0.5 ns cut the points by 6% (25,875 against 27,393), so the edges stay at 0.5 ns. The 20 fF on each input stays: it is the wiring that a schematic bench should carry anyway. The chain's post step checks every recorded control edge against the sequence table and refuses a run in which one is missing, extra or more than 3 ns off.
