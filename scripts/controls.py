#!/usr/bin/env python3
"""Write the control sequences of the FERLA benches: benches/frame.inc and benches/reads.inc."""
import argparse

# the input clamp within a read ends before the crowbar; after the read it closes
# again 20 ns after the select opens
CLAMP_END = "380n"
SELECT_END = "400n+thold"
RELEASE = SELECT_END + "+20n"

# one read of hold k, from its start tr: clamp, select, reset sample, crowbar, ADC
READ = [
    ("zo", "0", CLAMP_END),
    ("o", "0", SELECT_END),
    ("zr", "150n", "330n"),
    ("r", "150n", "370n"),
    ("c", "400n", "400n+thold"),
    ("adc", "400n", "400n+tadc"),
]

# one signal sample onto a hold, from its start; the top plate lets go first
SAMPLE = [("s", "0", "180n"), ("zs", "0", "140n")]

# The mean's sample is longer: its column charges four holds through a 5 uA sink.
MEAN_SAMPLE = [("s", "0", "400n"), ("zs", "0", "360n")]

# the frame's four reads: slot, pixel, row
PIXELS = [(0, "00", "0"), (1, "01", "0"), (2, "10", "1"), (3, "11", "1")]

# every 1.2 V control input of the macro, and the ADC switch of the benches
INPUTS = ["en", "frz", "shr", "rst0", "rst1", "rstb", "sel0", "sel1", "selb", "s0", "s1", "zs0", "zs1",
          "r", "zr", "c00", "c01", "c10", "c11", "o00", "o01", "o10", "o11", "zo", "sa", "zsa", "ra", "zra"]

# column-driven benches: slots whose levels the bench sets as x1.. and a1..
SLOTS = 24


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
    table = {name: [] for name in INPUTS + ["adc"]}
    table["en"].append(("ten", "tend"))

    # signals of row 1, then row 0, just before the freeze
    for row, start in (("1", "tf-450n"), ("0", "tf-200n")):
        for name, begin, end in shifted(SAMPLE, start, {"s": "s" + row, "zs": "zs" + row}):
            table[name].append((begin, end))
        table["sel" + row].append((start, f"{start}+220n"))

    # freeze, share the exposure caps onto the blind node, sample the mean, then its reset
    table["frz"].append(("tf", "tm+480n"))
    table["shr"].append(("tf+20n", "tm+440n"))
    table["selb"].append(("tf+30n", "tm+400n"))
    for name, begin, end in shifted(MEAN_SAMPLE, "tf+30n", {"s": "sa", "zs": "zsa"}):
        table[name].append((begin, end))
    table["rstb"].append(("tm", "tm+100n"))
    for name, begin, end in shifted(READ, "tm", {"zr": "zra", "r": "ra"}):
        if name in ("zra", "ra"):
            table[name].append((begin, end))

    # pixel reset before the exposure
    table["rst0"].append(("tpr", "tpr+1u"))
    table["rst1"].append(("tpr", "tpr+1u"))

    # four reads, each resetting its row and sampling the reset level
    for slot, pixel, row in PIXELS:
        start = f"tr{slot}"
        table["rst" + row].append((start, f"{start}+100n"))
        table["sel" + row].append((start, f"{start}+400n"))
        for name, begin, end in shifted(READ, start, {"o": "o" + pixel, "c": "c" + pixel}):
            if name != "zo":
                table[name].append((begin, end))

    # The transconductor inputs stay clamped whenever no hold is selected, from
    # wake-up on. Left open they drift far from VCM, the X cell's mirror shuts
    # off, and the first read after wake-up starts from that state.
    starts = ["ten"] + [f"tr{slot - 1}+{RELEASE}" for slot in range(1, len(PIXELS))]
    for slot, begin in enumerate(starts):
        table["zo"].append((begin, f"tr{slot}+{CLAMP_END}"))
    table["zo"].append((f"tr{len(PIXELS) - 1}+{RELEASE}", "tend"))
    return table


# Corners inside each 1 ns edge and over the 3 ns after it. ngspice breaks its step at every
# corner, so no step spans a level shifter's flip, which follows its input within 2 ns.
EDGE = [("0.25n", 0.25), ("0.5n", 0.5), ("0.75n", 0.75), ("1n", 1.0), ("1.5n", 1.0), ("2n", 1.0), ("3n", 1.0)]


def level(low, high, share):
    """The expression share of the way from low to high."""
    if share == 0:
        return low
    if share == 1:
        return high
    return f"{{{low.strip('{}')}+{share}*({high.strip('{}')}-{low.strip('{}')})}}"


def edge(time, low, high):
    """Corners of one edge from low to high starting at time."""
    points = [f"{{{time}}} {low}"]
    points += [f"{{{time}+{offset}}} {level(low, high, share)}" for offset, share in EDGE]
    return " ".join(points)


def pwl(node, windows, high, low="0"):
    """A source high over each window, the windows given in time order."""
    points = [f"0 {low}"]
    for start, stop in windows:
        points += [edge(start, low, high), edge(stop, high, low)]
    return [f"V{node} {node}_src 0 PWL({' '.join(points)})", f"R{node} {node}_src {node} 1k"]


def slotted(node, start, stop, high, low="0"):
    """A window in every read slot from tread, one slot every tslot."""
    windows = [(plus(f"tread+{slot}*tslot", start), plus(f"tread+{slot}*tslot", stop)) for slot in range(SLOTS)]
    return pwl(node, windows, high, low)


def clamp_lines(clamp_end, select_end):
    """The input clamp of the column-driven benches: closed 1.5 us before the first slot,
    once the logic is up in every deck, and again 20 ns after each slot's select opens,
    until the next slot's clamp ends."""
    windows = [("tread-1.5u", plus("tread", clamp_end))]
    for slot in range(1, SLOTS):
        windows.append((plus(f"tread+{slot - 1}*tslot", f"{select_end}+20n"), plus(f"tread+{slot}*tslot", clamp_end)))
    return pwl("zo", windows, "{vddd}")


def frame_lines():
    lines = [
        "* Pixel frame controls. Generated by scripts/controls.py: edit that script, not this file.",
        "* Times: tpr pixel reset, ten wake, tf freeze, tm mean reset, tr0 to tr3 reads of P00, P01, P10, P11, tend.",
        "* The deck sets thold (crowbar held) and tadc (ADC switch closed).",
    ]
    for name, windows in sorted(frame_windows().items()):
        if name == "adc":
            lines += pwl("adc", windows, "{vdd}")
            lines += pwl("adcb", windows, "0", low="{vdd}")
        elif windows:
            lines += pwl(name, windows, "{vddd}")
        else:
            lines += [f"V{name} {name} 0 0"]
    return lines


def reads_lines():
    """Column-driven reads: every slot samples X0 on colavg and X on cola, then reads hold 00 and mean hold 00."""
    lines = [
        "* Column-driven read slots. Generated by scripts/controls.py: edit that script, not this file.",
        "* Slot j (1 to %d) starts at tread+(j-1)*tslot and shows X = xj on cola and X0 = aj on colavg." % SLOTS,
        "* X0 and X are sampled onto mean hold 00 and pixel hold 00 with the frame's own windows, both",
        "* ending at 400n, and read through the frame's own read sequence from 420n. The deck sets",
        "* tread, tslot, thold and tadc, and the slot levels after this file. EN is the deck's.",
    ]
    lines.append(".param " + " ".join(f"x{j}=0" for j in range(1, SLOTS + 1)))
    lines.append(".param " + " ".join(f"a{j}=0" for j in range(1, SLOTS + 1)))

    # sample X and X0 alike, then read hold 00
    used = {}
    for name, begin, end in shifted(SAMPLE, "220n", {"s": "s0", "zs": "zs0"}) + shifted(MEAN_SAMPLE, "0", {"s": "sa", "zs": "zsa"}):
        used[name] = (begin, end)
    for name, begin, end in shifted(READ, "420n", {"o": "o00", "c": "c00"}):
        used[name] = (begin, end)
        if name in ("zr", "r"):
            used[name + "a"] = (begin, end)
    for name in INPUTS:
        if name == "en":
            continue
        if name == "zo":
            lines += clamp_lines(used["zo"][1], used["o00"][1])
        elif name in used:
            lines += slotted(name, *used[name], "{vddd}")
        else:
            lines.append(f"V{name} {name} 0 0")
    lines += slotted("adc", *used["adc"], "{vdd}")
    lines += slotted("adcb", *used["adc"], "0", low="{vdd}")

    # Pixel-like followers on the X and mean columns: a column level of vdd - x*fs/gain gives about x of
    # full scale. Their drain, vcol, is the deck's to tie to the bench supply or to VDD.
    lines += [
        ".param fs=0.8 gain=0.845",
        "Xfola vcol gxa cola vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u",
        "Xfolv vcol gxv colavg vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u",
        "Rgxa gxa_src gxa 10k",
        "Rgxv gxv_src gxv 10k",
    ]
    for node, level, begin in (("gxa", "x", "180n"), ("gxv", "a", "-40n")):
        points = ["0 {vdd}"]
        for j in range(1, SLOTS + 1):
            start = f"tread+{j - 1}*tslot"
            value = f"{{vdd-{level}{j}*fs/gain}}"
            edge = start + (begin if begin.startswith("-") else "+" + begin)
            points.append(f"{{{edge}-10n}} {{vdd}} {{{edge}}} {value} {{{start}+420n}} {value} {{{start}+430n}} {{vdd}}")
        lines.append(f"V{node} {node}_src 0 PWL({' '.join(points)})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frame", default="benches/frame.inc")
    parser.add_argument("--reads", default="benches/reads.inc")
    args = parser.parse_args()
    for path, lines in ((args.frame, frame_lines()), (args.reads, reads_lines())):
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"controls: wrote {path} ({len(lines)} lines)")


if __name__ == "__main__":
    main()
