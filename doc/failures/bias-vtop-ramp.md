# VTOP followed VDD to 2.5 V on a 1 us ramp

**Cause:** the Miller capacitor held the pass gate near VTOP, and the weak start-up pull-up lagged the ramp, so the ready check passed while the core was still off.

**Fix:** a 96 fF capacitor from VDD to the start-up sense node, clamps on the ready flag, and amplifier bias from a lightly loaded core-side diode. VTOP now stays at or below the ss_cold steady level on every ramp.
