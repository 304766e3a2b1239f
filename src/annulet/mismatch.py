"""Mismatch table and gain spread"""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from annulet import ngspice
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError, read_toml
from annulet.kits import drawer
from annulet.ngspice import RunError
from annulet.primitives.driver import Driver
from annulet.sizing import GAIN_LIMIT_DB, K_LIMIT

# The figures that the mismatch bench prints for each sample
NAMES = ("gain_db", "k_min", "pass", "tail_ua", "rl_ohm")

# The pass rule that the bench applies: the binding rows' gain and k_min limits
GAIN_LEAST_DB = GAIN_LIMIT_DB
K_ABOVE = K_LIMIT

# Accept each measured term between 2/3 and 3/2 of its estimate. With 40 samples the spread of ln RL is 11 % off
# its true value at one sigma (39 degrees of freedom), and the remainder 12 % (38, with the input pair's
# second-order part). The regression's term adds the slope's error, the remainder over the tail's spread over the
# root of 39, 8 % here, to the tail's 11 %, 13 % in all. Drawn with this block's terms, a sound estimate falls
# outside in 0.1 %, 0.2 % and 0.5 % of runs, and one off by a factor of 2 inside in at most 1.2 %, 1.7 % and 3.0 %.
BAND = (2 / 3, 3 / 2)

# Move the reference current and the loads' length by 5 % each way for the gain's dependence on each
STEP = 0.05

# Shift the input pair's thresholds together by 2 mV each way for its first-order term, and its sides and fingers
# 10 mV apart for its second-order terms, which then move the gain by about 0.03 dB, far above the runs' digits
COMMON_SHIFT = 2e-3
IMBALANCE = 10e-3

# The kit's matching constants, each a device's own sigma times the square root of its area in um
CONSTANTS = ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_sky130_fd_pr__res_high_po",
             "sw_mm_sky130_fd_pr__res_generic_po_head")

DB_PER_NEPER = 20 / math.log(10)


class MismatchError(Exception):
    """A sample, a kit figure or a run that the table cannot use."""


@dataclass(frozen=True)
class Sample:
    number: int
    gain_db: float
    k_min: float
    tail_ua: float
    rl_ohm: float
    passed: bool


@dataclass(frozen=True)
class Terms:
    """What the samples measure of each term, logarithms in nepers."""
    tail_sigma: float     # sigma of ln Itail
    slope_db: float       # the gain's regression on ln Itail, dB per neper
    mirror_db: float      # the regression's slope times the tail's sigma
    remainder_db: float   # sigma of the gain about the regression, with n - 2
    load_sigma: float     # sigma of ln RL


# The sign-off run's samples

def row(limits):
    """The corner and the sample count of the specification's row on the mismatch bench's pass figure."""
    data = read_toml(limits)
    found = [spec for spec in data.get("spec", []) if spec.get("figure") == "mismatch.pass"]
    if len(found) != 1:
        raise MismatchError(f"{limits}: {len(found)} rows read mismatch.pass, not one")
    spec = found[0]
    corners = spec.get("corners", [])
    if len(corners) != 1 or not isinstance(spec.get("samples"), int):
        raise MismatchError(f"{limits}: row {spec.get('name')} needs one corner and a sample count")
    return corners[0], spec["samples"]


def read_sample(number, log):
    """One sample's figures from its log; a missing, garbled or inconsistent figure fails."""
    try:
        found = ngspice.read(log, NAMES)
    except RunError as error:
        raise MismatchError(f"sample {number}: {error}") from None
    for name in ("tail_ua", "rl_ohm"):
        if not found[name] > 0:
            raise MismatchError(f"sample {number}: {name} = {found[name]:g} is not positive")
    if found["pass"] not in (0.0, 1.0):
        raise MismatchError(f"sample {number}: pass = {found['pass']:g} is neither 0 nor 1")
    passed = found["gain_db"] >= GAIN_LEAST_DB and found["k_min"] > K_ABOVE
    if bool(found["pass"]) != passed:
        raise MismatchError(f"sample {number}: pass = {found['pass']:g} against gain {found['gain_db']:.4f} dB "
                            f"and k_min {found['k_min']:.4f}")
    return Sample(number, found["gain_db"], found["k_min"], found["tail_ua"], found["rl_ohm"], passed)


def read_samples(folder, corner, count):
    """Every sample's figures from the run's bench folders, one per sample; a missing one fails."""
    samples = []
    for number in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{number}" / "run.log"
        if not log.is_file():
            raise MismatchError(f"sample {number}: no log at {log}")
        samples.append(read_sample(number, log.read_text(errors="replace")))
    return samples


def worst(samples):
    """The samples of least gain and least k_min, the first of equals."""
    if not samples:
        raise MismatchError("no sample to judge")
    return min(samples, key=lambda s: s.gain_db), min(samples, key=lambda s: s.k_min)


def spread(samples):
    """The sigma of the gain over the samples, with n - 1."""
    if len(samples) < 2:
        raise MismatchError("a sigma needs two samples or more")
    return statistics.stdev(sample.gain_db for sample in samples)


def measure(samples):
    """The gain's regression on ln Itail, the remainder about it and the spread of ln RL over the samples."""
    if len(samples) < 3:
        raise MismatchError("a regression with a remainder needs three samples or more")
    tails = [math.log(sample.tail_ua) for sample in samples]
    gains = [sample.gain_db for sample in samples]

    # Refuse a run whose tail currents are all equal, where the regression has no slope
    tail_sigma = statistics.stdev(tails)
    if tail_sigma == 0:
        raise MismatchError("every sample has the same tail current, so the gain has no regression on it")

    # Fit the gain to ln Itail, and take the remainder's sigma with the fit's two degrees of freedom
    tail_mean, gain_mean = statistics.fmean(tails), statistics.fmean(gains)
    slope = (sum((t - tail_mean) * (g - gain_mean) for t, g in zip(tails, gains))
             / (tail_sigma ** 2 * (len(samples) - 1)))
    squares = sum((g - gain_mean - slope * (t - tail_mean)) ** 2 for t, g in zip(tails, gains))
    remainder = math.sqrt(squares / (len(samples) - 2))

    loads = statistics.stdev(math.log(sample.rl_ohm) for sample in samples)
    return Terms(tail_sigma, slope, abs(slope) * tail_sigma, remainder, loads)


def judge(measured, estimate):
    """The ratio of a measured term to its estimate, and whether it lies inside the band."""
    if not estimate > 0:
        raise MismatchError(f"the estimate {estimate} is not positive")
    ratio = measured / estimate
    return ratio, BAND[0] <= ratio <= BAND[1]


def verdicts(terms, second):
    """Each term's measured value, its estimate, their ratio and whether the ratio lies inside the band.

    The loads' term carries the samples' own spread of ln RL through the runs' sensitivity: the input pair's
    thresholds move the gain as much as the loads do, so a regression on ln RL would be 20 % off at one sigma.
    The remainder about the tail's regression holds the loads and the input pair.
    """
    pairs = {"mirror": (terms.mirror_db, second["mirror_db"]),
             "loads": (abs(second["load_slope_db"]) * terms.load_sigma, second["load_db"]),
             "remainder": (terms.remainder_db, math.hypot(second["load_db"], second["pair_db"]))}
    found = {}
    for name, (measured, estimate) in pairs.items():
        try:
            found[name] = (measured, estimate, *judge(measured, estimate))
        except MismatchError as error:
            raise MismatchError(f"{name} term: {error}") from None
    return found


# The kit's mismatch figures

def constants(combined):
    """The matching constants of the kit's global models."""
    path = Path(combined) / "continuous" / "models_global.spice"
    if not path.is_file():
        raise MismatchError(f"the combined library has no {path.name}")
    found = {}
    for match in re.finditer(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M):
        found[match[1]] = float(match[2])
    missing = [name for name in CONSTANTS if name not in found]
    if missing:
        raise MismatchError(f"{path.name} gives no {', '.join(missing)}")
    return found


def threshold_factor(combined, length, width):
    """The nfet_01v8 model's geometry factor on its threshold shift, lengths in um."""
    path = Path(combined) / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise MismatchError(f"the combined library has no {path.name}")
    text = path.read_text()
    start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
    if not start:
        raise MismatchError(f"{path.name} has no subcircuit sky130_fd_pr__nfet_01v8")
    body = text[start.end():text.index(".ends", start.end())]
    draw = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
                     r"/sqrt\(l\*w\*mult\)", body)
    shift = re.search(r"^\+\s*delvto\s*=\s*\{swx_vth\*([0-9.*/+\-() lw]+)\}\s*$", body, re.M)
    if not draw or not shift:
        raise MismatchError(f"{path.name}: sky130_fd_pr__nfet_01v8 draws its threshold in an unknown form")
    # Evaluate the model's own arithmetic of l and w, which the pattern above holds to digits and operators
    return eval(shift[1], {"__builtins__": {}}, {"l": length, "w": width})


def finger_sigma(combined, matching, length, width):
    """One nfet_01v8 finger's threshold sigma in V, lengths in um."""
    return (matching["sw_mm_vth0_sky130_fd_pr__nfet_01v8"] * threshold_factor(combined, length, width)
            / math.sqrt(length * width))


# The second calculation on the schematic at the mismatch row's corner

def device(name, finger):
    """A finger of the schematic's input pair (m1, m2) or tail mirror (mt) as ngspice names it in the bench."""
    cell = "xtail" if name == "mt" else "xpair"
    return f"@m.xdut.{cell}.x{name}_{finger}.msky130_fd_pr__nfet_01v8"


def estimate_deck(header, netlist, vcm, iref, shifts=()):
    """The schematic driver's gain at 10 MHz, its tail current and mean load read as the mismatch bench reads
    them, and one finger of MT and of M1 and one load segment at the op.

    shifts: (device, finger, volts) added to fingers' thresholds before the op.
    """
    mt, m1 = device("mt", 0), device("m1", 0)
    alters = "".join(f"alter {device(name, k)}[delvto] = {device(name, k)}[delvto] + {volts:g}\n"
                     for name, k, volts in shifts)
    return f"""* mismatch: gain against the tail current, the loads and the input pair's thresholds, iref {iref:g} uA
{header}.param vcm = {vcm:g}
.param iref = {iref:g}u
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Vref vdd reference 0
Iref reference ibias {{iref}}
Vcm vcm 0 {{vcm}}
Vinp inp 0 dc {{vcm}} ac 0.5
Vinn inn 0 dc {{vcm}} ac 0.5 180
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f
.control
set num_threads=1
{alters}op

* Read the tail and the load as the bench does, and one finger of MT and of M1, which share their fingers' bias
let tail_ua = (-i(vdd) - i(vref)) * 1e6
let rl_ohm = (2 * v(vdd) - v(outp) - v(outn)) / (tail_ua * 1e-6)
let mt_gm_per_id = {mt}[gm] / {mt}[id]
let m1_gm_ms = {m1}[gm] * 1e3
let m1_gds_us = {m1}[gds] * 1e6
let rl_body = @r.xdut.xload.xr1_0.rbody[resistance]
let rl_head = @r.xdut.xload.xr1_0.rhead[resistance]
print tail_ua rl_ohm mt_gm_per_id m1_gm_ms m1_gds_us rl_body rl_head

* Take the differential gain at 10 MHz
ac lin 1 10meg 10meg
let gain_db = db(v(outp) - v(outn))
print gain_db
.endc
.end
"""


def fingers(netlist, prefix):
    """Count, width and length in um of one device's fingers in the schematic."""
    found = re.findall(rf"^X{prefix}_\d+ .* W=([0-9.]+) L=([0-9.]+)", netlist, re.M)
    if not found or len(set(found)) != 1:
        raise MismatchError(f"the schematic holds no {prefix} fingers of one size")
    width, length = map(float, found[0])
    return len(found), width, length


def estimate(root, kit, out, recipe_path=None):
    """The gain's sigma from the mirror's, the loads' and the input pair's mismatch, with each term, from
    schematic runs; recipe_path defaults to the kit's own recipe."""
    root = Path(root)
    tech = techs.load_kit(root, kit)
    recipe = recipes.load(Path(recipe_path or root / "recipes" / f"driver-{kit}.toml"), tech)
    corner_name, _ = row(root / "signoff" / f"driver-{kit}.limits.toml")
    case = next((case for case in ngspice.corners(root / "signoff" / f"driver-{kit}.limits.toml")
                 if case.name == corner_name), None)
    if case is None:
        raise MismatchError(f"no corner {corner_name} in the limits")
    combined = drawer(tech).model_library().parent
    matching = constants(combined)

    # Write the schematic, and again with the loads 5 % shorter and 5 % longer
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    schematic = Driver(recipe, True).netlist(tech)
    netlists = {"driver": out / "driver.spice"}
    netlists["driver"].write_text(schematic)
    for tag, scale in (("loads_short", 1 - STEP), ("loads_long", 1 + STEP)):
        loads = replace(recipe.loadpair, length=round(recipe.loadpair.length * scale))
        netlists[tag] = out / f"{tag}.spice"
        netlists[tag].write_text(Driver(replace(recipe, loadpair=loads), True).netlist(tech))

    # Take MR's, MT's and the input pair's fingers from the schematic
    count_r, width, length = fingers(schematic, "MR")
    count_t, width_t, length_t = fingers(schematic, "MT")
    if (width_t, length_t) != (width, length):
        raise MismatchError("MR's and MT's fingers differ in size")
    count_p, width_p, length_p = fingers(schematic, "M1")
    if fingers(schematic, "M2") != (count_p, width_p, length_p):
        raise MismatchError("M1's and M2's fingers differ")
    if count_p < 2:
        raise MismatchError("the input pair needs two fingers a side or more")

    # Run the gain at the reference current, the loads' length and the pair's thresholds moved each way
    both = ("m1", "m2")
    half = IMBALANCE / 2
    conditions = {
        "base": ("driver", 1, ()),
        "iref_under": ("driver", 1 - STEP, ()),
        "iref_over": ("driver", 1 + STEP, ()),
        "loads_short": ("loads_short", 1, ()),
        "loads_long": ("loads_long", 1, ()),
        "pair_low": ("driver", 1, [(name, k, -COMMON_SHIFT) for name in both for k in range(count_p)]),
        "pair_high": ("driver", 1, [(name, k, COMMON_SHIFT) for name in both for k in range(count_p)]),
        "sides": ("driver", 1, [(name, k, sign * half) for name, sign in (("m1", 1), ("m2", -1))
                                for k in range(count_p)]),
        "fingers": ("driver", 1, [(name, k, sign * half) for name in both for k, sign in ((0, 1), (1, -1))]),
    }
    header = ngspice.header(case, combined)
    iref = recipe.tailmirror.reference_current
    vcm = recipe.bias.vcm / 1000
    names = ("tail_ua", "rl_ohm", "mt_gm_per_id", "m1_gm_ms", "m1_gds_us", "rl_body", "rl_head", "gain_db")
    runs = {tag: ngspice.run(out / tag, estimate_deck(header, netlists[netlist].resolve(), vcm, iref * scale,
                                                      shifts), names)
            for tag, (netlist, scale, shifts) in conditions.items()}
    base = runs["base"]

    # Carry MR's mean threshold against MT's into the tail current, and that into the gain
    tail_slope = (runs["iref_over"]["gain_db"] - runs["iref_under"]["gain_db"]) / math.log(
        runs["iref_over"]["tail_ua"] / runs["iref_under"]["tail_ua"])
    vth_finger = finger_sigma(combined, matching, length, width)
    vth_mirror = vth_finger * math.sqrt(1 / count_r + 1 / count_t)
    tail = base["mt_gm_per_id"] * vth_mirror
    mirror_db = abs(tail_slope) * tail

    # Take each load segment's body and head from the op, each with its own matching constant; the mean of both
    # sides' segments sets the differential gain
    width_l = recipe.loadpair.width / 1000
    length_l = recipe.loadpair.length / 1000
    body, head = base["rl_body"], base["rl_head"]
    segment = math.hypot(body * matching["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width_l * length_l),
                         head * matching["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(width_l))
    load = segment / (body + head) / math.sqrt(2 * recipe.loadpair.segments)

    def change(tag, reference="base"):
        """The gain's change from a reference run, less the part that the tail current's change explains."""
        return (runs[tag]["gain_db"] - runs[reference]["gain_db"]
                - tail_slope * math.log(runs[tag]["tail_ua"] / runs[reference]["tail_ua"]))

    # Take the gain's dependence on ln RL from the loads' runs, not RL || ro over RL from the op: a longer load
    # lowers M1's drain, and with it ro and gm, so the gain moves by little more than half of what that ratio says
    load_slope = change("loads_long", "loads_short") / math.log(runs["loads_long"]["rl_ohm"]
                                                                / runs["loads_short"]["rl_ohm"])
    load_db = abs(load_slope) * load

    # Carry the input pair's mean threshold into the gain through the tail node and M1's drain voltage, and its
    # sides' and fingers' spread to second order. The sides' means differ by a draw of sigma vth sqrt(2 / F), and
    # the gain falls by the curve times its square, whose sigma is sqrt(2) times its mean. The fingers' spread
    # about their sides' means is a sum of 2 (F - 1) squares, of sigma vth^2 sqrt(4 (F - 1)). The fingers' run
    # moves two fingers of each side 5 mV up and down, a sum of squares of IMBALANCE^2 like the sides' run.
    vth_pair = finger_sigma(combined, matching, length_p, width_p)
    common_slope = change("pair_high", "pair_low") / (2 * COMMON_SHIFT)
    sides_curve = -change("sides") / IMBALANCE ** 2
    fingers_curve = -change("fingers") / IMBALANCE ** 2
    common_db = abs(common_slope) * vth_pair / math.sqrt(2 * count_p)
    sides_db = abs(sides_curve) * math.sqrt(2) * 2 * vth_pair ** 2 / count_p
    fingers_db = abs(fingers_curve) * 2 * math.sqrt(count_p - 1) * vth_pair ** 2
    pair_db = math.sqrt(common_db ** 2 + sides_db ** 2 + fingers_db ** 2)

    return {"case": case, "recipe": recipe.path, "count_r": count_r, "count_t": count_t, "width": width,
            "length": length, "vth_finger_mv": vth_finger * 1e3, "vth_mirror_mv": vth_mirror * 1e3,
            "gm_per_id": base["mt_gm_per_id"], "tail_pct": tail * 100, "slope_db": tail_slope,
            "mirror_db": mirror_db, "gains": (runs["iref_under"]["gain_db"], runs["iref_over"]["gain_db"]),
            "tails": (runs["iref_under"]["tail_ua"], runs["iref_over"]["tail_ua"]), "segment_ohm": body + head,
            "load_pct": load * 100, "load_slope_db": load_slope,
            "loads": (runs["loads_short"]["rl_ohm"], runs["loads_long"]["rl_ohm"]), "load_db": load_db,
            "count_p": count_p, "width_p": width_p, "length_p": length_p, "vth_pair_mv": vth_pair * 1e3,
            "common_slope_db": common_slope, "sides_curve_db": sides_curve, "fingers_curve_db": fingers_curve,
            "common_db": common_db, "sides_db": sides_db, "fingers_db": fingers_db, "pair_db": pair_db,
            "sigma_db": math.sqrt(mirror_db ** 2 + load_db ** 2 + pair_db ** 2), "runs": runs}


# The table

def table(samples, sigma, terms, second, judged):
    """The closing table as lines."""
    least_gain, least_k = worst(samples)
    passed = sum(sample.passed for sample in samples)
    lines = ["| sample | gain (dB) | k_min | tail (uA) | RL (Ohm) | pass |",
             "| ---: | ---: | ---: | ---: | ---: | ---: |"]
    lines += [f"| {s.number} | {s.gain_db:.4f} | {s.k_min:.4f} | {s.tail_ua:.2f} | {s.rl_ohm:.2f} | "
              f"{int(s.passed)} |" for s in samples]
    lines += ["",
              f"worst gain: {least_gain.gain_db:.4f} dB (sample {least_gain.number})",
              f"worst k_min: {least_k.k_min:.4f} (sample {least_k.number})",
              f"yield: {passed} of {len(samples)} ({passed / len(samples):.3f})",
              f"sigma of the gain: {sigma:.4f} dB over {len(samples)} samples, {second['sigma_db']:.4f} dB estimated "
              f"from the recipe {second['recipe'].name}",
              f"mirror: {second['count_r']} MR against {second['count_t']} MT fingers of "
              f"{second['width']:g} by {second['length']:g} um, {second['vth_finger_mv']:.3f} mV a finger, "
              f"{second['vth_mirror_mv']:.3f} mV between them; gm/Id {second['gm_per_id']:.2f} per V gives "
              f"{second['tail_pct']:.3f} % of tail current",
              f"gain against tail current: {second['gains'][0]:.4f} and {second['gains'][1]:.4f} dB at "
              f"{second['tails'][0]:.1f} and {second['tails'][1]:.1f} uA, {second['slope_db']:.4f} dB per unit "
              f"of ln Itail, so {second['mirror_db']:.4f} dB",
              f"loads: mean of both sides' segments of {second['segment_ohm']:.1f} Ohm, {second['load_pct']:.4f} %; "
              f"the gain moves {second['load_slope_db']:.4f} dB per unit of ln RL between "
              f"{second['loads'][0]:.1f} and {second['loads'][1]:.1f} Ohm, so {second['load_db']:.4f} dB",
              f"input pair: {2 * second['count_p']} fingers of {second['width_p']:g} by {second['length_p']:g} um, "
              f"{second['vth_pair_mv']:.3f} mV a finger; their mean at {second['common_slope_db']:.3f} dB per V "
              f"gives {second['common_db']:.4f} dB, their sides apart at {second['sides_curve_db']:.1f} dB per V "
              f"squared {second['sides_db']:.4f} dB and their fingers apart at {second['fingers_curve_db']:.1f} dB "
              f"per V squared {second['fingers_db']:.4f} dB, so {second['pair_db']:.4f} dB",
              f"samples: ln Itail's sigma {terms.tail_sigma * 100:.3f} %, the gain's regression on it "
              f"{terms.slope_db:.4f} dB per unit, the remainder {terms.remainder_db:.4f} dB, ln RL's sigma "
              f"{terms.load_sigma * 100:.4f} %"]
    sources = {"mirror": ("from the gain's regression on ln Itail", "estimated"),
               "loads": (f"from ln RL's sigma times {abs(second['load_slope_db']):.4f} dB per unit", "estimated"),
               "remainder": ("about the regression", "estimated from the loads and the input pair")}
    for name, (measured, estimate, _, _) in judged.items():
        lines.append(f"{name} term: {measured:.4f} dB {sources[name][0]}, against {estimate:.4f} dB "
                     f"{sources[name][1]}")
    for name, (_, _, ratio, inside) in judged.items():
        lines.append(f"{name} ratio: {ratio:.3f}, {'inside' if inside else 'OUTSIDE'} {BAND[0]:.3f} to "
                     f"{BAND[1]:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet mismatch",
                                     description="Print a run's mismatch samples and their yield, and hold the "
                                                 "gain's regression on the tail current, the loads' spread and "
                                                 "the remainder each to a second calculation from the tail "
                                                 "mirror's, the loads' and the input pair's mismatch.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/ and signoff/")
    parser.add_argument("--recipe", help="the recipe of the second calculation (default recipes/driver-<kit>.toml)")
    parser.add_argument("--run", help="the run's folder, as signoff run or signoff sim --out writes it "
                                      "(default build/signoff/driver-<kit>)")
    parser.add_argument("--out", help="folder of the second calculation's runs (default build/mismatch/<kit>)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    run = Path(args.run or root / "build" / "signoff" / f"driver-{args.kit}")
    out = Path(args.out or root / "build" / "mismatch" / args.kit)
    try:
        corner, count = row(root / "signoff" / f"driver-{args.kit}.limits.toml")
        samples = read_samples(run / "spec" / "mismatch", corner, count)
        sigma = spread(samples)
        terms = measure(samples)
        second = estimate(root, args.kit, out, args.recipe)
        judged = verdicts(terms, second)
    except (InputError, ValueError, RunError, MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for line in table(samples, sigma, terms, second, judged):
        print(line)
    return 0 if all(inside for _, _, _, inside in judged.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
