"""Corner crossings: the runner's failures, the worst of each row, the limits and the crossed models"""

import os
import shutil
from pathlib import Path

import pytest

from annulet import crossings, ngspice, sizing
from annulet.kits import drawer
from annulet.ngspice import Case, RunError
from annulet.sizing import CROSSINGS, ROWS

ROOT = Path(__file__).resolve().parents[1]

# Figures of a block that meets every row with room to spare
GOOD = {"gain_db": 15.0, "bw_mhz": 700.0, "y12_rejection_db": 12.0, "k_min": 2.0, "idd_ma": 1.1,
        "dc_side1_ff": 0.5, "dc_side2_ff": -0.5}

# The crossing that the runner's failures are planted at
PLANTED = "ff_hot_rhigh_clow"


def good_results():
    return {case.name: dict(GOOD) for case in CROSSINGS}


# The runner on benches that print fixed figures, one real ngspice run per bench and crossing

def bench_text(bench):
    prints = "".join(f"let {name} = {GOOD[name]}\nprint {name}\n" for name in sizing.BENCH_FIGURES[bench])
    return f"Test bench {bench}: fixed figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{prints}.endc\n.end\n"


@pytest.fixture
def bare_run(tmp_path):
    """A run on the fixed benches whose header holds the case's supply and temperature only."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for bench in sizing.BENCH_FIGURES:
        (root / "benches" / f"{bench}.sp").write_text(bench_text(bench))
    (root / "bias.spice").write_text("* no bias\n")
    run = sizing.Run(root, "sky130", None, tmp_path / "out", cores=2)
    run.header = lambda case: f".temp {case.temp:g}\n.param vdd = {case.vdd:g}\n"
    return run


def run_bare(run):
    print(f"crossings: {len(CROSSINGS) * len(sizing.BENCH_FIGURES)} runs of the fixed benches")
    return sizing.run_benches(run, "bare", CROSSINGS, [], run.root / "bias.spice")


def stand_in(tmp_path, monkeypatch, planted_line):
    """Put an ngspice first on PATH that runs the real one and treats the planted crossing's output.

    planted_line is the shell line that writes the planted crossing's log in place of ngspice's.
    """
    real = shutil.which("ngspice")
    folder = tmp_path / "stand-in"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "# Stand-in for ngspice -b run.sp, with one crossing's log replaced\n"
                      f"if head -n 1 \"$2\" | grep -q ', {PLANTED}$'; then\n"
                      f"    {planted_line}\n"
                      "    exit 0\n"
                      "fi\n"
                      f"exec \"{real}\" \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_runner_reads_every_crossing(bare_run):
    results = run_bare(bare_run)
    assert list(results) == [case.name for case in CROSSINGS]
    assert all(figures == GOOD for figures in results.values())


def test_crossing_whose_deck_fails_fails(bare_run):
    header = bare_run.header
    bare_run.header = lambda case: header(case) + ("Xbroken a 0 nosuchcell\n" if case.name == PLANTED else "")
    with pytest.raises(RunError, match=f"ac-{PLANTED}: ngspice exited with 1"):
        run_bare(bare_run)


def test_missing_log_fails(bare_run, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, ":")
    with pytest.raises(RunError, match=f"ac-{PLANTED}: no figure in the log"):
        run_bare(bare_run)


def test_garbled_log_fails(bare_run, tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    stand_in(tmp_path, monkeypatch, f"\"{real}\" \"$@\" | sed -e 's/ = / = =/'")
    with pytest.raises(RunError, match=f"ac-{PLANTED}: gain_db = =.* is not a number"):
        run_bare(bare_run)


def test_log_with_a_figure_cut_off_fails(bare_run, tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    stand_in(tmp_path, monkeypatch, f"\"{real}\" \"$@\" | grep -v '^bw_mhz'")
    with pytest.raises(RunError, match=f"ac-{PLANTED}: no bw_mhz in the log"):
        run_bare(bare_run)


# The worst of each row, with the worst of every row at a crossing of its own

WORST = {"gain_db": ("ss_cold_rhigh_chigh", 13.0), "bw_mhz": ("ff_cold_rhigh_clow", 600.0),
         "y12_rejection_db": ("ff_hot_rhigh_clow", 10.5), "k_min": ("ss_hot_rlow_chigh", 1.5),
         "idd_ma": ("ff_hot_rlow_clow", 1.4)}


def spread_results():
    """Unequal values at every crossing, each row's worst at its own crossing and the next worst beside it."""
    results = good_results()
    for index, case in enumerate(CROSSINGS):
        for row in ROWS:
            results[case.name][row.figure] = GOOD[row.figure] - row.sense * 0.01 * index
    for figure, (name, value) in WORST.items():
        results[name][figure] = value
    return results


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_of_each_row_in_either_order(order):
    cases = list(CROSSINGS) if order == "given" else list(reversed(CROSSINGS))
    results = spread_results()
    for row in ROWS:
        value, where = sizing.worst(results, cases, row)
        print(f"crossings: {order} order, worst {row.name} {value:g} at {where}")
        assert (where, value) == WORST[row.figure]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_of_two_crossings_in_either_order(order):
    # Two crossings only, each worse in some rows, so neither one's place in the list decides
    first, second = CROSSINGS[0], CROSSINGS[5]
    results = {first.name: dict(GOOD, gain_db=12.5, idd_ma=1.0), second.name: dict(GOOD, gain_db=13.5, idd_ma=1.2)}
    cases = [first, second] if order == "given" else [second, first]
    gain, supply = ROWS[0], ROWS[4]
    assert sizing.worst(results, cases, gain) == (12.5, first.name)
    assert sizing.worst(results, cases, supply) == (1.2, second.name)


def test_worst_of_no_crossing_fails():
    with pytest.raises(sizing.SizingError, match="no case"):
        sizing.worst({}, [], ROWS[0])


# Each row's limit, with a value just past it and one just inside it at a single crossing

LIMITS = [("gain_db", 11.99, False), ("gain_db", 12.01, True), ("bw_mhz", 499.9, False), ("bw_mhz", 500.1, True),
          ("y12_rejection_db", 9.99, False), ("y12_rejection_db", 10.01, True), ("k_min", 1.0, False),
          ("k_min", 1.001, True), ("idd_ma", 3.001, False), ("idd_ma", 2.999, True)]


@pytest.mark.parametrize("figure, value, meets", LIMITS,
                         ids=[f"{figure}_{value:g}_{'in' if meets else 'out'}" for figure, value, meets in LIMITS])
def test_value_just_past_and_just_inside_each_limit(figure, value, meets, capsys):
    results = good_results()
    results[PLANTED][figure] = value
    missed = crossings.judge(results, CROSSINGS, print)
    out = capsys.readouterr().out
    print(out)
    if meets:
        assert missed == [] and "  misses: 0" in out
    else:
        assert [(row.figure, name, found) for row, name, found in missed] == [(figure, PLANTED, value)]
        assert f"MISS {missed[0][0].name} {sizing.quantity(missed[0][0], value)} at {PLANTED}" in out


def test_rules_as_printed():
    assert [crossings.rule(row) for row in ROWS] == [">= 12 dB", ">= 500 MHz", ">= 10 dB", "> 1", "<= 3 mA"]


# The command, with the drawing and extraction left out

@pytest.fixture
def command(tmp_path, monkeypatch, bare_run):
    """annulet crossings with run_crossings giving the bare run and the results that a test sets."""
    given = {}
    (bare_run.root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "driver-sky130.limits.toml", bare_run.root / "signoff")

    def run_crossings(root, kit, recipe_path, out, cores):
        bare_run.simulations = len(CROSSINGS) * len(sizing.BENCH_FIGURES)
        return given["results"](), bare_run

    monkeypatch.setattr(crossings, "run_crossings", run_crossings)
    out = ROOT / "build" / "test-crossings"
    return given, ["--root", str(ROOT), "--out", str(out), "--doc", str(tmp_path / "crossings.md")]


def test_command_writes_the_document_and_exits_0(command, tmp_path):
    given, argv = command
    given["results"] = good_results
    assert crossings.main(argv) == 0
    text = (tmp_path / "crossings.md").read_text()
    print(text)
    assert text.startswith("# Corner crossings, SKY130\n\nGenerated by `annulet crossings --kit sky130")
    assert "Every crossing meets every binding row." in text
    assert f"| {PLANTED} | 15.000 | 700.000 | 12.000 | 2.000 | 1.100 |  |" in text
    assert "| ss_hot_rlow_clow | 15.000 | 700.000 | 12.000 | 2.000 | 1.100 | ss_hot_rlow |" in text


def test_command_with_a_miss_exits_1_and_lists_it(command, tmp_path, capsys):
    given, argv = command

    def missing():
        results = good_results()
        results[PLANTED]["y12_rejection_db"] = 9.99
        return results

    given["results"] = missing
    assert crossings.main(argv) == 1
    assert f"MISS y12_rejection_db 9.990 dB at {PLANTED}" in capsys.readouterr().out
    assert f"| y12_rejection_db | {PLANTED} | 9.990 dB | >= 10 dB |" in (tmp_path / "crossings.md").read_text()


def test_command_with_a_failed_run_exits_1(command, tmp_path, capsys, bare_run):
    given, argv = command
    header = bare_run.header
    bare_run.header = lambda case: header(case) + ("Xbroken a 0 nosuchcell\n" if case.name == PLANTED else "")
    given["results"] = lambda: run_bare(bare_run)
    assert crossings.main(argv) == 1
    assert f"ac-{PLANTED}: ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / "crossings.md").exists()


def test_wrong_kit_fails(tmp_path, capsys):
    assert crossings.main(["--kit", "nokit", "--root", str(ROOT), "--out", str(tmp_path / "out")]) == 1
    assert "not nokit" in capsys.readouterr().err


# The crossed models against the combined library's own sections

PROBE = """* crossed models: {label}
{models}
Vd d 0 1.8
XM d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vr r 0 1
XR r 0 0 sky130_fd_pr__res_high_po W=1.41 L=10
Vc c 0 0
XC c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.control
op
let id_ua = -i(vd) * 1e6
let r_ohm = 1 / -i(vr)
let c_ff = @c.xc.c1[capacitance] * 1e15
print id_ua
print r_ohm
print c_ff
.endc
.end
"""


# The kit's res_high_po: the head's sheet resistance in Ohm, the body's width less the drawn one at tt and the
# head's width more than the body's, in um, and the high corner's factor on the head. The device corner's poly CD
# (sw_polycd, -5.5e-9 at ff) narrows both by 2e6 times itself in um.
HEAD_SHEET, BODY_DW, HEAD_DW, HEAD_HIGH, FF_POLYCD = 345.8312, -0.001, 0.1558, 1.125, -5.5e-9


def test_crossed_case_takes_devices_from_its_corner_and_passives_from_hl(sky130, tmp_path):
    # ff with the resistors high and the capacitors low must give ff's drain current and hl's MIM. hl is tt with
    # the passives crossed and ff holds them at nominal, so a swapped pair or corner shows. The resistor is hl's
    # narrowed by ff's poly CD, which the kit's parameter files give the device corner.
    library = drawer(sky130).model_library()
    crossed = Case("crossed", "ff", 1.8, 27, "high", "low")
    decks = {"crossed": ngspice.header(crossed, library.parent),
             "hl": f'.lib "{library}" hl\n.temp 27\n', "ff": f'.lib "{library}" ff\n.temp 27\n'}
    jobs = [(tmp_path / label, PROBE.format(label=label, models=models), ("id_ua", "r_ohm", "c_ff"))
            for label, models in decks.items()]
    found = dict(zip(decks, ngspice.run_all(jobs, 2)))
    for label, figures in found.items():
        print(f"crossings: {label}: Id {figures['id_ua']:.2f} uA, R {figures['r_ohm']:.1f} Ohm, "
              f"C {figures['c_ff']:.2f} fF")
    assert found["crossed"]["id_ua"] == pytest.approx(found["ff"]["id_ua"], rel=1e-6)
    assert found["crossed"]["c_ff"] == pytest.approx(found["hl"]["c_ff"], rel=1e-6)
    assert found["hl"]["id_ua"] != pytest.approx(found["ff"]["id_ua"], rel=0.01)
    assert found["hl"]["r_ohm"] != pytest.approx(found["ff"]["r_ohm"], rel=0.01)
    assert found["hl"]["c_ff"] != pytest.approx(found["ff"]["c_ff"], rel=0.01)

    # Split hl's resistor into its head, 1 um long, and its body, then narrow both
    width = 1.41 + BODY_DW
    narrowed = width + FF_POLYCD * 2e6
    head = HEAD_SHEET * HEAD_HIGH / (width + HEAD_DW)
    body = found["hl"]["r_ohm"] - head
    expected = head * (width + HEAD_DW) / (narrowed + HEAD_DW) + body * width / narrowed
    print(f"crossings: hl's {found['hl']['r_ohm']:.1f} Ohm narrowed by ff's poly CD: {expected:.1f} Ohm")
    assert found["crossed"]["r_ohm"] == pytest.approx(expected, rel=1e-4)
