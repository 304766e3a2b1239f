"""Datasheet of the full sign-off"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from annulet import ngspice
from annulet.documents import describe, markdown
from annulet.ngspice import RunError

# The line of the document that names the sources it was run on, which --check leaves out
RUN_LINE = 2

# The most systematic output offset, with no mismatch, in mV, that the pair drawn symmetric may show at any corner
OFFSET_AIM_MV = 0.5

# Figures that no row holds: (bench, figure, what it is), each read from its bench's runs at every corner
UNLISTED = [("offset", "offset_mv",
             "v(outp) - v(outn) with both inputs at vcm, on the nominal netlist with no mismatch, mV"),
            ("yparams", "dc_side1_ff", "side 1's residual Cgd - Cx, fF"),
            ("yparams", "dc_side2_ff", "side 2's residual Cgd - Cx, fF")]

# What each kit's block is known to do away from the recipe's bias, after the sentence that no tolerance on it
# is characterised
BIAS_NOTES = {"sky130": " At ss_hot_rhigh the input pair sits close to triode, and an `iref` or a `vcm` well above "
                        "these values fails the gain row."}

DEVICES = re.compile(r"(\d+) devices and (\d+) ports match")
WIRING = re.compile(r"([0-9.]+) fF and (\d+) resistors of wiring in \S+")
NUMBER = re.compile(r"-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?")


class DatasheetError(Exception):
    """A sign-off run that cannot give the datasheet, or a datasheet that differs from its run."""


def figure(value):
    """A figure to four significant digits, as the datasheet prints it."""
    return f"{value:.4g}"


def read_report(run):
    """The run's report.json, which must hold a whole sign-off with its spec, lvs and pex checks."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found, so run the full sign-off first")
    try:
        report = json.loads(path.read_text())
        checks, not_run, _ = report["checks"], report["not_run"], report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    if not_run:
        raise DatasheetError(f"{path}: a partial run, which left out {', '.join(not_run)}")
    for name in ("lvs", "pex", "spec"):
        if name not in checks:
            raise DatasheetError(f"{path}: the run holds no {name} check")
    return report


def views_folder(report, kit):
    """The one views folder that the run read, which must be the committed recipe's build/<kit>/."""
    folders = sorted({"/".join(name.split("/")[:2]) for name in report["inputs"] if name.startswith("build/")})
    if folders != [f"build/{kit}"]:
        raise DatasheetError(f"the run read the views of {', '.join(folders) or 'no build folder'}, where the "
                             f"datasheet takes those of build/{kit} alone")
    return folders[0]


def items(report, check):
    """The items of one check by name."""
    return {item["name"]: item for item in report["checks"][check]["items"]}


def cells(report, run, names):
    """Each cell's matched devices and ports, area, wiring and netlist lines, in the configuration's order."""
    lvs, pex = items(report, "lvs"), items(report, "pex")
    rows = []
    for name in names:
        netlist = Path(run) / "netlists" / f"{name}.spice"
        if not netlist.is_file():
            raise DatasheetError(f"{netlist}: file not found")
        lines = netlist.read_text().splitlines()
        counts = {prefix: sum(1 for line in lines if line.startswith(prefix)) for prefix in ("X", "Cw", "Rw")}

        area = report["figures"].get(f"{name}.area_um2")
        if not isinstance(area, (int, float)) or area <= 0:
            raise DatasheetError(f"the report holds no area of {name}")
        wiring = WIRING.fullmatch(pex.get(name, {}).get("text", ""))
        if not wiring:
            raise DatasheetError(f"the pex item of {name} does not read 'N fF and N resistors of wiring in FILE'")
        if int(wiring.group(2)) != counts["Rw"]:
            raise DatasheetError(f"pex counts {wiring.group(2)} resistors of wiring in {name}, and its netlist "
                                 f"holds {counts['Rw']} Rw lines")

        # A cell with no device has no lvs figure; its item says why, and the tool: row keeps it pending
        matched = DEVICES.fullmatch(lvs.get(name, {}).get("text", ""))
        if matched:
            devices, ports = matched.group(1), matched.group(2)
        elif counts["X"] == 0 and name in lvs:
            devices, ports = "none", "-"
        else:
            raise DatasheetError(f"the lvs item of {name} does not read 'N devices and N ports match'")
        rows.append([f"`{name}`", devices, ports, figure(area), wiring.group(1), counts["X"], counts["Cw"],
                     counts["Rw"]])
    return rows


# The mirror maps each side's net onto the other side's, and every other net onto itself
MIRROR = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}

# Side 1 is the side of inp and outn, as the block's routes name it; a pair of nets that holds an input is named
# by its input
SIDE_1 = ("inp", "outn")


def net(node):
    """The net of an extracted node: Magic names a net's other nodes NET__suffix, and the substrate untied_substrate."""
    name = node.split("__")[0]
    return "substrate" if name == "untied_substrate" else name


def wiring(netlist):
    """The wiring's capacitance between each two nets, in fF, with every node of a net summed."""
    totals = {}
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        if not line.startswith("Cw"):
            continue
        words = line.split()
        if len(words) != 4 or not NUMBER.fullmatch(words[3]):
            raise DatasheetError(f"{netlist}: line {number}: a Cw line that is not 'Cw A B farads'")
        pair = tuple(sorted((net(words[1]), net(words[2]))))
        totals[pair] = totals.get(pair, 0.0) + float(words[3]) * 1e15
    return totals


def sides(run, names):
    """Each capacitance of the wiring beside that of its mirror image, in every cell with a mirrored pair of nets."""
    rows = []
    for name in names:
        totals = wiring(Path(run) / "netlists" / f"{name}.spice")
        done = set()
        for pair in sorted(totals):
            if pair in done or pair[0] == pair[1]:
                continue
            image = tuple(sorted(MIRROR.get(side, side) for side in pair))
            done.update({pair, image})
            if not set(pair) & set(MIRROR):
                continue
            if image == pair:
                ends = sorted(pair, key=lambda side: side not in SIDE_1)
                rows.append([f"`{name}`", f"`{ends[0]}` to `{ends[1]}`, between the sides", figure(totals[pair]),
                             "-", "-"])
                continue
            side_1 = next(side for side in SIDE_1 if side in pair or side in image)
            first, second = (pair, image) if side_1 in pair else (image, pair)
            one, two = totals.get(first, 0.0), totals.get(second, 0.0)
            rows.append([f"`{name}`", f"`{first[0]}` to `{first[1]}`, `{second[0]}` to `{second[1]}`", figure(one),
                         figure(two), figure(one - two)])
    return rows


def read_values(run):
    """Every value of the run's spec/values.csv, by row and place."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            text = record["value"] or ""
            if not NUMBER.fullmatch(text):
                raise DatasheetError(f"{path}: line {number}: the value {text!r} is not a number")
            values[(record["row"], record["where"])] = float(text)
    return values


def worst(row, values):
    """(value, place) of the row's worst value: the least for a row with a min, the greatest for one with a max."""
    if not values:
        raise DatasheetError(f"the run gives no value of {row['name']}")
    pick = min if "min" in row else max
    place = pick(values, key=values.get)
    return values[place], place


def limit(row):
    """The row's limit in words."""
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def status(row, value):
    """met or missed against the row's limit, stretch rows marked."""
    met = value >= row["min"] if "min" in row else value <= row["max"]
    return ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")


def rows_tables(limits, values, pending):
    """The rows measured at every corner, and the rows measured at one place or not at all."""
    corners = [corner["name"] for corner in limits["corner"]]
    by_corner, elsewhere = [], []
    for row in limits["spec"]:
        found = {where: value for (name, where), value in values.items() if name == row["name"]}
        if not found:
            reason = pending.get(row["name"], "no value and no pending row")
            elsewhere.append([f"`{row['name']}`", limit(row), row.get("unit", ""), "-", "-", "not measured", reason])
            continue
        value, place = worst(row, found)
        if set(found) == set(corners):
            by_corner.append([f"`{row['name']}`", limit(row), row.get("unit", ""),
                              *(figure(found[corner]) for corner in corners), place, status(row, value)])
        elif len(found) == 1:
            elsewhere.append([f"`{row['name']}`", limit(row), row.get("unit", ""), figure(value), place,
                              status(row, value), ""])
        else:
            raise DatasheetError(f"{row['name']} has values at {', '.join(sorted(found))}, which are neither every "
                                 f"corner nor one place")
    return corners, by_corner, elsewhere


def pending_rows(root, name):
    """The reasons of the pending list's spec rows of one configuration, by row name."""
    path = Path(root) / "signoff" / "pending"
    reasons = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def bench_figure(log, name):
    """One figure that a bench printed in its run's log, read as sizing reads ngspice's logs."""
    if not log.is_file():
        raise DatasheetError(f"{log}: file not found")
    try:
        return ngspice.read(log.read_text(), [name])[name]
    except RunError as error:
        raise DatasheetError(f"{log}: {error}") from None


def unlisted(run, offset, corners):
    """Each figure that no row holds, at every corner: the offset from its own signoff sim run, the rest from the
    sign-off run. Fail when the offset passes its aim at any corner."""
    rows = []
    for bench, name, meaning in UNLISTED:
        folder = Path(offset if bench == "offset" else run) / "spec" / bench
        found = {corner: bench_figure(folder / corner / "run.log", name) for corner in corners}
        if bench == "offset":
            corner = max(found, key=lambda place: abs(found[place]))
            if abs(found[corner]) > OFFSET_AIM_MV:
                raise DatasheetError(f"offset_mv reads {found[corner]:g} mV at {corner}, beyond the "
                                     f"{OFFSET_AIM_MV:g} mV that the pair drawn symmetric must stay within")
        rows.append([f"`{name}`", f"`{bench}`", meaning, *(figure(found[corner]) for corner in corners)])
    return rows


def bench_runs(run):
    """The count of bench runs, one folder per bench and corner or sample."""
    folder = Path(run) / "spec"
    return sum(1 for bench in folder.iterdir() if bench.is_dir() for place in bench.iterdir() if place.is_dir())


def document(root, kit, run, offset, commit):
    """The datasheet's text, from the sign-off run in the folder run and the offset bench's run in offset."""
    root, run, offset = Path(root), Path(run), Path(offset)
    config_path = root / "signoff" / f"driver-{kit}.toml"
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    with open(root / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    report = read_report(run)
    folder = views_folder(report, kit)
    corners, by_corner, elsewhere = rows_tables(limits, read_values(run), pending_rows(root, config["name"]))

    lines = [f"# Driver stage datasheet, {kit.upper()}", "",
             f"Generated by `annulet datasheet --kit {kit}` from the full sign-off run "
             f"`signoff run signoff/driver-{kit}.toml` on the sources of commit {commit}; do not edit.", "",
             f"Every figure here is signoff's, measured on the netlists that it extracted from the views in "
             f"`{folder}/`. `make test` writes this datasheet again from its own sign-off run and fails unless "
             f"each line below equals the committed one. Figures are given to four significant digits. "
             f"Every row is measured with `vcm` and `iref` held at the recipe's values by ideal sources, and no "
             f"tolerance on either is characterised.{BIAS_NOTES.get(kit, '')}", "",
             "## Rows at each corner", "",
             "The worst corner is the one with the least value of a row with a lower limit and the greatest "
             "of a row with an upper limit.", ""]
    lines += markdown(["row", "limit", "unit", *corners, "worst at", "status"], by_corner)
    lines += ["## Other rows", ""]
    lines += markdown(["row", "limit", "unit", "value", "where", "status", "pending"], elsewhere)
    lines += ["## Figures that no row holds", "",
              f"The `offset` bench is a `[[bench]]` that no row names, so the sign-off does not run it. Its figure "
              f"comes from `signoff sim signoff/driver-{kit}.toml offset` on the same views. It is the layout's "
              f"systematic offset. It holds no mismatch, and this datasheet gives no offset under mismatch. "
              f"The datasheet fails to write when the figure lies beyond {OFFSET_AIM_MV:g} mV at any corner. "
              f"The residuals come from the sign-off's `yparams` runs.", ""]
    lines += markdown(["figure", "bench", "meaning", *corners], unlisted(run, offset, corners))
    lines += ["## Cells", "",
              "LVS matches every device, dummies included. The area is that of the bounding box of everything "
              "drawn. The wiring's capacitance and resistor count are those of the extraction, and the last "
              "three columns count the extracted netlist's lines of devices (`X`), wiring capacitance (`Cw`) and "
              "wiring resistance (`Rw`).", ""]
    lines += markdown(["cell", "devices matched", "ports", "area (um2)", "wiring (fF)", "X", "Cw", "Rw"],
                      cells(report, run, config["library"]["cells"]))
    lines += ["## Side against side", "",
              "Each capacitance of the extracted wiring, with every node of a net summed, beside that of its mirror "
              "image, which maps `inp` onto `inn` and `outn` onto `outp`. Side 1 is the side of `inp` and `outn`, and "
              "a pair of nets that holds an input goes by its input. A "
              "capacitance that its own image maps onto itself lies between the sides. In `cxpair` the substrate "
              "is its node `untied_substrate`.", ""]
    lines += markdown(["cell", "nets, side 1 and side 2", "side 1 (fF)", "side 2 (fF)", "difference (fF)"],
                      sides(run, config["library"]["cells"]))
    lines += [f"The run made {bench_runs(run)} bench runs, one for each bench and corner and one for each "
              f"mismatch sample.", ""]
    return "\n".join(lines)


def compare(committed, written):
    """The lines in which two datasheets differ, the line that names the run left out."""
    old, new = committed.splitlines(), written.splitlines()
    differences = []
    for number in range(max(len(old), len(new))):
        if number == RUN_LINE:
            continue
        before = old[number] if number < len(old) else "(no line)"
        after = new[number] if number < len(new) else "(no line)"
        if before != after:
            differences.append(f"line {number + 1}: committed '{before}', this run '{after}'")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet datasheet",
                                     description="Write the datasheet of the full sign-off run, or hold the "
                                                 "committed one to it.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding signoff/ and doc/")
    parser.add_argument("--run", help="sign-off run folder (default build/signoff/driver-<kit>)")
    parser.add_argument("--offset", help="the offset bench's signoff sim run folder (default "
                                         "build/signoff/offset-<kit>)")
    parser.add_argument("--doc", help="datasheet (default doc/datasheet-<kit>.md)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, and fail unless the datasheet equals the one this run gives")
    args = parser.parse_args(argv)
    root = Path(args.root)
    run = Path(args.run or root / "build" / "signoff" / f"driver-{args.kit}")
    offset = Path(args.offset or root / "build" / "signoff" / f"offset-{args.kit}")
    doc = Path(args.doc or root / "doc" / f"datasheet-{args.kit}.md")
    try:
        text = document(root, args.kit, run, offset, describe(root, [str(doc.relative_to(root))
                                                             if doc.is_relative_to(root) else str(doc)]))
        if args.check:
            if not doc.is_file():
                raise DatasheetError(f"{doc}: file not found")
            differences = compare(doc.read_text(), text)
            for line in differences:
                print(f"datasheet: {line}")
            if differences:
                raise DatasheetError(f"{doc} differs from the run in {run} in {len(differences)} lines")
            print(f"datasheet: {doc} agrees with the run in {run}")
        else:
            doc.write_text(text)
            print(f"datasheet: wrote {doc}")
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
