# Dead time of the output mirror at X = 0

**Seen:** a read starting from X = 0 waited 100 to 250 ns before the output moved, and a clamp gated from vss to cure it leaked 40 to 90 nA at ff_hot. Doubling the keep-alive to 1 uA doubled the leakage through the output cascode at X = 0, to 18 nA at tt.

**Fix:** the clamp is gated from the mirror's own node, the keep-alive stays at 0.5 uA, and the steering device sits 0.23 V above the cascode gate.
