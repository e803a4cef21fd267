# FERLA

FERLA is one column slice of a local tone-mapping readout for an HDR image sensor in IHP SG13G2.
It reads a pixel's double-sampled value X and the mean X0 of its 2x2 block, and hands the ADC

    Vout = VOREF + VFS * X/(X + X0),   VOREF = 1.2 V,  VFS = 1.2 V

so that Y = X/(X+X0), the Michaelis-Menten law of retinal adaptation, spans 1.2 V of output.
The division is done by a four-transistor npn13G2 translinear loop, so the gains of the holds and
of the X and X0 transconductors cancel, and the output scale rests on a ratio of matched rppd
resistors. The macro runs from 3.0 to 3.6 V and -40 to 105 C, sleeps between frames and wakes in a
fixed time. The datasheet, `doc/datasheet.md`, gives its pins, conditions, timing, results and
curves.

## Blocks

```
 pd00 pd01 pd10 pd11 (photodiodes)
   |    |    |    |
 +-------------------+  cola  +-----------+  xp,xn    +-------------------------+
 | ferla_pixels      |------->| ferla_sh  |---------->| ferla_core              | sum +--------------+
 | 2x2 3T pixels,    |  colb  | x4 (one a |           |  X, X0 and reference    |---->| ferla_buffer |--> OUT
 | blind node on the |------->| pixel)    |           |  transconductors,       | out | Miller op-amp|    (2 pF ADC)
 | shared MIMs       | colavg +-----------+  x0p,x0n  |  npn13G2 quad, RL, CF   |<----|              |
 |                   |------->| ferla_sh  |---------->|                         |     +--------------+
 +-------------------+        | x4, mean  |  VREFP,   |                         |
                              +-----------+  VREFN -->|                         |<-- vtop, vbn, vbp
                                                      +-------------------------+
   EN and controls (1.2 V)                                   +------------+
   --> ferla_ctrl (level shifters, VDDD to VDD) --> every     | ferla_bias |--> vbn, vbp, vtop
       switch and en/enb                                      +------------+
```

| cell | function |
|---|---|
| ferla_pixels | four 3T pixels with transmission-gate selects, an exposure MIM on each photodiode, and the blind pixel on pixel 00's MIM node; the four MIMs are shorted together after the freeze and hold the block mean. The blind pixel's follower, select and column sink (10 uA) are two pixels' worth, because colavg charges four holds where cola and colb (5 uA each) charge two |
| ferla_sh | one read's hold, alike for a pixel and for the block mean: a signal and a reset MIM of 0.5 pF with top-plate clamps to VCM, a crowbar, and the select onto a transconductor input. Read k selects pixel hold k and mean hold k on the same edges |
| ferla_core | the X, X0 and reference transconductors (rppd-degenerated, R = 8 units of 10.35 kOhm, output (inp - inn)/R), the npn13G2 quad with Iout = Iref*Ix/(Ix+Ix0), and RL = 6 R with CF from the summing node to OUT |
| ferla_buffer | two-stage Miller op-amp that holds the summing node at VOREF and drives OUT |
| ferla_bias | beta multiplier on rppd with start-up and power-down, unit biases vbn and vbp, and the VTOP supply of the divider |
| ferla_ctrl | differential level shifters from VDDD to VDD; a low input, or VDDD absent, gives the safe state |
| ferla_column | the top level that the benches include |

## Ports

| port | direction | level | note |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | |
| VCM | input | 1.4 V | gates of the three transconductors' midpoint followers, and the p+ and n+ diffusions of the 20 clamp transmission gates (two in each of the 8 holds, 4 on the transconductor inputs). The PMOS wells sit at VDD, so VCM must never be driven more than about 0.3 V above VDD: bring it up with or after VDD, and take it down first |
| VREFP, VREFN, VOREF | input | 1.8, 1.0, 1.2 V | gate loads only |
| OUT | output | 1.2 to 2.4 V | to the ADC's 2 pF sampling capacitor |
| pd00 to pd11 | analog | | photodiode nodes |
| cola, colb, colavg | analog | | column lines, brought out for test and for driven-column benches |
| EN | input | 1.2 V logic | low (or no logic supply) powers the macro down |
| frz shr rst0 rst1 rstb sel0 sel1 selb | input | 1.2 V logic | pixel controls |
| s0 s1 zs0 zs1 r zr c00 c01 c10 c11 o00 o01 o10 o11 zo | input | 1.2 V logic | X holds and the transconductor input clamp |
| sa zsa ra zra | input | 1.2 V logic | mean holds; their crowbar and select are c00 to o11 |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the level shifters, may be absent |

Each level shifter is a cross-coupled pair with a pull-down on each side: the input drives one
pull-down's gate and the other's source, whose gate sits on VDDD, so both edges are driven and the
input pins see only NMOS. With VDDD absent, a weak pull-up and an unequal latch set every output to
its safe state (switches open, EN low) once VDD is up, and hold it there. During a fast VDD ramp the
outputs can briefly follow VDD before the latch sets. On a 100 ns ramp from 0 V the _h outputs rise
to 1.2 to 1.5 V and the _l outputs fall up to 1.3 V below VDD over the first 40 to 50 ns, and on a
10 us ramp the _h outputs still reach 0.5 to 0.6 V (ngspice runs of the whole column at commit
503c86f, VDDD at 0 V and every control input low, at tt, ss_cold and ff_hot).

## Operation

The pixels are reset with their MIMs connected, and the macro may sleep through the exposure. EN
rises 5 us before the freeze. The signals of row 1 and then row 0 are sampled onto their holds,
the freeze opens the MIM switches, the MIMs are shorted onto the blind node, and the mean is
sampled onto all four mean holds at once, reset with the MIMs still shorted, and its reset level
sampled. Each read k then resets its pixel's row and samples the reset level onto pixel hold k
with the hold's select open, top plate first, as the mean's reset is sampled. The reset holds join
the column as the reset starts, so the column has 320 ns to charge them from whatever they hold,
uncharged holds after power-up included. Then the select closes on pixel hold k and mean hold k,
the input clamp lets go 20 ns later, and 20 ns after that both crowbars close on one edge, which
puts VCM +- X/2 and VCM +- X0/2 on the transconductors. The ADC samples OUT 1 us later. Whenever no hold is selected, from wake-up to the first read and from
20 ns after each read's select opens to 20 ns after the next read's select closes, the
transconductor inputs stay clamped to VCM, so the transconductors idle at X = 0 and a read never
starts from an input left open. The ADC's sampling capacitor should hold its previous sample
between conversions. One that starts from 0 V pulls OUT down by charge sharing when its switch
closes, and CF carries that kick to the summing node.

Every edge lies on a 20 ns grid, and two edges of different controls are either at the same instant
or at least 20 ns apart. `scripts/controls.py` writes the sequence from one table into
`benches/frame.inc`, `benches/reads.inc` and the sequencer's expected outputs in `tb/expected/`,
and refuses a table that breaks the spacing. One read, from its start tr:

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

## Sequencer

`rtl/ferla_seq.sv` drives the macro's 28 control inputs and the ADC's sample strobe from a 50 MHz
clock. It is idle and powered down (every output low) after reset. A rising edge on `expose_req`
resets both pixel rows for 1 us, which starts the exposure. A rising edge on `frame_req` raises
EN, freezes the pixels exactly 5 us later, and runs the mean's samples and the four reads, ending
14 us after EN rose. A request is sampled on the clock and starts its sequence on that edge, but
only while the sequencer is idle. A request that rises while it is busy, or that is already high
when reset ends, is ignored until it falls and rises again. If both requests rise in the same
cycle, the frame is started. The requests must be synchronous to `clk`.

| port | direction | meaning |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | asynchronous reset, active low: every output goes low at once |
| expose_req | input | start of exposure: reset both pixel rows |
| frame_req | input | wake, freeze and read the block |
| en frz shr rst0 rst1 rstb sel0 sel1 selb | output | EN and the pixel controls |
| s0 s1 zs0 zs1 r zr c00 c01 c10 c11 o00 o01 o10 o11 zo | output | X holds and the transconductor input clamp |
| sa zsa ra zra | output | mean holds |
| adc | output | ADC sample strobe, high while the ADC's sampling switch is closed |
| busy | output | high from a taken request until the sequencer is idle again |

Every output comes straight from a flip-flop, so no decode glitch reaches the level shifters. The
design holds 44 register bits: 29 controls, `busy`, a 10-bit cycle counter, a 2-bit state and two
request samples. Yosys maps it to 45 flip-flops among 414 cells. `make seq` lints, synthesises and
runs the testbench, which compares every cycle with `tb/expected/` and is the `seq_bench` bench.
`flow/run.sh` (`make flow`) takes it through the kit's stock OpenROAD flow at the slow and fast
library corners with a 5% derate, and `doc/ferla_seq.png` shows the routed block.

## Model

`ferla/model.py` writes the column as the equations of its blocks. Each transconductor gives
I = k (V - Vos)/R, never below zero, with R its degeneration string, k its copy path's gain and Vos
its offset, and the reference cell gives Iref the same way from VREFP - VREFN. The quad sets
IE1 IE3 A2 A4 = IE2 IE4 A1 A3 with IE3 + IE4 = Iref, and each diode also feeds the base of the
device above it (IE1 = Ix + IE3/(beta+1)), which is a quadratic in IE4. OUT is
VOREF + (Vos,buf + RL alpha IE4)/(1 - g), where the output amplifier leaves its summing node at
Vos,buf + g (OUT - VOREF) above VOREF. A hold hands its transconductor gain X + offset.

The `model` bench (`python3 -m ferla.model_bench`) fits it at each corner from block benches that
it runs itself on the corner's netlist, drawn core included:

| term | block bench |
|---|---|
| R of the three strings, RL | the core powered down, half of full scale across each string |
| k and Vos of the X and X0 cells | the current into VTOP as each cell is swept from 2% to full scale with the other cell off |
| beta of the quad | the current into VTOP with both cells off, which is Iref/(beta+1) |
| Iref, k and Vos of the reference cell | OUT - Vsum with X at full scale and X0 off, at two references |
| Vos,buf and g of the output amplifier | the summing node at both ends of Y |

The same ngspice run sweeps the held chain (bias, core, output amplifier, inputs held) over the
transfer grid in 1% steps, and `agree_pct_fs` is the largest difference between the model's and
the transistors' transfer error at the 21 grid points. The bench notes every fitted term outside
its design window (an offset beyond 15 mV, a copy gain 10% off, RL/R beyond 6 +- 0.3, and so on)
and every cell that leaves its straight line by more than 0.5% of full scale, and a parameter file
holding such a term is refused when a script reads it. The planted fault `keepalive_share`, a
slip that gives the X cell's iout path a standing-share sink of 4 units where 3 leave its
keep-alive, shows as an X cell offset of +35 to +43 mV, and the model then leaves the held chain
by 2.53, 3.48 and 1.72% FS at tt, ss_cold and ff_hot (faults check of the clean-clone CI of commit
5d7f88e). The holds' terms are not fitted in CI. `make model-check` fits them from the hold bench
and compares the model with the column's transfer bench.

The model also carries the mismatch that the design review measured (Review of release 0.2, W1
and W4): 10% of area a npn unit with 64 units a quad device, 1.58% on each copy gain, 0.94% on
Iref, 2.83 mV on each cell's offset, 25 nA of residual current at X = 0, 2.3 mV on the output
amplifier and 0.12% on RL/R. It prints the sigma that these give at X = X0 = 30% and at X = 2%,
X0 = 10%, and the output noise, the held chain's .noise with the kT/C of both resets of the pixel,
of the holds and of the column follower's sampled noise added (an estimate). `make scene` renders
the synthetic HDR scene in `tests/cases/scene.csv` through the fitted model of each corner, with
each column slice's mismatch drawn from a fixed seed, into `doc/scene.png`.

## Results

The figures below were made by one whole `.ci/run` of commit 5d7f88e in a clean clone with an
empty HOME, on 8 cores: 2738 s wall. `signoff run signoff/ferla.toml` took 2684 s and 16,398 CPU
seconds, and `signoff run signoff/ferla_core.toml` ran beside it in 185 s; 215 unit tests passed.
That is over the specification's 30 minute aim for CI, which is listed in `signoff/pending`.
Every column bench simulated the drawn core, extracted by Magic and merged by `make merged` (see
Layout), with the other blocks from their schematics. The chain ran the sequencer itself through
d_cosim. `signoff run signoff/ferla.toml` ended in SIGNOFF OPEN, with settling and
output_mismatch missed and listed in `signoff/pending`. Its three planted faults (the bias kick
phase, the sequencer's reset sample overlapping its select, and the model's `keepalive_share`)
were caught. `signoff run signoff/ferla_core.toml` ended in SIGNOFF PASS, with its planted layout
fault caught. `doc/transfer_tt.png` was drawn from that run's transfer bench at tt, with the ideal
law beside each X0, and `doc/datasheet.md` has the other curves. Margin is the distance to the
limit at the worst corner, as a share of the limit.

| row | limit | tt | ss_cold | ff_hot | margin | status |
|---|---|---|---|---|---|---|
| function_typical: chain run by the sequencer, four reads from the photocurrents, one dim | at most 3 % FS | 1.25 | | | 58 % | met |
| function_corners | at most 3 % FS | 1.25 | 1.04 | 1.35 | 55 % | met |
| transfer_error: X swept at X0 = 10, 30, 60 % | at most 3 % FS | 2.17 | 1.51 | 2.45 | 18 % | met |
| output_mismatch: sigma at X = X0 = 30 % (30 seeds, tt) | at most 1 % FS | 1.35 | | | -35 % | missed, pending |
| output_swing | at least 1.0 V | 1.184 | 1.194 | 1.179 | 18 % | met |
| settling to 0.5 % FS into 2 pF, after 3.2 us of hold | at most 1 us | 0.93 | 0.79 | 1.12 | -12 % | missed at ff_hot, pending |
| wake_up: the slower of the reads at Y = 0.2 and Y = 0.8 | at most 5 us | 2.87 | 3.60 | 3.20 | 28 % | met |
| active_current (tt only) | at most 260 uA | 183.6 | | | 29 % | met |
| powerdown_current (ff_hot only) | at most 200 nA | | | 18.4 | 91 % | met |
| npn_vce | at most 1.5 V | 0.90 | 0.81 | 0.99 | 34 % | met |
| buffer_phase_margin (ten cases) | at least 60 deg | 74.2 | 77.5 | 67.3 | 12 % | met |
| gm_phase_margin (seven cases) | at least 45 deg | 57.8 | 47.8 | 52.7 | 6 % | met |
| aux_phase_margin: the VTOP regulator over seven cases; the midpoint followers stay below unity gain | at least 45 deg | 63.8 | 73.5 | 53.7 | 19 % | met |
| bias_startup | at least 0.9 | 0.997 | 0.997 | 0.997 | 11 % | met |
| output_noise (stretch, tt only) | at most 1 mV rms | 0.99 | | | 1 % | met |
| model_agreement: model against the held chain over the transfer grid | at most 1 % FS | 0.158 | 0.051 | 0.307 | 69 % | met |
| core_transfer, extracted core from held inputs | at most 3 % FS | 0.42 | 0.47 | 0.47 | 84 % | met |
| logic_bench, logic_checks, logic_reset (Icarus) | 0 failures, 50 checks, 0 unknown | 0, 4417, 0 | | | | met |
| logic_route, logic_slack_slow, logic_slack_fast (OpenROAD) | 0 violations, slacks of 0 ns | 0, 0.4649 ns, 0.1945 ns | | | | met |

The stability bench runs ten cases. With the ADC switch closed onto its 2 pF, X steps through 0,
2% and full scale at X0 = 30%, X0 through 0, 2% and full scale at X = 30%, and one case takes
X = X0 = 0, the clamped state between reads; with the switch open, only the output amplifier's
loop is run, at X = 0, 2% and full scale. gm_phase_margin and aux_phase_margin are the worst over
the seven closed cases: the X0 cell's low string end at X0 = full scale at ss_cold (47.8 deg), and
the VTOP regulator at X = X0 = 0 at ff_hot (53.7 deg).

The model's mismatch terms give an output sigma of 1.10% FS at X = X0 = 30% at tt, beside the
mismatch bench's 1.35% FS on seeds 1 to 30, and 3.06% FS at X = 2%, X0 = 10%, where the review of
release 0.2 measured 3.56% FS over 16 seeds. Its noise estimate, which also counts the pixel's two
resets and the column follower's sampled noise, is 1.054 mV rms at tt, over the 1 mV of the
stretch row that the noise bench meets at 0.99 mV rms without those terms. Release 0.3 is not cut:
settling at ff_hot waits for the dim-read repair, and output_mismatch, which has no recorded
attempt on the extracted core yet, for the offset cancellation and the larger matched devices.

The slowest read at tt is the dark read (X = 0 after X = 0.8, X0 = 20%), 0.93 us, because the read
sequence, which samples each pixel's reset with its select open (design review row W3), leaves a
common offset of about +4.2 mV on the transconductor inputs at X = 0 (design failure note
"Dim-point offset after the corrected read sequence"). The same offset makes X = 2% at X0 = 10%
the transfer sweep's worst point at every corner. At ss_cold and ff_hot the dim read (X = 2% at
X0 = 10%) is the slowest, 0.79 and 1.12 us. In the chain, the first frame after power-up, the
mean's reset sample lay within 0.07 mV and each pixel's within 0.33 mV of its settled level when
its clamp opened, at every corner.

On the schematic core the mismatch bench gave 0.93 % FS on the same 30 seed numbers (`signoff
sim --schematic` at commit 61c7c26), and a second draw of 30 seeds (`--seed 2`) gave 1.17 % FS on
the extracted core and 1.04 % FS on the schematic, so output_mismatch needs larger matched
devices. In the ferla_core run the core bench's step from X = -5 mV settled in 1.09, 1.11 and
1.13 us at tt, ss_cold and ff_hot, and the vce bench shows the quad briefly leaving forward-active
during the reads (highest VBC 0.46, 0.59 and 0.27 V, settled VBC 0.23 V or less); both are in
`signoff/pending`. The noise figure is an estimate: .noise of the held chain with the sampled kT/C
of the 0.5 pF holds added.

## Layout

The drawn core passed DRC (kit deck, 0 errors), LVS (circuits match) and extraction in the CI run
above, on 0.283 mm2 with 8.54 pF of wiring capacitance (the sum of the parasitic capacitors in
Magic's netlist of that run). Its planted layout fault (a quad unit's emitter on its collector net) was caught by LVS.
`layout/ferla_core.py` places the kit's devices and draws the wires, with the quad
common-centroid in a ring of dummies. Q1 shares its rows with Q3 and Q2 with Q4, so the log nodes
ix and ix0 each run in half of the quad's channels, whose tracks sit at 2 um pitch.
`doc/ferla_core.png`, drawn by `make layout-png` from the layout of commit 5d7f88e, shows it.

The column benches simulate `build/merged/ferla_core.spice`, which `make merged` writes from
Magic's netlist (`signoff extract`). Parallel MOS units become one instance with m, shorted
dummies are dropped, the npn units get selft=0 as in the schematic, and couplings under 3 fF
between two signal nets are moved to VSS at both ends. signoff matches that netlist to the
schematic in every run. On the core bench at tt it lies within 0.004 % FS of Magic's own netlist
at every point. The settle bench at tt took 316 s on it in the run above, where Magic's own netlist
had not finished after 20 minutes (design failure note "Column benches too slow on the extracted
core").

The crossings are in `doc/crossings.md`, run with the drawn core at commit 1ce6ee9 (`make
crossings`). Every figure is met at the four crossings that run the block benches, the
transconductor loops with as little as 47.6 deg at slow and cold with the highest supply. The wake
bench at fast, hot and 3.0 V ran with a 1 ns step limit, since ngspice stopped at the bench's own
(design failure note "Wake bench stops at the fast, hot, low-supply crossing"). At the hot
slow-passive crossing (slow MOS and passives, 3.0 V, 105 C) settling took 1.002 us, over the limit,
and is listed in `signoff/pending`. The dim chain, the first frame after power-up from 0 V in a
block whose mean is near 10% FS, reads the law within 1.85 to 2.94% FS (worst read) at every
crossing and sign-off corner, with the mean's and the pixels' reset samples within 0.16 mV of their
settled levels (design failure note "First frame after power-up: reset samples short"). The mismatch breakdown in `doc/mismatch_breakdown.md`
was run on the schematic core at an earlier commit, which it names, and has not been rerun. The
step-limit convergence of the transfer bench is in the design failure note "Transient stops after
control edges".

Each bench's wall time in that run, from its run folders (`scripts/bench_times.py`), with
several benches side by side on 8 cores. Every edge of the sequencer's clock is a breakpoint of
the chain (design failure note "Chain stops at the sequencer's edges"). The faults check took
274 s after the benches, most of it the model bench rerun with `keepalive_share` at each corner.
Alone on this machine, the core bench at tt took 102 s at commit 5d7f88e and 102 s at commit
af718d0, whose transconductors still had the smaller CH and CL (runs made for this comparison),
against 143 s in this run beside the other benches and 101 s beside them in the CI of commit
3b4bc2f. Part of the rise since that run is thus this machine's pace; the stability bench also
runs ten cases where it ran six, and the vce bench's step limit is 5 ns where it was 10 ns (design
failure note "vce bench stops in sleep at ff_hot").

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| mismatch | 3830 s in 30 runs | | |
| transfer | 1088 s | 1102 s | 995 s |
| stability | 818 s | 900 s | 862 s |
| chain | 755 s | 762 s | 725 s |
| vce | 455 s | 466 s | 410 s |
| settle | 316 s | 339 s | 302 s |
| wake | 249 s | 297 s | 226 s |
| swing | 209 s | 232 s | 206 s |
| supply | 217 s | | |
| seq_flow | 207 s | | |
| model | 82 s | 122 s | 59 s |
| startup | 24 s | 24 s | 19 s |
| pdown | | | 27 s |
| noise | 11 s | | |
| seq_bench | 1 s | | |
| core (ferla_core.toml) | 143 s | 156 s | 149 s |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its d_cosim model and `vlnggen`
script, Verilator and g++, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's
sign-off tool, which this project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

    make main      # the chain and the transfer sweep at tt side by side, and their plot build/main/transfer_tt.png (11 minutes in the clone of 3b4bc2f)
    make layout    # the drawn core, build/layout/ferla_core.gds
    make merged    # the drawn core, extracted and merged for the column benches
    make cosim     # the sequencer compiled for ngspice's d_cosim, build/cosim/
    make seq       # the sequencer linted, synthesised and run in its Icarus testbench
    make flow      # the sequencer through the stock OpenROAD flow, build/flow/
    make scene     # the HDR test scene through each corner's fitted model, doc/scene.png
    make model-check   # the model against the column's transfer bench at one corner, doc/model_check.md
    make model-records RUN=build/signoff/ferla   # the model's fine-grid linearity and noise spectrum at each corner
    make datasheet-plots RUN=build/signoff/ferla   # the datasheet's curves from a sign-off run
    make check     # the tests that .ci/run calls: tables, the sequence's spacing and generated files, unit tests
    bash .ci/run   # what CI runs: installs, make check, make merged, make cosim, then signoff run on each configuration


`make sim BENCH=NAME CORNER=tt` runs one bench at one corner, and `make tables` writes the gm/ID,
ft, VBE and beta tables that the devices were sized from into `build/tables/`.

## Files

| path | content |
|---|---|
| cells/ | one subcircuit a block, and ferla_column.spice |
| rtl/ | the sequencer, ferla_seq.sv |
| tb/ | the sequencer's Icarus testbench and its expected outputs, generated by scripts/controls.py |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | the ngspice decks that signoff runs, their shared parts, and the sequencer's d_cosim wrapper |
| ferla/ | the control sequence (`ferla/sequence.py`), the figures computed from the decks' results (`python3 -m ferla.post BENCH`), the model (`ferla/model.py`) and its bench (`python3 -m ferla.model_bench`) |
| layout/ | the script that draws ferla_core |
| scripts/ | sizing tables, frame controls, merged core netlist, transfer plot, layout picture |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet, design review, design failures, records and plots |
| tests/ | unit tests of the measurement code, the model and the scripts, with their cases and the HDR test scene |
