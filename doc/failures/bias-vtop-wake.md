# VTOP took 1.27 us to wake

**Cause:** the VTOP amplifier slewed 2 uA into 0.66 pF, and the reference stack waited for vbp.

**Fix:** the stack is fed from the core PMOS gate, the amplifier has a 3 uA tail, a unit input pair and a 0.38 pF capacitor. VTOP is within 10 mV 0.42 to 0.64 us after EN.
