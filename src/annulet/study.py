"""Neutralization study"""

import argparse
import math
import shutil
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

import matplotlib

from annulet import ngspice, sizing, ymodel
from annulet.documents import describe, markdown
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError
from annulet.kits import drawer
from annulet.ngspice import RunError

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402  (after the backend is chosen)

# The study's sweep: the benches' grid of 40 points a decade from 10 MHz, carried on to 20 GHz
SWEEP = (sizing.SWEEP[0], 20e9, sizing.SWEEP[2])

# Cx in multiples of each netlist's own Cgd: 21 steps from 0 to 2, five of them swept against frequency
STEPS = tuple(step / 10 for step in range(21))
PLOTTED = (0.0, 0.5, 1.0, 1.5, 2.0)

# The agreement judge: the frequencies, the factor, and the share of Cgd under which |Cgd - Cx| is ill-conditioned
JUDGED_AT = (100e6, 1e9, 5e9)
RATIO_LIMIT = 1.2
ILL_CONDITIONED = 0.25
FIGURES = ("k", "G_MS")

# 5 GHz is not on a grid of 40 points a decade from 10 MHz, so a frequency takes the sweep's point within 1 %,
# 5.012 GHz there; the grid's step is 5.9 %, so no other point can stand in for a missing one
NEAREST = 0.01

# |Y12| against Cx at 1 GHz
Y12_AT = 1e9

# The MIM stamp's second calculation: each entry within 1 % of the stamp jwCx/2
STAMP_TOLERANCE = 0.01

# The deck's reading of a MIM against the drawer's formula
MIM_TOLERANCE = 0.005

VIEWS = ("schematic", "extracted")
NAMES = {"schematic": "schematic", "extracted": "extracted netlist"}
COLUMNS = sizing.YMATRIX


class StudyError(Exception):
    """A study run, sweep or point whose figures cannot be used."""


# The sweep and its points

def sweep_steps():
    start, stop, per_decade = SWEEP
    return math.ceil(math.log10(stop / start) * per_decade - 1e-9)


def sweep_points():
    return sweep_steps() + 1


def sweep_stop():
    """The grid's first point at or above 20 GHz.

    ngspice spreads a decade sweep's points evenly from its start to its stop, so a stop off the grid would
    move every point, 100 MHz and 1 GHz among them.
    """
    start, _, per_decade = SWEEP
    return start * 10 ** (sweep_steps() / per_decade)


def on_grid(frequencies):
    """Fail unless the frequencies are the study's sweep, point for point."""
    start, _, per_decade = SWEEP
    if len(frequencies) != sweep_points():
        raise StudyError(f"the sweep holds {len(frequencies)} points, not {sweep_points()}")
    for index, frequency in enumerate(frequencies):
        expected = start * 10 ** (index / per_decade)
        if not abs(frequency / expected - 1) < 1e-6:
            raise StudyError(f"point {index + 1} of the sweep is at {frequency:g} Hz, not {expected:g} Hz")


def near(frequencies, wanted):
    """The index of the sweep's point within 1 % of a frequency; a sweep without one fails."""
    found = [i for i, frequency in enumerate(frequencies) if abs(frequency / wanted - 1) <= NEAREST]
    if len(found) != 1:
        raise StudyError(f"the sweep holds {len(found)} points within {100 * NEAREST:g} % of {wanted / 1e6:g} MHz, "
                         "not one")
    return found[0]


# The MIM for each Cx

def mim_side(tech, capacitance):
    """The square side in nm whose kit capacitance at tt lies nearest a Cx in F, by the drawer's own formula."""
    kit = drawer(tech)
    target = capacitance * 1e15
    if target <= kit.capacitance(1, 1):
        raise StudyError(f"Cx of {target:.3f} fF is under the kit's MIM of 1 nm")
    low, high = 1, 1
    while kit.capacitance(high, high) < target:
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if kit.capacitance(middle, middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda side: abs(kit.capacitance(side, side) - target))


def study_deck(case, header, netlist, bias, tech, side, label):
    """sizing's Y deck of driver_nocx, swept to 20 GHz, with Cx1 and Cx2 as the kit's MIM of a square side in nm.

    bias is (vcm in mV, iref in uA). A side of 0 leaves both out.
    """
    vcm, iref = bias
    title = f"study: Y matrix of driver_nocx with Cx = {label}, {case.name}"
    mims = ""
    if side:
        # Place the MIMs between the port nodes, where the port sources see their current
        least = tech.rules["capm_width"]
        device = tech.devices["mim"]
        size = f"W={side / 1000:g} L={side / 1000:g}"
        note = (f"* A side under {least} nm (capm.1) is for simulation only; no drawn MIM can be that small.\n"
                if side < least else "")
        mims = (f"* Cx1 from inp to outp and Cx2 from inn to outn, each the kit's MIM of {side} nm square\n{note}"
                f"XCx1 inp outp {device} {size}\nXCx2 inn outn {device} {size}\n")
    return sizing.ymatrix_deck(case, header, netlist, vcm, iref, [side] if side else [], stop=sweep_stop(),
                               extra=mims, title=title)


def read_sweep(folder, side):
    """The frequencies, mixed-mode Y matrices and the MIM's capacitance in F (0 without one) of one run."""
    frequencies, matrices, capacitance = sizing.read_ymatrix(folder, [side] if side else [], sweep_points())
    on_grid(frequencies)
    return frequencies, matrices, capacitance.get(side, 0.0)


def check_stamp(bare, loaded, capacitance, frequency):
    """Fail unless a run with the MIMs equals the run without them plus their stamp, entry by entry.

    The MIMs sit between the port nodes, so their current adds to the ports' exactly. A MIM on its own
    side's drain or a capacitance off by a factor of 2 moves an entry by a whole stamp.
    """
    stamp = 2 * math.pi * frequency * capacitance / 2
    expected = sizing.with_mims(bare, capacitance, frequency)
    for name, got, want in zip(("Y11", "Y12", "Y21", "Y22"), loaded, expected):
        if not abs(got - want) <= STAMP_TOLERANCE * stamp:
            raise StudyError(f"{name},dd with Cx of {capacitance * 1e15:.3f} fF at {frequency / 1e6:g} MHz is "
                             f"{got:.4g} S, not {want:.4g} S as the run without Cx and the MIMs' stamp give")


# The agreement judge

@dataclass(frozen=True)
class Point:
    """One figure at one Cx and frequency, from the model and from ngspice."""
    view: str
    multiple: float
    cx: float           # F per side
    cgd: float          # F per side, the netlist's own
    frequency: float    # Hz, the sweep's point
    figure: str
    model: float
    ngspice: float

    def __post_init__(self):
        where = f"{self.figure} of the {self.view} at Cx = {self.multiple:g} Cgd, {self.frequency / 1e6:g} MHz"
        for source, value in (("the model", self.model), ("ngspice", self.ngspice)):
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise StudyError(f"{where}: {source} gives {value!r}, not a positive finite number")
        if not (math.isfinite(self.cgd) and self.cgd > 0 and math.isfinite(self.cx) and self.cx >= 0):
            raise StudyError(f"{where}: Cgd {self.cgd!r} F and Cx {self.cx!r} F must be finite, Cgd positive")

    @property
    def ratio(self):
        return self.model / self.ngspice

    @property
    def ill_conditioned(self):
        return abs(self.cgd - self.cx) < ILL_CONDITIONED * self.cgd

    @property
    def within(self):
        return 1 / RATIO_LIMIT <= self.ratio <= RATIO_LIMIT

    @property
    def misses(self):
        return not self.ill_conditioned and not self.within


def judge(view, cgd, pair, sweeps):
    """Every judged point of a netlist: k and G_MS from the model and ngspice at 100 MHz, 1 GHz and 5 GHz.

    sweeps: [(multiple, Cx in F, frequencies, mixed-mode matrices)].
    """
    points = []
    for multiple, cx, frequencies, matrices in sweeps:
        for wanted in JUDGED_AT:
            index = near(frequencies, wanted)
            frequency = frequencies[index]
            modelled = ymodel.y(pair, frequency, cx)
            simulated = ymodel.from_dd(matrices[index])
            for figure, form in zip(FIGURES, (ymodel.rollett, ymodel.g_ms)):
                try:
                    model, simulation = float(form(modelled)), float(form(simulated))
                except ymodel.ModelError as error:
                    raise StudyError(f"{figure} of the {view} at Cx = {multiple:g} Cgd, {frequency / 1e6:g} MHz: "
                                     f"{error}") from None
                points.append(Point(view, multiple, cx, cgd, frequency, figure, model, simulation))
    return points


def worst(points, figure):
    """The judged point of a figure whose ratio lies furthest from 1, either way; None where none is judged."""
    judged = [point for point in points if point.figure == figure and not point.ill_conditioned]
    if not judged:
        return None
    return max(judged, key=lambda point: (abs(math.log(point.ratio)), point.view, point.multiple, point.frequency))


# The least |Y12| and the peak of k against Cx

def least(curve):
    """(Cx, value) of the least value of [(Cx, value)] in any order; the smaller Cx of equal values."""
    if not curve:
        raise StudyError("no point to take the least of")
    return min(curve, key=lambda point: (point[1], point[0]))


def peak(curve):
    """(Cx, value) of the greatest value of [(Cx, value)] in any order; the smaller Cx of equal values."""
    if not curve:
        raise StudyError("no point to take the peak of")
    return max(curve, key=lambda point: (point[1], -point[0]))


def vertex(curve):
    """(Cx, |Y12|) at the least of |Y12| through the grid's least point and its two neighbours.

    |Y12|^2 is a parabola in Cx, because the MIMs add jwCx/2 to Y12,dd and nothing else, so the vertex through
    three points is exact. None where the grid's least lies at its end.
    """
    ordered = sorted(curve)
    index = ordered.index(least(ordered))
    if index in (0, len(ordered) - 1):
        return None
    (x0, y0), (x1, y1), (x2, y2) = ordered[index - 1:index + 2]

    # Fit |Y12|^2 = a u^2 + b u + |Y12(x1)|^2 in u = (Cx - x1) / (x2 - x0)
    scale = x2 - x0
    u0, u2 = (x0 - x1) / scale, (x2 - x1) / scale
    slope0, slope2 = (y0 * y0 - y1 * y1) / u0, (y2 * y2 - y1 * y1) / u2
    a = (slope0 - slope2) / (u0 - u2)
    b = slope0 - a * u0
    if a <= 0:
        return None
    return x1 - b / (2 * a) * scale, math.sqrt(max(y1 * y1 - b * b / (4 * a), 0.0))


# A fine scan from 0.5 to 1.5 Cgd, offset by half a step so that no point falls on Cx = Cgd, where k is undefined
FINE_STEPS = 1000

# How far from Cgd the least |Y12| and the peak of k may lie and still count as at Cgd
CLAIM_TOLERANCE = 0.01


def optimum(matrix_of, cgd):
    """(Cx at the least |Y12|, Cx at the peak of k) over the fine scan; matrix_of(Cx) is in the reference's signs."""
    scanned = [(cx, matrix_of(cx)) for cx in (cgd * (0.5 + (i + 0.5) / FINE_STEPS) for i in range(FINE_STEPS))]
    return (least([(cx, abs(y[1])) for cx, y in scanned])[0],
            peak([(cx, ymodel.rollett(y)) for cx, y in scanned])[0])


@dataclass(frozen=True)
class Claim:
    """Where |Y12| is least and k peaks at one frequency: from the MIM runs, the stamp and the model."""
    frequency: float
    least: tuple        # (Cx, |Y12,dd|) of the grid's least, from the MIM runs
    vertex: object      # (Cx, |Y12,dd|) at the least through the grid's three least points, or None
    peak: tuple         # (Cx, k) of the grid's peak, from the MIM runs
    fine: tuple         # (Cx at the least |Y12|, Cx at the peak of k), the run without Cx with the MIMs' stamp
    model: tuple        # the same from the model as fitted
    without_rgate: tuple
    equal_cdg: tuple

    def holds(self, cgd):
        """Whether the least |Y12| and the peak of k both lie within 1 % of Cgd, as the reference puts them."""
        return (self.vertex is not None and abs(self.vertex[0] / cgd - 1) <= CLAIM_TOLERANCE
                and abs(self.fine[1] / cgd - 1) <= CLAIM_TOLERANCE)


def claims(netlist):
    """A Claim at each judged frequency."""
    found = []
    bare = netlist.sweeps[0.0]
    for frequency in JUDGED_AT:
        y12, k = [], []
        for multiple in STEPS:
            _, cx, frequencies, matrices = netlist.sweeps[multiple]
            matrix = matrices[near(frequencies, frequency)]
            y12.append((cx, abs(matrix[1])))
            k.append((cx, ymodel.rollett(ymodel.from_dd(matrix))))
        index = near(bare[2], frequency)
        at = bare[2][index]

        def stamped(cx):
            return ymodel.from_dd(sizing.with_mims(bare[3][index], cx, at))

        def modelled(pair):
            return optimum(lambda cx: ymodel.y(pair, at, cx), netlist.cgd)

        pair = netlist.pair
        found.append(Claim(at, least(y12), vertex(y12), peak(k), optimum(stamped, netlist.cgd), modelled(pair),
                           modelled(replace(pair, rgate=0.0)), modelled(replace(pair, cdg=pair.cgd))))
    return found


def rejection_db(netlist, frequency):
    """How far Cx = Cgd lowers |Y12,dd| against the same netlist without Cx, in dB, at the sweep's point."""
    bare, neutral = netlist.sweeps[0.0], netlist.sweeps[1.0]
    index = near(bare[2], frequency)
    return 20 * math.log10(abs(bare[3][index][1]) / abs(neutral[3][index][1]))


# The runs

@dataclass
class Netlist:
    """One netlist's study: its Cgd and Cdg at 100 MHz, the model fitted to it, and a sweep per Cx."""
    view: str
    cgd: float
    cdg: float
    pair: object
    sweeps: dict        # multiple: (side in nm, Cx in F, frequencies, mixed-mode matrices)

    def plotted(self):
        return [(multiple, *self.sweeps[multiple][1:]) for multiple in PLOTTED]


def study_netlist(run, view, netlist, bias):
    """Run the Cx = 0 sweep, read Cgd and fit the model from it, then run every other step with its MIMs."""
    case = sizing.TYPICAL
    header = run.header(case)
    tag = f"{view}/cx-0"
    run.simulate([(run.out / tag, study_deck(case, header, netlist, bias, run.tech, 0, "0"), ("points",))])
    frequencies, bare, _ = read_sweep(run.out / tag, 0)
    cgd_ff, cdg_ff = sizing.per_side_ff(bare[near(frequencies, sizing.CGD_AT)], sizing.CGD_AT)
    if cgd_ff <= 0:
        raise StudyError(f"the {view} gives Cgd of {cgd_ff:.3f} fF at 100 MHz, which is not positive")
    cgd = cgd_ff * 1e-15

    # Keep the deck's 100 fF output load in the model's Cdb, because the port sources see it too
    pair = ymodel.extract(frequencies, bare, load=0.0)
    run.say(f"  {view}: Cgd {cgd_ff:.3f} fF and Cdg {cdg_ff:.3f} fF per side at 100 MHz, from its own Cx = 0 sweep")

    sides = {multiple: mim_side(run.tech, multiple * cgd) for multiple in STEPS if multiple}
    jobs = [(run.out / f"{view}/cx-{multiple:g}", study_deck(case, header, netlist, bias, run.tech, side,
                                                             f"{multiple:g} Cgd"), (f"cmim_{side}", "points"))
            for multiple, side in sides.items()]
    run.simulate(jobs)
    sweeps = {0.0: (0, 0.0, frequencies, bare)}
    kit = drawer(run.tech)
    at = near(frequencies, Y12_AT)
    for (folder, _, _), (multiple, side) in zip(jobs, sides.items()):
        swept, matrices, cx = read_sweep(folder, side)
        formula = kit.capacitance(side, side) * 1e-15
        if not abs(cx / formula - 1) <= MIM_TOLERANCE:
            raise StudyError(f"the {view}'s MIM of {side} nm reads {cx * 1e15:.4f} fF in the deck against "
                             f"{formula * 1e15:.4f} fF by the drawer's formula")
        check_stamp(bare[at], matrices[at], cx, frequencies[at])
        sweeps[multiple] = (side, cx, swept, matrices)
    return Netlist(view, cgd, cdg_ff * 1e-15, pair, sweeps)


def run_study(root, kit, out, cores):
    """Draw and extract the recipe's driver_nocx, and run the study on the schematic and the extracted netlist."""
    root = Path(root).resolve()
    tech = techs.load_kit(root, kit)
    if kit != "sky130":
        raise StudyError(f"the study's decks are sizing's, written for sky130's devices, not {kit}")
    recipe = recipes.load(root / "recipes" / f"driver-{kit}.toml", tech)
    run = sizing.Run(root, kit, tech, Path(out).resolve(), cores)
    bias = (recipe.bias.vcm, recipe.tailmirror.reference_current)
    run.say(f"study: driver_nocx of driver-{kit}.toml at tt, vcm {recipe.bias.vcm} mV, iref "
            f"{recipe.tailmirror.reference_current} uA")
    folder = run.draw(recipe, "block")
    extracted = run.extract(folder, ["driver_nocx"])
    netlists = {"schematic": folder / "spice" / "driver_nocx.spice", "extracted": extracted / "driver_nocx.spice"}
    studied = [study_netlist(run, view, netlists[view], bias) for view in VIEWS]
    return studied, run


# Plots

COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd")
PLOT_SIZE = (8.0, 3.2)
PLOT_DPI = 100


def curves(netlist, multiple):
    """k, G_MA (None where k < 1) and G_MS against frequency, from ngspice and from the model."""
    _, cx, frequencies, matrices = netlist.sweeps[multiple]
    found = {}
    for source, ys in (("ngspice", [ymodel.from_dd(matrix) for matrix in matrices]),
                       ("model", [ymodel.y(netlist.pair, frequency, cx) for frequency in frequencies])):
        k = [ymodel.rollett(y) for y in ys]
        g_ma = [ymodel.g_ma(y, frequency) if value >= 1 else None for y, value, frequency in zip(ys, k, frequencies)]
        found[source] = (k, g_ma, [ymodel.g_ms(y) for y in ys])
    return frequencies, found


def decibels(values):
    return [10 * math.log10(value) if value is not None else math.nan for value in values]


def plot_figure(path, title, draw):
    """One PNG of fixed size, without the software's name, so that a second run writes the same bytes."""
    figure = pyplot.figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    figure.suptitle(f"{title} (generated by make study)", fontsize=9)
    draw(figure)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_frequency(path, title, studied, which, label, logarithmic):
    """One figure against frequency per netlist side by side: ngspice solid, the model dashed, one colour per Cx."""
    def draw(figure):
        for index, netlist in enumerate(studied):
            axes = figure.add_subplot(1, len(studied), index + 1)
            for colour, multiple in zip(COLOURS, PLOTTED):
                frequencies, found = curves(netlist, multiple)
                for source, style in (("ngspice", "-"), ("model", "--")):
                    values = found[source][which]
                    if not logarithmic:
                        values = decibels(values)
                    axes.plot([f / 1e9 for f in frequencies], values, style, color=colour, linewidth=1,
                              label=f"{multiple:g} Cgd" if source == "ngspice" else None)
            if logarithmic:
                axes.set_yscale("log")
                axes.axhline(1, color="grey", linewidth=0.5)
            axes.set_xscale("log")
            axes.set_xlabel("frequency (GHz)", fontsize=8)
            axes.set_ylabel(label, fontsize=8)
            axes.set_title(f"{netlist.view} (model dashed)", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.grid(True, which="major", linewidth=0.3)
            axes.legend(fontsize=6, title="Cx", title_fontsize=6)
    plot_figure(path, title, draw)


def y12_curve(netlist, source):
    """[(Cx / Cgd, |Y12,dd| in S)] at 1 GHz over the steps, from ngspice or the model."""
    curve = []
    for multiple in STEPS:
        _, cx, frequencies, matrices = netlist.sweeps[multiple]
        index = near(frequencies, Y12_AT)
        if source == "ngspice":
            y12 = abs(matrices[index][1])
        else:
            y12 = abs(ymodel.y(netlist.pair, frequencies[index], cx)[1]) / 2
        curve.append((cx / netlist.cgd, y12))
    return curve


def plot_y12(path, title, studied):
    def draw(figure):
        axes = figure.add_subplot(1, 1, 1)
        for colour, netlist in zip(COLOURS, studied):
            for source, style, marker in (("ngspice", "-", "o"), ("model", "--", None)):
                curve = y12_curve(netlist, source)
                axes.plot([x for x, _ in curve], [1e6 * y for _, y in curve], style, color=colour, marker=marker,
                          markersize=2.5, linewidth=1, label=f"{netlist.view}, {source}")
        axes.set_yscale("log")
        axes.set_xlabel("Cx / Cgd of the netlist", fontsize=8)
        axes.set_ylabel("|Y12,dd| at 1 GHz (uS)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="major", linewidth=0.3)
        axes.legend(fontsize=6)
    plot_figure(path, title, draw)


# The document

def number(value):
    """Three significant figures, and whole numbers from 10 000 up."""
    return f"{value:.3g}" if abs(value) < 1e4 else f"{value:.0f}"


def mark(point):
    if point.ill_conditioned:
        return "ill-conditioned"
    return "well-conditioned" if point.within else f"well-conditioned, OUTSIDE {RATIO_LIMIT:g}"


# The model's parameters: the heading, unit and scale of each, by name or by its first letter
PARAMETERS = {"gm": ("gm", "mS", 1e3), "rg": ("RG", "Ohm", 1), "rd": ("RD", "Ohm", 1)}
PARAMETER_KINDS = {"c": ("fF", 1e15), "r": ("Ohm", 1)}


def heading(name):
    if name in PARAMETERS:
        return PARAMETERS[name][0]
    return name[0].upper() + name[1:]


def parameter(name, value):
    _, unit, scale = PARAMETERS.get(name) or ("", *PARAMETER_KINDS[name[0]])
    return f"{value * scale:.4g} {unit}"


def frequency_text(frequency):
    return f"{frequency / 1e9:.3g} GHz" if frequency >= 1e9 else f"{frequency / 1e6:.3g} MHz"


def share(place, cgd):
    return f"{place[0] / cgd:.3f}" if place is not None else "at the grid's end"


def answer(netlist, found):
    """The answer to the reference's claim for one netlist, in sentences."""
    cgd = netlist.cgd
    frequencies = ", ".join(frequency_text(claim.frequency) for claim in found)
    leasts = ", ".join(share(claim.vertex, cgd) for claim in found)
    peaks = ", ".join(f"{claim.fine[1] / cgd:.3f}" for claim in found)
    lines = [f"On the {NAMES[netlist.view]}, |Y12| is least at Cx = {leasts} Cgd and k peaks at {peaks} Cgd, at "
             f"{frequencies} in turn."]
    off = [claim for claim in found if not claim.holds(cgd)]
    if not off:
        lines.append(f"Both lie within {100 * CLAIM_TOLERANCE:g} % of Cgd at every one of these frequencies, where "
                     "the reference puts them.")
        return lines
    pair = netlist.pair
    places = ", ".join(frequency_text(claim.frequency) for claim in off)
    if not pair.rgate:
        model = ", ".join(f"{claim.model[0] / cgd:.3f} and {claim.model[1] / cgd:.3f}" for claim in off)
        lines.append(f"At {places} that is not where the reference puts them. The model's fit finds no gate "
                     f"resistance on this netlist, and it puts the least |Y12| and the peak of k at {model} Cgd "
                     "there.")
        return lines
    inner = pair.cgs + pair.cgd
    worst_claim = max(off, key=lambda claim: abs(math.log(claim.fine[1] / cgd)))
    w = 2 * math.pi * worst_claim.frequency
    tau = pair.rgate * inner
    lines.append(f"At {places} that is not where the reference puts them. "
                 f"The model's fit puts a gate resistance of {pair.rgate:.1f} Ohm between the gate line, where "
                 f"Cx joins, and {inner * 1e15:.1f} fF of the channel's gate capacitance, a delay of "
                 f"{tau * 1e12:.2f} ps. The channel's Cgd current lags by that delay while Cx's does not, so at "
                 f"{frequency_text(worst_claim.frequency)} Cx cancels Cgd / (1 + (w tau)^2), "
                 f"{1 / (1 + (w * tau) ** 2):.3f} Cgd, and leaves a real part of Y12 that no Cx cancels (the least "
                 f"|Y12,dd| is {1e6 * (worst_claim.vertex or worst_claim.least)[1]:.3g} uS there).")
    moved = max(abs(x / y - 1) for claim in off for x, y in zip(claim.equal_cdg, claim.model))
    back = all(abs(cx / cgd - 1) <= CLAIM_TOLERANCE for claim in off for cx in claim.without_rgate)
    lines.append(f"The model with its gate resistance taken out puts both {'back within' if back else 'still outside'} "
                 f"{100 * CLAIM_TOLERANCE:g} % of Cgd there, and setting its Cdg ({pair.cdg * 1e15:.1f} fF) equal to "
                 f"Cgd ({pair.cgd * 1e15:.2f} fF) moves either by at most {100 * moved:.1f} %.")
    if back:
        lines.append("Cdg is not Cgd in the kit's models, but it enters Y21, not Y12, so it is the gate resistance "
                     "that moves the optimum off Cgd.")
    return lines


def pair_section(studied):
    names = [f.name for f in fields(studied[0].pair)]
    rows = [[netlist.view, f"{netlist.cgd * 1e15:.3f} fF", f"{netlist.cdg * 1e15:.3f} fF",
             *(parameter(name, getattr(netlist.pair, name)) for name in names)] for netlist in studied]
    lines = ["## The pair under study", "",
             *markdown(["netlist", "Cgd, read", "Cdg, read", *(heading(name) for name in names)], rows),
             "Cgd and Cdg per side, read from ngspice at 100 MHz as +2 Im(Y12,dd)/w and +2 Im(Y21,dd)/w, come first. "
             "The other columns are the model's parameters per side as its fit gives them. Cdb holds the 100 fF "
             "load that the deck puts on each output, because the port sources see it too."]
    for netlist in studied:
        pair = netlist.pair
        delay = pair.gm * pair.rgate * (pair.cgs + pair.cgd)
        if delay:
            lines.append(f"On the {NAMES[netlist.view]}, the Cdg read at 100 MHz also holds the gate resistance's "
                         f"delay of gm, gm Rgate (Cgs + Cgd) = {delay * 1e15:.1f} fF, which with the model's own "
                         f"Cdg of {pair.cdg * 1e15:.1f} fF makes {(delay + pair.cdg) * 1e15:.1f} fF against the "
                         f"{netlist.cdg * 1e15:.1f} fF read.")
    return lines + [""]


def agreement_section(points):
    judged = [point for point in points if not point.ill_conditioned]
    missed = [point for point in judged if point.misses]
    found = {}
    for point in points:
        found.setdefault((point.view, point.multiple, point.frequency), {})[point.figure] = point
    rows = []
    for (view, multiple, frequency), row in found.items():
        k, gain = row["k"], row["G_MS"]
        rows.append([view, f"{multiple:g}", f"{k.cx * 1e15:.2f} fF", frequency_text(frequency), number(k.model),
                     number(k.ngspice), f"{k.ratio:.3f}", f"{10 * math.log10(gain.model):.2f} dB",
                     f"{10 * math.log10(gain.ngspice):.2f} dB", f"{gain.ratio:.3f}",
                     max(mark(k), mark(gain), key=len)])
    lines = ["## Model against ngspice", "",
             f"The model and ngspice must agree within a factor of {RATIO_LIMIT:g} on k and on G_MS wherever "
             f"|Cgd - Cx| >= {ILL_CONDITIONED:g} Cgd. Closer points are reported with their ratio and marked "
             "ill-conditioned, because G_MS grows as 1/|Cgd - Cx| there. Each ratio is the model's value over "
             "ngspice's, and 5 GHz is read at the sweep's point of 5.01 GHz.", "",
             *markdown(["netlist", "Cx / Cgd", "Cx per side", "frequency", "k, model", "k, ngspice", "k ratio",
                        "G_MS, model", "G_MS, ngspice", "G_MS ratio", "mark"], rows)]
    for figure in FIGURES:
        point = worst(points, figure)
        lines.append(f"The worst judged ratio of {figure} is {point.ratio:.3f}, on the {NAMES[point.view]} at "
                     f"Cx = {point.multiple:g} Cgd and {frequency_text(point.frequency)}.")
    lines.append("")
    if missed:
        lines.append(f"{len(missed)} of the {len(judged)} judged points lie outside the factor of {RATIO_LIMIT:g}.")
    else:
        lines.append(f"Every one of the {len(judged)} judged points lies within the factor of {RATIO_LIMIT:g}.")
    return lines + [""]


def claim_section(studied):
    found = {netlist.view: claims(netlist) for netlist in studied}
    lines = ["## Neutralization against Cx", "",
             "The reference puts the largest k and the least |Y12| at Cx = Cgd (its Eqs. (2) and (6)). The answer "
             "below comes from the ngspice runs, and the tables after it hold the figures it rests on.", ""]
    for netlist in studied:
        lines += answer(netlist, found[netlist.view]) + [""]

    rows = []
    for netlist in studied:
        for claim in found[netlist.view]:
            place = claim.vertex or claim.least
            rows.append([netlist.view, frequency_text(claim.frequency), f"{1e6 * place[1]:.3g} uS",
                         f"{place[0] * 1e15:.2f} fF" if claim.vertex else "at the grid's end",
                         share(claim.vertex, netlist.cgd), f"{claim.peak[0] / netlist.cgd:.1f}",
                         number(claim.peak[1]), f"{claim.fine[1] / netlist.cgd:.3f}"])
    lines += ["The first table gives, from the ngspice runs, where |Y12| is least and where k peaks over the 21 "
              "steps of Cx from 0 to 2 Cgd. |Y12,dd|^2 is a parabola in Cx, so the least |Y12| is taken at the "
              "vertex through the grid's least point and its two neighbours, where the grid alone would leave it "
              "off by up to 0.05 Cgd. The peak of k is given on the grid's step of 0.1 Cgd and, finer, from the run "
              "without Cx with the MIMs' stamp added, on a step of 0.001 Cgd. At 100 MHz the least |Y12| lies at "
              "Cgd by construction, because Cgd is read there.", "",
              *markdown(["netlist", "frequency", "least |Y12,dd|", "Cx at the least", "least at, / Cgd",
                         "k peaks on the grid, / Cgd", "peak k", "k peaks, fine, / Cgd"], rows)]

    rows = [[netlist.view, frequency_text(claim.frequency),
             *(f"{cx / netlist.cgd:.3f}" for cx in (*claim.model, *claim.without_rgate, *claim.equal_cdg))]
            for netlist in studied for claim in found[netlist.view]]
    lines += ["The second table gives the same two places from the model on the fine step, as fitted, with its "
              "gate resistance taken out, and with its Cdg set equal to Cgd, each in multiples of Cgd.", "",
              *markdown(["netlist", "frequency", "least |Y12|, model", "k peaks, model", "least, Rgate = 0",
                         "k peaks, Rgate = 0", "least, Cdg = Cgd", "k peaks, Cdg = Cgd"], rows)]

    swept = studied[0].sweeps[0.0][2]
    spot = [swept[near(swept, frequency)] for frequency in JUDGED_AT] + [swept[-1]]
    rows = [[netlist.view, *(f"{rejection_db(netlist, frequency):.1f} dB" for frequency in spot)]
            for netlist in studied]
    lines += ["Cx = Cgd lowers |Y12,dd| against the same netlist without Cx by these amounts.", "",
              *markdown(["netlist", *(frequency_text(frequency) for frequency in spot)], rows)]
    return lines


def document(kit, commit, studied, points, plots, least_side):
    """The study as a Markdown document that names the run that wrote it."""
    top = studied[0].sweeps[0.0][2][-1]
    lines = [f"# Neutralization study, {kit.upper()}", "",
             f"Generated by `annulet study --kit {kit}` (`make study KIT={kit}`); do not edit. Run on the sources of "
             f"commit {commit}, {time.strftime('%Y-%m-%d')}.", "",
             "The study repeats the stability and gain figures of the capacitive cross-coupling reference (A 60 GHz "
             "CMOS Power Amplifier Using Capacitive Cross-Coupling Neutralization with 16 % PAE, section II) on the "
             "input pair of the block. It simulates the recipe's `driver_nocx` at tt with port sources, once as the "
             "schematic that `annulet views` writes and once as the netlist that `signoff extract` writes. Cx1 "
             "(`inp` to `outp`) and Cx2 (`inn` to `outn`) are placed as the kit's MIM device, sized for each Cx. "
             "Cgd of each netlist is read from its own sweep without Cx, as +2 Im(Y12,dd)/w at 100 MHz, and Cx is "
             "given in multiples of it. The model is the project's Y-parameter model, fitted to that same sweep "
             "and evaluated with each Cx.", ""]
    lines += pair_section(studied) + agreement_section(points) + claim_section(studied)
    lines += ["## Plots", "",
              "ngspice is drawn solid and the model dashed. k is drawn on a logarithmic scale, which leaves out "
              "negative values, and G_MA only where k >= 1.", ""]
    for name, caption in plots:
        lines += [f"![{caption}]({name})", ""]
    lines += ["## How the study runs", "",
              "Each run is sizing's Y deck of `driver_nocx` at tt, with its outputs held at their operating point and "
              f"its sweep carried on to {frequency_text(top)} at 40 points a decade. The MIM's square side is the one "
              "whose capacitance at tt by the kit's formula lies nearest the wanted Cx, on a 1 nm step. The deck's "
              "own reading of that capacitance is the Cx that the model and the tables use. A side under capm.1 "
              f"({least_side} nm) is for simulation only. Every run with Cx must equal the run without it plus the "
              "MIMs' stamp at 1 GHz, which holds the MIMs' wiring and size.", ""]
    return "\n".join(lines)


# The command

def outputs_of(doc):
    doc = Path(doc)
    stem = doc.with_suffix("")
    plots = [(Path(f"{stem}-{name}.png"), caption) for name, caption in
             (("k", "Rollett k against frequency"), ("gma", "G_MA against frequency, where k >= 1"),
              ("gms", "G_MS against frequency"), ("y12", "|Y12,dd| at 1 GHz against Cx"))]
    return doc, plots


def write(kit, root, doc, studied, points, least_side):
    doc, plots = outputs_of(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    paths = [path for path, _ in plots]
    relative = []
    for path in [doc, *paths]:
        try:
            relative.append(str(path.resolve().relative_to(Path(root).resolve())))
        except ValueError:
            continue
    commit = describe(root, relative)
    title = kit.upper()
    plot_frequency(paths[0], f"Rollett k against frequency, {title}", studied, 0, "k", True)
    plot_frequency(paths[1], f"G_MA against frequency where k >= 1, {title}", studied, 1, "G_MA (dB)", False)
    plot_frequency(paths[2], f"G_MS against frequency, {title}", studied, 2, "G_MS (dB)", False)
    plot_y12(paths[3], f"|Y12| at 1 GHz against Cx, {title}", studied)
    captions = [(path.name, caption) for path, caption in plots]
    doc.write_text(document(kit, commit, studied, points, captions, least_side))
    return [doc, *paths]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet study",
                                     description="Run the neutralization study on driver_nocx, schematic and "
                                                 "extracted, and write its document and plots.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/ and signoff/")
    parser.add_argument("--out", help="folder of the runs (default build/study/<kit>), emptied first")
    parser.add_argument("--doc", help="document to write, the plots beside it "
                                      "(default doc/study-neutralization-<kit>.md)")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at a time, each on one thread")
    parser.add_argument("--check", action="store_true",
                        help="fail where a judged point lies outside the factor of 1.2")
    args = parser.parse_args(argv)
    root = Path(args.root)
    out = Path(args.out or root / "build" / "study" / args.kit)
    doc = Path(args.doc or root / "doc" / f"study-neutralization-{args.kit}.md")
    start = time.monotonic()
    try:
        # signoff extract reads the views from build/, so the runs go there, and nothing else is emptied
        build = (root / "build").resolve()
        if not out.resolve().is_relative_to(build) or out.resolve() == build:
            raise StudyError(f"the run folder {out} must lie inside build/, where signoff extract reads the views")
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        studied, run = run_study(root, args.kit, out, args.cores)
        points = [point for netlist in studied
                  for point in judge(netlist.view, netlist.cgd, netlist.pair, netlist.plotted())]
        if all(point.ill_conditioned for point in points):
            raise StudyError("no point is far enough from Cgd to be judged")
        written = write(args.kit, root, doc, studied, points, run.tech.rules["capm_width"])
    except (InputError, ValueError, RunError, StudyError, sizing.SizingError, ymodel.ModelError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"study: wrote {path}")
    for figure in FIGURES:
        found = worst(points, figure)
        print(f"study: worst {figure} ratio {found.ratio:.3f}, {found.view} at Cx = {found.multiple:g} Cgd, "
              f"{frequency_text(found.frequency)}")
    missed = [point for point in points if point.misses]
    for point in missed:
        print(f"study: OUTSIDE {point.figure} ratio {point.ratio:.3f}, {point.view} at Cx = {point.multiple:g} Cgd, "
              f"{frequency_text(point.frequency)}")
    judged = len([point for point in points if not point.ill_conditioned])
    print(f"study: {judged - len(missed)} of {judged} judged points within {RATIO_LIMIT:g}; "
          f"{run.simulations} simulations and {run.extractions} extraction in {time.monotonic() - start:.0f} s")
    return 1 if args.check and missed else 0


if __name__ == "__main__":
    sys.exit(main())
