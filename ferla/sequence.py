"""FERLA control sequence: one table for the benches' PWL sources and the sequencer's expected outputs."""
import re

# sequencer clock period and the least spacing of two different edges, in ns
CLOCK_NS = 20
SPACING_NS = 20

# One read of hold k, from its start tr. The reset hold joins the column as the row
# reset starts, so the column can charge it from any earlier state (uncharged after
# power-up too) through the reset and the 220 ns after it. The reset level is sampled
# with the select open, top plate first; the select closes after r, the input clamp
# lets go 20 ns later, and the crowbar and the ADC follow 20 ns after that.
RESET_END = "340n"
SELECT_START = "360n"
CLAMP_END = "380n"
CROWBAR = "400n"
SELECT_END = CROWBAR + "+thold"
RELEASE = SELECT_END + "+20n"
READ = [
    ("zr", "0", "320n"),
    ("r", "0", RESET_END),
    ("o", SELECT_START, SELECT_END),
    ("c", CROWBAR, SELECT_END),
    ("adc", CROWBAR, CROWBAR + "+tadc"),
]

# the read of hold 00 in a column-driven bench's slot starts after both samples
SLOT_READ = "420n"

# one signal sample onto a hold, from its start; the top plate lets go first
SAMPLE = [("s", "0", "180n"), ("zs", "0", "140n")]

# The mean's sample is longer: its column charges four holds through a 5 uA sink.
MEAN_SAMPLE = [("s", "0", "400n"), ("zs", "0", "360n")]

# the frame's four reads: slot, pixel, row
PIXELS = [(0, "00", "0"), (1, "01", "0"), (2, "10", "1"), (3, "11", "1")]

# Every 1.2 V control input of the macro, then the ADC's sample strobe. This is
# also the bit order of the sequencer's output vector.
INPUTS = ["en", "frz", "shr", "rst0", "rst1", "rstb", "sel0", "sel1", "selb", "s0", "s1", "zs0", "zs1",
          "r", "zr", "c00", "c01", "c10", "c11", "o00", "o01", "o10", "o11", "zo", "sa", "zsa", "ra", "zra"]
OUTPUTS = INPUTS + ["adc"]

# Frame anchors in ns from the freeze, as the sequencer runs them: wake 5 us
# ahead, the mean's reset, four read slots of 2 us, and the crowbar and ADC times.
ANCHORS = {"ten": -5000, "tm": 460, "tr0": 1000, "tr1": 3000, "tr2": 5000, "tr3": 7000, "tend": 9000}
DURATIONS = {"tslot": 2000, "thold": 1100, "tadc": 1000}
PIXEL_RESET_NS = 1000


def plus(start, offset):
    """The expression start+offset, without zero terms."""
    terms = [term for term in (start, offset) if term != "0"]
    return "+".join(terms) or "0"


def shifted(steps, start, rename=None):
    """Windows of a step table moved to start, with names mapped through rename."""
    rename = rename or {}
    return [(rename.get(name, name), plus(start, begin), plus(start, end)) for name, begin, end in steps]


def frame_windows():
    """Each control's high windows over one pixel frame, as ngspice expressions."""
    table = {name: [] for name in OUTPUTS}
    table["en"].append(("ten", "tend"))

    # signals of row 1, then row 0, just before the freeze
    for row, start in (("1", "tf-460n"), ("0", "tf-200n")):
        for name, begin, end in shifted(SAMPLE, start, {"s": "s" + row, "zs": "zs" + row}):
            table[name].append((begin, end))
        table["sel" + row].append((start, f"{start}+220n"))

    # freeze, share the exposure caps onto the blind node, sample the mean, then its reset
    table["frz"].append(("tf", "tm+480n"))
    table["shr"].append(("tf+20n", "tm+440n"))
    table["selb"].append(("tf+40n", "tm+400n"))
    for name, begin, end in shifted(MEAN_SAMPLE, "tf+40n", {"s": "sa", "zs": "zsa"}):
        table[name].append((begin, end))
    table["rstb"].append(("tm", "tm+100n"))
    for name, begin, end in shifted(READ, "tm", {"zr": "zra", "r": "ra"}):
        if name in ("zra", "ra"):
            table[name].append((begin, end))

    # pixel reset before the exposure
    table["rst0"].append(("tpr", f"tpr+{PIXEL_RESET_NS}n"))
    table["rst1"].append(("tpr", f"tpr+{PIXEL_RESET_NS}n"))

    # four reads, each resetting its row and sampling the reset level
    for slot, pixel, row in PIXELS:
        start = f"tr{slot}"
        table["rst" + row].append((start, f"{start}+100n"))
        table["sel" + row].append((start, f"{start}+400n"))
        for name, begin, end in shifted(READ, start, {"o": "o" + pixel, "c": "c" + pixel}):
            table[name].append((begin, end))

    # The transconductor inputs stay clamped whenever no hold is selected, from
    # wake-up on. Left open they drift far from VCM, the X cell's mirror shuts
    # off, and the first read after wake-up starts from that state.
    starts = ["ten"] + [f"tr{slot - 1}+{RELEASE}" for slot in range(1, len(PIXELS))]
    for slot, begin in enumerate(starts):
        table["zo"].append((begin, f"tr{slot}+{CLAMP_END}"))
    table["zo"].append((f"tr{len(PIXELS) - 1}+{RELEASE}", "tend"))
    return table


UNITS = {"n": 1.0, "u": 1e3, "m": 1e6}


def evaluate(expression, values):
    """An expression of + and - terms, each a name from values or a number with an n, u or m suffix, in ns."""
    tokens = re.findall(r"[+-]|[^+-]+", expression.replace(" ", ""))
    total, sign, expect_term = 0.0, 1.0, True
    for token in tokens:
        if token in "+-":
            if not expect_term and token == "-":
                sign = -1.0
            elif not expect_term:
                sign = 1.0
            else:
                raise ValueError(f"unparsed expression {expression!r}")
            expect_term = True
            continue
        if not expect_term:
            raise ValueError(f"unparsed expression {expression!r}")
        if token in values:
            term = values[token]
        else:
            match = re.fullmatch(r"(\d+(?:\.\d+)?)([num]?)", token)
            if not match:
                raise ValueError(f"unknown term {token!r} in {expression!r}")
            term = float(match.group(1)) * UNITS.get(match.group(2), 1e9)
        total += sign * term
        sign, expect_term = 1.0, False
    if expect_term:
        raise ValueError(f"unparsed expression {expression!r}")
    return total


def sequencer_values(tf=0.0, tpr=0.0):
    """The anchors of one frame as the sequencer runs it, in ns, with the freeze at tf."""
    values = {name: tf + value for name, value in ANCHORS.items()}
    values.update(DURATIONS, tf=tf, tpr=tpr)
    return values


def numeric(table, values):
    """A window table with every time evaluated, as (name, start, end) in ns."""
    return [(name, evaluate(begin, values), evaluate(end, values))
            for name, windows in table.items() for begin, end in windows]


def spacing_faults(windows, spacing=SPACING_NS, grid=None):
    """Edges of different controls closer than spacing without being at the same
    instant, windows of one control that touch or overlap, and edges off the grid."""
    faults = []
    edges = sorted((time, name) for name, begin, end in windows for time in (begin, end))
    for index, (time, name) in enumerate(edges):
        for later, other in edges[index + 1:]:
            if later - time >= spacing - 1e-6:
                break
            if other != name and later - time > 1e-6:
                faults.append(f"{name} at {time:g} ns and {other} at {later:g} ns are {later - time:g} ns apart")
        if grid and abs(time / grid - round(time / grid)) > 1e-6:
            faults.append(f"{name} at {time:g} ns is off the {grid:g} ns grid")
    by_name = {}
    for name, begin, end in windows:
        if end <= begin:
            faults.append(f"{name} window from {begin:g} to {end:g} ns is empty")
        by_name.setdefault(name, []).append((begin, end))
    for name, spans in by_name.items():
        spans.sort()
        for (_, end), (begin, _) in zip(spans, spans[1:]):
            if begin - end < spacing - 1e-6:
                faults.append(f"{name} opens at {end:g} ns and closes again at {begin:g} ns")
    return faults


def vectors(windows, first, cycles, clock=CLOCK_NS):
    """Output vectors, bit k for OUTPUTS[k], at each clock cycle from time first."""
    rows = []
    for cycle in range(cycles):
        time = first + cycle * clock
        word = 0
        for name, begin, end in windows:
            if begin <= time < end:
                word |= 1 << OUTPUTS.index(name)
        rows.append(word)
    return rows


def frame_vectors():
    """The sequencer's outputs over one frame, from EN's first cycle to its last."""
    values = sequencer_values(tpr=-1e6)
    windows = [window for window in numeric(frame_windows(), values) if window[2] > values["ten"]]
    cycles = int(round((values["tend"] - values["ten"]) / CLOCK_NS))
    return vectors(windows, values["ten"], cycles)


def expose_vectors():
    """The sequencer's outputs over the pixel reset that starts an exposure."""
    windows = [window for window in numeric(frame_windows(), sequencer_values(tf=1e6, tpr=0.0))
               if window[1] < 1e5]
    return vectors(windows, 0.0, int(round(PIXEL_RESET_NS / CLOCK_NS)))
