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
     - settle bench, dim read at X = 2%, X0 = 10% from the clamp (X = 0); core bench, a step
       of the held X input from -5 mV to 2% at X0 = 10%, printing its settling time at every
       corner

Review of the first transistor cut
----------------------------------

A third review read the cells, benches and measurement code of the first transistor cut and
ran its own diagnostic decks. It found V1 to V7. The fix column says what the design now
carries, and the last column names the bench or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The holds handed the transconductors different X and X0. A column X of 16.2 mV
       arrived as 44.0 mV and X0 was scaled by 0.83, so the transfer bench read 18 to 27%
       FS high, worst at X0 = 10% and small X.
     - Misses transfer_error at every corner
     - One hold cell for pixel and mean, 0.5 pF, top plates clamped while the bottom plates
       sample. Read k selects pixel hold k and mean hold k on the same select and crowbar
       lines, and one clamp line holds both transconductor inputs until 20 ns before the
       crowbar. The mean has four holds, so none is reused after its crowbar.
     - transfer bench, every corner, printing each read's X and X0 at the transconductor
       inputs beside the column values
   * - V2
     - The column-driven benches did not run the product's sequence: a hand-written
       include, a settling window that could print at most 0.95 us, no dim read in the
       chain, column sinks fed from outside the supply figure.
     - Misses settling, output_swing and active_current, or hides a miss
     - ``scripts/controls.py`` writes every control sequence (frame and column-driven
       reads) from one read table. Settling is judged against OUT after 3.2 us of hold. The
       chain's first pixel is dim (2% in a block near 30%). The supply bench runs the column
       followers from VDD.
     - ``make check`` compares both generated includes with the script; settle_time's unit
       test with a slow tail; chain bench; supply bench
   * - V3
     - Mismatch sigma at X = X0 = 30% was 1.72% FS on 30 seeds.
     - Misses output_mismatch
     - 64 npn units a quad transistor, the transconductors' output and fold mirrors at four
       and two times their gate area, the reference cell's Iref mirror at 16u/16u, CF at 216 fF
       for the buffer's margin. 0.93% FS over all 30 seeds on the schematic (third recorded
       attempt, design failure note "Output mismatch above its limit"); ``make breakdown``
       records each device group's share in ``doc/mismatch_breakdown.md``.
     - mismatch bench, 30 seeds at tt
   * - V4
     - The VTOP replica ran 2 uA in one Nx = 1 npn, so the divider tail sat at 0.69 to
       0.84 V and Q3's base-collector junction was forward by up to 0.38 V at ss_cold.
     - Degrades margin
     - Each replica diode is four Nx = 10 instances, 50 nA an emitter unit, the quad's own
       density near mid-scale. Once a read has settled, Q3 and Q4 keep VCE of 0.50 V or more
       and VBC of 0.10 V or less at tt, and the tail sits at 0.50 to 0.64 V (``signoff sim``
       of the vce bench at commit 377c652). At each crowbar edge the quad still saturates for
       a few hundred ns, which is open in ``signoff/pending``.
     - vce bench, printing the quad's lowest VCE, highest VBC and the tail range, edges
       included and settled
   * - V5
     - phase_margin read a loop and its negative alike, and the stability bench measured one
       operating point with the ADC switch closed.
     - Hides an unstable loop
     - phase_margin refuses a loop whose phase at the lowest frequency is not within 45 deg
       of 0. The stability bench runs seven cases with the switch closed (X, then X0, at 0,
       2% and full scale with the other at 30%, and X = X0 = 0), and the buffer loop at three
       with it open.
     - unit tests with the sign swapped; stability bench, every corner
   * - V6
     - ngspice stopped with "timestep too small" on seven rows, always 9 to 13 ns after a
       falling control input, where the ratioed level shifter snapped late.
     - Leaves rows unmeasured
     - Differential level shifters on VDDD, so both output edges follow the input within
       2 ns, and PWL corners inside each control edge and over the 3 ns after it. The latch is
       unequal, so it holds its safe state while VDD ramps with VDDD absent, which removed
       the last stop (vce at tt, on the ramp). Design failure note "Transient stops after
       control edges".
     - every transient bench to its end at every corner and seed; ``make reference`` at tt
       and ff_hot (cells of commit 377c652): the 10 ns step limit of CI lies within 0.014 and
       0.029% FS of a 0.25 ns run, and halving 0.5 ns moved no point by more than 0.002% FS
   * - V7
     - CI took 1583 s with seven rows unfinished, and the transfer bench 11 to 18 minutes a
       corner.
     - CI passes its 30 minute aim
     - The transfer bench powers up once and reads all 21 points in one run. The stability
       bench runs the transconductor loops only where the switch state matters to them. The
       core cell writes parallel MOS units as one instance with m.
     - CI wall time printed by ``.ci/run``; each bench's time in the README
   * - V8
     - Lesser points: at X = 0 and X0 = 2% the X cell left about 10 nA, which set the swing
       bench's low end; the divider tail dipped below ground at power-down entry; wake-up
       took up to 3.1 us at ff_hot on the held core; a comment in the bias cell cited a file
       outside the project.
     - None binding
     - The residual current is left as it is, because output_swing holds with it (the swing
       bench reads Y = 0 from the clamp, and the keep-alive current is returned at the
       output). The tail dips to -0.31 V for about 3 ns when EN falls (vce bench at tt,
       commit 377c652), under the 0.5 V that would forward-bias a junction. Wake-up is the
       column's wake bench, 2.7 to 3.2 us on the schematic of the third mismatch attempt. The
       comment was removed.
     - swing, vce and wake benches at every corner

The drawn core in the column
----------------------------

Moving every column bench onto the extracted core found D1 to D5. Figures are from the extracted
core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Magic's netlist of the core (572 MOS units, 4233 wiring caps) slowed the column benches
       past the CI budget; settle at ff_hot did not finish in 30 minutes.
     - Leaves rows unmeasured
     - ``make merged`` merges the parallel MOS units with m, drops shorted dummies, sets
       selft=0 on the npn units as the schematic does, and grounds couplings under 3 fF
       between signal nets. signoff's LVS matches it to the schematic. It agrees with Magic's
       own netlist within 0.004% FS on every point of the core bench at tt. Design failure
       note "Column benches too slow on the extracted core".
     - every column bench at every corner; the core bench on both netlists
   * - D2
     - The transconductor inputs floated from wake-up to the first read, the X cell's mirror
       shut off, and the chain's first read was 8.6% FS low.
     - Misses function_typical
     - The input clamp is closed whenever no hold is selected. Design failure note "First
       read after wake-up lost on the extracted core".
     - chain bench, every corner
   * - D3
     - A read of X = 0 after X = 0.8 took 1.90 us: the keep-alive cancel lifts kz 0.72 V and
       only the dark signal current brings it back.
     - Misses settling
     - The same clamp moves the step to X = 0 to the end of the previous read, 0.56 us at tt.
       The kz excursion itself remains. Design failure note "Dark read held up by the
       keep-alive cancel".
     - settle bench, every corner
   * - D4
     - The dim read takes 1.10 us at ff_hot, over the settling limit, from the wiring on ix
       and ix0.
     - Misses settling
     - Quad rows that pair Q1 with Q3 and Q2 with Q4, at 2 um track pitch, cut ix from 500
       to 349 fF. Still open after three recorded attempts (design failure note "Dim read
       over 1 us at ff_hot on the extracted core"), listed in ``signoff/pending``.
     - settle bench, every corner
   * - D5
     - Output mismatch is 1.36% FS over seeds 1 to 30, against 0.93% FS on the schematic
       core. A second draw of 30 seeds gave 1.17% FS drawn and 1.04% FS on the schematic, so
       the design sits near the limit even on the schematic (0.99% FS over 60 seeds).
     - Misses output_mismatch
     - Not fixed yet, listed in ``signoff/pending``. It needs larger matched devices, toward
       the aim of 0.7% FS.
     - mismatch bench, 30 seeds at tt

Review of release 0.2
---------------------

A review of the drawn core in the column found W1 to W5, by hand calculation with the kit's
model files and with its own runs on scratch copies: a 16-seed mismatch draw at the dim point,
and the settle and transfer benches at slow MOS and passives, 3.0 V and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - At X = 2%, X0 = 10% the output's mismatch sigma is 3.56% FS (16 seeds at tt), and 9 of
       16 draws miss the law by more than 3% FS. About 2.5 to 3 mV of OTA offset and 25 nA of
       residual current in each of the X and X0 cells set it, at 0.91% FS per mV there.
     - A real part misses transfer_error at the dim point
     - Not fixed in this release. The X and X0 cells' offsets are to be stored while the
       inputs sit at the clamp and cancelled during the read. Listed in ``signoff/pending``.
     - mismatch bench at X = 2%, X0 = 10%, 30 seeds (not built yet)
   * - W2
     - The dim read's settling was never run at slow passives and slow HBT with 105 C; the
       review's run gave 1.20 us there.
     - Misses settling at a crossing of the specification's ranges
     - ``make crossings`` runs the settle, core and transfer benches at the hot slow-passive
       crossing (ss_hot_low). At commit 118ae24 settling took 1.016 us there, over the limit,
       with the core at 0.79% FS and the transfer at 1.66% FS (``doc/crossings.md``). The
       miss is listed in ``signoff/pending``, and the dim-read repair is to be sized there.
     - ``make crossings``
   * - W3
     - Each pixel reset was sampled with its select and the input clamp closed, so r's charge
       landed on the reset hold, while the mean's reset was sampled with its select open.
     - Degrades transfer_error at the dim point
     - Every read now samples its reset with the select open, top plate first, and the
       select closes 20 ns after r opens, the clamp 20 ns after that and the crowbar 20 ns
       later. Every edge is on a 20 ns grid and ``make check`` refuses a sequence whose
       edges of different controls are closer than 20 ns without coinciding. The sequencer
       encodes the same table. The dim point got worse, not better: a common offset of about
       +3 mV in X and X0 (design failure note "Dim-point offset after the corrected read
       sequence").
     - ``make check``; transfer and chain benches at every corner; seq_bench
   * - W4
     - The mismatch outlier (seed 20, 4.4% FS) is Gaussian, and the true sigma at X = X0 = 30%
       is about 1.1% FS on both cores; the quad alone gives 0.63% FS from 64 units a device.
     - Misses output_mismatch
     - Not fixed in this release: larger quad, reference-cell and mirror devices, toward a
       true sigma of 0.83% FS. Listed in ``signoff/pending``.
     - mismatch bench, 30 seeds at tt; ``make breakdown``
   * - W5
     - The VTOP regulator and the transconductors' midpoint followers are feedback loops
       whose stability no figure showed.
     - Leaves a feedback amplifier's stability unshown
     - The stability bench breaks the VTOP loop at the error amplifier's gate (a new fb pin
       of ferla_bias) with the same double injection as the other loops, in the seven cases
       with the ADC switch closed. The midpoint followers have no pin inside the
       drawn core, so their loop gain comes from the response of each midpoint to VCM,
       T = H/(1 - H), which a scratch double-injection break on the extracted netlist matched
       within 0.5% at low frequency and 7% up to 10 MHz. Their loop gain peaks at 0.22 to
       0.26 and never reaches unity. pm_aux_deg is the VTOP loop's margin: 63.8, 73.5 and
       53.7 deg at tt, ss_cold and ff_hot, worst at X = X0 = 0 (clean-clone CI of commit
       5d7f88e).
     - stability bench at every corner (aux_phase_margin)

Of the review's lesser points, ``phase_margin`` now takes the worst of every unity-gain
crossing (a unit test has a loop that crosses three times), and the README's port table says
what VCM drives and the power-up order that follows. The model's noise estimate counts the
pixel's two resets and the column follower's sampled noise: 1.054 mV rms at tt (model bench of the
clean-clone CI of commit 5d7f88e), where the noise bench, which still leaves them out, gives 0.99.
On the review's CI cost, that run took 2738 s with the model bench and its planted fault, the two
configurations running side by side, over the 30 minute aim (listed in ``signoff/pending``). Not done yet: the transconductor loops are shown only up to
full scale, pixel 00's weight in the mean has not been run, and the level shifters have not been
run at slow MOS, -40 C and 3.6 V with VDDD at 1.08 V.

Faults found in release 0.3
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - First frame after power-up: uncharged mean holds left colavg 16.8 mV short at zra,
       8.9% FS error at slow, hot, 3.0 V.
     - Misses transfer_error
     - Reset holds join the column at the reset; blind follower, select and sink doubled.
     - dim chain, ``make crossings``
   * - F2
     - X0 at full scale left its cell's low loop 43.8 deg at ss_cold; the idle quad left
       VTOP's 42.1 deg at ff_hot.
     - Misses gm and aux phase margin
     - CH, CL 0.38 pF, shorter compensation wiring; VTOP bleed 5 uA.
     - stability bench
