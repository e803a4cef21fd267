# Transient stops after control edges

**Seen:** ngspice stopped with "timestep too small" (step about 1e-20 s) in the column benches, at the same time in every rerun of a deck, 11 to 43 ns after a hold's clamp, crowbar, select or ADC edge. The message named an npn13G2 of the bias block or the divider. Changing solver options (trap, maxord, reltol, abstol, vntol, chgtol, trtol, KLU, uic or an operating point) only moved the stop to another edge.

**Cause:** the kit's PSP103 MOS model is Verilog-A with no voltage limiting, so Newton can run away when one time step spans a fast regenerative flip. The old level shifter was ratioed: its input NMOS fought an always-on 40 um long PMOS load, and a half-latch PMOS keeper finished the rising edge of its internal node. When a 1.2 V input fell, that node charged at about 1.5 uA for 9 to 13 ns, and then the keeper snapped it from 0.1 to 3.0 V in about 0.6 ns. By then the integrator had grown its step back to about 3 ns, and the step that spanned the snap diverged (a shifter's nodes reached -469 V and +37 V before turning into NaN). ngspice retries each shorter step from the diverged iterate, so every retry failed down to the minimum step. The npn13G2 in the message is the device that flagged last, and none of them moves at the stop.

**Fix:** ferla_ls is now a differential (DCVS) shifter, so both output edges are driven and follow the input edge. The input drives the gate of one pull-down and the source of the other, whose gate sits on the new VDDD supply. A tapered inverter chain drives y and yb. A weak PMOS pull-up on the internal node n (W/L = 0.3/40 um, gate on VDDD) sets the safe state when VDDD is absent and draws about 0.25 uA while an input is high, against the old load's 1.5 uA. ferla_ctrl and ferla_column gained a vddd port, and the benches got a VDDD source. The solver options and step limits of the benches are unchanged.

**Second fix:** the DCVS cell alone still left stops inside a rising input edge (transfer at tt, 15.0 and 24.57 us; ff_hot, 45.57 us, each at the start of an r or s0 edge). scripts/controls.py now writes every control edge with corners every 0.25 ns over its 1 ns ramp and at 1.5, 2 and 3 ns after it. ngspice breaks its step at every corner, so no step spans a flip. The edge shape is unchanged.

**Runs:** the block bench of the cell gave control edges within 1.72 ns and EN edges within 2.62 ns at every corner, and the safe state with VDDD absent. In the whole `.ci/run` of commit 48004bb every transient bench ran to its end at every corner and on all 30 mismatch seeds, except vce at tt.

**Third cause, the vce stop at tt:** vce at tt stopped at 1.64 us, on its 5 us VDD ramp with VDDD absent and before any control edge, naming a divider npn13G2. A run of the same deck to 1.64 us with every node saved showed every level shifter latched the wrong way during the ramp: with both pull-downs off, both cross-coupled loads start on, and n, which carries the output inverter's gate, rose slower than nb, so nb won. From 1.17 us every y output sat at VDD (EN and every switch on), and the weak pull-up on n then dragged n up until all 28 shifters flipped back together at 1.63 us, a slow-input flip with no input edge to hold the step small. A block bench of the shifter alone over VDD ramps of 20 ns, 5 us and 200 us showed the same wrong state at 5 us at every corner (y up to 1.12 V at ss_cold) and a 20 ns ramp that left y latched at VDD.

**Third fix:** Xlatnb is now a fifth of Xlatn's W/L (0.3/3 um against 0.5/1 um) and nb carries 9 fF of MIM to VSS, so n wins on every ramp. In the block bench, y stays under 9 mV on the 5 us and 200 us ramps at all three corners and ends low on the 20 ns ramp (a 1.9 V glitch at ff_hot while VDD rises in 20 ns). The falling output is 0.14 to 0.27 ns later (100 fF load). `signoff sim` of vce then ran to its end at all three corners: vce_max_v 1.05, 0.90 and 1.12 V at tt, ss_cold and ff_hot.

**Convergence:** `make reference CORNER=tt` at commit 377c652 ran the transfer bench with step limits of 10 ns (as in CI), 0.5 ns and 0.25 ns, each to its end. Halving 0.5 ns to 0.25 ns moved no point's OUT by more than 0.002% FS and no point's error by more than 0.001% FS, and the 10 ns run lies within 0.008% FS (OUT) and 0.014% FS (error) of the 0.25 ns run. The worst-point figures were 1.548, 1.562 and 1.563% FS. At ff_hot (same commit's cells) halving 0.5 ns moved no point by more than 0.001% FS (OUT) and 0.0014% FS (error), and the 10 ns run lies within 0.011% FS (OUT) and 0.029% FS (error) of the 0.25 ns run. ss_cold has not been run at the finer limits.
