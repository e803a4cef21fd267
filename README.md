# FERLA

FERLA is one column slice of a local tone-mapping readout for an HDR image sensor in IHP SG13G2.
It reads a pixel's double-sampled value X and the mean X0 of its 2x2 block, and hands the ADC

    Vout = VOREF + VFS * X/(X + X0),   VOREF = 1.2 V,  VFS = 1.2 V

so that Y = X/(X+X0), the Michaelis-Menten law of retinal adaptation, spans 1.2 V of output.
The division is done by a four-transistor npn13G2 translinear loop, so the gains of the holds and
of the X and X0 transconductors cancel, and the output scale rests on a ratio of matched rppd
resistors. The macro runs from 3.0 to 3.6 V and -40 to 105 C, sleeps between frames and wakes in a
fixed time.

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
| ferla_pixels | four 3T pixels with transmission-gate selects, an exposure MIM on each photodiode, and the blind pixel on pixel 00's MIM node; the four MIMs are shorted together after the freeze and hold the block mean. Also the three 5 uA column sinks |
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
| VCM, VREFP, VREFN, VOREF | input | 1.4, 1.8, 1.0, 1.2 V | gate loads only |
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
input pins see only NMOS. With VDDD absent, a weak pull-up and an unequal latch hold every output in
its safe state (switches open, EN low) while VDD ramps.

## Operation

The pixels are reset with their MIMs connected, and the macro may sleep through the exposure. EN
rises 5 us before the freeze. The signals of row 1 and then row 0 are sampled onto their holds,
the freeze opens the MIM switches, the MIMs are shorted onto the blind node, and the mean is
sampled onto all four mean holds at once, reset with the MIMs still shorted, and its reset level
sampled. Each read k then clamps both transconductor inputs to VCM, selects pixel hold k and mean
hold k, resets its pixel's row, samples the reset level and closes both crowbars on one edge, which
puts VCM +- X/2 and VCM +- X0/2 on the transconductors. The ADC samples OUT 1 us later.
Whenever no hold is selected, from wake-up to the first read and from 20 ns after each read's
select opens to the next read's crowbar, the transconductor inputs stay clamped to VCM, so the
transconductors idle at X = 0 and a read never starts from an input left open.
`benches/frame.inc` and `benches/reads.inc`, generated by `scripts/controls.py`, give the exact times.

## Results

The figures below were made by one whole `.ci/run` of commit 6766c1c in a clean clone with an
empty HOME (1417 s on 8 cores, 60 unit tests passed). Its `signoff run signoff/ferla_core.toml`
ended in SIGNOFF PASS. Its `signoff run signoff/ferla.toml` left only the model and logic rows
open, but failed its planted start-up fault, whose ss_cold run could not be measured; the start-up
figure was then made to read 0 for a start that never comes up (commit 972a29f), and the fault is
caught at tt and ss_cold. A whole clean-clone run of 972a29f (1063 s) then ended in SIGNOFF OPEN
for the column and SIGNOFF PASS for the core. Every column figure is from the schematic, because the column benches
still simulate the schematic core (see Layout). The core_transfer row is from the extracted core.
Margin is the distance to the limit at the worst corner, as a share of the limit.

| row | limit | tt | ss_cold | ff_hot | margin | status |
|---|---|---|---|---|---|---|
| function_typical: chain, four reads from the photocurrents, one dim | at most 3 % FS | 1.04 | | | 65 % | met |
| function_corners | at most 3 % FS | 1.04 | 1.10 | 1.27 | 58 % | met |
| transfer_error: X swept at X0 = 10, 30, 60 % | at most 3 % FS | 1.88 | 1.54 | 2.14 | 29 % | met |
| output_mismatch: sigma at X = X0 = 30 % (30 seeds, tt) | at most 1 % FS | 0.93 | | | 7 % | met |
| output_swing | at least 1.0 V | 1.192 | 1.195 | 1.189 | 19 % | met |
| settling to 0.5 % FS into 2 pF, after 3.2 us of hold | at most 1 us | 0.70 | 0.75 | 0.93 | 7 % | met |
| wake_up | at most 5 us | 2.70 | 3.16 | 2.62 | 37 % | met |
| active_current (tt only) | at most 260 uA | 196.7 | | | 24 % | met |
| powerdown_current (ff_hot only) | at most 200 nA | | | 19.4 | 90 % | met |
| npn_vce | at most 1.5 V | 0.77 | 0.80 | 0.84 | 44 % | met |
| buffer_phase_margin (six cases) | at least 60 deg | 71.1 | 72.8 | 67.1 | 12 % | met |
| gm_phase_margin (three cases) | at least 45 deg | 64.0 | 51.6 | 60.0 | 15 % | met |
| bias_startup | at least 0.9 | 0.997 | 0.997 | 0.997 | 11 % | met |
| output_noise (stretch, tt only) | at most 1 mV rms | 0.90 | | | 10 % | met |
| core_transfer, extracted core | at most 3 % FS | 0.42 | 0.47 | 0.47 | 84 % | met |
| model_agreement | at most 1 % FS | | | | | model not built, pending |
| logic rows | | | | | | sequencer not built, pending |

The drawn core passed DRC (kit deck, 0 errors), LVS (circuits match) and extraction in the same
run, on 473 x 587 um (0.278 mm2). Its planted layout fault (a quad unit's emitter on its collector
net) was caught by LVS. The noise figure is an estimate: .noise of the held chain with the sampled
kT/C of the 0.5 pF holds added. The transfer plot `doc/transfer_tt.png` was drawn from the
transfer bench's tt run of that same CI run. The crossings are in `doc/crossings.md`, the mismatch
breakdown in `doc/mismatch_breakdown.md`, and the step-limit convergence of the transfer bench in
the design failure note "Transient stops after control edges".

Each bench's wall time in that run, from its run folders (`scripts/bench_times.py`), with
several benches side by side on 8 cores:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| transfer | 798 s | 763 s | 749 s |
| mismatch | 2910 s in 30 runs | | |
| stability | 260 s | 290 s | 222 s |
| chain | 255 s | 256 s | 248 s |
| vce | 252 s | 264 s | 237 s |
| settle | 216 s | 232 s | 198 s |
| wake | 178 s | 178 s | 172 s |
| supply | 142 s | | |
| swing | 123 s | 130 s | 113 s |
| startup | 20 s | 20 s | 17 s |
| noise | 8 s | | |
| pdown | | | 23 s |
| core (extracted core) | 84 s | 94 s | 84 s |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with numpy, scipy, matplotlib
and pytest, and `signoff`, the project's sign-off tool, which this project needs and does not
contain. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

    make main      # the chain and the transfer sweep at tt, and the plot doc/transfer_tt.png
    make layout    # the drawn core, build/layout/ferla_core.gds, and doc/ferla_core.png
    make check     # the tests that .ci/run calls: tables, generated control files, unit tests
    bash .ci/run   # what CI runs: installs, make check, make layout, then signoff run on each configuration


`make sim BENCH=NAME CORNER=tt` runs one bench at one corner, and `make tables` writes the gm/ID,
ft, VBE and beta tables that the devices were sized from into `build/tables/`.

## Files

| path | content |
|---|---|
| cells/ | one subcircuit a block, and ferla_column.spice |
| benches/ | the ngspice decks that signoff runs, and their shared parts |
| ferla/ | the figures computed from the decks' results (`python3 -m ferla.post BENCH`) |
| layout/ | the script that draws ferla_core |
| scripts/ | sizing tables, frame controls, transfer plot, layout picture |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |
| tests/ | unit tests of the measurement code, with their cases |
