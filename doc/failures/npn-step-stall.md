# Transient stops after control edges

**Seen:** ngspice stopped with "timestep too small" (step about 1e-20 s) in the column benches, at the same time in every rerun of a deck, 11 to 43 ns after a hold's clamp, crowbar, select or ADC edge. The message named an npn13G2 of the bias block or the divider. Changing solver options (trap, maxord, reltol, abstol, vntol, chgtol, trtol, KLU, uic or an operating point) only moved the stop to another edge.

**Cause:** the kit's PSP103 MOS model is Verilog-A with no voltage limiting, so Newton can run away when one time step spans a fast regenerative flip. The old level shifter was ratioed: its input NMOS fought an always-on 40 um long PMOS load, and a half-latch PMOS keeper finished the rising edge of its internal node. When a 1.2 V input fell, that node charged at about 1.5 uA for 9 to 13 ns, and then the keeper snapped it from 0.1 to 3.0 V in about 0.6 ns. By then the integrator had grown its step back to about 3 ns, and the step that spanned the snap diverged (a shifter's nodes reached -469 V and +37 V before turning into NaN). ngspice retries each shorter step from the diverged iterate, so every retry failed down to the minimum step. The npn13G2 in the message is the device that flagged last, and none of them moves at the stop.

**Fix:** ferla_ls is now a differential (DCVS) shifter, so both output edges are driven and follow the input edge. The input drives the gate of one pull-down and the source of the other, whose gate sits on the new VDDD supply. A tapered inverter chain drives y and yb. A weak PMOS pull-up on the internal node n (W/L = 0.3/40 um, gate on VDDD) sets the safe state when VDDD is absent and draws about 0.25 uA while an input is high, against the old load's 1.5 uA. ferla_ctrl and ferla_column gained a vddd port, and the benches got a VDDD source. The solver options and step limits of the benches are unchanged.

**Second fix:** the DCVS cell alone still left stops inside a rising input edge (transfer at tt, 15.0 and 24.57 us; ff_hot, 45.57 us, each at the start of an r or s0 edge). scripts/controls.py now writes every control edge with corners every 0.25 ns over its 1 ns ramp and at 1.5, 2 and 3 ns after it. ngspice breaks its step at every corner, so no step spans a flip. The edge shape is unchanged.

**Runs:** the block bench of the cell gave control edges within 1.72 ns and EN edges within 2.62 ns at every corner, and the safe state with VDDD absent. In the whole `.ci/run` of commit 48004bb every transient bench ran to its end at every corner and on all 30 mismatch seeds, except vce at tt.

**Open:** vce at tt stops at 1.64 us, on the 5 us VDD ramp with VDDD absent and before any control edge, naming a divider npn13G2. That stop is not traced. npn_vce stays in signoff/pending. The reference run (`make reference`), which would compare the transfer figure with finer step limits, has not been run yet.
