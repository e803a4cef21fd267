# Output mismatch of the held core

This is the sigma of the output at X = X0 = 30% of full scale over seeds 1 to 30 at tt. Each seed powers up the held core (bias, three transconductors, divider, RL and output amplifier, inputs held) and averages OUT over the last 0.5 us of a 7 us run. Each row draws the mismatch of one device group with every other device at its nominal, so the rows are independent draws and their root sum of squares only estimates the last row. `make breakdown` writes this file.

| group | devices | sigma (% FS) | mean (% FS) |
|---|---|---|---|
| npn quad | Q1 to Q4 of the divider | 0.50 | 49.85 |
| X and X0 OTAs | the four OTAs and midpoint followers of the X and X0 cells | 0.44 | 49.99 |
| X and X0 copy path | shunts, copies, fold, output mirror and cascodes of the X and X0 cells | 0.56 | 49.92 |
| X and X0 standing | standing sinks and sources, keep-alive cancel and local sink bias of the X and X0 cells | 0.27 | 49.91 |
| reference cell | every device of the reference transconductor | 0.47 | 49.96 |
| rppd | R strings of the three cells and RL | 0.06 | 49.94 |
| divider MOS | Q3 cascode and its gate follower | 0.00 | 49.93 |
| buffer | the output amplifier | 0.19 | 49.87 |
| bias | beta multiplier, unit biases and VTOP replica | 0.00 | 49.93 |
| all | every device, as the mismatch bench draws it | 1.15 | 49.86 |

The root sum of squares of the group rows is 1.04% FS.

Run: `make breakdown` at commit eaf1854, before the compensation caps and CF were enlarged; not rerun since.
