# FERLA datasheet

FERLA is one column slice of a local tone-mapping readout for an HDR image sensor in IHP SG13G2. It
reads a pixel's double-sampled value X and the mean X0 of the pixel's 2x2 block, and hands your ADC

    Vout = VOREF + VFS * X/(X + X0),   VOREF = 1.2 V,  VFS = 1.2 V

so that Y = X/(X+X0), the Michaelis-Menten law of retinal adaptation, spans 1.2 V of output. A
four-transistor npn13G2 translinear loop does the division. Because it forms a ratio, the gains of
the holds and of the X and X0 transconductors cancel, and the output scale rests on a ratio of
matched rppd resistors. The macro runs from 3.0 to 3.6 V and from -40 to 105 C, sleeps between
frames and wakes in a fixed time.

The slice holds four 3T pixels with a blind averaging node, eight sample-and-hold cells (one per
read for the pixel and one for the block mean), the divider core with its three rppd-degenerated
transconductors, a two-stage Miller output buffer, a beta-multiplier bias with power-down, and the
level shifters of its 1.2 V controls.

## Using the macro

You feed the macro from VDD and the four references, and drive its 28 control inputs from the
sequencer in `rtl/ferla_seq.sv` or from your own logic that keeps the same timing. Pull EN low (or
leave VDDD absent) and the macro powers down with every switch open. Each frame wakes the macro,
freezes the exposure, samples the block mean once and reads the four pixels in turn. OUT carries
each read to the ADC, which samples it 1 us after the read's crowbar edge.

The sequencer runs from a 50 MHz clock. A rising edge on `expose_req` resets both pixel rows for
1 us, which starts the exposure. A rising edge on `frame_req` raises EN, freezes the pixels exactly
5 us later and runs the mean's samples and the four reads, ending 14 us after EN rose. A request is
taken only while the sequencer is idle, and both requests must be synchronous to `clk`. If both rise
in the same cycle, the frame is started.

To build and check the macro you need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with d_cosim,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, Python 3 with numpy, scipy,
matplotlib and pytest, and the `signoff` tool. `make sim BENCH=NAME CORNER=tt` runs one bench at one
corner, and `bash .ci/run` runs everything that CI runs. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the level shifters, may be absent |
| VCM | input | 1.4 V | clamp level of the holds and the transconductor inputs, gates of the midpoint followers |
| VREFP, VREFN | input | 1.8 V, 1.0 V | reference input of the Iref transconductor, gate loads only |
| VOREF | input | 1.2 V | output reference, held on the summing node by the buffer, gate load only |
| OUT | output | 1.2 to 2.4 V | to the ADC's 2 pF sampling capacitor |
| pd00, pd01, pd10, pd11 | analog | | photodiode nodes |
| cola, colb, colavg | analog | | column lines, brought out for test |
| EN | input | 1.2 V logic | high to operate, low powers the macro down |
| frz shr rst0 rst1 rstb sel0 sel1 selb | input | 1.2 V logic | pixel controls |
| s0 s1 zs0 zs1 r zr | input | 1.2 V logic | signal and reset samples of the pixel holds |
| c00 c01 c10 c11 o00 o01 o10 o11 | input | 1.2 V logic | crowbar and select of hold k, for both its pixel hold and its mean hold |
| zo | input | 1.2 V logic | clamp of the transconductor inputs to VCM |
| sa zsa ra zra | input | 1.2 V logic | signal and reset samples of the mean holds |

Every control input sees only NMOS gates and sources. A low input, or VDDD absent, gives the safe
state (switches open, EN low), which a weak pull-up and an unequal latch in each level shifter set
once VDD is up and then hold. During a fast VDD ramp the outputs can briefly follow VDD before the
latch sets: on a 100 ns ramp from 0 V the _h outputs rise to 1.2 to 1.5 V and the _l outputs fall
up to 1.3 V below VDD over the first 40 to 50 ns, and on a 10 us ramp the _h outputs still reach
0.5 to 0.6 V (ngspice runs of the whole column at commit 503c86f, VDDD at 0 V and every control
input low, at tt, ss_cold and ff_hot). Do
not rely on every switch staying open while VDD comes up.

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 105 | C |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| VCM | | 1.4 | | V |
| VREFP, VREFN, VOREF | | 1.8, 1.0, 1.2 | | V |
| X and X0 on the column (0 to 100% of full scale) | 0 | | 0.8 | V |
| OUT load, the ADC's sampling capacitor | | 2 | | pF |
| sequencer clock | | 50 | | MHz |

The PMOS wells of the clamp switches sit at VDD, so VCM must never be driven more than about 0.3 V
above VDD. Bring VCM up with or after VDD, and take it down first. Your ADC's sampling capacitor
should hold its previous sample between conversions. One that starts from 0 V pulls OUT down by
charge sharing when its switch closes, and CF carries that kick to the summing node.

The figures in this datasheet come from three sign-off corners.

| corner | MOS | rppd, MIM, npn | VDD | temperature | VDDD |
|---|---|---|---|---|---|
| tt | typical | typical | 3.3 V | 27 C | 1.2 V |
| ss_cold | slow | worst case (wcs) | 3.0 V | -40 C | 1.08 V |
| ff_hot | fast | best case (bcs) | 3.6 V | 105 C | 1.32 V |

## Read sequence

The pixels are reset with their MIMs connected, and the macro may sleep through the exposure. EN
rises 5 us before the freeze. The signals of row 1 and then row 0 are sampled onto their holds. The
freeze opens the MIM switches, the four MIMs are shorted onto the blind node, and the mean is
sampled onto all four mean holds at once. The mean is then reset with the MIMs still shorted, and
its reset level is sampled. Times below are from the freeze, as the sequencer runs them.

| step | controls | from the freeze |
|---|---|---|
| wake-up | EN rises | -5 us |
| row 1 signal sample | sel1 -460 to -240 ns, s1 to -280 ns, zs1 to -320 ns | -460 ns |
| row 0 signal sample | sel0 -200 to +20 ns, s0 to -20 ns, zs0 to -60 ns | -200 ns |
| freeze | frz high to 940 ns | 0 |
| share the MIMs | shr 20 to 900 ns, selb 40 to 860 ns | 20 ns |
| mean sample | sa 40 to 440 ns, zsa 40 to 400 ns | 40 ns |
| mean reset and its sample | rstb 460 to 560 ns, zra 460 to 780 ns, ra 460 to 800 ns | 460 ns |
| reads of pixels 00, 01, 10, 11 | one read each, table below | 1, 3, 5 and 7 us |
| power-down | EN falls | 9 us |

Each read k resets its pixel's row and samples the reset level onto pixel hold k with the hold's
select open, top plate first. The reset holds join the column as the reset starts, so the column
has 320 ns to charge them from whatever they hold, and the first frame after power-up, whose holds
start uncharged, needs no special treatment. Then the select closes on pixel hold k and mean
hold k, the input clamp lets go 20 ns later, and 20 ns after that both crowbars close on one edge.
That puts VCM +- X/2 and VCM +- X0/2 on the transconductors. Pixels 00 and 01 are in row 0, pixels 10 and 11
in row 1. One read, from its start tr:

| control | high from | to |
|---|---|---|
| rst0 or rst1 (the pixel's row) | tr | tr + 100 ns |
| sel0 or sel1 (the pixel's row) | tr | tr + 400 ns |
| zr (reset hold's top plate to VCM) | tr | tr + 320 ns |
| r (reset hold's bottom plate to the column) | tr | tr + 340 ns |
| o00 to o11 (select of hold k) | tr + 360 ns | tr + 1500 ns |
| zo (input clamp) | from the previous read | tr + 380 ns, and again from tr + 1520 ns |
| c00 to c11 (crowbar of hold k) | tr + 400 ns | tr + 1500 ns |
| ADC sampling switch | tr + 400 ns | tr + 1400 ns |

Whenever no hold is selected, the transconductor inputs stay clamped to VCM, so the transconductors
idle at X = 0 and a read never starts from an open input. Every edge lies on a 20 ns grid, and two
edges of different controls are either at the same instant or at least 20 ns apart. If you drive
the controls from your own logic, keep both rules.

## Results

The table below holds the figures of the clean-clone CI of commit 5d7f88e, one whole `.ci/run` in
a clean clone with an empty HOME. `scripts/datasheet_table.py` printed it from that run's figures
and the specification's limits.
Margin is the distance to the limit at the worst corner, as a share of the limit (in the unit for
a count or a zero limit). A row with its own corners or with mismatch samples is measured at those
corners only.

| row | limit | tt | ss_cold | ff_hot | netlist | margin | status |
|---|---|---|---|---|---|---|---|
| transfer_error | at most 3 % FS | 2.168 | 1.509 | 2.449 | schematic | 18 % | met |
| output_mismatch (sigma of 30 samples) | at most 1 % FS | 1.351 |  |  | schematic | -35 % | missed, pending |
| output_swing | at least 1 V | 1.184 | 1.194 | 1.179 | schematic | 18 % | met |
| settling | at most 1 us | 0.9339 | 0.7947 | 1.119 | schematic | -12 % | missed at ff_hot, pending |
| wake_up | at most 5 us | 2.87 | 3.596 | 3.205 | schematic | 28 % | met |
| active_current | at most 260 uA | 183.6 |  |  | schematic | 29 % | met |
| powerdown_current | at most 200 nA |  |  | 18.4 | schematic | 91 % | met |
| npn_vce | at most 1.5 V | 0.8952 | 0.8052 | 0.9876 | schematic | 34 % | met |
| output_noise | at most 1 mV rms | 0.9913 |  |  | schematic | 1 % | met, stretch |
| model_agreement | at most 1 % FS | 0.1581 | 0.05132 | 0.3073 | schematic | 69 % | met |
| function_typical | at most 3 % FS | 1.253 |  |  | schematic | 58 % | met |
| function_corners | at most 3 % FS | 1.253 | 1.042 | 1.347 | schematic | 55 % | met |
| buffer_phase_margin | at least 60 deg | 74.23 | 77.54 | 67.33 | schematic | 12 % | met |
| gm_phase_margin | at least 45 deg | 57.82 | 47.83 | 52.71 | schematic | 6 % | met |
| aux_phase_margin | at least 45 deg | 63.81 | 73.48 | 53.72 | schematic | 19 % | met |
| bias_startup | at least 0.9 ratio | 0.9972 | 0.9968 | 0.9967 | schematic | 11 % | met |
| logic_bench | at most 0 count | 0 |  |  | configured | 0 count | met |
| logic_checks | at least 50 count | 4417 |  |  | configured | 4367 count | met |
| logic_reset | at most 0 count | 0 |  |  | configured | 0 count | met |
| logic_route | at most 0 count | 0 |  |  | configured | 0 count | met |
| logic_slack_slow | at least 0 ns | 0.4649 |  |  | configured | 0.4649 ns | met |
| logic_slack_fast | at least 0 ns | 0.1945 |  |  | configured | 0.1945 ns | met |

The wake_up figures are the slower of the wake bench's two reads, at Y = 0.2 (X = 10%, X0 = 40%
FS) and Y = 0.8 (X = 80%, X0 = 20% FS). Other input states can wake more slowly: the same bench
with X = 0 at X0 = 30% FS took 3.34 and 3.87 us at tt and ss_cold (runs at commit 503c86f), within
the 5 us of the row.

The netlist column is signoff's own label. In this run ferla_core was simulated from its drawn
layout, extracted by Magic and merged by `make merged`, and the other five blocks (ferla_ctrl,
ferla_bias, ferla_pixels, ferla_sh and ferla_buffer) from their schematics, which the run's report
lists as simulated with no layout extracted. signoff labels these transistor rows "schematic".
"configured" marks the logic rows, whose figures the project's own command benches print. The
chain ran the sequencer itself through d_cosim. The noise figure is an estimate, from .noise of the
held chain with the sampled kT/C of the 0.5 pF holds added. The model's own estimate, which also
counts the pixel's two resets and the column follower's sampled noise, is 1.054 mV rms at tt, over
the stretch row's 1 mV (Model, below). That run ended in SIGNOFF OPEN, so the macro is not signed
off.

### Missed rows

These rows are missed, with their figures:

- settling is missed at ff_hot (1.12 us) against 1 us, and met at tt (0.93 us) and ss_cold
  (0.79 us). At ss_cold and ff_hot the slowest read is the dim read (X = 2% at X0 = 10%). At tt it
  is the dark read (X = 0 after X = 0.8, X0 = 20%), because the read sequence leaves X about +4 mV
  at X = 0; it takes 0.68 us at ff_hot.
- output_mismatch is missed: 1.35% FS sigma over seeds 1 to 30 at tt against 1% FS, with seed 8
  reading 3.1% FS below the mean. It needs larger matched devices.

The dim read at ff_hot has three recorded attempts on the extracted core and waits for the
dim-read repair; the mismatch has none yet, so release 0.3 is not cut. The offset cancellation,
the larger matched devices and the dim-read repair are the next design step.

The pending list holds five more items:

- A step of the held X input from -5 mV to X = 2% at X0 = 10% settles in 1.09, 1.11 and 1.13 us at
  tt, ss_cold and ff_hot on the extracted core (ferla_core run of the same CI), over 1 us.
- The npn quad briefly leaves forward-active during the reads, with the highest VBC 0.46, 0.59 and
  0.27 V at tt, ss_cold and ff_hot (vce bench of the same CI). Once each read has settled, VBC stays
  at 0.23 V or less.
- At X = 2% and X0 = 10% the output's mismatch sigma is 3.56% FS over 16 seeds at tt on the
  extracted core, with 9 of 16 draws more than 3% FS off the law (review of release 0.2).
- At the hot slow-passive crossing (slow MOS and passives, 3.0 V, 105 C) settling takes 1.002 us,
  over 1 us (`make crossings` at commit 1ce6ee9).
- The clean-clone CI of commit 5d7f88e took 2738 s on 8 cores, over the 30 minutes that the
  specification aims CI at.

## Model

`ferla/model.py` describes the column by the equations of its blocks, and the `model` bench fits it
at each corner from block benches that it runs on that corner's netlist, drawn core included (the
README's Model section lists them). The same run sweeps the held chain over the transfer grid, and
model_agreement is the largest difference between the two transfer errors there. The fitted terms
of the clean-clone CI of commit 5d7f88e are:

| term | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| X cell copy gain |  | 0.9982 | 0.9982 | 0.9981 |
| X cell offset | mV | 0.1669 | -0.03719 | 0.4085 |
| X0 cell copy gain |  | 0.9982 | 0.9982 | 0.9981 |
| X0 cell offset | mV | 0.1638 | -0.03976 | 0.4024 |
| string R of each cell | kOhm | 82.77 | 90.16 | 75.67 |
| Iref | uA | 2.419 | 2.221 | 2.65 |
| reference copy gain |  | 0.2508 | 0.2505 | 0.2519 |
| reference offset | mV | 1.542 | 0.3884 | 3.911 |
| RL/R |  | 5.999 | 5.999 | 5.999 |
| beta of the quad |  | 360.6 | 337.4 | 356 |
| output amplifier offset | mV | 0.2522 | 0.164 | 0.5483 |

The bench notes a fitted term outside its design window, because the part is then not the circuit
that the model describes. The planted fault `keepalive_share` (the X cell's output path left with
no keep-alive current) shows as an X cell offset of about +40 mV, and the model's straight-line
cell then leaves the held chain by more than 1% FS at every corner.

Outside CI, `make model-check` takes the model through the holds, fitted from the hold bench, and
compares it with the column's transfer bench. Its record, doc/model_check.md, gives the largest
difference as 0.286, 0.406 and 0.733% FS at tt, ss_cold and ff_hot (commit 817a6f2). Most of what
remains is the ADC sampling switch's own step, which the model does not carry, and at ff_hot the dim
read, which has not settled when the ADC opens.

With the mismatch terms that the design review measured, the model gives these output sigmas and
noise (model bench of the same run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output sigma at X = X0 = 30%, % FS | 1.10 | 1.11 | 1.10 |
| output sigma at X = 2%, X0 = 10%, % FS | 3.06 | 3.14 | 3.00 |
| output noise at X = X0 = 30%, electronic, mV rms | 0.966 | 0.826 | 1.149 |
| output noise, sampled terms, mV rms | 0.423 | 0.373 | 0.475 |
| output noise, total, mV rms | 1.054 | 0.906 | 1.243 |

The mismatch bench's own figure at X = X0 = 30% is in the results table, and the review of release
0.2 measured 3.56% FS over 16 seeds at X = 2%, X0 = 10%. The noise is an estimate: the held chain's
.noise from 1 Hz to 10 MHz, with the kT/C of the pixel's two resets, of the holds, and of the column
follower's sampled noise added. `make model-records RUN=...` writes the model's transfer over a 0.1%
grid and its noise spectrum at each corner.

## Curves

The transfer sweep at tt against the ideal law at each X0, from the transfer bench of the
clean-clone CI of commit 5d7f88e (transistors, core extracted):

![Vout against X at X0 = 10, 30 and 60% FS, tt](transfer_tt.png)

The transfer error at every corner, from the same run's transfer bench, with the 3% FS limit. The
worst point at each corner is X = 2% at X0 = 10%:

![Transfer error against X at three X0 values and three corners](transfer_error.png)

Settling into 2 pF behind the ADC's sampling switch, from the same run's settle bench. Each corner
shows its slowest read from the crowbar edge, over the 3.2 us hold, with the 0.5% FS band about
the value at the end of the hold. The vertical lines mark each corner's settling time:

![OUT around the slowest read of each corner](settling.png)

Wake-up from power-down, from the same run's wake bench. Each corner shows the slower of its two
wakes, at Y = 0.2 and Y = 0.8, from the EN edge, bias start-up included, with the 0.5% FS band
about the value 8 us after the edge:

![OUT from the EN edge at each corner](wake.png)

The output at X = X0 = 30% FS over the 30 mismatch seeds at tt, from the same run's mismatch
bench, with the mean, the sigma and the ideal value (the law at the held X and X0, averaged over
the seeds):

![Histogram of the output over 30 mismatch seeds](mismatch.png)

The electronic output noise density of the held chain at X = X0 = 30% FS at tt, from the same
run's noise bench. The row's figure adds the sampled kT/C, which is not in this density:

![Output noise density](noise.png)

The synthetic HDR scene of tests/cases/scene.csv (24 x 16 pixels, 1:1687 between its darkest and
brightest 2x2 blocks) through the fitted model of each corner, with each column slice's mismatch
drawn from a fixed seed (`make scene`, model parameters from the model bench of the clean-clone CI of commit 5d7f88e). Pixels below 2% of full
scale are off the specified range. In range, the worst pixels are those whose X0 is only a few
percent of full scale, where the cells' offsets weigh most:

![The scene before and after the law at each corner](scene.png)

The drawn ferla_core, with the npn quad common-centroid in a ring of dummies. The picture was drawn
by `make layout-png` from the layout of commit 5d7f88e, the one that the CI run of that commit
built and extracted:

![ferla_core layout](ferla_core.png)

The routed sequencer, drawn by `make flow-png` from the final GDS of a `make flow` run and
committed at commit 66648a5. It was not redrawn from the CI run of 5d7f88e, whose own flow run gave
the logic rows above:

![Routed sequencer](ferla_seq.png)

To redraw the curves and the table from another run, give its folder and name:

    make datasheet-plots RUN=build/signoff/ferla RUN_NAME="CI of commit abc1234"
    python3 scripts/datasheet_table.py build/signoff/ferla
