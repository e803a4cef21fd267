# npn quad matching short of its aim

**Seen:** with 24 npn13G2 Nx=1 units a transistor, the kit's mismatch model gives 0.72 mV of VBE sigma for the Q1/Q2 pair, 1.0% FS of output sigma at Y = 0.5 from the quad alone.

**Cause:** each unit has 2.5 mV of VBE sigma. 0.5 mV needs about 51 units a transistor, and 32 units already slowed the ix node's settling at small Ix to 515 ns.

**Open:** the output_mismatch row is listed in signoff/pending with its figure.
