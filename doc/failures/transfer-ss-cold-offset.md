# Transfer error of 18 to 27% FS: holds and transconductor inputs

**Seen:** the transfer bench read high at every corner, worst at small X and X0 = 10% (18.2% FS at ss_cold in the first cut; 19.1, 18.3 and 26.5% FS at tt, ss_cold and ff_hot once the runs were taken to their ends with a 0.5 ns step limit). The errors fitted one constant offset of about 23 mV on X. The held core alone was within 0.5% FS at all three corners.

**Cause:** the holds, not the core. A column X of 16.2 mV reached the X transconductor as 44.0 mV, and X0 arrived scaled by 0.83. Each 200 fF hold floated on a 32 um2 input gate of about half its capacitance, and X and X0 went through different sequences: the mean was clamped, selected and crowbarred once, 330 ns long, while every X read had a 200 ns clamp that opened before its reset sample ended, onto an input still settling from the previous read. Charge that the moving gate and the unequal clamp edges left on the top plates did not cancel in the ratio.

**Fix:** one hold cell serves pixel and mean alike, with 0.5 pF caps. Each top plate is clamped to VCM while its bottom plate samples and lets go first. Each read k selects pixel hold k and mean hold k with the same select and crowbar lines, and one clamp line holds both transconductor inputs at VCM until 20 ns before the crowbar, so X and X0 pass the same edges at the same instants. The mean has four holds, one a read, so no hold is ever reused after its crowbar. The column-driven benches sample X and X0 in every slot through the same hold pair. At tt the transfer bench then reads 1.14% FS worst, with X and X0 arriving at the transconductors with gains of 0.956 and 0.949 and about -1 mV of common offset (scratch run of the new holds with a stronger level shifter load, before the shifter itself was redesigned).
