# Transient stops after control edges

**Seen:** ngspice stopped with "timestep too small" (step about 1e-20 s) in the column benches, at the same time in every rerun of a deck, 11 to 43 ns after a hold's clamp, crowbar, select or ADC edge. The message named an npn13G2 of the bias block or the divider. Changing solver options (trap, maxord, reltol, abstol, vntol, chgtol, trtol, KLU, uic or an operating point) only moved the stop to another edge.

**Cause:** the kit's PSP103 MOS model is Verilog-A with no voltage limiting, so Newton can run away when one time step spans a fast regenerative flip. The old level shifter was ratioed: its input NMOS fought an always-on 40 um long PMOS load, and a half-latch PMOS keeper finished the rising edge of its internal node. When a 1.2 V input fell, that node charged at about 1.5 uA for 9 to 13 ns, and then the keeper snapped it from 0.1 to 3.0 V in about 0.6 ns. By then the integrator had grown its step back to about 3 ns, and the step that spanned the snap diverged (a shifter's nodes reached -469 V and +37 V before turning into NaN). ngspice retries each shorter step from the diverged iterate, so every retry failed down to the minimum step. The npn13G2 in the message is the device that flagged last, and none of them moves at the stop.

**Fix:** ferla_ls is now a differential (DCVS) shifter, so both output edges are driven and follow the input edge. The input drives the gate of one pull-down and the source of the other, whose gate sits on the new VDDD supply. A tapered inverter chain drives y and yb. A weak PMOS pull-up on the internal node n (W/L = 0.3/40 um, gate on VDDD) sets the safe state when VDDD is absent and draws about 0.25 uA while an input is high, against the old load's 1.5 uA. ferla_ctrl and ferla_column gained a vddd port, and the benches got a VDDD source. The solver options and step limits of the benches are unchanged.

**Runs:** the block bench (benches/ctrl.sp) gives control edges within 1.72 ns and EN edges within 2.62 ns at every corner, and the safe state with VDDD absent, after a VDD ramp and after VDDD collapses. ferla_ctrl draws 8.2 nA from VDD in power-down at ff_hot, of which about 3.3 nA is the rshunt of the sign-off options. The column benches ran to their ends with the same cell except for the complement, which an earlier version took from an inverter on VDDD: vce, wake, settle, swing and supply at tt. With both versions, transfer at tt still stops in one of its three runs at 15.0 us, at the start of the rising s0 edge of the seventh read slot (trouble node s0, then xdut.xctrl.xs0.n). With the current cell, transfer at ss_cold ran to its end. That stop is not explained yet.
