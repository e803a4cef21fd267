# Dim-point offset after the corrected read sequence

**Seen:** once each pixel reset was sampled with its hold's select open, top plate first (design review W3), the transfer bench on the extracted core read 2.11, 1.41 and 2.37% FS at tt, ss_cold and ff_hot (`signoff sim` at commit 8c02839), against 0.96, 0.47 and 1.04% FS with the old order. Every worst point is X = 2% at X0 = 10%. A straight-line fit over the tt sweep gives X and X0 the same gain at the transconductor inputs, 0.944, and the same offset, about +3.0 mV. The chain with PWL controls went from 1.04 to 1.32% FS at tt, each of its four reads about 1.3% FS high. In the clean-clone CI of commit d2eb0a4 the settle bench's dark read (X = 0 after X = 0.8, X0 = 20%) took 1.30 us at tt, where it had taken about 0.56 us: a few mV of X now leaves the X cell a few tens of nA, and the divider settles as slowly as at the dim point.

**Cause:** one column-driven read at X = 0, X0 = 20% was run at tt in both orders on scratch copies, with the transconductor inputs and the plates of hold 00 saved. In both orders the clamp's release puts +6.3 mV between the X inputs before the crowbar (xp falls 17.5 mV and xn 23.8 mV), and +6.1 mV between the X0 inputs: the clamp switches' charge meets less capacitance on the inverting inputs. What differs is the charge that each hold keeps. Just before the crowbar the signal hold's voltage exceeds the reset hold's by +1.5 mV in the new order and by -1.4 mV in the old one, where r's charge landed on the clamped reset hold. The old order's reset charge thus cancelled part of the clamp's offset, and the new order adds to it: X ends the read at +4.2 mV, against +1.6 mV in the old order.

**Fix:** none in this release. The order is the one that the design review asked for, and transfer_error, function_typical and function_corners hold. The clamp's offset is the larger term, and it is common to X and X0, so it needs either equal capacitance on both inputs of each transconductor or the cancellation of the X and X0 cells' offsets at the dim point that design review W1 asks for. Settling, which already missed at ff_hot, now misses at tt too, and stays in `signoff/pending`.
