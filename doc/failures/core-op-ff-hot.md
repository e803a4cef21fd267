# Held-core operating point at ff_hot

**Seen:** in the clean-clone CI run of commit d2eb0a4, the core bench of `signoff/ferla_core.toml` gave no figure at ff_hot: "Transient op failed, timestep too small" after dynamic and true gmin stepping and source stepping had all failed, with "singular matrix" on the X cell's OTA tail (xcore.tn_x). The same bench had met its row at every corner before. The stability bench had just gained the VTOP loop's break, a 0 V and a 0 A source between VTOP and a new fb pin of ferla_bias, in the include that the core, noise and stability benches share.

**Cause:** the operating point of the held core at ff_hot was marginal, and the break tipped it. Run directly in ngspice on the bench's own deck, it converged with ferla_bias placed just before the core, fb tied to vtop, and failed with the same bias placed anywhere else in the netlist, and with a lone 0 V source between fb and vtop. Nothing in the circuit differs between these decks, only the order in which ngspice meets the elements.

**Fix:** the break's sources moved into the stability bench, and the shared include sets nodesets on the bias (vbn, vbp, vtop and the power-down lines) near their operating point. With them the operating point converged at ff_hot in every order tried, the break's sources included.
