"""Mismatch table and gain spread"""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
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
NAMES = ("gain_db", "k_min", "pass")

# The pass rule that the bench applies: the binding rows' gain and k_min limits
GAIN_LEAST_DB = GAIN_LIMIT_DB
K_ABOVE = K_LIMIT

# Accept the measured sigma of the gain between 2/3 and 3/2 of the estimate. The sigma of 40 samples lies between
# 0.72 and 1.30 of its true value in 99 % of runs (chi with 39 degrees of freedom), so a sound estimate falls
# outside in 0.1 % of runs, while an estimate off by a factor of 2 falls inside in 1.3 % (half) or 0.2 % (twice).
BAND = (2 / 3, 3 / 2)

# Move the reference current by 5 % each way for the gain's dependence on the tail current
STEP = 0.05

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
    passed: bool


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
    if found["pass"] not in (0.0, 1.0):
        raise MismatchError(f"sample {number}: pass = {found['pass']:g} is neither 0 nor 1")
    passed = found["gain_db"] >= GAIN_LEAST_DB and found["k_min"] > K_ABOVE
    if bool(found["pass"]) != passed:
        raise MismatchError(f"sample {number}: pass = {found['pass']:g} against gain {found['gain_db']:.4f} dB "
                            f"and k_min {found['k_min']:.4f}")
    return Sample(number, found["gain_db"], found["k_min"], passed)


def read_samples(folder, corner, count):
    """Every sample's figures from the sign-off run's bench folders, one per sample; a missing one fails."""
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


def judge(measured, estimate):
    """The ratio of the measured sigma to the estimate, and whether it lies inside the band."""
    if not estimate > 0:
        raise MismatchError(f"the estimate {estimate} is not positive")
    ratio = measured / estimate
    return ratio, BAND[0] <= ratio <= BAND[1]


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


# The second calculation on the schematic at the mismatch row's corner

def estimate_deck(header, netlist, vcm, iref, mirror):
    """The schematic driver's gain at 10 MHz with one MT finger and one load segment read at the op."""
    mt = "@m.xdut.xtail.xmt_0.msky130_fd_pr__nfet_01v8"
    return f"""* mismatch: gain against the tail current, iref {iref:g} uA
{header}.param vcm = {vcm:g}
.param iref = {iref:g}u
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Iref vdd ibias {{iref}}
Vcm vcm 0 {{vcm}}
Vinp inp 0 dc {{vcm}} ac 0.5
Vinn inn 0 dc {{vcm}} ac 0.5 180
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f
.control
set num_threads=1
op

* Every MT finger has the same bias, so one finger times their count is the tail
let tail_ua = {mirror} * {mt}[id] * 1e6
let mt_gm_per_id = {mt}[gm] / {mt}[id]
let rl_body = @r.xdut.xload.xr1_0.rbody[resistance]
let rl_head = @r.xdut.xload.xr1_0.rhead[resistance]
print tail_ua mt_gm_per_id rl_body rl_head
ac lin 1 10meg 10meg
let gain_db = db(v(outp) - v(outn))
print gain_db
.endc
.end
"""


def fingers(netlist, prefix):
    """Count, width and length in um of one device's fingers in the schematic's tail mirror."""
    found = re.findall(rf"^X{prefix}_\d+ .* W=([0-9.]+) L=([0-9.]+)", netlist, re.M)
    if not found or len(set(found)) != 1:
        raise MismatchError(f"the tail mirror's netlist holds no {prefix} fingers of one size")
    width, length = map(float, found[0])
    return len(found), width, length


def estimate(root, kit, out):
    """The gain's sigma from the mirror's and the loads' mismatch, with each term, from two schematic runs."""
    root = Path(root)
    tech = techs.load(root / "tech" / f"{kit}.toml")
    recipe = recipes.load(root / "recipes" / f"driver-{kit}.toml", tech)
    corner_name, _ = row(root / "signoff" / f"driver-{kit}.limits.toml")
    case = next((case for case in ngspice.corners(root / "signoff" / f"driver-{kit}.limits.toml")
                 if case.name == corner_name), None)
    if case is None:
        raise MismatchError(f"no corner {corner_name} in the limits")
    combined = drawer(tech).model_library().parent
    matching = constants(combined)

    # Write the schematic and take MR's and MT's fingers from it
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = Driver(recipe, True).netlist(tech)
    netlist = out / "driver.spice"
    netlist.write_text(text)
    count_r, width, length = fingers(text, "MR")
    count_t, width_t, length_t = fingers(text, "MT")
    if (width_t, length_t) != (width, length):
        raise MismatchError("MR's and MT's fingers differ in size")

    # Run the gain at the reference current 5 % under and 5 % over
    header = ngspice.header(case, combined)
    iref = recipe.tailmirror.reference_current
    vcm = recipe.bias.vcm / 1000
    names = ("tail_ua", "mt_gm_per_id", "rl_body", "rl_head", "gain_db")
    runs = [ngspice.run(out / f"iref_{tag}", estimate_deck(header, netlist.resolve(), vcm, iref * scale, count_t),
                        names)
            for tag, scale in (("under", 1 - STEP), ("over", 1 + STEP))]
    slope = (runs[1]["gain_db"] - runs[0]["gain_db"]) / math.log(runs[1]["tail_ua"] / runs[0]["tail_ua"])
    gm_per_id = (runs[0]["mt_gm_per_id"] + runs[1]["mt_gm_per_id"]) / 2

    # Carry MR's mean threshold against MT's into the tail current, and that into the gain
    vth_finger = (matching["sw_mm_vth0_sky130_fd_pr__nfet_01v8"] * threshold_factor(combined, length, width)
                  / math.sqrt(length * width))
    vth_mirror = vth_finger * math.sqrt(1 / count_r + 1 / count_t)
    tail = gm_per_id * vth_mirror
    mirror_db = abs(slope) * tail

    # Take each load segment's body and head from the op, each with its own matching constant; the mean of both
    # sides' segments sets the differential gain, and its whole change is put on the gain, which is a ceiling
    # because ro lies across each load
    width_l = recipe.loadpair.width / 1000
    length_l = recipe.loadpair.length / 1000
    body, head = runs[0]["rl_body"], runs[0]["rl_head"]
    segment = math.hypot(body * matching["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width_l * length_l),
                         head * matching["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(width_l))
    load = segment / (body + head) / math.sqrt(2 * recipe.loadpair.segments)
    load_db = DB_PER_NEPER * load
    return {"case": case, "count_r": count_r, "count_t": count_t, "width": width, "length": length,
            "vth_finger_mv": vth_finger * 1e3, "vth_mirror_mv": vth_mirror * 1e3, "gm_per_id": gm_per_id,
            "tail_pct": tail * 100, "slope_db": slope, "mirror_db": mirror_db, "segment_ohm": body + head,
            "load_pct": load * 100, "load_db": load_db, "sigma_db": math.hypot(mirror_db, load_db),
            "gains": (runs[0]["gain_db"], runs[1]["gain_db"]), "tails": (runs[0]["tail_ua"], runs[1]["tail_ua"])}


# The table

def table(samples, sigma, second, ratio, inside):
    """The closing table as lines."""
    least_gain, least_k = worst(samples)
    passed = sum(sample.passed for sample in samples)
    lines = ["| sample | gain (dB) | k_min | pass |", "| ---: | ---: | ---: | ---: |"]
    lines += [f"| {s.number} | {s.gain_db:.4f} | {s.k_min:.4f} | {int(s.passed)} |" for s in samples]
    lines += ["",
              f"worst gain: {least_gain.gain_db:.4f} dB (sample {least_gain.number})",
              f"worst k_min: {least_k.k_min:.4f} (sample {least_k.number})",
              f"yield: {passed} of {len(samples)} ({passed / len(samples):.3f})",
              f"sigma of the gain: {sigma:.4f} dB over {len(samples)} samples",
              f"mirror: {second['count_r']} MR against {second['count_t']} MT fingers of "
              f"{second['width']:g} by {second['length']:g} um, {second['vth_finger_mv']:.3f} mV a finger, "
              f"{second['vth_mirror_mv']:.3f} mV between them; gm/Id {second['gm_per_id']:.2f} per V gives "
              f"{second['tail_pct']:.3f} % of tail current",
              f"gain against tail current: {second['gains'][0]:.4f} and {second['gains'][1]:.4f} dB at "
              f"{second['tails'][0]:.1f} and {second['tails'][1]:.1f} uA, {second['slope_db']:.4f} dB per unit "
              f"of ln Itail, so {second['mirror_db']:.4f} dB",
              f"loads: mean of both sides' segments of {second['segment_ohm']:.1f} Ohm, {second['load_pct']:.4f} %, "
              f"so {second['load_db']:.4f} dB",
              f"estimate: {second['sigma_db']:.4f} dB",
              f"ratio: {ratio:.3f}, {'inside' if inside else 'OUTSIDE'} {BAND[0]:.3f} to {BAND[1]:.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet mismatch",
                                     description="Print the sign-off run's mismatch samples, their yield and the "
                                                 "sigma of the gain against a second calculation from the tail "
                                                 "mirror's and the loads' mismatch.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/ and signoff/")
    parser.add_argument("--run", help="the sign-off run's folder (default build/signoff/driver-<kit>)")
    parser.add_argument("--out", help="folder of the second calculation's runs (default build/mismatch/<kit>)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    run = Path(args.run or root / "build" / "signoff" / f"driver-{args.kit}")
    out = Path(args.out or root / "build" / "mismatch" / args.kit)
    try:
        corner, count = row(root / "signoff" / f"driver-{args.kit}.limits.toml")
        samples = read_samples(run / "spec" / "mismatch", corner, count)
        sigma = spread(samples)
        second = estimate(root, args.kit, out)
        ratio, inside = judge(sigma, second["sigma_db"])
    except (InputError, ValueError, RunError, MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for line in table(samples, sigma, second, ratio, inside):
        print(line)
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
