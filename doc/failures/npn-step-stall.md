# npn13G2 stalls ngspice

**Seen:** "timestep too small" with an npn13G2 named as the trouble (the bias block's VBE diode, the VTOP replica or a divider transistor), first when a bench started every node at 0 V with uic and stepped the supply at t = 0, then at random points of the column benches: on the VDD ramp near 1.65 V, and at the edges where a hold's clamp or crowbar opens. With trapezoidal integration 11 to 20 of the 30 mismatch samples stopped; with a 1 us VDD ramp every run was at risk near 0.5 us.

**Cause:** not found in the model. The named transistor is often one that the event does not touch, so the failure is a Newton non-convergence of the whole circuit that the solver reports at its stiffest device. Two real causes made it worse: the references were at full value while VDD was still 0 V, forward-biasing every well they touch, and the unit biases had no decoupling, so each row select kicked vbn through the column sinks' gate-drain capacitance.

**Fix:** the references and the bench supply ramp with VDD, EN rises after the ramp, vbn and vbp carry 1 pF each, every transient starts from all nodes at 0 V (uic) with KLU, and every run uses gear integration with abstol = 1e-11, itl4 = 100 and rshunt = 1e12. A 20 ns VDD ramp replaced the 1 us one in the column benches; the start-up bench still runs the 1 us and 1 ms ramps on the bias block. Every npn13G2 sets selft = 0 (self-heating at a few uA is far below 0.1 K). About one run in twenty still stops at a hold edge; such a run is listed in signoff/pending, never retried or skipped.
