# Divider tail 0.2 V above its level

**Seen:** the divider tail sat at 0.69 to 0.84 V instead of 0.5 V. Q3 and Q4 had 0.28 to 0.62 V of VCE, and Q3's base-collector junction was forward by up to 0.38 V at ss_cold.

**Cause:** the VTOP replica ran its 2 uA through one Nx=1 npn13G2 a diode, while each quad unit runs 8 nA to 0.4 uA. Each replica VBE was about 0.1 V above a quad VBE, and VTOP carried both into the tail.

**Fix:** each replica diode is four Nx=10 instances, 50 nA an emitter unit, which is the quad's density near X = X0 = 30 %. The tail then follows the replica's resistor level, and the vce bench prints the quad's lowest VCE, highest VBC and tail range while the macro reads.
