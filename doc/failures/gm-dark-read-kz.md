# Dark read held up by the keep-alive cancel

**Seen:** on the extracted core the settle bench read X = 0 after X = 0.8 in 1.90 us at tt, against 0.70 us on the schematic core. The dim read (X = 2% at X0 = 10%) took 0.98 us.

**Cause:** when X steps from 0.8 to 0 at the read's clamp, the copies into na switch off while the X loops slew, and the mirror diode pulls na 47 mV below its X = 0 level (0.606 against 0.659 V). For about 150 ns the output mirror carries less than the 0.5 uA cancel. MNOC turns off, co rises by 80 to 115 mV, and kz climbs to co plus one PMOS VSG (1.38 V, 0.72 V above its working level). After the crowbar only the dark signal current, about 27 nA, discharges kz (41 fF of wiring) and co (56 fF), and every coulomb that leaves them into co is one that MNOC does not take from ix. ix overshoots by 15 mV and OUT undershoots by 9 mV, then recovers with C(ix) x VT / Ix.

**Attempts (tt, extracted core, plain ngspice copies of the settle run):**
1. MPKC's gate on cd_x, a clamp about 0.1 V lower: 1.894 us, no gain.
2. MP4, MPF4 and MNS1 moved behind a PMOS gated by vns_x, so that MNS1 cannot pull on na: na still fell to 0.606 V. The figure of 1.015 us came only from outputs shifted by -0.7% FS, so the change was rejected.
3. Ideal elements, as a diagnosis: a floor on na gave 1.130 us, and a dump from kz to VSS above co + 0.15 V gave 0.901 us (dark read 478 ns).

**Fix:** the input clamp now closes 20 ns after each read's select opens and stays closed until the next read's crowbar, so the step to X = 0 happens when a read ends, about 1 us before the next read's crowbar, instead of 380 ns before it. The dark read then settles in 0.56 us at tt on the extracted core (signoff sim of the tree committed as 61c7c26). kz's path under the new sequence was not saved. Note that the excursion itself remains at the end of every bright read, so a sequence with a shorter gap between reads would bring it back.
