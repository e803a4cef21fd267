# Transconductor loops lost phase margin in the first floorplan

**Seen:** with the first drawn core in the column's stability bench at tt, the high-end loop of the Iref transconductor fell to 38.6 deg and that of X to 40.4 deg at X = 100% (limit 45, schematic 58.5). The buffer kept 66.1 deg.

**Cause:** wiring on the loops' own nodes. rh and gp carried 160 to 195 fF each, from Metal2 tracks at 0.6 um pitch that ran the whole width of a row beside other signals (rh beside vns alone gave 46 fF), and from trunks to the resistor array, which sat 300 um below the Iref rows, and to the MIM row at the top.

**Fix:** tracks at 1.0 um pitch, the resistor array in the middle of the stack between X and the quad with Iref just above, and each transconductor's MIMs beside its own rows. rh and gp now carry 100 to 120 fF, and the worst loop at tt is 44.6 deg (gm_hr), still short of 45. At ss_cold it is 39.0 deg, and the buffer falls to 53.3 deg at ff_hot with 151 fF of wiring on sum, so the drawn core does not yet hold the stability rows.
