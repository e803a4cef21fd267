# Dim-point offset after the corrected read sequence

**Seen:** once each pixel reset was sampled with its hold's select open, top plate first (design review W3), the transfer bench on the extracted core read 2.11, 1.41 and 2.37% FS at tt, ss_cold and ff_hot (`signoff sim` at commit 8c02839), against 0.96, 0.47 and 1.04% FS with the old order. Every worst point is X = 2% at X0 = 10%. A straight-line fit over the tt sweep gives X and X0 the same gain at the transconductor inputs, 0.944, and the same offset, about +3.0 mV, where the old order left about -1 mV. The chain with PWL controls went from 1.04 to 1.32% FS at tt, each of its four reads about 1.3% FS high. Every figure still meets its limit.

**Cause:** from the records and by analysis, not traced device by device. The differential input already reads +6.1 mV at tt in the 20 ns between the clamp letting go and the crowbar, before X appears. When the select closes, the clamp still holds both transconductor inputs at VCM, so each hold's top plate is pulled back to VCM while its bottom plate floats. The charge that the bottom-plate switch left when it opened, which had moved both plates together, then lands on the hold capacitor after all. The signal and reset samples open the same switch at different column levels, so the two charges differ and leave an offset common to X and X0, which the ratio does not cancel. Under the old order the reset hold's top plate stayed clamped through its reset sample, so its own top-plate switch charge never reached it.

**Fix:** none in this release. The order is the one that the design review asked for, and the limits hold with 0.63% FS to spare at ff_hot. The planned repair is the cancellation of the X and X0 cells' offsets at the dim point (design review W1): an offset stored while the inputs sit at the clamp would take this one out too, as long as the clamp's own edges are inside the stored reading.
