# Chain stops at the first sequencer edge

**Seen:** with the sequencer driving the chain through d_cosim, ngspice stopped with "timestep too small" (step 2.5e-20 s) exactly at the time of a sequencer output edge, naming a level shifter's internal node (xdut.xctrl.xzs0.n at tt on the 100 us frame, xsel1.n on a 6 us frame). The stop fell on the edge itself, not 1 to 3 ns after it where a level shifter flips. Delaying the outputs inside d_cosim (delay of 0.1, 10 and 19 ns) only moved the stop to another edge, and extra bench-only bridges with slower ramps, whose breakpoints follow each edge, did not change a single time point.

**Cause:** a small deck with one ferla_ls, its input fed through 1 kOhm by a dac_bridge from a d_cosim output, stopped at the first output edge with the message naming the 1 kOhm node. The same deck ran to its end when the bridge was fed by an adc_bridge from a PWL source instead of d_cosim, when the shifter was replaced by 1 MOhm, and when the input node carried 1 fF. The node between the bridge's 1 kOhm and the shifter's gate and source terminals has no capacitor of its own, only the Verilog-A MOS model's charges, and ngspice cannot take a step from a d_cosim output event on such a node. Why the PWL sources of the other benches do not meet it was not traced.

**Fix:** the bench gives each control input 20 fF of wiring to VSS, about 100 um of the routing from the sensor's logic to the macro, which a schematic bench should carry anyway. With it the chain runs to its end. The sequencer's outputs are not delayed or reshaped.
