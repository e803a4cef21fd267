Design review of the FERLA plan
===============================

Two reviews read the plan against the specification before design work, by hand calculation
and with no simulation. The first found R1 to R8; the second, on the revised plan, found S1 to
S3. Each row gives the failing case, its severity, the fix that the design carries, and the
test or run that covers it. The bench names are those of ``signoff/ferla.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q3's base current comes out of Q1's emitter. At X = 2%, X0 = 10% and beta 300, with
       Iref equal to full-scale Ix, Y reads 0.184 for 0.167 (1.7% FS).
     - Misses transfer_error at ss_cold
     - Iref is a quarter of full-scale Ix (the reference cell's quarter output) and
       RL = 6 R keeps VFS at 1.2 V.
     - transfer bench, every corner, point X = 2%, X0 = 10%
   * - R2
     - A class-A follower sources only its bias current. At ss_cold the Iref cell would clamp
       near 7 uA and X would clip above 87% FS.
     - Misses output_swing and transfer_error
     - Each end of R is held by an OTA driving a shunt, so the signal current never depends
       on a bias current.
     - swing and transfer benches at ss_cold; supply bench at tt with every input at full scale
   * - R3
     - Nothing cancels the Iref cell's own gain. An uncascoded output 0.7 V below its diode
       gives 2.8% FS at Y = 0.8.
     - Misses transfer_error
     - The tail sits near 0.5 V, every transconductor output is cascoded, and the quarter
       output is a matched cascoded mirror.
     - transfer bench, every corner
   * - R4
     - The photodiodes keep integrating after the freeze while X0 is held, so late reads of X
       run high.
     - Misses function_typical and function_corners
     - Every pixel of the block has its own hold. All four signals are sampled before the
       freeze (row 1 at 260 ns and row 0 at 40 ns before it), and the shortest supported
       exposure is 100 us.
     - chain bench, 100 us exposure
   * - R5
     - A negative difference current would push current into Q1's emitter until an
       emitter-base junction breaks down.
     - Blocks the design
     - The standing current is subtracted ahead of the output mirror, so a negative
       difference turns the output off and never sources.
     - vce bench, read at X = -5 mV, with the worst reverse VEB printed
   * - R6
     - With VDD up and VDDD absent, an active-high power-down input reads 0 and the macro
       runs, and cross-coupled shifters wake in arbitrary states.
     - Degrades margin
     - The input is EN, active high. Every level shifter is ratioed with no complement input,
       so an absent or low input gives the safe state: power-down, cap switches closed,
       every other switch open.
     - vce bench (power-up with every input at 0 V); pdown bench
   * - R7
     - RL with the summing node's capacitance puts a pole near the buffer's crossover.
     - Misses buffer_phase_margin or settling
     - R and RL are drawn at W = 1 um, CF sits across RL inside the divider cell, and the
       stability bench breaks the loop at the buffer output with RL, CF, rppd's own
       capacitance and the 2 pF ADC load in the loop.
     - stability bench, every corner; settle bench
   * - R8
     - About 17 powered control lines leak 50 to 200 nA at 105 C.
     - Degrades margin on powerdown_current
     - Every shifter is static with no current at a low input; powered devices that are off
       in power-down are hv MOS (about 0.1 nA/um at ff_hot) or long.
     - pdown bench at ff_hot
   * - S1
     - The macro sleeps during the exposure, and a cut driver rail lets the pixel switch
       gates sag, so the reset switches clamp the photodiodes.
     - Misses function_typical
     - No rail is cut. The shifters hold their outputs in power-down from VDD with no static
       current, and their safe state keeps the cap switches closed and the reset and share
       switches open.
     - chain bench, which sleeps through the exposure and wakes 5 us before the freeze
   * - S2
     - Two of the four pixels had no hold and were erased by the next row reset.
     - Misses function_typical
     - Four read holds, two on each column, sampled before the freeze. Each read resets its
       row again, so a pixel's reset level is taken just before its own read.
     - chain bench, four different pixel values from one exposure
   * - S3
     - A transconductor with a negative offset leaves its output mirror off at X = 0, so a
       dim read settles slowly.
     - Misses settling
     - A keep-alive current flows in the output mirror at X = 0 and is returned at the
       output.
     - settle bench, dim read at X = 2%, X0 = 10% from the clamp (X = 0). The start from a
       -5 mV offset was run only in the transconductor's own block bench (232 to 301 ns at the
       three corners), so it is listed in ``signoff/pending``
