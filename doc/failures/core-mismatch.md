# Held-core mismatch above its limit

**Seen:** the output sigma at X = X0 = 30 % was 1.69 % FS on 30 seeds of the held core at tt (benches/core_mismatch.sp), against the specification's 1 % FS.

**Cause:** the npn quad had 24 instances a transistor, and the kit draws every instance's area with 10 % sigma whatever its Nx. The transconductor output mirror was two 16 and 32 um2 devices at gm/ID 7. The reference cell's output mirror ran at gm/ID 16 with 0.15 V of VDS, at the knee, so the VGS mismatch of its small cascodes set Iref.

**Fix:** 96 npn instances a transistor; R of 4 units in the X and X0 cells; a separate reference cell (ferla_gmref). In both transconductor cells every multi-unit device is one instance of the summed width with one finger a unit (w = units x unit width, ng = units). The kit draws W and L once an instance with 3 nm sigma, so m= on a 1 um unit kept a 0.3 % width error that the drawn units average away. The X cell's output mirror has four times the area at the same W/L and its OTA pairs twice. The reference cell runs no standing current, has 4u/16u and 3u/24u shunt and copy units, and an output mirror at gm/ID 7 and 0.3 V of VDS behind cascodes of matched density.

| group mismatched alone (20 to 30 seeds, tt) | before | after |
|---|---|---|
| whole held core | 1.17 | 0.95 |
| npn quad | 0.58 | unchanged cells |
| X and X0 copy and output path | 0.68 | not rerun |
| X and X0 OTAs | 0.45 | not rerun |
| reference cell | 0.49 | not rerun |
| buffer | 0.21 | unchanged cell |
| standing sinks of X and X0 | 0.11 | |
| rppd, bias, divider MOS | 0.09, 0.04, 0.00 | |

Inside the old reference cell: output mirror 0.29, copies 0.18, OTAs 0.12 each, standing 0.12, R 0.05, midpoint follower 0.00 % FS.

**Open:** 0.95 % FS meets the 1 % limit but not the 0.8 % asked of the core. The quad alone gives 0.58 % FS at 96 instances, and halving it needs four times the instances, which the falling settle (see core-settle-log-tail.md) cannot afford.
