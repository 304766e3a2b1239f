"""Sizing: its choices on fixed tables, its reading of ngspice's output, and second calculations at tt"""

import math
from pathlib import Path

import pytest

from annulet import ngspice, sizing
from annulet.kits import drawer
from annulet.ngspice import Case, RunError
from annulet.inputs import read_toml
from annulet.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]

# Choices on fixed tables


def test_length_is_the_shortest_that_keeps_the_aim():
    gains = {150: [11.9, 11.4], 180: [16.5, 13.0], 250: [15.8, 15.6]}
    assert sizing.choose_length(gains, aim=13.0) == 180


def test_length_just_under_the_aim_is_passed_over():
    gains = {150: [12.999, 14.0], 200: [13.001, 14.0]}
    assert sizing.choose_length(gains, aim=13.0) == 200


def test_no_length_keeping_the_aim_fails_naming_the_best():
    gains = {150: [11.9, 11.4], 200: [12.5, 12.9]}
    with pytest.raises(SizingError, match="the best, 200 nm, gives 12.50 dB"):
        sizing.choose_length(gains, aim=13.0)


def test_vcm_takes_the_greatest_worst_headroom():
    # MT gains headroom with vcm and M1 loses it; the best lies where they cross
    headroom = {1100: [0.05, 0.30], 1200: [0.15, 0.20], 1300: [0.25, 0.10]}
    assert sizing.choose_vcm(headroom) == 1200


@pytest.mark.parametrize("tail, chosen", [(0.001, True), (-0.001, False)], ids=["just_in", "just_out"])
def test_vcm_with_the_tail_device_just_in_and_just_out_of_saturation(tail, chosen):
    # Every other vcm leaves MT further out; only the sign of the best one's headroom decides
    headroom = {1000: [tail - 0.05, 0.4], 1010: [tail, 0.3], 1020: [0.3, tail - 0.02]}
    if chosen:
        assert sizing.choose_vcm(headroom) == 1010
    else:
        with pytest.raises(SizingError, match="no vcm keeps MT and M1 in saturation"):
            sizing.choose_vcm(headroom)


def test_vcm_ties_take_the_lower():
    assert sizing.choose_vcm({1210: [0.1, 0.2], 1200: [0.2, 0.1]}) == 1200


# Four pairings in two orders: ss/cap-high is worst below the best side and ff/cap-low above it
MIM = {2000: [11.0, 16.0, 9.0, 15.0], 2005: [11.5, 16.5, 12.0, 15.5], 2010: [12.5, 17.0, 11.0, 16.0]}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)], ids=["given", "reversed", "shuffled"])
def test_mim_takes_the_best_worst_case_in_any_order_of_pairings(order):
    table = {side: [values[i] for i in order] for side, values in MIM.items()}
    assert sizing.choose_mim(table) == 2005


def test_mim_worst_case_picked_where_pairings_swap():
    # The pairing that is worst changes between sides; swapping which pairing carries it keeps the choice
    table = {2000: [10.0, 14.0], 2005: [12.0, 11.9], 2010: [11.0, 13.0]}
    swapped = {side: values[::-1] for side, values in table.items()}
    assert sizing.choose_mim(table) == sizing.choose_mim(swapped) == 2005


@pytest.mark.parametrize("best", [2000, 3455], ids=["smallest", "largest"])
def test_mim_best_at_either_end_of_the_grid(best):
    sides = [2000, 2005, 3450, 3455]
    table = {side: [20.0 - abs(side - best) / 100, 30.0] for side in sides}
    assert sizing.choose_mim(table) == best


def test_mim_ties_take_the_smaller():
    assert sizing.choose_mim({2010: [12.0, 13.0], 2005: [13.0, 12.0]}) == 2005


def test_mim_with_no_side_fails():
    with pytest.raises(SizingError, match="no MIM side"):
        sizing.choose_mim({})


def test_mim_whose_best_misses_the_row_fails_naming_it():
    # The case that showed the step had no aim: the best worst case, 6 dB, lies under the 10 dB row
    with pytest.raises(SizingError, match="the best, 2070 nm, gives 6.000 dB at the crossings"):
        sizing.choose_mim({2000: [5.0, 9.0], 2070: [6.0, 8.0]})


@pytest.mark.parametrize("least, chosen", [(10.0, True), (9.999, False)], ids=["at_the_row", "just_under"])
def test_mim_at_a_crossing_just_at_and_just_under_the_row(least, chosen):
    table = {2000: [15.0, least, 14.0], 2005: [9.0, 16.0, 14.0]}
    if chosen:
        assert sizing.choose_mim(table, signoff={2}) == 2000
    else:
        with pytest.raises(SizingError, match=r"the best, 2000 nm, gives 9.999 dB at the crossings and 14.000 dB"):
            sizing.choose_mim(table, signoff={2})


@pytest.mark.parametrize("least, chosen", [(11.5, True), (11.499, False)], ids=["at_the_aim", "just_under"])
def test_mim_at_a_sign_off_corner_just_at_and_just_under_the_aim(least, chosen):
    # The crossing at 10.5 dB keeps the row; only the sign-off corner is held to the aim
    table = {2000: [10.5, least]}
    if chosen:
        assert sizing.choose_mim(table, signoff={1}) == 2000
    else:
        with pytest.raises(SizingError, match="keeps 10 dB of rejection at every crossing and 11.5 dB at the "
                                              "sign-off corners; the best, 2000 nm, gives 10.500 dB at the crossings "
                                              "and 11.499 dB at the sign-off corners"):
            sizing.choose_mim(table, signoff={1})


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_mim_passes_over_a_best_worst_case_that_misses_the_aim(order):
    # 2005 has the best worst case, 10.8 dB at a crossing, but 11.4 dB at the sign-off corner; 2010 keeps both
    values = {"best": [10.8, 11.4], "keeping": [10.6, 12.0]}
    sides = (2005, 2010) if order == "given" else (2010, 2005)
    table = dict(zip(sides, (values["best"], values["keeping"])))
    assert sizing.choose_mim(table, signoff={1}) == sides[1]


@pytest.mark.parametrize("k, chosen", [(1.2001, 2200), (1.1999, 1800)], ids=["just_above", "just_below"])
def test_rg_with_k_just_above_and_just_below_the_aim_at_one_pairing(k, chosen):
    # Only the second pairing at 2.2 kOhm sits near the aim
    table = {1800: [3.0, 1.5, 2.0, 2.5], 2200: [2.8, k, 1.9, 2.4], 2700: [2.5, 1.0, 1.7, 2.1]}
    assert sizing.choose_rg(table, aim=1.2) == chosen


@pytest.mark.parametrize("k, chosen", [(1.0001, 2200), (0.9999, 1800)], ids=["just_above", "just_below"])
def test_rg_with_k_just_above_and_just_below_one(k, chosen):
    table = {1800: [1.5, 1.3], 2200: [1.2, k], 2700: [0.8, 0.9]}
    assert sizing.choose_rg(table, aim=1.0) == chosen


def test_rg_none_keeping_the_aim_fails():
    with pytest.raises(SizingError, match="no RG keeps k_min at 1.2; the least, 680 Ohm, gives 1.100"):
        sizing.choose_rg({680: [1.1, 2.0], 1000: [0.9, 1.5]}, aim=1.2)


def test_rg_table_that_rises_with_rg_fails():
    with pytest.raises(SizingError, match="not at 1000 Ohm"):
        sizing.choose_rg({680: [1.5], 1000: [1.1], 1500: [1.3]}, aim=1.2)


# The Y matrix of an ideal pair (Design review of the plan, finding 1)

GM, CGD, CDG, CGS, RG, RD = 4e-3, 4e-15, 7e-15, 20e-15, 1000.0, 1500.0


def ideal(f, cgd=CGD, cdg=CDG):
    """Mixed-mode Y of two 4 mS transconductors, M1's drain on outn, with no Cx."""
    w = 2 * math.pi * f
    return ((1 / RG + 1j * w * (CGS + cgd)) / 2, 1j * w * cgd / 2, -(GM - 1j * w * cdg) / 2,
            (1 / RD + 1j * w * cgd) / 2)


@pytest.mark.parametrize("cx, expected", [(0, 4.0), (4e-15, 0.0), (8e-15, -4.0)], ids=["none", "equal", "double"])
def test_per_side_residual_on_an_ideal_pair(cx, expected):
    y = sizing.with_mims(ideal(1e9), cx, 1e9)
    residual, forward = sizing.per_side_ff(y, 1e9)
    assert residual == pytest.approx(expected, abs=1e-9)
    assert forward == pytest.approx(7.0 - cx * 1e15, abs=1e-9)


def test_mims_added_as_a_two_terminal_pair_would_be():
    # Cx1 from inp to outp and Cx2 from inn to outn: solve the four nodes' currents directly
    f, c = 1e9, 3e-15
    y = 1j * 2 * math.pi * f * c
    v1, v2 = 0.3 + 0.1j, -0.2 + 0.05j
    vinp, vinn, voutp, voutn = v1 / 2, -v1 / 2, v2 / 2, -v2 / 2
    i1 = (y * (vinp - voutp) - y * (vinn - voutn)) / 2
    i2 = (y * (voutp - vinp) - y * (voutn - vinn)) / 2
    zero = (0j, 0j, 0j, 0j)
    y11, y12, y21, y22 = sizing.with_mims(zero, c, f)
    assert y11 * v1 + y12 * v2 == pytest.approx(i1)
    assert y21 * v1 + y22 * v2 == pytest.approx(i2)


def test_rejection_of_a_matched_and_a_missing_cx():
    y12 = ideal(1e9)[1]
    assert sizing.rejection_db(y12, 0.0, 1e9) == pytest.approx(0.0)
    assert sizing.rejection_db(y12, 3e-15, 1e9) == pytest.approx(20 * math.log10(4 / 1))
    assert sizing.rejection_db(y12, 5e-15, 1e9) == pytest.approx(20 * math.log10(4 / 1))
    assert sizing.rejection_db(y12, CGD, 1e9) == math.inf


# The recipe's lines that sizing writes

RECIPE = """kit = "sky130"

[diffpair]
fingers = 8          # per device
length = 150

[cxpair]
width = 2105
length = 2105

[bias]
vcm = 1200           # mV
"""


def test_rewrite_marks_each_written_line():
    text = sizing.rewrite(RECIPE, {("diffpair", "length"): 180, ("cxpair", "length"): 2065, ("bias", "vcm"): 1190})
    lines = text.splitlines()
    assert lines[4] == "length = 180".ljust(25) + "# written by annulet size"
    assert lines[7:9] == ["width = 2105", "length = 2065".ljust(25) + "# written by annulet size"]
    assert lines[3] == "fingers = 8          # per device"
    assert lines[11] == "vcm = 1190".ljust(25) + "# written by annulet size"


def test_rewrite_of_a_key_the_table_lacks_fails():
    with pytest.raises(SizingError, match="0 lines of bias.length"):
        sizing.rewrite(RECIPE, {("bias", "length"): 1})


def test_rewrite_of_a_doubled_key_fails():
    with pytest.raises(SizingError, match="2 lines of cxpair.width"):
        sizing.rewrite(RECIPE + "[cxpair]\nwidth = 1\n", {("cxpair", "width"): 2000})


# RG and the biaspair length

@pytest.mark.parametrize("rg", sizing.RG_SERIES)
def test_rg_length_gives_rg(sky130, default_recipe, rg):
    length = sizing.rg_length(sky130, default_recipe, rg)
    assert length % sky130.grid == 0
    found = drawer(sky130).resistance(default_recipe.biaspair.width, length) / default_recipe.biaspair.segments
    assert found == pytest.approx(rg, rel=0.002)


# Reading ngspice's output

TABLE = (" frequency y11_re y11_im\n"
         " 1.0000000000e+07  1.0e-03  2.0e-05\n"
         " 1.0000000000e+08  1.1e-03  2.0e-04\n")


def test_table_is_read(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(TABLE)
    assert sizing.table(path, ("y11_re", "y11_im"), 2) == [[1e7, 1e-3, 2e-5], [1e8, 1.1e-3, 2e-4]]


@pytest.mark.parametrize("text, reason", [
    (None, "no t.txt"),
    ("", "is empty"),
    (TABLE.rsplit("\n", 2)[0] + "\n", "has 1 points, not 2"),
    (TABLE + " 1.0e+09 1.0e-03\n", "line 4 has 2 columns"),
    (TABLE.replace("1.1e-03", "1.l-03"), "not all numbers"),
    (TABLE.replace("1.1e-03", "nan"), "not finite"),
], ids=["missing", "empty", "truncated", "short_row", "garbled", "not_finite"])
def test_bad_table_fails(tmp_path, text, reason):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError, match=reason):
        sizing.table(path, ("y11_re", "y11_im"), 2)


LOG = "points = 1.2100000000e+02\ncmim_2065 = 1.0e+01\n"


@pytest.mark.parametrize("log, reason", [
    ("", "no figure"),
    ("points = 1.21", "no cmim_2065"),
    ("Error: no such vector y12\n" + LOG, "ngspice reported"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
    (LOG.replace("1.0e+01", "l.0e+01"), "not a number"),
], ids=["missing", "truncated", "error_line", "timestep", "garbled"])
def test_bad_log_fails(log, reason):
    with pytest.raises(RunError, match=reason):
        ngspice.read(log, ["points", "cmim_2065"])


def test_run_without_its_log_figure_fails(tmp_path):
    deck = "* a figure, but not the one asked for\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    with pytest.raises(RunError, match="no points in the log"):
        ngspice.run(tmp_path / "run", deck, ["points"])


def test_at_needs_the_frequency_on_the_sweep():
    frequencies = [1e7, 1e8 * (1 + 1e-9), 1e9]
    assert sizing.at(frequencies, 1e8) == 1
    with pytest.raises(RunError, match="no point at 3e"):
        sizing.at(frequencies, 3e8)


def test_header_of_a_crossed_case_names_its_passive_files(sky130):
    header = ngspice.header(Case("x", "ff", 1.62, 125, "high", "low"), drawer(sky130).model_library().parent)
    assert "parameters_fet_ff.spice" in header and "parameters_res_high.spice" in header
    assert "parameters_cap_low.spice" in header and "res_high__cap_low__lin.spice" in header
    assert ".temp 125" in header and ".param vdd = 1.62" in header


def test_case_with_an_unknown_corner_fails():
    with pytest.raises(ValueError, match="process 'nokit'"):
        Case("x", "nokit", 1.8, 27)
    with pytest.raises(ValueError, match="res 'typical'"):
        Case("x", "tt", 1.8, 27, res="typical")


def test_header_from_a_folder_without_models_fails(tmp_path):
    with pytest.raises(RunError, match="no continuous models"):
        ngspice.header(Case("x", "tt", 1.8, 27), tmp_path)


# Second calculations at tt on the schematic of the committed recipe, one run of each deck

@pytest.fixture(scope="module")
def typical(sky130, default_recipe, tmp_path_factory):
    from annulet import views

    folder = tmp_path_factory.mktemp("sizing")
    drawn, bias = views.draw_views("sky130", sky130, default_recipe, default_recipe.path.name, quiet=True)
    views.write(sky130, drawn, bias, folder / "views")
    spice = folder / "views" / "spice"
    header = ngspice.header(sizing.TYPICAL, drawer(sky130).model_library().parent)
    iref = default_recipe.tailmirror.reference_current
    vcm = default_recipe.bias.vcm
    side = default_recipe.cxpair.width
    names = ("m1_id", "m1_gm", "m1_gds", "m1_vth", "m1_vdsat", "m1_cgdo", "m1_vgs", "m1_vds", "load_drop")
    jobs = [(folder / "op", sizing.op_deck(sizing.TYPICAL, header, spice / "driver.spice", vcm, iref), names),
            (folder / "y", sizing.ymatrix_deck(sizing.TYPICAL, header, spice / "driver_nocx.spice", vcm, iref,
                                               [side]), [f"cmim_{side}", "points"]),
            (folder / "ac", sizing.bench_deck(ROOT, sizing.TYPICAL,
                                              header, "ac", [spice / "driver.spice"], spice / "bias.spice"),
             ("gain_db",))]
    op, _, ac = ngspice.run_all(jobs, 2)
    frequencies, matrices, capacitance = sizing.read_ymatrix(folder / "y", [side])
    print(f"sizing: 3 ngspice runs at tt: {op}, {ac}")
    return {"op": op, "ac": ac, "y": (frequencies, matrices), "cmim": capacitance[side]}


def test_gm_against_the_gain_over_the_load(typical, default_recipe):
    # The ac bench's gain at 10 MHz over RL || ro gives gm a second way; a factor of 2 is 6 dB
    op = typical["op"]
    fingers = default_recipe.diffpair.fingers
    gm = fingers * op["m1_gm"]
    rl = op["load_drop"] / (fingers * op["m1_id"])
    rd = 1 / (1 / rl + fingers * op["m1_gds"])
    from_gain = 10 ** (typical["ac"]["gain_db"] / 20) / rd
    print(f"sizing: gm {gm * 1e3:.3f} mS from the op, {from_gain * 1e3:.3f} mS from the gain "
          f"{typical['ac']['gain_db']:.2f} dB over RD {rd:.0f} Ohm")
    assert from_gain == pytest.approx(gm, rel=0.05)

    # and gm/Id lies under the weak-inversion bound 1 / (n kT/q) with n at least 1
    assert gm / (fingers * op["m1_id"]) < 1 / 0.0257


def test_cgd_against_the_overlap_capacitance(typical, default_recipe):
    # +2 Im(Y12,dd)/w at 100 MHz of driver_nocx's schematic against BSIM's overlap capacitance of M1's
    # fingers at the same bias; the intrinsic gate-drain term of a saturated device is small beside it
    frequencies, matrices = typical["y"]
    cgd, cdg = sizing.per_side_ff(matrices[sizing.at(frequencies, sizing.CGD_AT)], sizing.CGD_AT)
    fingers = default_recipe.diffpair.fingers
    width_um = fingers * default_recipe.diffpair.finger_width / 1000
    per_um = typical["op"]["m1_cgdo"] * 1e15 / (default_recipe.diffpair.finger_width / 1000)
    overlap = per_um * width_um
    print(f"sizing: Cgd {cgd:.2f} fF per side from Y12, overlap {per_um:.4f} fF/um x {width_um:g} um = "
          f"{overlap:.2f} fF; Cdg {cdg:.2f} fF")
    assert cgd == pytest.approx(overlap, rel=0.10)
    assert cdg > cgd


def test_mim_capacitance_against_the_technology_figures(typical, sky130, default_recipe):
    # The kit's model at tt against the area and edge figures of the technology file
    side = default_recipe.cxpair.width
    found = typical["cmim"] * 1e15
    expected = drawer(sky130).capacitance(side, side)
    print(f"sizing: {side} nm MIM {found:.3f} fF from the model at tt, {expected:.3f} fF from the technology")
    assert found == pytest.approx(expected, rel=0.02)


# The estimates of steps 4 and 5 against the drawn block

HOT = Case("ff_hot_rhigh_clow", "ff", 1.62, 125, "high", "low")
SAME = Case("renamed", "ff", 1.62, 125, "high", "low")


@pytest.mark.parametrize("row, estimate, drawn, within", [
    ("y12_rejection_db", 10.83, 10.83 + 0.49, True), ("y12_rejection_db", 10.83, 10.83 - 0.49, True),
    ("y12_rejection_db", 10.83, 10.83 + 0.51, False), ("y12_rejection_db", 10.83, 10.83 - 0.51, False),
    ("k_min", 2.0, 2.0 * 1.14, True), ("k_min", 2.0, 2.0 * 0.86, True),
    ("k_min", 2.0, 2.0 * 1.16, False), ("k_min", 2.0, 2.0 * 0.84, False),
], ids=["rej_above_in", "rej_below_in", "rej_above_out", "rej_below_out",
        "k_above_in", "k_below_in", "k_above_out", "k_below_out"])
def test_agreement_just_inside_and_outside(row, estimate, drawn, within):
    estimates = {row: {sizing.conditions(HOT): estimate}}
    checked = sizing.agreement(estimates, {"renamed": {row: drawn}}, [SAME])
    assert [item[5] for item in checked] == [within]


def test_agreement_skips_a_case_without_an_estimate():
    estimates = {"k_min": {sizing.conditions(HOT): 2.0}}
    other = Case("tt", "tt", 1.8, 27)
    assert sizing.agreement(estimates, {"tt": {"k_min": 9.0}}, [other]) == []


def test_single_16_um_device_by_drain_drive(sky130, tmp_path):
    # Design review of the plan, finding 1: a drain drive of one 16 um nfet_01v8 at 100 MHz, gate and drain at
    # 0.9 V, gives Cgd = -Im(Ig / Vd) / w of 3.9 fF, which the pair's +2 Im(Y12,dd)/w must match per device
    header = ngspice.header(sizing.TYPICAL, drawer(sky130).model_library().parent)
    deck = (f"* one 16 um nfet_01v8, drain drive\n{header}"
            "Vg g 0 dc 0.9 ac 0\nVd d 0 dc 0.9 ac 1\nXM d g 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15\n"
            ".control\nac lin 1 100meg 100meg\nlet cgd_ff = -imag(-i(vg)) / (2 * pi * 100e6) * 1e15\n"
            "print cgd_ff\n.endc\n.end\n")
    found = ngspice.run(tmp_path / "device", deck, ["cgd_ff"])["cgd_ff"]
    print(f"sizing: 16 um device Cgd {found:.3f} fF by drain drive")
    assert found == pytest.approx(3.9, rel=0.05)


def test_k_min_with_cx_off_cgd_at_the_sized_rg(sky130, default_recipe):
    # Design review of the plan, finding 3: with Cx at 0.7 and 1.3 times Cgd, the extracted block at tt keeps
    # k_min above 1 at the sized RG. The MIMs are added to the extracted driver_nocx's Y matrix as sizing adds them.
    out = ROOT / "build" / "test-sizing"
    run = sizing.Run(ROOT, "sky130", sky130, out, cores=1)
    folder = run.draw(default_recipe, "k-off-cgd")
    extracted = run.extract(folder, ["driver_nocx"])
    ys = sizing.ymatrices(run, "k-off-cgd", extracted / "driver_nocx.spice", [sizing.TYPICAL],
                          default_recipe.bias.vcm, default_recipe.tailmirror.reference_current, [])
    frequencies, matrices, _ = ys["tt"]
    cgd = sizing.per_side_ff(matrices[sizing.at(frequencies, sizing.CGD_AT)], sizing.CGD_AT)[0] * 1e-15
    for ratio in (0.7, 1.3):
        k, frequency = sizing.k_min_of(frequencies, matrices, ratio * cgd)
        print(f"sizing: Cx = {ratio} Cgd ({ratio * cgd * 1e15:.2f} fF): k_min {k:.3f} at {frequency / 1e6:.0f} MHz")
        assert k > 1


@pytest.mark.parametrize("where", ["outside", "build"])
def test_run_folder_outside_build_fails_and_is_left_alone(tmp_path, capsys, where):
    out = tmp_path / "runs" if where == "outside" else ROOT / "build"
    if where == "outside":
        out.mkdir()
        (out / "keep.txt").write_text("mine")
    assert sizing.main(["--root", str(ROOT), "--out", str(out), "--write", str(tmp_path / "r.toml")]) == 1
    assert "must lie inside build/" in capsys.readouterr().err
    assert out.is_dir()
    if where == "outside":
        assert (out / "keep.txt").read_text() == "mine"
    assert not (tmp_path / "r.toml").exists()


def test_ymatrix_run_without_its_log_fails(tmp_path):
    (tmp_path / "ymatrix.txt").write_text("frequency y11_re\n")
    with pytest.raises(OSError):
        sizing.read_ymatrix(tmp_path, [2070])


def test_ymatrix_run_with_a_truncated_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("cmim_2070 = 9.857\npoints = 121\n")
    columns = " ".join(["frequency", "y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im"])
    (tmp_path / "ymatrix.txt").write_text(columns + "\n" + "1e7 " + " ".join(["1e-3"] * 8) + "\n")
    with pytest.raises(RunError, match="has 1 points, not 121"):
        sizing.read_ymatrix(tmp_path, [2070])


def test_rows_hold_the_specifications_limits():
    # The binding rows' limits are written in sizing for its margins; they must be the locked specification's
    spec = {row["figure"]: row for row in read_toml(ROOT / "signoff" / "driver-sky130.limits.toml")["spec"]}
    for row in sizing.ROWS:
        figures = [name for name in spec if name.split(".", 1)[1] == row.figure]
        assert len(figures) == 1
        locked = spec[figures[0]]
        assert locked["name"] == row.name
        assert locked.get("min" if row.sense > 0 else "max") == row.limit


# The confirmation on stubbed bench results: every binding row at every sign-off corner and crossing

FIGURES = {"gain_db": 15.5, "bw_mhz": 650.0, "y12_rejection_db": 12.5, "k_min": 2.0, "idd_ma": 1.1,
           "dc_side1_ff": 0.0, "dc_side2_ff": 0.0}

# Each row's figure just past its limit and just inside it
PAST = {"gain_db": (11.99, 12.0), "bw_mhz": (499.9, 500.0), "y12_rejection_db": (9.99, 10.0), "k_min": (1.0, 1.001),
        "idd_ma": (3.001, 3.0)}


def confirm_on(monkeypatch, sky130, default_recipe, tmp_path, planted):
    """Run confirm with the benches stubbed: every case reads FIGURES, except the planted {case: {figure: value}}."""
    run = sizing.Run(ROOT, "sky130", sky130, tmp_path / "runs", cores=1)

    def benches(run, tag, cases, netlists, bias):
        return {case.name: {**FIGURES, **planted.get(case.name, {})} for case in cases}

    monkeypatch.setattr(sizing, "extracted_block", lambda run, recipe, tag: ([], None))
    monkeypatch.setattr(sizing, "run_benches", benches)
    corner = sizing.signoff_corners(run)[0]
    estimates = {"y12_rejection_db": {sizing.conditions(corner): FIGURES["y12_rejection_db"]}}
    return sizing.confirm(run, default_recipe, estimates)


def test_confirmation_of_a_block_that_meets_every_row(monkeypatch, sky130, default_recipe, tmp_path, capsys):
    results = confirm_on(monkeypatch, sky130, default_recipe, tmp_path, {})
    assert len(results) == 6 + 12
    assert "  misses: 0" in capsys.readouterr().out


def test_confirmation_fails_on_the_stubbed_fast_hot_crossing(monkeypatch, sky130, default_recipe, tmp_path):
    # The case that showed the confirmation compared nothing: every row missed at one crossing
    planted = {"ff_hot_rhigh_clow": {"gain_db": 9.0, "bw_mhz": 300.0, "y12_rejection_db": 4.0, "k_min": 0.6,
                                     "idd_ma": 3.5}}
    with pytest.raises(SizingError) as failed:
        confirm_on(monkeypatch, sky130, default_recipe, tmp_path, planted)
    print(failed.value)
    for text in ("gain_db 9.000 dB at ff_hot_rhigh_clow, where the row needs >= 12 dB",
                 "bw_mhz 300.000 MHz at ff_hot_rhigh_clow, where the row needs >= 500 MHz",
                 "y12_rejection_db 4.000 dB at ff_hot_rhigh_clow, where the row needs >= 10 dB",
                 "k_min 0.600 at ff_hot_rhigh_clow, where the row needs > 1",
                 "supply_ma 3.500 mA at ff_hot_rhigh_clow, where the row needs <= 3 mA"):
        assert text in str(failed.value)


@pytest.mark.parametrize("case", ["ss_cold_rhigh_chigh", "ss_hot_rhigh"], ids=["crossing", "sign_off_corner"])
@pytest.mark.parametrize("figure", list(PAST))
def test_confirmation_with_a_row_just_past_and_just_inside_its_limit(monkeypatch, sky130, default_recipe, tmp_path,
                                                                     case, figure):
    past, inside = PAST[figure]
    confirm_on(monkeypatch, sky130, default_recipe, tmp_path, {case: {figure: inside}})
    with pytest.raises(SizingError, match=rf" {past:.3f}.* at {case}, where the row needs"):
        confirm_on(monkeypatch, sky130, default_recipe, tmp_path, {case: {figure: past}})


def test_confirmation_outside_the_estimates_still_fails(monkeypatch, sky130, default_recipe, tmp_path):
    # Every row met, but the drawn rejection 1 dB from its estimate at the first sign-off corner
    run = sizing.Run(ROOT, "sky130", sky130, tmp_path / "runs", cores=1)
    first = sizing.signoff_corners(run)[0].name
    with pytest.raises(SizingError, match="outside the estimates of steps 4 and 5 at 1 of 1 points"):
        confirm_on(monkeypatch, sky130, default_recipe, tmp_path, {first: {"y12_rejection_db": 13.5}})
