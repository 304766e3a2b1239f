"""ngspice runs on the kit's models, at any corner or crossing of corners

A run's header is composed from the kit's combined library the way that library's own sections
compose theirs (tt, hl, lh and the rest), so that a device corner can be paired with any resistor and
capacitor corner, and the sign-off corners read exactly as signoff reads them.
"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from annulet.inputs import InputError, read_toml

# Figures as ngspice's print and meas write them, with any spacing around the sign
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|not available|unknown parameter"
                   r"|failed!|singular matrix|timestep too small", re.I)

# The file names that the combined library gives each passive corner
PASSIVE = {"nom": "typical", "low": "low", "high": "high"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# What signoff sets before each run, less its search path
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# The model files that every section of the combined library includes, in its order
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


class RunError(Exception):
    """A run whose figures cannot be used."""


@dataclass(frozen=True)
class Case:
    """One simulation condition: a device corner, supply, temperature and the passives' corners."""
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"case {self.name}: process {self.process!r} is none of {', '.join(PROCESSES)}")
        for passive in ("res", "cap"):
            if getattr(self, passive) not in PASSIVE:
                raise ValueError(f"case {self.name}: {passive} {getattr(self, passive)!r} is none of "
                                 f"{', '.join(PASSIVE)}")

    def describe(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res}, cap {self.cap}"


def corners(limits):
    """The sign-off corners of a locked limits file, in its order."""
    data = read_toml(limits)
    found = data.get("corner")
    if not found:
        raise InputError(limits, "corner", "no [[corner]] table")
    cases = []
    for corner in found:
        try:
            cases.append(Case(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                              corner.get("res", "nom"), corner.get("cap", "nom")))
        except KeyError as missing:
            raise InputError(limits, "corner", f"a [[corner]] has no {missing}") from None
    return cases


def header(case, combined):
    """The model lines of a case, from the kit's combined library folder."""
    combined = Path(combined)
    if not (combined / "continuous").is_dir():
        raise RunError(f"{combined} holds no continuous models of a combined library")
    res, cap = PASSIVE[case.res], PASSIVE[case.cap]
    lines = [f"* {case.name}: {case.describe()}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{case.process}.spice",
                f"continuous/parameters_res_{case.res}.spice",
                f"continuous/parameters_cap_{case.cap}.spice"]
    includes += [f"continuous/{name}.spice" for name in MODELS]
    includes += [f"corners/{case.process}.spice", f"corners/{case.process}/specialized_cells.spice",
                 f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for include in includes:
        path = combined / include
        if not path.is_file():
            raise RunError(f"the combined library has no {include}")
        lines.append(f'.include "{path}"')
    lines += [f".temp {case.temp:g}", f".param vdd = {case.vdd:g}"]
    return "\n".join(lines) + "\n"


def figures(log):
    """Every figure of an ngspice log; an error line, a doubled or unreadable figure, or none at all fails."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise RunError(f"ngspice reported: {errors[0]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match[1], match[2]
        if name in found:
            raise RunError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {text} is not finite")
        found[name] = value
    if not found:
        raise RunError("no figure in the log")
    return found


def read(log, names):
    """The named figures of a log; a figure it lacks fails."""
    found = figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no {', '.join(missing)} in the log")
    return found


def run(folder, deck, names, files=None):
    """Run one deck in its own folder, on one thread, and return the named figures.

    files: {name: text} written beside the deck, for decks that include them by name. The log is kept
    beside the deck as run.log, and an exit status other than 0 fails.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RunError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise RunError(f"{folder.name}: ngspice exited with {result.returncode}")
    try:
        return read(log, names)
    except RunError as error:
        raise RunError(f"{folder.name}: {error}") from None


def run_all(jobs, cores=2):
    """Run (folder, deck, names) jobs, at most cores at a time, and return their figures in order.

    Every job runs; the first failure, in the jobs' order, is raised after all have ended.
    """
    def one(job):
        try:
            return run(*job)
        except RunError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        results = list(pool.map(one, jobs))
    for result in results:
        if isinstance(result, RunError):
            raise result
    return results
