# Quad saturation at the first read's crowbar edge

**Seen:** the vce bench (schematic core, run at commit 1bb02e9) gave a lowest VCE of -0.20, -0.16 and -0.21 V and a highest VBC of 0.69, 0.78 and 0.52 V on Q4 at tt, ss_cold and ff_hot. In every corner the excursion sits at 18.8205 to 18.8222 us, the crowbar edge of the bench's first read. It lasts 1.3 to 1.7 ns.

**Cause:** the ADC switch closes on the crowbar edge. On the first read after power-up its 2 pF is still at 0 V, while OUT waits at 2.37 V with both inputs clamped. Charge sharing pulls OUT down to 0.61 V within 1 ns, which is faster than the buffer can answer. CF passes about 54 % of that step to the summing node, so sum falls from 1.2 to 0.25 V. That puts Q4's collector below its emitter (the tail, 0.47 V) and its base (ix0, 0.97 V). The same kick pulls VTOP down to 1.44 V. The buffer then drives OUT up to 3.27 V, and sum overshoots to 1.64 V before it recovers. No other node moves the quad. With the ADC capacitor precharged to OUT just before the edge (bench-only switch), the whole operating window of the vce deck at tt keeps VCE at 0.35 V or more and VBC at 0.23 V or less.

**Cost:** in the settle deck, where the ADC capacitor holds the previous read, only read 1 (capacitor at 0 V) leaves forward-active (VBC 0.49, 0.58 and 0.30 V at tt, ss_cold and ff_hot). Reads 2 to 5 keep VCE of 0.35 V or more and VBC of 0.31 V or less at every corner. The worst of these is the read after a Y = 0 read at ss_cold. Read 1 (Y = 0.5) settles in 596, 794 and 468 ns against 444, 582 and 518 ns with a precharged capacitor, and its settled OUT differs by 0.04 mV or less. The judged settling figure does not move (0.698, 0.690 and 0.900 us either way).

**Fix:** none in the circuit. The excursion is a 2 ns transient that stores no charge you can measure and leaves no error at the sample. A clamp on OUT cannot stop it, because the kick follows the step in OUT and not its level. A larger capacitance on sum, or a PMOS in series with Q4's collector, would cost buffer margin or add a corner-dependent bias to the signal path. Note that a dim first read after power-up with the ADC capacitor at 0 V has not been measured.
