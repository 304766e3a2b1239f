"""Neutralization study: its judge, its picks, its decks and its reading of ngspice's output"""

import math
import subprocess
from pathlib import Path

import pytest

from annulet import documents, sizing, study, ymodel
from annulet.kits import drawer
from annulet.ngspice import Case, RunError
from annulet.study import Point, StudyError

ROOT = Path(__file__).resolve().parents[1]

CGD = 10e-15

# A pair near the block's, with a gate resistance, for sweeps made from the model itself
PAIR = ymodel.Pair(gm=6.5e-3, cgs=48e-15, cgd=CGD, cdg=23e-15, cdb=150e-15, rg=4700.0, rd=1250.0, rgate=110.0)


def to_dd(matrix):
    """The reference's matrix of one side as the block's mixed-mode matrix, the inverse of ymodel.from_dd."""
    y11, y12, y21, y22 = matrix
    return (y11 / 2, -y12 / 2, -y21 / 2, y22 / 2)


def grid():
    start, _, per_decade = study.SWEEP
    return [start * 10 ** (i / per_decade) for i in range(study.sweep_points())]


def model_sweep(cx, gain=1.0):
    """A sweep of the model as ngspice would give it, with G_MS divided by gain and k kept.

    Y21 shrinks and Y12 grows by the square root of gain, so their product, and with it k, stays.
    """
    frequencies = grid()
    matrices = []
    for frequency in frequencies:
        y11, y12, y21, y22 = to_dd(ymodel.y(PAIR, frequency, cx))
        matrices.append((y11, y12 * math.sqrt(gain), y21 / math.sqrt(gain), y22))
    return frequencies, matrices


def point(model, simulation, cx=0.0, figure="k"):
    return Point("extracted", cx / CGD, cx, CGD, 1e9, figure, model, simulation)


# The judge's factor, in both directions

@pytest.mark.parametrize("model, simulation, within", [
    (1.19, 1.0, True), (1.21, 1.0, False), (1.0, 1.19, True), (1.0, 1.21, False)],
    ids=["model_above_inside", "model_above_outside", "model_below_inside", "model_below_outside"])
@pytest.mark.parametrize("figure", study.FIGURES)
def test_ratio_just_inside_and_just_outside_the_factor(model, simulation, within, figure):
    found = point(model, simulation, figure=figure)
    assert not found.ill_conditioned
    assert found.within is within
    assert found.misses is not within


@pytest.mark.parametrize("gain, misses", [(1.19, False), (1.21, True), (1 / 1.19, False), (1 / 1.21, True)],
                         ids=["model_above_inside", "model_above_outside", "model_below_inside",
                              "model_below_outside"])
def test_judge_of_a_sweep_whose_gain_parts_from_the_model(gain, misses):
    frequencies, matrices = model_sweep(0.0, gain)
    points = study.judge("extracted", CGD, PAIR, [(0.0, 0.0, frequencies, matrices)])
    assert len(points) == 2 * len(study.JUDGED_AT)
    for found in points:
        if found.figure == "G_MS":
            assert found.ratio == pytest.approx(gain, rel=1e-9)
            assert found.misses is misses
        else:
            assert found.ratio == pytest.approx(1, rel=1e-9)


def test_judge_reads_5_ghz_at_the_sweep_point_of_5_012_ghz():
    frequencies, matrices = model_sweep(0.5 * CGD)
    points = study.judge("schematic", CGD, PAIR, [(0.5, 0.5 * CGD, frequencies, matrices)])
    assert sorted({found.frequency for found in points}) == pytest.approx([1e8, 1e9, 5.0119e9], rel=1e-4)
    assert all(found.ratio == pytest.approx(1, rel=1e-9) for found in points)


@pytest.mark.parametrize("share, ill", [(0.2501, False), (0.2499, True)], ids=["just_above", "just_below"])
@pytest.mark.parametrize("side", [-1, 1], ids=["cx_under_cgd", "cx_over_cgd"])
def test_distance_from_cgd_just_above_and_just_below_a_quarter(share, ill, side):
    # A ratio of 1.5 misses only where the point is judged
    found = point(1.5, 1.0, cx=CGD * (1 + side * share))
    assert found.ill_conditioned is ill
    assert found.misses is not ill


def test_sweep_without_a_judged_frequency_fails():
    frequencies, matrices = model_sweep(0.0)
    index = study.near(frequencies, 1e9)
    del frequencies[index], matrices[index]
    with pytest.raises(StudyError, match="0 points within 1 % of 1000 MHz"):
        study.judge("extracted", CGD, PAIR, [(0.0, 0.0, frequencies, matrices)])


def test_sweep_with_a_nan_fails():
    frequencies, matrices = model_sweep(0.0)
    index = study.near(frequencies, 5e9)
    y11, y12, y21, y22 = matrices[index]
    matrices[index] = (y11, y12, complex(math.nan, y21.imag), y22)
    with pytest.raises(StudyError, match="ngspice gives nan"):
        study.judge("extracted", CGD, PAIR, [(0.0, 0.0, frequencies, matrices)])


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1.0])
def test_point_that_is_not_a_positive_finite_number_fails(value):
    with pytest.raises(StudyError, match="not a positive finite number"):
        point(value, 1.0)
    with pytest.raises(StudyError, match="not a positive finite number"):
        point(1.0, value)


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_worst_is_furthest_from_1_either_way_and_leaves_out_ill_conditioned_points(order):
    points = [point(1.1, 1.0), point(1.0, 1.15), point(1.05, 1.0, figure="G_MS"), point(3.0, 1.0, cx=CGD)][::order]
    found = study.worst(points, "k")
    assert found.ratio == pytest.approx(1 / 1.15)
    assert study.worst(points, "G_MS").ratio == pytest.approx(1.05)


# Reading a run

def write_run(folder, rows, log="cmim_2070 = 9.86\npoints = 134\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    lines = [" frequency " + " ".join(study.COLUMNS)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "ymatrix.txt").write_text("\n".join(lines) + "\n")


def rows_of(frequencies, matrices):
    return [[frequency] + [part for entry in matrix for part in (entry.real, entry.imag)]
            for frequency, matrix in zip(frequencies, matrices)]


def test_run_is_read_with_its_mim(tmp_path):
    frequencies, matrices = model_sweep(9.86e-15)
    write_run(tmp_path, rows_of(frequencies, matrices))
    read, found, capacitance = study.read_sweep(tmp_path, 2070)
    assert read == pytest.approx(frequencies, rel=1e-9)
    assert found[40][1] == pytest.approx(matrices[40][1], rel=1e-9)
    assert capacitance == pytest.approx(9.86e-15)


def test_garbled_table_fails(tmp_path):
    rows = rows_of(*model_sweep(0.0))
    write_run(tmp_path, rows)
    text = (tmp_path / "ymatrix.txt").read_text().splitlines()
    text[50] = text[50].replace("e-0", "x-0", 1)
    (tmp_path / "ymatrix.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(RunError, match="line 51 is not all numbers"):
        study.read_sweep(tmp_path, 2070)


def test_table_with_a_missing_frequency_point_fails(tmp_path):
    rows = rows_of(*model_sweep(0.0))
    del rows[80]
    write_run(tmp_path, rows)
    with pytest.raises(RunError, match="133 points, not 134"):
        study.read_sweep(tmp_path, 2070)


def test_table_off_the_sweep_fails(tmp_path):
    rows = rows_of(*model_sweep(0.0))
    rows[80][0] *= 1.001
    write_run(tmp_path, rows)
    with pytest.raises(StudyError, match="point 81 of the sweep"):
        study.read_sweep(tmp_path, 2070)


def test_table_with_a_nan_fails(tmp_path):
    rows = rows_of(*model_sweep(0.0))
    rows[10][3] = math.nan
    write_run(tmp_path, rows)
    with pytest.raises(RunError, match="not finite"):
        study.read_sweep(tmp_path, 2070)


def test_log_without_the_mim_fails(tmp_path):
    write_run(tmp_path, rows_of(*model_sweep(0.0)), log="points = 134\n")
    with pytest.raises(RunError, match="no cmim_2070"):
        study.read_sweep(tmp_path, 2070)


def test_sweep_ends_on_the_grid_at_or_above_20_ghz():
    assert study.sweep_points() == 134
    assert 20e9 <= study.sweep_stop() < 20e9 * 10 ** (1 / 40)
    assert grid()[-1] == pytest.approx(study.sweep_stop(), rel=1e-12)


# The least |Y12| and the peak of k

CURVE = [(0.0, 5.0), (0.1, 3.0), (0.2, 1.0), (0.3, 2.0), (0.4, 4.0)]


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_least_and_peak_from_sweeps_in_either_order(order):
    assert study.least(CURVE[::order]) == (0.2, 1.0)
    assert study.peak(CURVE[::order]) == (0.0, 5.0)


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_vertex_of_y12_is_exact_in_either_order(order):
    # |Y12| = |0.3 - j (1.04 - x)| has its least at x = 1.04, between steps
    curve = [(x / 10, abs(complex(0.3, 1.04 - x / 10))) for x in range(21)][::order]
    assert study.vertex(curve) == pytest.approx((1.04, 0.3), rel=1e-9)


def test_vertex_of_a_swept_netlist_is_the_real_part_that_no_cx_cancels():
    # The least |Y12,dd| over Cx is |Re Y12,dd| of the netlist without Cx, where Cx cancels the imaginary part
    frequencies, bare = model_sweep(0.0)
    index = study.near(frequencies, 5e9)
    curve = []
    for multiple in study.STEPS:
        _, matrices = model_sweep(multiple * CGD)
        curve.append((multiple * CGD, abs(matrices[index][1])))
    cx, y12 = study.vertex(curve)
    assert y12 == pytest.approx(abs(bare[index][1].real), rel=1e-6)
    assert cx == pytest.approx(2 * bare[index][1].imag / (2 * math.pi * frequencies[index]), rel=1e-6)


def test_vertex_at_the_grids_end_is_none():
    assert study.vertex([(0.0, 1.0), (0.1, 2.0), (0.2, 3.0)]) is None


def test_least_of_nothing_fails():
    with pytest.raises(StudyError):
        study.least([])
    with pytest.raises(StudyError):
        study.peak([])


# The MIMs

def test_mim_side_inverts_the_drawers_formula(sky130):
    kit = drawer(sky130)
    assert study.mim_side(sky130, kit.capacitance(2070, 2070) * 1e-15) == 2070
    side = study.mim_side(sky130, 0.96e-15)
    assert side < sky130.rules["capm_width"]
    assert kit.capacitance(side, side) == pytest.approx(0.96, rel=0.005)


def test_mim_side_of_nothing_fails(sky130):
    with pytest.raises(StudyError, match="under the kit's MIM of 1 nm"):
        study.mim_side(sky130, 0.0)


def deck(sky130, side):
    return study.study_deck(Case("tt", "tt", 1.8, 27), "* models\n", "driver_nocx.spice", (1200, 130), sky130, side,
                            "0.5 Cgd")


def test_deck_places_each_mim_from_a_gate_to_the_other_sides_drain(sky130):
    text = deck(sky130, 1552)
    assert text.startswith("* study: Y matrix of driver_nocx with Cx = 0.5 Cgd, tt\n")
    assert "XCx1 inp outp sky130_fd_pr__cap_mim_m3_1 W=1.552 L=1.552\n" in text
    assert "XCx2 inn outn sky130_fd_pr__cap_mim_m3_1 W=1.552 L=1.552\n" in text
    assert "simulation only" not in text
    assert text.count("ac dec 40 1e+07 21134890398.4\n") == 2
    assert "print cmim_1552" in text


def test_deck_says_a_side_under_capm_1_is_for_simulation_only(sky130):
    assert "A side under 1000 nm (capm.1) is for simulation only" in deck(sky130, 543)


def test_deck_without_cx_holds_no_mim_between_the_ports(sky130):
    text = deck(sky130, 0)
    assert "XCx1" not in text and "XCx2" not in text


BARE = to_dd(ymodel.y(PAIR, 1e9, 0.0))


@pytest.mark.parametrize("error, passes", [(0.0, True), (0.009, True), (0.011, False)],
                         ids=["exact", "just_inside", "just_outside"])
def test_stamp_check_against_its_tolerance(error, passes):
    cx = CGD
    stamp = 2 * math.pi * 1e9 * cx / 2
    y11, y12, y21, y22 = sizing.with_mims(BARE, cx, 1e9)
    loaded = (y11, y12 + error * stamp, y21, y22)
    if passes:
        study.check_stamp(BARE, loaded, cx, 1e9)
    else:
        with pytest.raises(StudyError, match="Y12,dd"):
            study.check_stamp(BARE, loaded, cx, 1e9)


def test_stamp_check_catches_a_mim_on_its_own_sides_drain():
    # From a gate to its own drain, the MIM adds jwC/2 to Y12,dd and Y21,dd instead of taking it away
    stamp = 1j * 2 * math.pi * 1e9 * CGD / 2
    y11, y12, y21, y22 = BARE
    with pytest.raises(StudyError, match="Y12,dd"):
        study.check_stamp(BARE, (y11 + stamp, y12 + stamp, y21 + stamp, y22 + stamp), CGD, 1e9)


def test_stamp_check_catches_a_doubled_mim():
    with pytest.raises(StudyError):
        study.check_stamp(BARE, sizing.with_mims(BARE, 2 * CGD, 1e9), CGD, 1e9)


# The document and the command, on sweeps made from the model

def netlist(view, gain=1.0):
    sweeps = {}
    for multiple in study.STEPS:
        cx = multiple * CGD
        frequencies, matrices = model_sweep(cx, gain)
        sweeps[multiple] = (round(1000 * multiple), cx, frequencies, matrices)
    return study.Netlist(view, CGD, 60e-15, PAIR, sweeps)


def run_main(tmp_path, monkeypatch, tech, gain, *flags):
    """annulet study on sweeps made from the model, the extracted one's G_MS divided by gain; (status, document)."""
    studied = [netlist("schematic"), netlist("extracted", gain)]
    run = sizing.Run(ROOT, "sky130", tech, tmp_path, 1)
    monkeypatch.setattr(study, "run_study", lambda root, kit, out, cores: (studied, run))
    monkeypatch.setattr(study, "describe", lambda root, outputs: "abc1234")
    doc = tmp_path / "doc" / "study.md"
    status = study.main(["--root", str(tmp_path), "--out", str(tmp_path / "build" / "study"), "--doc", str(doc),
                         *flags])
    return status, doc


def test_study_writes_the_same_document_and_plots_twice(tmp_path, monkeypatch, sky130):
    status, doc = run_main(tmp_path, monkeypatch, sky130, 1.0)
    assert status == 0
    first = {path.name: path.read_bytes() for path in doc.parent.iterdir()}
    assert sorted(first) == ["study-gma.png", "study-gms.png", "study-k.png", "study-y12.png", "study.md"]
    status, doc = run_main(tmp_path, monkeypatch, sky130, 1.0)
    assert {path.name: path.read_bytes() for path in doc.parent.iterdir()} == first
    text = first["study.md"].decode()
    assert text.startswith("# Neutralization study, SKY130\n\nGenerated by `annulet study --kit sky130` "
                           "(`make study KIT=sky130`); do not edit. Run on the sources of commit abc1234, ")
    assert "Every one of the 48 judged points lies within the factor of 1.2." in text


@pytest.mark.parametrize("flags, status", [((), 0), (("--check",), 1)], ids=["report", "check"])
def test_a_point_outside_the_factor_is_reported_and_fails_the_check(tmp_path, monkeypatch, capsys, sky130, flags,
                                                                   status):
    assert run_main(tmp_path, monkeypatch, sky130, 1.3, *flags)[0] == status
    out = capsys.readouterr().out
    assert "study: OUTSIDE G_MS ratio 1.300, extracted at Cx = 0 Cgd, 100 MHz" in out
    assert "study: 36 of 48 judged points within 1.2" in out
    assert "12 of the 48 judged points lie outside the factor of 1.2." in (tmp_path / "doc" / "study.md").read_text()


def test_run_folder_outside_build_fails(tmp_path, capsys):
    assert study.main(["--root", str(tmp_path), "--out", str(tmp_path / "elsewhere")]) == 1
    assert "must lie inside build/" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert study.main(["--root", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_the_studys_own_outputs_do_not_mark_the_sources_dirty(tmp_path):
    git(tmp_path, "init", "-q")
    for name in ("study.md", "source.py"):
        (tmp_path / name).write_text("first\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=study", "-c", "user.email=study@invalid", "commit", "-q", "-m", "first")
    (tmp_path / "study.md").write_text("second\n")
    assert not documents.describe(tmp_path, ["study.md"]).endswith("-dirty")
    (tmp_path / "source.py").write_text("second\n")
    assert documents.describe(tmp_path, ["study.md"]).endswith("-dirty")
