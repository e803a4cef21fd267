# Output mismatch above its limit

**Seen:** the mismatch bench gives 1.79% FS sigma over all 30 seeds at tt, mean 49.4% against an ideal 50.0% (whole `.ci/run` of commit 48004bb). The specification's limit is 1% FS.

**Cause:** the npn quad has 24 instances a transistor, and the kit draws every npn13G2 instance's area with 10% sigma whatever its Nx, so only the count of instances averages. The transconductor output path and the reference cell's output mirror come next. A held-core breakdown of the first redesign (one group mismatched at a time, tt) gave npn quad 0.58, X and X0 copy and output path 0.49 to 0.68, X and X0 OTAs 0.42 to 0.45, reference cell 0.49 to 0.54, buffer 0.21% FS.

**Attempts:**
1. 96 npn instances a transistor, R of 4 units in the X and X0 cells, a separate reference cell without the unused outputs. The held core reached 1.17% FS, but at ff_hot the buffer's phase margin fell to 50.9 deg and the transconductor loops' to 38.6 deg, the core drew 228 uA at tt, and the held-core transfer read 0.64% FS at tt.
2. The same, with the reference cell's mirror moved off its knee and the multi-unit devices drawn as one instance of summed width. Its notes give 0.95% FS on the held core at tt, but the run ended before the phase margins, settling and supply were measured again, so it was not merged.
3. In the design. A held-core breakdown (`make breakdown`, one device group mismatched at a time, 30 seeds) showed the X and X0 output mirror on na alone at 0.88% FS, the npn quad at 0.85 and the reference cell at 0.62, with the OTAs, standing currents and buffer below 0.45. Only devices outside the transconductor loops were changed: 64 npn units a transistor, the na mirror at four times its gate area (2u/8u units, diode 2 and output 4), the fold mirror at L 8u, and the reference cell's quarter-output mirror at 16u/16u. The extra quad collectors took the buffer's margin at ff_hot to 55.4 deg with the old CF, so CF went from 152 to 216 fF (66.0 deg). The mismatch bench then gave 0.93% FS sigma over all 30 seeds at tt, mean 50.0%. Every other row that was run still holds (see below), but the margin is thin. The held-core run with every device mismatched gave 1.15% FS, and the groups left are each 0.3 to 0.5% FS: quad 0.50, in-loop shunt copies 0.42, na mirror 0.37, reference cell 0.47, OTAs 0.32 (high end) and 0.36 (low end), standing currents 0.27, buffer 0.19.

**Figures of attempt 3 (schematic):** stability 71.9/58.5 deg (buffer/gm) at tt, 74.7/48.7 at ss_cold, 66.0/57.1 at ff_hot; settling 0.53, 0.65, 0.86 us; wake-up 2.89, 3.23, 2.66 us; active current 196.7 uA at tt; transfer error 1.57, 1.24, 2.06% FS; held-core transfer 0.41, 0.44, 0.45% FS; output swing 1.196 V at ss_cold; highest npn VCE 0.80 V at ss_cold and 0.84 V at ff_hot. The corners are tt, ss_cold and ff_hot in that order.

**What is left:** a larger quad slows the dim read at ff_hot (0.86 us of the 1 us limit at 64 units) and loads the summing node, and every other group left sits on a loop node (gp, gn or an OTA mirror) whose capacitance sets the transconductor loops' margin (48.7 deg at ss_cold against 45). More margin on this row needs those loops compensated again for larger copies and OTA devices.
