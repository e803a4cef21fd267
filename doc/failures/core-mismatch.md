# Output mismatch above its limit

**Seen:** the mismatch bench gives 1.79% FS sigma over all 30 seeds at tt, mean 49.4% against an ideal 50.0% (whole `.ci/run` of commit 48004bb). The specification's limit is 1% FS.

**Cause:** the npn quad has 24 instances a transistor, and the kit draws every npn13G2 instance's area with 10% sigma whatever its Nx, so only the count of instances averages. The transconductor output path and the reference cell's output mirror come next. A held-core breakdown of the first redesign (one group mismatched at a time, tt) gave npn quad 0.58, X and X0 copy and output path 0.49 to 0.68, X and X0 OTAs 0.42 to 0.45, reference cell 0.49 to 0.54, buffer 0.21% FS.

**Attempts, none in the design:**
1. 96 npn instances a transistor, R of 4 units in the X and X0 cells, a separate reference cell without the unused outputs. The held core reached 1.17% FS, but at ff_hot the buffer's phase margin fell to 50.9 deg and the transconductor loops' to 38.6 deg, the core drew 228 uA at tt, and the held-core transfer read 0.64% FS at tt.
2. The same, with the reference cell's mirror moved off its knee and the multi-unit devices drawn as one instance of summed width. Its notes give 0.95% FS on the held core at tt, but the run ended before the phase margins, settling and supply were measured again, so it was not merged.

**Open:** output_mismatch stays in signoff/pending with 1.79% FS.
