# Column benches too slow on the extracted core

**Seen:** with Magic's netlist of the drawn core in the column, one mismatch seed took over 4.5 minutes, the settle bench at ff_hot did not finish in 30 minutes, and the settle bench at tt had not finished after 20 minutes (the schematic core takes 2 min 16 s). The whole sign-off would have passed its 30 minute budget.

**Cause:** three things in the extracted netlist, measured on the first 8 us of the settle bench at tt with plain ngspice:

- every MOS unit is its own PSP instance (572 against 242 in the schematic) and 226 of them are shorted dummies;
- the npn13G2 units carry the kit's default self-heating node, which the schematic turns off with selft=0;
- 4233 wiring caps, of which about 3600 couple two signal nets with less than 10 fF. With those in, the run stepped at under 1 ns from the first read on and had not reached 3.6 us after 4 minutes. Grounding every coupling under 1 fF was not enough. Grounding those under 3 fF brought the 8 us run to 65 s, against 92 s for the schematic core. What in the 1 to 3 fF band makes ngspice step so finely was not traced. No core node oscillated in a saved run of the slow case, and a floating hold outside the core showed 10 mV wiggles there that the fast case did not.

**Fix:** `make merged` writes the column's core netlist from Magic's. Parallel MOS units with the same nets and sizes become one instance with m (the kit scales mismatch with 1/sqrt(m*W*L), so the spread is that of the units), shorted dummies are dropped, each npn unit gets selft=0 as in the schematic, and each coupling under 3 fF between two signal nets loads both nets to VSS with its whole value. signoff's LVS matches this netlist to the schematic. On the core bench at tt it gives 0.421% FS against 0.425% FS from Magic's own netlist, with no point more than 0.004% FS apart, and an offset-step settling of 1.224 against 1.218 us.
