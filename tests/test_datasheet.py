"""Datasheet of the full sign-off"""

import csv
import json
import tomllib
from pathlib import Path

import pytest

from annulet import datasheet
from annulet.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "driver-sky130.toml").read_text())
LIMITS = tomllib.loads((ROOT / CONFIG["include"]).read_text())
CELLS = CONFIG["library"]["cells"]
CORNERS = [corner["name"] for corner in LIMITS["corner"]]

# Each cell's matched devices, ports and extracted lines (X, Cw, Rw) in the made-up run
LINES = {"guardring": (0, 0, 0), "taprow": (0, 0, 0), "diffpair": (18, 60, 516), "tailmirror": (20, 12, 816),
         "loadpair": (10, 4, 0), "biaspair": (10, 4, 0), "cxpair": (2, 9, 0), "driver": (60, 96, 3735),
         "driver_nocx": (58, 96, 3737)}
PORTS = {"diffpair": 6, "tailmirror": 3, "loadpair": 4, "biaspair": 4, "cxpair": 4, "driver": 8, "driver_nocx": 8}


def values():
    """A made-up value of each row at each corner, every one met except the stretch row's."""
    found = {}
    for offset, corner in enumerate(CORNERS):
        found.update({("gain_db", corner): 18.0 - offset, ("bw_mhz", corner): 700.0 + offset,
                      ("y12_rejection_db", corner): 20.0 - 0.5 * offset, ("k_min", corner): 3.0 + offset,
                      ("supply_ma", corner): 1.09 + 0.001 * offset, ("cmrr_db", corner): 19.0 + offset})
    found[("mismatch_yield", "tt_low, mean of 40 samples")] = 1.0
    found[("area_um2", "the bounding box of driver")] = 2669.1445
    return found


def make_run(folder, found=None, lines=None, report_change=None):
    """A sign-off run folder as signoff writes it, with the parts that the datasheet reads."""
    found = values() if found is None else found
    lines = {**LINES, **(lines or {})}
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec").mkdir()
    lvs, pex = [], []
    for name in CELLS:
        devices, capacitors, resistors = lines[name]
        # Half the wiring's capacitors on each drain, side 1's on nodes of its own
        wires = [f"Cw{index} outn__{index} vss 1.0e-16" if index % 2 else f"Cw{index} outp vss 1.0e-16"
                 for index in range(capacitors)]
        text = [".subckt x"] + ["X1 a b"] * devices + wires + ["Rw1 a b 1"] * resistors
        (folder / "netlists" / f"{name}.spice").write_text("\n".join(text + [".ends"]) + "\n")
        lvs.append({"name": name, "status": "pass", "text": f"{devices} devices and {PORTS[name]} ports match"}
                   if devices else {"name": name, "status": "fail", "text": "the schematic holds no device"})
        pex.append({"name": name, "status": "pass",
                    "text": f"{1.5 * capacitors:.4g} fF and {resistors} resistors of wiring in netlists/{name}.spice"})
    report = {"checks": {"lvs": {"items": lvs}, "pex": {"items": pex}, "spec": {"items": []}}, "not_run": [],
              "inputs": {f"build/sky130/gds/{name}.gds": "0" for name in CELLS} | {"benches/ac.sp": "0"},
              "figures": {f"{name}.area_um2": 100.0 + index for index, name in enumerate(CELLS)}}
    if report_change:
        report_change(report)
    (folder / "report.json").write_text(json.dumps(report))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for (row, where), value in found.items():
            writer.writerow([row, where, repr(value), "", "layout"])
    for index, corner in enumerate(CORNERS):
        (folder / "spec" / "yparams" / corner).mkdir(parents=True)
        (folder / "spec" / "yparams" / corner / "run.log").write_text(
            f"No. of Data Rows : 1\ndc_side1_ff = {0.02 + 0.01 * index:.10e}\ndc_side2_ff = {-0.5:.10e}\n")
    return folder


def make_offset(folder, offsets=None):
    """A signoff sim run of the offset bench, one folder per corner."""
    offsets = offsets or {corner: 0.07 + 0.001 * index for index, corner in enumerate(CORNERS)}
    for corner, value in offsets.items():
        (folder / "spec" / "offset" / corner).mkdir(parents=True)
        (folder / "spec" / "offset" / corner / "run.log").write_text(f"offset_mv = {value:.10e}\n")
    return folder


def write(folder, commit="abc1234", offset=None):
    if offset is None:
        offset = folder / "offset-run"
        if not offset.exists():
            make_offset(offset)
    return datasheet.document(ROOT, "sky130", folder, offset, commit)


def table_line(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def test_a_whole_run_gives_every_row_and_cell(tmp_path):
    text = write(make_run(tmp_path / "run"))
    print(text)
    assert "on the sources of commit abc1234; do not edit." in text.splitlines()[datasheet.RUN_LINE]
    assert table_line(text, "| `gain_db` ") == ("| `gain_db` | at least 12 | dB | 18 | 17 | 16 | 15 | 14 | 13 | "
                                                "ff_cold_rhigh | met |")
    assert table_line(text, "| `supply_ma` ").endswith("| 1.095 | ff_cold_rhigh | met |")
    assert table_line(text, "| `cmrr_db` ").endswith("| tt | missed (stretch) |")
    assert table_line(text, "| `mismatch_yield` ") == ("| `mismatch_yield` | at least 0.95 |  | 1 | tt_low, mean of "
                                                       "40 samples | met |  |")
    assert table_line(text, "| `area_um2` ").endswith("| 2669 | the bounding box of driver | met (stretch) |  |")
    assert table_line(text, "| `va_gain_err_db` ").endswith(
        "| not measured | the Verilog-A model and its va bench are not written yet |")
    assert table_line(text, "| `driver` | 60 ") == "| `driver` | 60 | 8 | 107 | 144 | 60 | 96 | 3735 |"
    assert table_line(text, "| `guardring` | none") == "| `guardring` | none | - | 100 | 0 | 0 | 0 | 0 |"
    assert table_line(text, "| `offset_mv` ").endswith("| 0.07 | 0.071 | 0.072 | 0.073 | 0.074 | 0.075 |")
    assert table_line(text, "| `dc_side1_ff` ").endswith("| 0.02 | 0.03 | 0.04 | 0.05 | 0.06 | 0.07 |")
    assert table_line(text, "| `dc_side2_ff` ").endswith("| -0.5 | -0.5 | -0.5 | -0.5 | -0.5 | -0.5 |")
    assert "The run made 6 bench runs" in text


def test_the_offset_and_the_bias_are_stated_for_what_they_are(tmp_path):
    text = write(make_run(tmp_path / "run"))
    assert "| `offset` | v(outp) - v(outn) with both inputs at vcm, on the nominal netlist with no mismatch, mV |" \
        in table_line(text, "| `offset_mv` ")
    assert "It holds no mismatch, and this datasheet gives no offset under mismatch." in text
    opening = text.splitlines()[datasheet.RUN_LINE + 2]
    assert "held at the recipe's values by ideal sources, and no tolerance on either is characterised." in opening
    assert "an `iref` or a `vcm` well above these values fails the gain row." in opening


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_of_a_lower_limit_is_the_least_in_either_order(order):
    places = ["tt", "ss_hot_rlow"][::order]
    found = dict(zip(places, [12.5, 11.0][::order]))
    assert datasheet.worst({"name": "gain_db", "min": 12}, found) == (11.0, "ss_hot_rlow")


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_of_an_upper_limit_is_the_greatest_in_either_order(order):
    places = ["tt", "ff_cold_rlow"][::order]
    found = dict(zip(places, [1.09, 1.11][::order]))
    assert datasheet.worst({"name": "supply_ma", "max": 3}, found) == (1.11, "ff_cold_rlow")


@pytest.mark.parametrize("row, value, expected", [({"min": 12}, 12.0, "met"), ({"min": 12}, 11.999, "missed"),
                                                  ({"max": 3}, 3.0, "met"), ({"max": 3}, 3.001, "missed"),
                                                  ({"min": 30, "stretch": True}, 29.99, "missed (stretch)")])
def test_status_just_past_each_limit(row, value, expected):
    assert datasheet.status(row, value) == expected


def test_a_gain_just_under_its_row_reads_missed(tmp_path):
    found = values()
    found[("gain_db", "tt")] = 11.99
    text = write(make_run(tmp_path / "run", found))
    assert table_line(text, "| `gain_db` ").endswith("| 11.99 | 17 | 16 | 15 | 14 | 13 | tt | missed |")


# Holding the committed datasheet to its run

def test_the_same_run_agrees_whatever_commit_it_names(tmp_path):
    run = make_run(tmp_path / "run")
    assert datasheet.compare(write(run, "abc1234"), write(run, "def5678-dirty")) == []


@pytest.mark.parametrize("old, new", [("| 3735 |", "| 3736 |"), ("| 17 | 16 |", "| 17 | 17 |"),
                                      ("| 1.095 |", "| 1.096 |"), ("The run made 6 bench", "The run made 7 bench")],
                         ids=["rw_lines", "gain", "supply", "bench_runs"])
def test_one_figure_changed_by_one_unit_fails(tmp_path, capsys, old, new):
    run = make_run(tmp_path / "run")
    text = write(run)
    assert text.count(old) == 1
    doc = tmp_path / "datasheet.md"
    doc.write_text(text.replace(old, new))
    offset = ["--offset", str(run / "offset-run")]
    assert datasheet.main(["--root", str(ROOT), "--run", str(run), *offset, "--doc", str(doc), "--check"]) == 1
    out, err = capsys.readouterr()
    print(out + err)
    assert len([line for line in out.splitlines() if line.startswith("datasheet: line ")]) == 1
    assert "differs from the run" in err

    doc.write_text(text)
    assert datasheet.main(["--root", str(ROOT), "--run", str(run), *offset, "--doc", str(doc), "--check"]) == 0


def test_a_missing_line_fails(tmp_path):
    text = write(make_run(tmp_path / "run"))
    shorter = "\n".join(text.splitlines()[:-2])
    assert datasheet.compare(text, shorter) != []


def test_check_without_a_committed_datasheet_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    write(run)
    assert datasheet.main(["--root", str(ROOT), "--run", str(run), "--offset", str(run / "offset-run"),
                           "--doc", str(tmp_path / "none.md"), "--check"]) == 1
    assert "none.md: file not found" in capsys.readouterr().err


# Runs that cannot give a datasheet

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json: file not found, so run the full sign-off first"):
        write(tmp_path)


def test_a_garbled_report_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_text("{\"checks\": ")
    with pytest.raises(DatasheetError, match="not a sign-off report"):
        write(run)


def test_a_partial_run_fails(tmp_path):
    run = make_run(tmp_path / "run", report_change=lambda report: report.update(not_run=["drc", "lvs"]))
    with pytest.raises(DatasheetError, match="a partial run, which left out drc, lvs"):
        write(run)


def test_the_views_of_another_size_fail(tmp_path):
    def other(report):
        report["inputs"] = {name.replace("build/sky130/", "build/sky130-own/"): digest
                            for name, digest in report["inputs"].items()}
    run = make_run(tmp_path / "run", report_change=other)
    with pytest.raises(DatasheetError, match="read the views of build/sky130-own, where the datasheet takes"):
        write(run)


def test_a_garbled_value_fails(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("18.0,", "18.0.1,", 1))
    with pytest.raises(DatasheetError, match="line 2: the value '18.0.1' is not a number"):
        write(run)


def test_a_corner_without_its_value_fails(tmp_path):
    found = values()
    del found[("k_min", "ff_cold_rlow")]
    with pytest.raises(DatasheetError, match="k_min has values at .*, which are neither every corner nor one place"):
        write(make_run(tmp_path / "run", found))


def test_a_missing_netlist_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "netlists" / "cxpair.spice").unlink()
    with pytest.raises(DatasheetError, match="cxpair.spice: file not found"):
        write(run)


def test_resistors_that_the_netlist_does_not_hold_fail(tmp_path):
    def more(report):
        for item in report["checks"]["pex"]["items"]:
            if item["name"] == "diffpair":
                item["text"] = item["text"].replace("516 resistors", "517 resistors")
    with pytest.raises(DatasheetError, match="pex counts 517 resistors of wiring in diffpair, and its netlist "
                                             "holds 516 Rw lines"):
        write(make_run(tmp_path / "run", report_change=more))


@pytest.mark.parametrize("check, text", [("pex", "some wiring"), ("lvs", "18 devices match")])
def test_an_unread_item_fails(tmp_path, check, text):
    def garble(report):
        for item in report["checks"][check]["items"]:
            if item["name"] == "diffpair":
                item["text"] = text
    with pytest.raises(DatasheetError, match=f"the {check} item of diffpair does not read"):
        write(make_run(tmp_path / "run", report_change=garble))


def test_a_cell_without_its_area_fails(tmp_path):
    run = make_run(tmp_path / "run", report_change=lambda report: report["figures"].pop("taprow.area_um2"))
    with pytest.raises(DatasheetError, match="the report holds no area of taprow"):
        write(run)


# The offset and the residuals, which no row holds

@pytest.mark.parametrize("value", [0.5, -0.5], ids=["positive", "negative"])
def test_an_offset_at_its_aim_is_written(tmp_path, value):
    offsets = {corner: 0.1 for corner in CORNERS} | {"ss_hot_rlow": value}
    text = write(make_run(tmp_path / "run"), offset=make_offset(tmp_path / "offset", offsets))
    assert f"| {value:g} |" in table_line(text, "| `offset_mv` ")


@pytest.mark.parametrize("value", [0.501, -0.501], ids=["positive", "negative"])
def test_an_offset_just_past_its_aim_fails(tmp_path, value):
    offsets = {corner: 0.1 for corner in CORNERS} | {"ff_cold_rlow": value}
    with pytest.raises(DatasheetError, match=f"offset_mv reads {value:g} mV at ff_cold_rlow, beyond the 0.5 mV"):
        write(make_run(tmp_path / "run"), offset=make_offset(tmp_path / "offset", offsets))


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_worst_offset_is_named_in_either_order(tmp_path, order):
    values = [0.6, -0.7][::order]
    offsets = {corner: 0.1 for corner in CORNERS} | dict(zip(["tt", "tt_low"], values))
    with pytest.raises(DatasheetError, match="offset_mv reads -0.7 mV at "):
        write(make_run(tmp_path / "run"), offset=make_offset(tmp_path / "offset", offsets))


def test_a_missing_offset_run_fails(tmp_path):
    offsets = {corner: 0.1 for corner in CORNERS[:-1]}
    with pytest.raises(DatasheetError, match="ff_cold_rhigh/run.log: file not found"):
        write(make_run(tmp_path / "run"), offset=make_offset(tmp_path / "offset", offsets))


@pytest.mark.parametrize("text, message", [("offset_mv = 7.2e-02x\n", "is not a number"),
                                           ("No. of Data Rows : 1\nother_mv = 0.1\n", "no offset_mv in the log"),
                                           ("offset_mv = 0.1\noffset_mv = 0.2\n", "offset_mv is printed twice"),
                                           ("Error: no such vector outp\noffset_mv = 0.1\n", "ngspice reported")],
                         ids=["garbled", "missing", "twice", "error"])
def test_an_unread_offset_fails(tmp_path, text, message):
    offset = make_offset(tmp_path / "offset")
    (offset / "spec" / "offset" / "tt" / "run.log").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        write(make_run(tmp_path / "run"), offset=offset)


def test_a_missing_residual_fails(tmp_path):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "yparams" / "ss_hot_rhigh" / "run.log"
    log.write_text(log.read_text().replace("dc_side2_ff", "dc_side3_ff"))
    with pytest.raises(DatasheetError, match="no dc_side2_ff in the log"):
        write(run)


# Side against side

def netlist(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([".subckt cell inp inn outp outn vss", *lines, ".ends"]) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1], ids=["side_1_first", "side_2_first"])
def test_each_side_is_set_against_its_image_in_either_order(tmp_path, order):
    lines = ["Cw0 outn vss 2.0e-15", "Cw1 outn__x1 vss 0.5e-15", "Cw2 outp vss 2.4e-15"][::order]
    lines += ["Cw3 inp outp 0.4e-15", "Cw4 outn inn 0.3e-15", "Cw5 inn inp 1.0e-15", "Cw6 inp untied_substrate 0.2e-15"]
    (tmp_path / "netlists").mkdir()
    netlist(tmp_path / "netlists", lines).rename(tmp_path / "netlists" / "cell.spice")
    rows = datasheet.sides(tmp_path, ["cell"])
    print(rows)
    assert rows == [["`cell`", "`inp` to `inn`, between the sides", "1", "-", "-"],
                    ["`cell`", "`inp` to `outp`, `inn` to `outn`", "0.4", "0.3", "0.1"],
                    ["`cell`", "`inp` to `substrate`, `inn` to `substrate`", "0.2", "0", "0.2"],
                    ["`cell`", "`outn` to `vss`, `outp` to `vss`", "2.5", "2.4", "0.1"]]


def test_a_garbled_wiring_line_fails(tmp_path):
    path = netlist(tmp_path, ["Cw0 outn vss 2.0e-15", "Cw1 outp vss 2.0f"])
    with pytest.raises(DatasheetError, match="line 3: a Cw line that is not 'Cw A B farads'"):
        datasheet.wiring(path)


def test_a_short_wiring_line_fails(tmp_path):
    with pytest.raises(DatasheetError, match="line 2: a Cw line"):
        datasheet.wiring(netlist(tmp_path, ["Cw0 outn 2.0e-15"]))
