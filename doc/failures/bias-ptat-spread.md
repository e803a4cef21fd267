# Bias current and VTOP tail level moved with temperature

**Seen:** a plain beta multiplier on rppd moved -26% and +40% over the corners, and the divider's tail level set by VTOP came out at 0.45, 0.56 and 0.71 V.

**Cause:** the beta multiplier's current is PTAT-like, and the VTOP replica hung its tail level on a copy of it.

**Fix:** an npn13G2 VBE sits under the diode branch, so the resistor carries VBE plus the gate-voltage difference. The unit current is now 1.01, 1.02 and 0.97 uA at tt, ss_cold and ff_hot.
