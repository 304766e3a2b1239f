"""Sizing of the driver stage from ngspice runs (Annulet architecture, section Sizing)

annulet size takes the recipe's hand-set parts (the pair's fingers, the tail mirror, the loads and
the resistors' segments) and chooses the rest in this order:

1. vcm, for each candidate length of the pair: the common mode on a 10 mV grid that gives the most
   headroom (vds - vdsat) to the worse of the tail device MT and M1, at ss, 125 C, 1.62 V with the
   resistors low and high and at ff, 125 C, 1.62 V with them high, on the schematic.
2. The pair's length: the shortest candidate whose gain, with its own vcm, keeps the gain aim at the
   fast, hot, low-supply crossing (ff, 125 C, 1.62 V) at all four pairings of the resistor and
   capacitor corners, on the schematic.
3. For the table: gm and the output resistance of M1 from the operating point of the schematic at tt,
   and Cgd and Cdg of the pair as +2 Im(Y12,dd)/w and +2 Im(Y21,dd)/w at 100 MHz on driver_nocx, on
   the schematic and on the extracted netlist.
4. The MIM: the square side on the kit's grid, at least 2 um, with the best worst-case
   y12_rejection_db over the sixteen corner crossings among the sides that keep the row at every
   crossing and the aim at the sign-off corners, on the extracted driver_nocx with each side's
   two MIMs added to its Y matrix as the kit's model gives them at that corner.
5. RG: the largest value of a list whose least Rollett k from 10 MHz to 10 GHz keeps the k aim with
   the resistors high and the capacitors high and low (Cgd - Cx of both signs) at every device case,
   each candidate drawn and extracted.

Steps 4 and 5 repeat until the MIM and RG they choose are the ones their extraction was drawn with.
The recipe is then drawn, extracted and confirmed with the ac, yparams and supply benches at the six
sign-off corners and at the crossings that those do not hold, where every binding row must hold, and
the drawn block is held to the estimates of steps 4 and 5.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from annulet import ngspice
from annulet import recipe as recipes
from annulet import tech as techs
from annulet import views, ymodel
from annulet.documents import describe
from annulet.inputs import InputError
from annulet.kits import drawer
from annulet.ngspice import Case, RunError

# The binding rows' limits, as the specification gives them, and the plan's aims at the worst corner
GAIN_LIMIT_DB = 12.0
BW_LIMIT_MHZ = 500.0
REJECTION_LIMIT_DB = 10.0
K_LIMIT = 1.0
SUPPLY_LIMIT_MA = 3.0
GAIN_AIM_DB = GAIN_LIMIT_DB + 1.0
REJECTION_AIM_DB = REJECTION_LIMIT_DB + 1.5
K_AIM = 1.2

# Candidates: the pair's gate length in nm, RG in Ohm (E12 series), vcm in mV, and the least MIM side in nm
LENGTHS = (150, 180, 200, 250)
RG_SERIES = (680, 820, 1000, 1200, 1500, 1800, 2200, 2700, 3300, 3900, 4700)
VCM_GRID = range(900, 1501, 10)
MIM_LEAST = 2000

# The Y sweep of the benches: 40 points a decade from 10 MHz to 10 GHz, with 100 MHz and 1 GHz on it
SWEEP = (10e6, 10e9, 40)
CGD_AT = 100e6
REJECTION_AT = 1e9

# The block's output load per side, as the benches hold it
LOAD = "100f"


class SizingError(Exception):
    """A step that finds no value meeting its aim, or a run it cannot use."""


# Cases

def slow_hot(res, cap):
    return Case(f"ss_hot_r{res}_c{cap}", "ss", 1.62, 125, res, cap)


def slow_cold(res, cap):
    return Case(f"ss_cold_r{res}_c{cap}", "ss", 1.62, -40, res, cap)


def fast_cold(res, cap):
    return Case(f"ff_cold_r{res}_c{cap}", "ff", 1.98, -40, res, cap)


def fast_hot(res, cap):
    return Case(f"ff_hot_r{res}_c{cap}", "ff", 1.62, 125, res, cap)


TYPICAL = Case("tt", "tt", 1.8, 27)
PAIRS = (("low", "low"), ("low", "high"), ("high", "low"), ("high", "high"))

# The fast, hot, low-supply crossing at all four pairings of the resistor and capacitor corners
CROSSING = tuple(fast_hot(res, cap) for res, cap in PAIRS)

# The corner crossings of the plan: slow and cold, fast and hot at low supply and the two sign-off extremes,
# each at all four pairings of the resistor and capacitor corners (Annulet architecture, section Corner crossings)
CROSSINGS = tuple(device(res, cap) for device in (slow_cold, fast_hot, slow_hot, fast_cold) for res, cap in PAIRS)

# Step 2: MT at the slow corner with the resistors low and high, M1 at the fast, hot one with them high
HEADROOM = (slow_hot("low", "low"), slow_hot("high", "high"), fast_hot("high", "high"))

# Step 4: every pairing of the device corners with the capacitor corners, the resistors crossed too, because
# the resistor corner moves the drains and with them Cgd
MIM_CASES = CROSSINGS

# Step 5: the resistors high, the capacitors high and low, at every device case
RG_CASES = tuple(case for case in CROSSINGS if case.res == "high")


# Choices, each on a table of figures; every one picks from the candidates in their own order

def choose_length(crossing_gain, aim=GAIN_AIM_DB):
    """The shortest length whose worst gain at the crossing keeps the aim.

    crossing_gain: {length: [gain in dB at each pairing]}.
    """
    if not crossing_gain:
        raise SizingError("no pair length was simulated")
    for length in sorted(crossing_gain):
        if min(crossing_gain[length]) >= aim:
            return length
    best = max(crossing_gain, key=lambda length: min(crossing_gain[length]))
    raise SizingError(f"no pair length keeps {aim:g} dB at the fast, hot, low-supply crossing; the best, "
                      f"{best} nm, gives {min(crossing_gain[best]):.2f} dB")


def choose_vcm(headroom):
    """The vcm in mV whose worst headroom is greatest, the lower of equal ones; none in saturation fails.

    headroom: {vcm: [headroom in V of each device at each case]}.
    """
    if not headroom:
        raise SizingError("no vcm was simulated")
    best = max(sorted(headroom), key=lambda vcm: min(headroom[vcm]))
    if min(headroom[best]) <= 0:
        raise SizingError(f"no vcm keeps MT and M1 in saturation; the best, {best} mV, leaves "
                          f"{1e3 * min(headroom[best]):.0f} mV")
    return best


def choose_mim(rejection, signoff=(), limit=REJECTION_LIMIT_DB, aim=REJECTION_AIM_DB):
    """The side in nm whose worst rejection is greatest, the smaller of equal ones, among the sides that keep
    the row at every crossing and the aim at every sign-off corner.

    rejection: {side: [y12_rejection_db at each case]}; signoff: the indices of the cases that are sign-off
    corners, every other case being a crossing.
    """
    if not rejection:
        raise SizingError("no MIM side was evaluated")

    def least(side, at_corners):
        values = [value for i, value in enumerate(rejection[side]) if (i in signoff) == at_corners]
        return min(values) if values else math.inf

    keeping = [side for side in sorted(rejection) if least(side, False) >= limit and least(side, True) >= aim]
    if keeping:
        return max(keeping, key=lambda side: min(rejection[side]))
    best = max(sorted(rejection), key=lambda side: min(rejection[side]))
    found = " and ".join(f"{least(best, at_corners):.3f} dB at the {group}"
                         for at_corners, group in ((False, "crossings"), (True, "sign-off corners"))
                         if least(best, at_corners) < math.inf)
    raise SizingError(f"no MIM side keeps {limit:g} dB of rejection at every crossing and {aim:g} dB at the "
                      f"sign-off corners; the best, {best} nm, gives {found}")


def choose_rg(k_min, aim=K_AIM):
    """The largest RG whose worst k_min keeps the aim.

    k_min: {RG in Ohm: [least k at each case]}. k falls as RG rises, so a larger RG that keeps the aim
    beside a smaller one that misses it means the table is not one sweep of this block, and fails.
    """
    if not k_min:
        raise SizingError("no RG was evaluated")
    keeping = [rg for rg in sorted(k_min) if min(k_min[rg]) >= aim]
    if not keeping:
        least = min(k_min)
        raise SizingError(f"no RG keeps k_min at {aim:g}; the least, {least} Ohm, gives {min(k_min[least]):.3f}")
    chosen = keeping[-1]
    missing = [rg for rg in sorted(k_min) if rg < chosen and rg not in keeping]
    if missing:
        raise SizingError(f"k_min keeps {aim:g} at {chosen} Ohm but not at {missing[0]} Ohm, which is smaller")
    return chosen


# The Y matrix and what is read from it; every matrix is (Y11, Y12, Y21, Y22), differential mode

def with_mims(y, capacitance, frequency):
    """The Y matrix with Cx1 from inp to outp and Cx2 from inn to outn added, each of capacitance F.

    With V1 = Vinp - Vinn and V2 = Voutp - Voutn, each capacitor carries jwC (V1 - V2) / 2 in the
    differential currents, so Y11 and Y22 gain jwC/2 and Y12 and Y21 lose it.
    """
    half = 1j * 2 * math.pi * frequency * capacitance / 2
    y11, y12, y21, y22 = y
    return (y11 + half, y12 - half, y21 - half, y22 + half)


def rejection_db(y12_nocx, capacitance, frequency):
    """y12_rejection_db of driver_nocx's Y12 against the same block with two MIMs of capacitance F."""
    y12 = y12_nocx - 1j * 2 * math.pi * frequency * capacitance / 2
    if abs(y12) == 0:
        return math.inf
    return 20 * math.log10(abs(y12_nocx) / abs(y12))


def per_side_ff(y, frequency):
    """Cgd - Cx as +2 Im(Y12,dd)/w and Cdg - Cx as +2 Im(Y21,dd)/w, in fF per side."""
    w = 2 * math.pi * frequency
    return 2 * y[1].imag / w * 1e15, 2 * y[2].imag / w * 1e15


# Reading a run's tables

def table(path, columns, points):
    """Rows of a table that ngspice's wrdata wrote, with a header naming columns; every row whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path.name} is empty")
    if len(lines[0]) != len(columns) + 1:
        raise RunError(f"{path.name} has {len(lines[0])} columns, not {len(columns) + 1}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns) + 1:
            raise RunError(f"{path.name} line {number} has {len(words)} columns, not {len(columns) + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path.name} line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path.name} line {number} is not finite")
        rows.append(values)
    if len(rows) != points:
        raise RunError(f"{path.name} has {len(rows)} points, not {points}")
    return rows


def sweep_points():
    start, stop, per_decade = SWEEP
    return round(math.log10(stop / start) * per_decade) + 1


def at(frequencies, wanted):
    """The index of a frequency on the sweep, which must hold it."""
    index = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / wanted)))
    if abs(frequencies[index] / wanted - 1) > 1e-6:
        raise RunError(f"the sweep holds no point at {wanted:g} Hz")
    return index


# Decks, each written into its own run folder beside its log

def bias_lines(iref):
    return f".param iref = {iref}u\n"


def headroom_deck(case, header, netlist, iref):
    """The schematic driver with vcm swept: MT's and M1's headroom at each vcm of the grid."""
    low, high, step = VCM_GRID[0], VCM_GRID[-1], VCM_GRID.step
    m1 = "@m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[vdsat]"
    mt = "@m.xdut.xtail.xmt_0.msky130_fd_pr__nfet_01v8[vdsat]"
    return f"""* sizing: headroom of MT and M1 against vcm, {case.name}
{header}{bias_lines(iref)}.include "{netlist}"
Vdd vdd 0 {{vdd}}
Iref vdd ibias {{iref}}
Vcm vcm 0 dc 1.2
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 {LOAD}
Cloadn outn 0 {LOAD}
.control
set num_threads=1
save v(outn) v(xdut.tail) {m1} {mt}
dc vcm {low / 1000:g} {(high + step / 2) / 1000:g} {step / 1000:g}

* MT's drain is the tail; M1 runs from outn down to the tail. Every finger has the same bias.
let mt_headroom = v(xdut.tail) - {mt}
let m1_headroom = v(outn) - v(xdut.tail) - {m1}
set wr_singlescale
set wr_vecnames
wrdata headroom.txt mt_headroom m1_headroom
let points = length(mt_headroom)
print points
.endc
.end
"""


def op_deck(case, header, netlist, vcm, iref):
    """The schematic driver's operating point: one finger of M1, scaled by the finger count in Python."""
    m1 = "@m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8"
    return f"""* sizing: operating point of M1, {case.name}
{header}{bias_lines(iref)}.include "{netlist}"
Vdd vdd 0 {{vdd}}
Iref vdd ibias {{iref}}
Vcm vcm 0 dc {vcm / 1000:g}
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 {LOAD}
Cloadn outn 0 {LOAD}
.control
set num_threads=1
op
let m1_id = {m1}[id]
let m1_gm = {m1}[gm]
let m1_gds = {m1}[gds]
let m1_vth = {m1}[vth]
let m1_vdsat = {m1}[vdsat]
let m1_cgdo = {m1}[cgdo]
let m1_vgs = v(inp) - v(xdut.tail)
let m1_vds = v(outn) - v(xdut.tail)
let load_drop = v(vdd) - v(outn)
print m1_id m1_gm m1_gds m1_vth m1_vdsat m1_cgdo m1_vgs m1_vds load_drop
.endc
.end
"""


def ymatrix_deck(case, header, netlist, vcm, iref, sides, stop=SWEEP[1], extra="", title=None):
    """driver_nocx's Y matrix from 10 MHz to stop, and the kit's MIM capacitance for each side at the case.

    The outputs are held at their operating point as the yparams bench holds them, through a copy of the
    block whose outputs are open. extra is netlist lines placed beside the block's ports, before its loads,
    and title replaces the deck's first line.
    """
    start, _, per_decade = SWEEP
    mims = "\n".join(["Vmim mim 0 0"] + [f"XC{i} mim 0 sky130_fd_pr__cap_mim_m3_1 W={side / 1000:g} L={side / 1000:g}"
                                          for i, side in enumerate(sides)])
    reads = "\n".join(f"let cmim_{side} = @c.xc{i}.c1[capacitance] * 1e15" for i, side in enumerate(sides))
    prints = "\n".join(f"print cmim_{side}" for side in sides)
    title = title or f"sizing: Y matrix of driver_nocx, {case.name}"
    return f"""* {title}
{header}{bias_lines(iref)}.param vcm = {vcm / 1000:g}
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Iref_copy vdd ibias_copy {{iref}}
xcopy vcm vcm outp_copy outn_copy vcm ibias_copy vdd 0 driver_nocx
Iref vdd ibias {{iref}}
Vinp inp 0 dc {{vcm}} ac 0
Vinn inn 0 dc {{vcm}} ac 0 180
Eoutp holdp 0 outp_copy 0 1
Eoutn holdn 0 outn_copy 0 1
Voutp outp holdp dc 0 ac 0
Voutn outn holdn dc 0 ac 0 180
xdut inp inn outp outn vcm ibias vdd 0 driver_nocx
{extra}Cloadp outp 0 {LOAD}
Cloadn outn 0 {LOAD}

* One MIM of each candidate side across a source of its own, for its capacitance at this corner
{mims}

.control
set num_threads=1
op
{reads}
{prints}
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec {per_decade} {start:g} {stop:.12g}
let y11 = (i(vinn) - i(vinp)) / 2
let y21 = (i(voutn) - i(voutp)) / 2
set port1 = $curplot
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac dec {per_decade} {start:g} {stop:.12g}
let y12 = (i(vinn) - i(vinp)) / 2
let y22 = (i(voutn) - i(voutp)) / 2
let y11 = {{$port1}}.y11
let y21 = {{$port1}}.y21
let y11_re = real(y11)
let y11_im = imag(y11)
let y12_re = real(y12)
let y12_im = imag(y12)
let y21_re = real(y21)
let y21_im = imag(y21)
let y22_re = real(y22)
let y22_im = imag(y22)
set wr_singlescale
set wr_vecnames
wrdata ymatrix.txt y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im
let points = length(frequency)
print points
.endc
.end
"""


def bench_deck(root, case, header, bench, netlists, bias):
    """One of the project's benches at a case, with the netlists and the recipe's bias under the kit's models."""
    deck = (Path(root) / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    includes = "".join(f'.include "{netlist}"\n' for netlist in netlists)
    return f"{title}, {case.name}\n{header}.include \"{bias}\"\n{includes}{body}"


# Figures that each bench prints, as the specification's rows read them
BENCH_FIGURES = {"ac": ("gain_db", "bw_mhz"), "yparams": ("y12_rejection_db", "k_min", "dc_side1_ff", "dc_side2_ff"),
                 "supply": ("idd_ma",)}

# The sizing run

@dataclass
class Run:
    """One sizing run: the project, where its runs go, and the count of simulations and extractions."""
    root: Path
    kit: str
    tech: object
    out: Path
    cores: int = 2
    simulations: int = 0
    extractions: int = 0
    lines: list = field(default_factory=list)

    @property
    def library(self):
        """The kit's combined library folder."""
        return drawer(self.tech).model_library().parent

    def header(self, case):
        return ngspice.header(case, self.library)

    def say(self, text=""):
        print(text, flush=True)
        self.lines.append(text)

    def simulate(self, jobs):
        self.simulations += len(jobs)
        return ngspice.run_all(jobs, self.cores)

    def draw(self, recipe, tag):
        """Draw every view of a recipe into the run's folder of that tag, and return the folder."""
        folder = self.out / tag / "views"
        if folder.exists():
            shutil.rmtree(folder)
        drawn, bias = views.draw_views(self.kit, self.tech, recipe, recipe.path.name, quiet=True)
        views.write(self.tech, drawn, bias, folder)
        return folder

    def extract(self, folder, cells):
        """Extract cells of a drawn folder with signoff, and return the folder of their netlists."""
        config = self.root / "signoff" / f"driver-{self.kit}.toml"
        relative = folder.resolve().relative_to((self.root / "build").resolve())
        target = folder.parent / "extracted"
        command = ["signoff", "extract", str(config), "-D", f"views={relative}", "--out",
                   str(folder.parent / "signoff"), "--to", str(target), *cells]
        if not shutil.which("signoff"):
            raise SizingError("signoff is not on PATH, so nothing can be extracted")
        result = subprocess.run(command, cwd=self.root, capture_output=True, text=True)
        self.extractions += 1
        (folder.parent / "extract.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise SizingError(f"signoff extract exited with {result.returncode} for {', '.join(cells)} "
                              f"(log in {folder.parent / 'extract.log'})")
        for cell in cells:
            if not (target / f"{cell}.spice").is_file():
                raise SizingError(f"signoff extract wrote no {cell}.spice")
        return target


def rg_length(tech, recipe, rg):
    """The biaspair segment length in nm, on the grid, that gives RG Ohm at the nominal corner.

    The drawer's segment resistance is a head term plus a body term in proportion to the length, so two
    of its figures give the length for any resistance.
    """
    kit = drawer(tech)
    width, segments = recipe.biaspair.width, recipe.biaspair.segments
    start = kit.resistance(width, 0)
    per_nm = (kit.resistance(width, 1000) - start) / 1000
    length = round((rg * segments - start) / per_nm / tech.grid) * tech.grid
    if abs(kit.resistance(width, length) / segments - rg) > 0.01 * rg:
        raise SizingError(f"RG of {rg} Ohm gives a length of {length} nm that the drawer reads otherwise")
    return length


def with_values(recipe, length=None, vcm=None, side=None, rg_nm=None):
    """A copy of the recipe with the sized values replaced."""
    if length is not None:
        recipe = replace(recipe, diffpair=replace(recipe.diffpair, length=length))
    if vcm is not None:
        recipe = replace(recipe, bias=replace(recipe.bias, vcm=vcm))
    if side is not None:
        recipe = replace(recipe, cxpair=replace(recipe.cxpair, width=side, length=side))
    if rg_nm is not None:
        recipe = replace(recipe, biaspair=replace(recipe.biaspair, length=rg_nm))
    return recipe


def length_and_vcm(run, recipe):
    """Steps 1 and 2: vcm for each candidate length, then the shortest length that keeps the crossing's gain."""
    run.say("step 1 and 2: the pair's length and vcm, on the schematic")
    run.say(f"  vcm: the most headroom of the worse of MT and M1 at {', '.join(c.name for c in HEADROOM)}")
    run.say(f"  length: the shortest that keeps {GAIN_AIM_DB:g} dB at ff, 125 C, 1.62 V with every passive "
            f"pairing")
    iref = recipe.tailmirror.reference_current
    signoff_cases = signoff_corners(run)
    chosen_vcm, crossing, costs, margins = {}, {}, {}, {}
    for length in LENGTHS:
        candidate = with_values(recipe, length=length)
        tag = f"length-{length}"
        folder = run.draw(candidate, tag)
        netlist = folder / "spice" / "driver.spice"
        jobs = [(run.out / tag / f"headroom-{case.name}", headroom_deck(case, run.header(case), netlist, iref), ("points",))
                for case in HEADROOM]
        run.simulate(jobs)
        points = len(VCM_GRID)
        headroom = {vcm: [] for vcm in VCM_GRID}
        for (folder_of_run, _, _), case in zip(jobs, HEADROOM):
            rows = table(folder_of_run / "headroom.txt", ("mt_headroom", "m1_headroom"), points)
            for vcm, row in zip(VCM_GRID, rows):
                if abs(row[0] * 1000 - vcm) > 0.01:
                    raise RunError(f"headroom.txt of {case.name} holds vcm {row[0]} V where {vcm} mV was swept")
                # MT matters at the slow corner, M1 wherever its drain sits lowest; take both everywhere
                headroom[vcm] += row[1:]
        vcm = choose_vcm(headroom)
        chosen_vcm[length] = vcm
        margins[length] = headroom[vcm]

        # The crossing and the six sign-off corners with that vcm, on the schematic
        candidate = with_values(candidate, vcm=vcm)
        folder = run.draw(candidate, tag)
        netlists = [folder / "spice" / "driver.spice"]
        bias = folder / "spice" / "bias.spice"
        cases = list(CROSSING) + signoff_cases
        jobs = [(run.out / tag / f"ac-{case.name}", bench_deck(run.root, case, run.header(case), "ac", netlists, bias),
                 BENCH_FIGURES["ac"]) for case in cases]
        found = run.simulate(jobs)
        crossing[length] = [figures["gain_db"] for figures in found[:len(CROSSING)]]
        costs[length] = found[len(CROSSING):]
        worst = min(headroom[vcm])
        run.say(f"  L {length} nm: vcm {vcm} mV (worst headroom {1e3 * worst:.0f} mV); crossing gain "
                + ", ".join(f"{gain:.2f}" for gain in crossing[length])
                + f" dB; sign-off corners: least gain {min(f['gain_db'] for f in costs[length]):.2f} dB, "
                  f"least bw {min(f['bw_mhz'] for f in costs[length]):.0f} MHz")
    length = choose_length(crossing)
    for index, case in enumerate(HEADROOM):
        mt, m1 = margins[length][2 * index:2 * index + 2]
        run.say(f"  at {chosen_vcm[length]} mV and {length} nm, {case.name}: MT's vds - vdsat {1e3 * mt:.0f} mV, "
                f"M1's vds - vdsat {1e3 * m1:.0f} mV")
    shortest = min(LENGTHS)
    buys = min(crossing[length]) - min(crossing[shortest])
    cost = (min(f["bw_mhz"] for f in costs[length]) - min(f["bw_mhz"] for f in costs[shortest]))
    run.say(f"  chosen: L {length} nm, vcm {chosen_vcm[length]} mV; against {shortest} nm it buys "
            f"{buys:+.2f} dB at the crossing and moves the least bandwidth of the sign-off corners by "
            f"{cost:+.0f} MHz (schematic)")
    return length, chosen_vcm[length]


def signoff_corners(run):
    return ngspice.corners(run.root / "signoff" / f"driver-{run.kit}.limits.toml")


YMATRIX = ("y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im")


def read_ymatrix(folder, sides, points=None):
    """The Y matrix at every sweep point and the MIM capacitance of each side in F, from one ymatrix run.

    points is the sweep's length, sizing's own when None.
    """
    folder = Path(folder)
    found = ngspice.read((folder / "run.log").read_text(), [f"cmim_{side}" for side in sides] + ["points"])
    rows = table(folder / "ymatrix.txt", YMATRIX, points or sweep_points())
    frequencies = [row[0] for row in rows]
    matrices = [(complex(r[1], r[2]), complex(r[3], r[4]), complex(r[5], r[6]), complex(r[7], r[8])) for r in rows]
    capacitance = {side: found[f"cmim_{side}"] * 1e-15 for side in sides}
    return frequencies, matrices, capacitance


def ymatrices(run, tag, netlist, cases, vcm, iref, sides):
    """Y sweeps of a driver_nocx netlist at several cases: {case name: (frequencies, matrices, capacitance)}."""
    jobs = [(run.out / tag / f"y-{case.name}", ymatrix_deck(case, run.header(case), netlist, vcm, iref, sides),
             [f"cmim_{side}" for side in sides] + ["points"]) for case in cases]
    run.simulate(jobs)
    return {case.name: read_ymatrix(job[0], sides) for case, job in zip(cases, jobs)}


def k_min_of(frequencies, matrices, capacitance):
    """The least Rollett k over the sweep, with two MIMs of the capacitance added, and its frequency."""
    ks = [(ymodel.rollett(with_mims(y, capacitance, f)), f) for f, y in zip(frequencies, matrices)]
    return min(ks)


def mim_sides(run, recipe):
    """Square sides on the kit's grid from the least to the widest top plate the block leaves room for."""
    widest, _ = recipes.plate_widest(recipe, run.tech)
    least = max(MIM_LEAST, run.tech.rules["capm_width"])
    grid = run.tech.grid
    least = -(-least // grid) * grid
    return list(range(least, widest + 1, grid))


def mim_and_rg(run, recipe):
    """Steps 4 and 5, repeated until the MIM and RG that a pass chooses are the ones its extraction was drawn with."""
    iref = recipe.tailmirror.reference_current
    vcm = recipe.bias.vcm
    sides = mim_sides(run, recipe)
    drawn_side = recipe.cxpair.width if recipe.cxpair.width == recipe.cxpair.length else None
    drawn_rg = next((rg for rg in RG_SERIES if rg_length(run.tech, recipe, rg) == recipe.biaspair.length), None)
    same = {conditions(case) for case in signoff_corners(run)}
    corners = {i for i, case in enumerate(MIM_CASES) if conditions(case) in same}
    for attempt in range(1, 5):
        run.say(f"step 4: the MIM, on the extracted driver_nocx (pass {attempt})")
        tag = f"mim-{attempt}"
        folder = run.draw(recipe, tag)
        extracted = run.extract(folder, ["driver_nocx"])
        ys = ymatrices(run, tag, extracted / "driver_nocx.spice", MIM_CASES, vcm, iref, sides)
        rejection = {side: [rejection_db(ys[case.name][1][at(ys[case.name][0], REJECTION_AT)][1],
                                         ys[case.name][2][side], REJECTION_AT) for case in MIM_CASES]
                     for side in sides}
        run.say(f"  sides {sides[0]} to {sides[-1]} nm in steps of {run.tech.grid} nm")
        side = choose_mim(rejection, corners)
        run.say("  at each pairing, with the sign-off corners marked:")
        for index, case in enumerate(MIM_CASES):
            frequencies, matrices, capacitance = ys[case.name]
            y = matrices[at(frequencies, REJECTION_AT)]
            cgd = per_side_ff(y, REJECTION_AT)[0]
            mark = "  sign-off corner" if index in corners else ""
            run.say(f"    {case.name:20s} Cgd {cgd:6.2f} fF, Cx {capacitance[side] * 1e15:6.2f} fF, "
                    f"rejection {rejection[side][index]:6.2f} dB{mark}")
        groups = ((True, "sign-off corners", f"aim {REJECTION_AIM_DB:g}"),
                  (False, "crossings", f"limit {REJECTION_LIMIT_DB:g}"))
        worst_of = [f"{min(v for i, v in enumerate(rejection[side]) if (i in corners) == signoff):.2f} dB at the "
                    f"{group} ({bound})" for signoff, group, bound in groups
                    if any((i in corners) == signoff for i in range(len(MIM_CASES)))]
        run.say(f"  chosen: {side} nm square, worst rejection {' and '.join(worst_of)}")
        recipe = with_values(recipe, side=side)

        run.say(f"step 5: RG, on the extracted driver_nocx with the MIMs of step 4 (pass {attempt})")
        k_min = {}
        rg = rg_search(run, recipe, k_min)
        recipe = with_values(recipe, rg_nm=rg_length(run.tech, recipe, rg))
        top = " the list's top, which k does not bind;" if rg == RG_SERIES[-1] else ""
        run.say(f"  chosen: RG {rg} Ohm,{top} {recipe.biaspair.length} nm segments, worst k_min "
                f"{min(k_min[rg]):.3f} (aim {K_AIM:g})")
        if (side, rg) == (drawn_side, drawn_rg):
            estimates = {"y12_rejection_db": {conditions(case): rejection[side][i] for i, case in enumerate(MIM_CASES)},
                         "k_min": {conditions(case): k_min[rg][i] for i, case in enumerate(RG_CASES)}}
            return recipe, side, rg, estimates
        drawn_side, drawn_rg = side, rg
    raise SizingError("the MIM and RG still moved after four passes")


def rg_search(run, recipe, k_min):
    """Bisect the RG list for the largest value that keeps the k aim; k_min fills with every value tried."""
    iref = recipe.tailmirror.reference_current
    vcm = recipe.bias.vcm
    side = recipe.cxpair.width

    def evaluate(rg):
        candidate = with_values(recipe, rg_nm=rg_length(run.tech, recipe, rg))
        tag = f"rg-{rg}"
        folder = run.draw(candidate, tag)
        extracted = run.extract(folder, ["driver_nocx"])
        ys = ymatrices(run, tag, extracted / "driver_nocx.spice", RG_CASES, vcm, iref, [side])
        k_min[rg] = []
        words = []
        for case in RG_CASES:
            frequencies, matrices, capacitance = ys[case.name]
            k, frequency = k_min_of(frequencies, matrices, capacitance[side])
            k_min[rg].append(k)
            y = matrices[at(frequencies, REJECTION_AT)]
            residual = per_side_ff(with_mims(y, capacitance[side], REJECTION_AT), REJECTION_AT)[0]
            words.append(f"{case.name} {k:.3f} at {frequency / 1e6:.0f} MHz (Cgd - Cx {residual:+.2f} fF)")
        run.say(f"  RG {rg} Ohm: k_min " + "; ".join(words))
        return min(k_min[rg]) >= K_AIM

    low, high = 0, len(RG_SERIES) - 1
    if not evaluate(RG_SERIES[low]):
        return choose_rg(k_min)
    if evaluate(RG_SERIES[high]):
        return choose_rg(k_min)
    while high - low > 1:
        middle = (low + high) // 2
        if evaluate(RG_SERIES[middle]):
            low = middle
        else:
            high = middle
    return choose_rg(k_min)


def readings(run, recipe):
    """Step 3: gm and the output resistance at tt, and Cgd and Cdg on the schematic and the extracted driver_nocx."""
    run.say("step 3: the figures read at tt")
    iref = recipe.tailmirror.reference_current
    vcm = recipe.bias.vcm
    fingers = recipe.diffpair.fingers
    tag = "readings"
    folder = run.draw(recipe, tag)
    op_names = ("m1_id", "m1_gm", "m1_gds", "m1_vth", "m1_vdsat", "m1_cgdo", "m1_vgs", "m1_vds", "load_drop")
    op, = run.simulate([(run.out / tag / "op-tt", op_deck(TYPICAL, run.header(TYPICAL), folder / "spice" / "driver.spice", vcm, iref),
                         op_names)])
    gm = fingers * op["m1_gm"]
    gds = fingers * op["m1_gds"]
    current = fingers * op["m1_id"]
    rl = op["load_drop"] / current
    rd = 1 / (1 / rl + gds)
    run.say(f"  M1 at tt: Id {current * 1e6:.1f} uA, gm {gm * 1e3:.3f} mS (gm/Id {gm / current:.1f} /V), "
            f"ro {1 / gds:.0f} Ohm, vgs - vth {1e3 * (op['m1_vgs'] - op['m1_vth']):.0f} mV, "
            f"vds - vdsat {1e3 * (op['m1_vds'] - op['m1_vdsat']):.0f} mV")
    run.say(f"  RL {rl:.0f} Ohm from the load's drop, RD = RL || ro {rd:.0f} Ohm, gm RD {20 * math.log10(gm * rd):.2f} dB")
    extracted = run.extract(folder, ["driver_nocx"])
    ys = {}
    for view, netlist in (("schematic", folder / "spice" / "driver_nocx.spice"),
                          ("extracted", extracted / "driver_nocx.spice")):
        frequencies, matrices, _ = ymatrices(run, f"{tag}/{view}", netlist, [TYPICAL], vcm, iref, [])["tt"]
        cgd, cdg = per_side_ff(matrices[at(frequencies, CGD_AT)], CGD_AT)
        ys[view] = (cgd, cdg)
        run.say(f"  {view} driver_nocx at 100 MHz: Cgd {cgd:.2f} fF and Cdg {cdg:.2f} fF per side")
    overlap = fingers * op["m1_cgdo"] * 1e15
    run.say(f"  the model's overlap capacitance of M1's {fingers} fingers at this bias: {overlap:.2f} fF")
    return {"gm": gm, "gds": gds, "id": current, "rl": rl, "rd": rd, "cgd": ys, "overlap_ff": overlap, "op": op}


def conditions(case):
    """What a case simulates, whatever its name."""
    return (case.process, case.vdd, case.temp, case.res, case.cap)


# How far the drawn block may lie from the estimates of steps 4 and 5, which add the MIMs to driver_nocx's Y matrix
# at its ports; a wrong sign or a factor of 2 in that sum moves either by far more
AGREEMENT = {"y12_rejection_db": ("dB", 0.5), "k_min": ("", 0.15)}


def agreement(estimates, results, cases):
    """(row, case name, estimate, drawn, allowed, within) for every case that both cover."""
    found = []
    for row, (unit, allowed) in AGREEMENT.items():
        for case in cases:
            estimate = estimates.get(row, {}).get(conditions(case))
            if estimate is None:
                continue
            drawn = results[case.name][row]
            error = abs(drawn - estimate) if unit else abs(drawn / estimate - 1)
            found.append((row, case.name, estimate, drawn, allowed, error <= allowed))
    return found


# The binding rows of the specification

@dataclass(frozen=True)
class Row:
    """A binding row: the bench figure that it reads, its limit, and the side of the limit that passes.

    sense is +1 where the figure must reach the limit and -1 where it must stay under it. A strict row
    misses at the limit itself.
    """
    name: str
    figure: str
    limit: float
    sense: int
    unit: str
    strict: bool = False

    def margin(self, value):
        return (value - self.limit) * self.sense

    def meets(self, value):
        margin = self.margin(value)
        return margin > 0 or (margin == 0 and not self.strict)


ROWS = (Row("gain_db", "gain_db", GAIN_LIMIT_DB, 1, "dB"), Row("bw_mhz", "bw_mhz", BW_LIMIT_MHZ, 1, "MHz"),
        Row("y12_rejection_db", "y12_rejection_db", REJECTION_LIMIT_DB, 1, "dB"),
        Row("k_min", "k_min", K_LIMIT, 1, "", strict=True), Row("supply_ma", "idd_ma", SUPPLY_LIMIT_MA, -1, "mA"))


def rule(row):
    """The row's pass rule, such as >= 12 dB."""
    sign = (">" if row.sense > 0 else "<") + ("" if row.strict else "=")
    return f"{sign} {row.limit:g} {row.unit}".rstrip()


def quantity(row, value):
    """A row's figure with its unit, such as 11.990 dB."""
    return f"{value:.3f} {row.unit}".rstrip()


def misses(results, cases):
    """(row, case name, value) for every row that a case misses, in the rows' order and then the cases'."""
    return [(row, case.name, results[case.name][row.figure]) for row in ROWS for case in cases
            if not row.meets(results[case.name][row.figure])]


def worst(results, cases, row):
    """The worst value of a row over the cases and the case that gives it.

    results: {case name: {figure: value}}. Equal values are settled by the case's name, so the order of the
    cases does not change the answer.
    """
    if not cases:
        raise SizingError(f"no case to take the worst {row.name} from")
    values = [(results[case.name][row.figure], case.name) for case in cases]
    return min(values) if row.sense > 0 else max(values)


def extracted_block(run, recipe, tag):
    """Draw a recipe and extract driver and driver_nocx: the netlists and the benches' bias."""
    folder = run.draw(recipe, tag)
    extracted = run.extract(folder, ["driver", "driver_nocx"])
    return [extracted / "driver.spice", extracted / "driver_nocx.spice"], folder / "spice" / "bias.spice"


def run_benches(run, tag, cases, netlists, bias):
    """Every bench of BENCH_FIGURES at each case, one run folder each: {case name: {figure: value}}."""
    jobs = [(run.out / tag / f"{bench}-{case.name}", bench_deck(run.root, case, run.header(case), bench, netlists, bias),
             BENCH_FIGURES[bench]) for case in cases for bench in BENCH_FIGURES]
    found = iter(run.simulate(jobs))
    results = {}
    for case in cases:
        results[case.name] = {}
        for _ in BENCH_FIGURES:
            results[case.name].update(next(found))
    return results


# The table of the benches' figures, one line a case
TABLE_HEAD = (f"  {'case':20s} {'gain dB':>9s} {'bw MHz':>8s} {'rej dB':>8s} {'k_min':>7s} {'mA':>7s}  "
              "Cgd - Cx per side, fF")


def table_line(name, figures):
    return (f"  {name:20s} {figures['gain_db']:9.2f} {figures['bw_mhz']:8.0f} {figures['y12_rejection_db']:8.2f} "
            f"{figures['k_min']:7.3f} {figures['idd_ma']:7.3f}  {figures['dc_side1_ff']:+.2f} "
            f"{figures['dc_side2_ff']:+.2f}")


def confirm(run, recipe, estimates):
    """Draw and extract the sized block and run the benches at every sign-off corner and crossing."""
    run.say("confirmation: the drawn, extracted driver and driver_nocx")
    tag = "confirm"
    netlists, bias = extracted_block(run, recipe, tag)
    corners = signoff_corners(run)
    same = {conditions(c) for c in corners}
    groups = [("sign-off corner", corners), ("crossing", [c for c in CROSSINGS if conditions(c) not in same])]
    cases = [case for _, group in groups for case in group]
    results = run_benches(run, tag, cases, netlists, bias)
    run.say(TABLE_HEAD)
    for name, group in groups:
        run.say(f"  {name}")
        for case in group:
            run.say(table_line(case.name, results[case.name]))
    run.say("  worst of each row, margin against its limit:")
    for row in ROWS:
        for name, group in groups:
            value, where = worst(results, group, row)
            run.say(f"    {row.figure:17s} {name:16s} {value:9.3f} {row.unit:3s} at {where:20s} "
                    f"margin {row.margin(value):+.3f}")

    # The tail current at the slow, hot corner against tt, from the supply less the reference
    iref = recipe.tailmirror.reference_current * 1e-3
    typical = results[corners[0].name]["idd_ma"] - iref
    for case in corners[1:]:
        tail = results[case.name]["idd_ma"] - iref
        if case.process == "ss":
            run.say(f"  tail current at {case.name} {tail:.4f} mA, {100 * (tail / typical - 1):+.2f} % of "
                    f"{corners[0].name}'s {typical:.4f} mA")

    # The estimates of steps 4 and 5 against the drawn block, where both ran
    checked = agreement(estimates, results, cases)
    run.say(f"  steps 4 and 5 against the drawn block, within {AGREEMENT['y12_rejection_db'][1]:g} dB of rejection "
            f"and {100 * AGREEMENT['k_min'][1]:g} % of k_min:")
    for row, name, estimate, drawn, allowed, within in checked:
        run.say(f"    {row:17s} {name:20s} estimate {estimate:7.3f}  drawn {drawn:7.3f}  {'' if within else 'OUTSIDE'}")
    outside = [item for item in checked if not item[5]]

    # Every binding row at every sign-off corner and crossing
    missed = misses(results, cases)
    run.say(f"  misses: {len(missed)}")
    for row, name, value in missed:
        run.say(f"    MISS {row.name} {quantity(row, value)} at {name}, where the row needs {rule(row)}")

    failures = [f"{row.name} {quantity(row, value)} at {name}, where the row needs {rule(row)}"
                for row, name, value in missed]
    if not checked or outside:
        failures.append(f"the drawn block lies outside the estimates of steps 4 and 5 at {len(outside)} of "
                        f"{len(checked)} points")
    if failures:
        raise SizingError("the confirmation fails: " + "; ".join(failures))
    return results


# Writing the recipe

WRITTEN = "# written by annulet size"


def rewrite(text, values):
    """The recipe's text with each sized value replaced on its own line and marked as written by annulet size.

    values: {(table, key): integer}. A key that the text does not hold once in its table fails.
    """
    lines = text.splitlines()
    table_of = []
    current = None
    for line in lines:
        match = re.match(r"^\s*\[([a-z_]+)\]\s*(#.*)?$", line)
        if match:
            current = match[1]
        table_of.append(current)
    for (name, key), value in values.items():
        found = [i for i, line in enumerate(lines)
                 if table_of[i] == name and re.match(rf"^\s*{re.escape(key)}\s*=", line)]
        if len(found) != 1:
            raise SizingError(f"the recipe holds {len(found)} lines of {name}.{key}, not one")
        i = found[0]
        lines[i] = f"{f'{key} = {value}':<25s}{WRITTEN}"
    return "\n".join(lines) + "\n"


def report(run, kit, recipe_name, outputs=()):
    """The sizing table as a document that names the run that wrote it; outputs are the files it writes."""
    commit = describe(run.root, outputs)
    lines = [f"# Sizing of the driver stage, {kit.upper()}", "",
             f"Generated by `annulet size --kit {kit}` (`make size KIT={kit}`), which wrote {recipe_name}; "
             "do not edit. Run on the sources of commit "
             f"{commit}, {time.strftime('%Y-%m-%d')}. Annulet, section Sizing, describes the steps.", "",
             "```", *[line for line in run.lines if not line.startswith("size: ")], "```", ""]
    return "\n".join(lines)


def size(root, kit, recipe_path, out, cores=2):
    """Run every step and return the sized recipe's values and the run."""
    root = Path(root)
    tech = techs.load_kit(root, kit)
    if kit != "sky130":
        raise SizingError(f"sizing's decks are written for sky130's devices, not {kit}")
    recipe = recipes.load(recipe_path, tech)
    run = Run(root.resolve(), kit, tech, Path(out).resolve(), cores)
    start = time.monotonic()
    length, vcm = length_and_vcm(run, recipe)
    recipe = with_values(recipe, length=length, vcm=vcm)
    readings(run, recipe)
    recipe, side, rg, estimates = mim_and_rg(run, recipe)
    recipes.check_limits(recipe.path, recipe, tech)
    confirm(run, recipe, estimates)
    values = {("diffpair", "length"): length, ("bias", "vcm"): vcm, ("cxpair", "width"): side,
              ("cxpair", "length"): side, ("biaspair", "length"): recipe.biaspair.length}
    elapsed = time.monotonic() - start
    run.say(f"size: {run.simulations} simulations and {run.extractions} extractions in {elapsed:.0f} s")
    return values, run


def empty_run_folder(root, out):
    """Empty or make a run folder, which must lie inside build/ and must not be build/ itself."""
    # Keep the runs in build/, because signoff extract reads the views drawn there, and empty nothing else
    build = (Path(root) / "build").resolve()
    if not out.resolve().is_relative_to(build) or out.resolve() == build:
        raise SizingError(f"the run folder {out} must lie inside build/, where signoff extract reads the views "
                          "that sizing draws")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet size",
                                     description="Size the pair's length, vcm, the MIM and RG from ngspice runs, "
                                                 "confirm them on the extracted block, and write them into the "
                                                 "recipe.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/, benches/ and signoff/")
    parser.add_argument("--recipe", help="block recipe to start from (default recipes/driver-<kit>.toml)")
    parser.add_argument("--write", help="recipe file to write (default: the recipe started from)")
    parser.add_argument("--out", help="folder of the runs (default build/size/<kit>), emptied first")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at a time, each on one thread")
    parser.add_argument("--report", help="also write the sizing table as a Markdown document here")
    args = parser.parse_args(argv)
    root = Path(args.root)
    recipe_path = Path(args.recipe or root / "recipes" / f"driver-{args.kit}.toml")
    out = Path(args.out or root / "build" / "size" / args.kit)
    try:
        empty_run_folder(root, out)
        values, run = size(root, args.kit, recipe_path, out, args.cores)
        text = rewrite(recipe_path.read_text(), values)
    except (InputError, ValueError, RunError, SizingError, ymodel.ModelError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    target = Path(args.write or recipe_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    (out / "size.txt").write_text("\n".join(run.lines) + "\n")
    print(f"size: wrote {target}")
    if args.report:
        outputs = []
        for path in (target, Path(args.report)):
            if path.resolve().is_relative_to(run.root):
                outputs.append(str(path.resolve().relative_to(run.root)))
        Path(args.report).write_text(report(run, args.kit, target.name, outputs))
        print(f"size: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
