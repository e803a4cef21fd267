# VTOP loop at 42 deg with the quad idle

**Seen:** with X = X0 = 0 in the stability bench (commit 460b7ae), the VTOP regulator's loop had 42.13 deg at ff_hot and 42.17 deg at fast, hot and 3.0 V, crossing near 4 MHz, against 54 to 67 deg with either input at 30% or more. X = X0 = 0 is the state of the clamped inputs from wake-up to the first read and between reads.

**Cause:** the idle quad draws almost nothing from VTOP, so the pass device ran on the 3 uA bleed alone. A scratch AC deck built from the bench's expanded deck at ff_hot reproduced 42.1 deg: the pass device's gm was 24.4 uS at 3.04 uA (64.7 uS at 16.7 uA with X at full scale), so the output pole at VTOP fell onto the 5.3 MHz Miller unity-gain frequency, and the 62 kOhm zero resistor, only about 21 kOhm above 1/gm of the pass device, put the zero near 20 MHz where it gave little phase back.

**Fix:** the bleed is 5 uA (5 units). The loop has 63.8, 73.5 and 53.7 deg at tt, ss_cold and ff_hot and 53.7 deg at fast, hot and 3.0 V, worst at X = X0 = 0 (`signoff sim` at commit af718d0). The supply bench at tt rose from 181.5 to 183.7 uA, settling moved by at most 7 ns, and wake, start-up, power-down current and VCE stayed within 2 mV or 1 ns of their figures. 6 units gave 57.6 deg in the scratch deck and were not taken further.
