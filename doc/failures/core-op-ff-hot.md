# Held-core operating point at ff_hot

**Seen:** in the clean-clone CI run of commit d2eb0a4, the core bench of `signoff/ferla_core.toml` gave no figure at ff_hot: "Transient op failed, timestep too small" after dynamic and true gmin stepping and source stepping had all failed, with "singular matrix" on the X cell's OTA tail (xcore.tn_x). The same bench had met its row at every corner before. The stability bench had just gained the VTOP loop's break, a 0 V and a 0 A source between VTOP and a new fb pin of ferla_bias, in the include that the core, noise and stability benches share.

**Cause:** the operating point of the held core at ff_hot was marginal, and the break tipped it. Run directly in ngspice on the bench's own deck, it converged with ferla_bias placed just before the core, fb tied to vtop, and failed with the same bias placed anywhere else in the netlist, and with a lone 0 V source between fb and vtop. Nothing in the circuit differs between these decks, only the order in which ngspice meets the elements.

**Fix:** the break's sources moved into the stability bench, and the shared include sets nodesets on the bias (vbn, vbp, vtop and the power-down lines) near their operating point. With them the operating point converged at ff_hot in every order tried, the break's sources included.

**Seen again:** in the clean-clone CI run of commit 17391b2 the same bench gave no figure at ff_hot, with the same messages. The transconductors' larger CH and CL alone (commit 798cba6) and the VTOP bleed alone (commit af718d0) each left the operating point converging at ff_hot (0.470% FS); together it failed. Run directly on the failing deck, the operating point converged without the bleed, and with the bleed once the output amplifier's sum and out nodes were given nodesets (1.2 and 1.8 V, their levels at X = X0 = 30%); nodesets on the quad's nodes alone, or on the VTOP error amplifier's gate alone, did not help.

**Second fix:** the core bench sets those two nodesets. With them `signoff sim` of the core bench gave 0.424, 0.471 and 0.470% FS at tt, ss_cold and ff_hot, and the step from an offset settled in 1.090, 1.112 and 1.130 us; at ff_hot the run without the bleed had given 0.470% FS and 1.130 us.
