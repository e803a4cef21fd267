# Operating point failed with idle hold copies

**Seen:** ngspice returned nan for every node at the operating point once the three idle hold copies of the mean path were added.

**Cause:** their caps connect only through switches that are held off, so their nodes float at DC.

**Fix:** every run sets rshunt = 1e12 Ohm. On a 200 fF hold cap that leaks 1.4 pA, 0.07 mV over a 10 us frame of reads, which is below every figure's resolution.
