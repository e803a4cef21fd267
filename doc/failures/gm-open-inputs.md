# First read after wake-up lost on the extracted core

**Seen:** with the drawn core in the column, the chain bench read its dim pixel (P00, the first read after wake-up) at 1.2031 V, 8.56% FS low at tt, and 8.08 and 5.45% FS low at ss_cold and ff_hot (signoff run at commit e9309bf). The other three reads were within 1.04% FS. On the schematic core the same read was 0.6% FS off.

**Cause:** the transconductor input clamp closed only for the first 380 ns of each read. From wake-up to the first read the inputs were connected to nothing and drifted to 0.26 and 1.94 V, a large negative X. The X cell's output mirror shut off (na at 0 V) and the keep-alive cancel lifted kz to 1.6 V. At the read's clamp na needed about 1 us to climb back with the drawn core's wiring on it, and kz came down only with the signal current, so OUT was still near Y = 0 when the ADC sampled it.

**Fix:** the input clamp is closed whenever no hold is selected: from EN rising to the first read's crowbar, and again 20 ns after each read's select opens. The transconductors then idle at X = 0 with their mirrors at the keep-alive current. The chain then reads P00 0.62% FS high at tt on the extracted core (signoff sim of the tree committed as 61c7c26). The same sequence also cut the settle bench's read of X = 0 after X = 0.8 from 1.90 to 0.56 us (design failure note "Dark read held up by the keep-alive cancel").
