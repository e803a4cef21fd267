"""FERLA column model"""
import dataclasses
import json
import math
import os
import sys

import numpy as np

from ferla import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

VOREF = 1.2
VFS = 1.2
FULL_SCALE = 0.8
VREF = 0.8


class ModelError(Exception):
    """A record that the model cannot be fitted from."""


@dataclasses.dataclass
class Cell:
    """Resistor-degenerated transconductor: I = copy*(V - offset)/string + residual, never below zero."""
    string: float
    copy: float = 1.0
    offset: float = 0.0
    residual: float = 0.0

    def current(self, volts):
        return np.maximum(self.copy * (np.asarray(volts, dtype=float) - self.offset) / self.string
                          + self.residual, 0.0)


@dataclasses.dataclass
class Quad:
    """Q1 to Q4 of the divider, each area relative to nominal, with one beta for all four."""
    beta: float
    areas: tuple = (1.0, 1.0, 1.0, 1.0)

    def divide(self, ix, ix0, iref):
        """Collector current of Q4 into the summing node.

        The loop sets IE1*IE3*A2*A4 = IE2*IE4*A1*A3, with IE3 + IE4 = Iref and each
        diode also feeding the base of the device above it: IE1 = Ix + IE3/(beta+1),
        IE2 = Ix0 + IE4/(beta+1). That is a quadratic in IE4."""
        a1, a2, a3, a4 = self.areas
        ratio = a1 * a3 / (a2 * a4)
        base = 1.0 / (self.beta + 1.0)
        ix, ix0 = np.asarray(ix, dtype=float), np.asarray(ix0, dtype=float)
        quadratic = base * (1.0 - ratio)
        linear = 2.0 * base * iref + ix + ratio * ix0
        constant = iref * (base * iref + ix)
        ie4 = 2.0 * constant / (linear + np.sqrt(np.maximum(linear ** 2 - 4.0 * quadratic * constant, 0.0)))
        return ie4 * (1.0 - base)


@dataclasses.dataclass
class Buffer:
    """Output amplifier around RL: Vsum - VOREF = offset + feedback*(Vout - VOREF)."""
    offset: float = 0.0
    feedback: float = 0.0


@dataclasses.dataclass
class Hold:
    """Column hold as the transconductor sees it: V = gain*X + offset."""
    gain: float = 1.0
    offset: float = 0.0


@dataclasses.dataclass
class Part:
    """One column at one corner."""
    corner: str
    temp: float
    x_cell: Cell
    x0_cell: Cell
    reference: Cell
    quad: Quad
    load: float
    buffer: Buffer
    x_hold: Hold = dataclasses.field(default_factory=Hold)
    x0_hold: Hold = dataclasses.field(default_factory=Hold)
    vref: float = VREF

    def iref(self):
        return self.reference.current(self.vref)

    def output(self, x, x0, holds=False):
        """Vout for inputs X and X0 in volts: at the transconductors, or at the column with holds=True."""
        x, x0 = np.asarray(x, dtype=float), np.asarray(x0, dtype=float)
        if holds:
            x = self.x_hold.gain * x + self.x_hold.offset
            x0 = self.x0_hold.gain * x0 + self.x0_hold.offset
        iout = self.quad.divide(self.x_cell.current(x), self.x0_cell.current(x0), self.iref())
        return VOREF + (self.buffer.offset + self.load * iout) / (1.0 - self.buffer.feedback)

    def error_pct_fs(self, x, x0, holds=False):
        """Transfer error against X/(X+X0), in % of VFS."""
        x, x0 = np.asarray(x, dtype=float), np.asarray(x0, dtype=float)
        return (self.output(x, x0, holds) - (VOREF + VFS * x / (x + x0))) / VFS * 100.0

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        """A part from to_json's text; every term must be a finite number."""
        def number(value):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TypeError(f"{value!r} is not a finite number")
            return float(value)

        try:
            data = json.loads(text)
            parts = {name: kind(**{key: number(value) for key, value in data.pop(name).items()})
                     for name, kind in (("x_cell", Cell), ("x0_cell", Cell), ("reference", Cell),
                                        ("buffer", Buffer), ("x_hold", Hold), ("x0_hold", Hold))}
            quad = data.pop("quad")
            areas = tuple(number(value) for value in quad["areas"])
            if len(areas) != 4:
                raise TypeError(f"{len(areas)} quad areas, expected 4")
            parts["quad"] = Quad(beta=number(quad["beta"]), areas=areas)
            corner = data.pop("corner")
            if not isinstance(corner, str):
                raise TypeError(f"corner {corner!r} is not a name")
            part = cls(corner=corner, **{key: number(value) for key, value in data.items()}, **parts)
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise ModelError(f"garbled model parameters ({error})") from None
        refuse(part)
        return part


# Mismatch, one sigma. The npn13G2 unit draws its area at 10% whatever its Nx, and a quad
# device is 64 units. The other sigmas were measured on the held core at X = X0 = 30% with one
# device group drawn at a time (make breakdown), and were read back through this model's own
# sensitivities; the offsets and residual currents are those of design review "Review of release
# 0.2", finding W1.
NPN_UNIT_AREA = 0.10
QUAD_UNITS = 64
COPY_GAIN = 0.0158
REFERENCE_GAIN = 0.0094
CELL_OFFSET = 2.83e-3
RESIDUAL_CURRENT = 25e-9
BUFFER_OFFSET = 2.3e-3
LOAD_RATIO = 0.0012


def draw(part, rng, size=None):
    """The same part with one draw of its mismatch, or with size draws at once as arrays."""
    normal = lambda sigma: rng.normal(0.0, sigma, size)
    areas = tuple(1.0 + normal(NPN_UNIT_AREA / math.sqrt(QUAD_UNITS)) for _ in range(4))

    def cell(nominal):
        return dataclasses.replace(nominal, copy=nominal.copy * (1.0 + normal(COPY_GAIN)),
                                   offset=nominal.offset + normal(CELL_OFFSET),
                                   residual=nominal.residual + normal(RESIDUAL_CURRENT))

    reference = dataclasses.replace(part.reference, copy=part.reference.copy * (1.0 + normal(REFERENCE_GAIN)))
    return dataclasses.replace(part, x_cell=cell(part.x_cell), x0_cell=cell(part.x0_cell), reference=reference,
                               quad=dataclasses.replace(part.quad, areas=areas),
                               load=part.load * (1.0 + normal(LOAD_RATIO)),
                               buffer=dataclasses.replace(part.buffer,
                                                          offset=part.buffer.offset + normal(BUFFER_OFFSET)))


def output_sigma(part, x, x0, draws=4000, seed=1):
    """Sigma of Vout over mismatch draws, in % of VFS."""
    values = draw(part, np.random.default_rng(seed), draws).output(x, x0)
    return float(np.std(values, ddof=1) / VFS * 100.0)


# noise

HOLD_CAP = 0.5e-12
PIXEL_CAP = 200e-15
FOLLOWER_GAIN = 0.85
FOLLOWER_FACTOR = 4.0 / 3.0


def sampled_noise(part, x, x0):
    """Variance at OUT, in V^2, of what each read samples: the kT/C of the pixel's two resets
    and of both hold caps, and the column follower's noise that the hold caps take with each sample.

    The mean's resets average four pixels' charge, so they count a quarter. The follower's
    sampled noise is taken as FOLLOWER_FACTOR*kT/C of the hold cap, for a follower and sink of
    equal gm with a channel factor of 2/3. This is an estimate, as ngspice has no periodic noise."""
    kt = BOLTZMANN * (part.temp + 273.15)
    gain_x = VFS * x0 / (x + x0) ** 2
    gain_x0 = VFS * x / (x + x0) ** 2
    hold = 2 * kt / HOLD_CAP * (1 + FOLLOWER_FACTOR)
    pixel = 2 * kt / PIXEL_CAP * FOLLOWER_GAIN ** 2
    return gain_x ** 2 * (hold + pixel) + gain_x0 ** 2 * (hold + pixel / 4)


def output_noise(part, freq, density, x, x0, low=1.0, high=10e6):
    """Rms output noise: the held chain's .noise density over low to high, with the sampled terms."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 2 or freq[0] > low * 1.001 or freq[-1] < high * 0.999:
        raise ModelError(f"the noise record does not cover {low:g} to {high:g} Hz")
    inside = (freq >= low) & (freq <= high)
    electronic = math.sqrt(float(np.trapezoid(density[inside] ** 2, freq[inside])))
    return electronic, math.sqrt(sampled_noise(part, x, x0))


def noise_spectrum(part, freq, density, x, x0, read_rate=1 / 2.1e-6):
    """Output noise density of the sampled output: the held chain's electronic density, with
    the sampled terms spread white from 0 to half the read rate, where the ADC folds them."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    white = math.sqrt(sampled_noise(part, x, x0) / (read_rate / 2))
    return np.sqrt(density ** 2 + np.where(freq <= read_rate / 2, white ** 2, 0.0))


# fit

# Design value and allowed distance of each fitted term. The model bench notes a fitted term
# outside its window, and a parameter file holding one is refused when it is read, because the
# part is then not the circuit whose equations the model writes.
WINDOWS = {
    "x_cell.copy": (1.0, 0.1),
    "x0_cell.copy": (1.0, 0.1),
    "reference.copy": (0.25, 0.025),
    "x_cell.offset": (0.0, 15e-3),
    "x0_cell.offset": (0.0, 15e-3),
    "reference.offset": (0.0, 15e-3),
    "load_ratio": (6.0, 0.3),
    "buffer.offset": (0.0, 15e-3),
    "buffer.feedback": (0.0, 0.01),
    "quad.beta": (1000.0, 950.0),
}

# farthest a cell's current may lie from its fitted line, over X = 2% to full scale,
# in parts of its full-scale current
LINE_RESIDUAL = 0.005


def line_fit(volts, current, low=0.02 * FULL_SCALE, high=FULL_SCALE):
    """Gain and offset of I = gain*(V - offset) over low to high, and the worst residual
    in parts of the fitted full-scale current."""
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three points from {low:g} to {high:g} V")
    slope, intercept = np.polyfit(volts[inside], current[inside], 1)
    if slope <= 0:
        raise ModelError(f"current falls with input (slope {slope:g} A/V)")
    residual = np.max(np.abs(current[inside] - (slope * volts[inside] + intercept))) / (slope * high)
    return float(slope), float(-intercept / slope), float(residual)


def reference_current(delta, top, off, load, rounds=50):
    """Iref at each reference from Vout - Vsum with X at full scale and X0 off, and the base
    share 1/(beta+1), solved together: Iref = delta/(load*(1-b)) * (2b*Iref + Ix)/(b*Iref + Ix),
    top = Ix + b*Iref and off = b*Iref at the last reference."""
    delta, top = np.asarray(delta, dtype=float), np.asarray(top, dtype=float)
    iref = delta / load
    share = off / iref[-1]
    for _ in range(rounds):
        ix = top - share * iref
        iref = delta / (load * (1.0 - share)) * (2 * share * iref + ix) / (share * iref + ix)
        share = off / iref[-1]
    return iref, share


def fit(corner, temp, strings, off, gm_x, gm_x0, ref):
    """A Part from the block benches' records, and notes of what departs from the design.

    strings: resistances of the X, X0 and reference strings and of RL, from the powered-down core;
    off: current into VTOP with both cells off (the quad's base current);
    gm_x, gm_x0: dicts of arrays 'v', 'top', 'out', 'sum', 'voref' over each cell's sweep, the other
    cell off; ref: the same over the references 'v', X at full scale and X0 off."""
    if off <= 0:
        raise ModelError(f"base current {off:g} A with both cells off")
    cells, notes = {}, []
    for name, record in (("x_cell", gm_x), ("x0_cell", gm_x0)):
        gain, offset, residual = line_fit(record["v"], np.asarray(record["top"]) - off)
        if residual > LINE_RESIDUAL:
            notes.append(f"{name} current {residual * 100:.2f}% of full scale off its line, "
                         f"more than {LINE_RESIDUAL * 100:g}%")
        string = strings[name]
        cells[name] = Cell(string=string, copy=gain * string, offset=offset)

    # output amplifier from both sweeps, at the two ends of Y
    out = np.concatenate([np.asarray(r["out"]) - np.asarray(r["voref"]) for r in (gm_x, gm_x0)])
    summing = np.concatenate([np.asarray(r["sum"]) - np.asarray(r["voref"]) for r in (gm_x, gm_x0)])
    if np.ptp(out) < 0.5:
        raise ModelError(f"the sweeps span only {np.ptp(out):.3f} V of output")
    feedback, offset = np.polyfit(out, summing, 1)
    buffer = Buffer(offset=float(offset), feedback=float(feedback))

    # reference cell and beta
    order = np.argsort(ref["v"])
    volts = np.asarray(ref["v"])[order]
    if len(volts) < 2 or abs(volts[-1] - VREF) > 1e-3:
        raise ModelError(f"the reference record must end at {VREF} V, it holds {list(volts)}")
    delta = (np.asarray(ref["out"]) - np.asarray(ref["sum"]))[order]
    iref, share = reference_current(delta, np.asarray(ref["top"])[order], off, strings["load"])
    slope, intercept = np.polyfit(volts, iref, 1)
    reference = Cell(string=strings["reference"], copy=float(slope * strings["reference"]),
                     offset=float(-intercept / slope))
    part = Part(corner=corner, temp=temp, x_cell=cells["x_cell"], x0_cell=cells["x0_cell"], reference=reference,
                quad=Quad(beta=1.0 / share - 1.0), load=strings["load"], buffer=buffer)
    return part, notes + outside(part)


def terms(part):
    """The fitted terms that WINDOWS bounds."""
    return {"x_cell.copy": part.x_cell.copy, "x0_cell.copy": part.x0_cell.copy,
            "reference.copy": part.reference.copy, "x_cell.offset": part.x_cell.offset,
            "x0_cell.offset": part.x0_cell.offset, "reference.offset": part.reference.offset,
            "load_ratio": part.load / part.reference.string, "buffer.offset": part.buffer.offset,
            "buffer.feedback": part.buffer.feedback, "quad.beta": part.quad.beta}


def outside(part):
    """Each fitted term outside its window, as text."""
    return [f"{name} {value:.4g} outside its design window {WINDOWS[name][0]:g} +- {WINDOWS[name][1]:g}"
            for name, value in terms(part).items()
            if not math.isfinite(value) or abs(value - WINDOWS[name][0]) > WINDOWS[name][1]]


def refuse(part):
    """Raise ModelError for any fitted term outside its window."""
    found = outside(part)
    if found:
        raise ModelError("fitted outside the design window: " + "; ".join(found))


# records too long for CI

def linearity(part, x0_values=(0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0), step=0.001):
    """(X, X0, Vout, error % FS) over X from one step to full scale at each X0, all in volts but the error."""
    x = np.arange(1, round(1 / step) + 1) * step * FULL_SCALE
    rows = [np.column_stack([x, np.full(x.size, x0 * FULL_SCALE), part.output(x, x0 * FULL_SCALE),
                             part.error_pct_fs(x, x0 * FULL_SCALE)]) for x0 in x0_values]
    return np.vstack(rows)


def main(argv):
    """python3 -m ferla.model FOLDER: from a model bench's run folder, write linearity.csv and
    noise_spectrum.csv there and print their summary."""
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m ferla.model FOLDER (a model bench's run folder)\n")
        return 2
    folder = argv[1]
    try:
        with open(os.path.join(folder, "model.json")) as handle:
            part = Part.from_json(handle.read())
        record = measure.read_table(os.path.join(folder, "noise.txt"), ["density"])
    except (OSError, ModelError, measure.MeasureError) as error:
        sys.stderr.write(f"ferla.model: {error}\n")
        return 1
    table = linearity(part)
    np.savetxt(os.path.join(folder, "linearity.csv"), table, delimiter=",", fmt="%.6g",
               header="x_v,x0_v,vout_v,error_pct_fs", comments="")
    for x0 in np.unique(table[:, 1]):
        rows = table[table[:, 1] == x0]
        inside = rows[rows[:, 0] >= 0.02 * FULL_SCALE]
        worst = inside[np.argmax(np.abs(inside[:, 3]))]
        print(f"{part.corner}: X0 {x0 / FULL_SCALE * 100:4.0f}%, worst error {worst[3]:+.3f} % FS at "
              f"X {worst[0] / FULL_SCALE * 100:.1f}% (model, X from 2% in 0.1% steps)")
    x = x0 = 0.3 * FULL_SCALE
    density = noise_spectrum(part, record["x"], record["density"], x, x0)
    np.savetxt(os.path.join(folder, "noise_spectrum.csv"), np.column_stack([record["x"], density]),
               delimiter=",", fmt="%.6g", header="freq_hz,density_v_per_rthz", comments="")
    electronic, sampled = output_noise(part, record["x"], record["density"], x, x0)
    print(f"{part.corner}: noise at X = X0 = 30%, {electronic * 1e3:.3f} mV rms electronic and "
          f"{sampled * 1e3:.3f} mV rms sampled (estimate); spectrum in noise_spectrum.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
