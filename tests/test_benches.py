"""Driver stage benches: ideal blocks and second calculations at tt"""

import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from annulet import ngspice, sizing, study, ymodel
from annulet.kits import drawer
from annulet.primitives import bias_pair
from annulet.primitives.driver import Driver
from cases import benches
from cases.benches import BENCHES, RunError

LOAD = 100e-15
IREF = 130e-6

# The yparams sweep, 40 points a decade from 10 MHz to 10 GHz
GRID = [10 ** (7 + i / 40) for i in range(121)]

# An ideal half circuit near the SKY130 block
NEAR = {"gm": 6.6e-3, "rl": 1600, "ro": 2500, "rg": 1000, "cgs": 30e-15, "cdb": 5e-15}


def ideal_y(f, gm, rl, ro, rg, cgd, cx, cgs, cdb):
    """Mixed-mode Y11, Y12, Y21, Y22 of a symmetric ideal block at f, the 100 fF loads in Y22."""
    w = 2 * math.pi * f
    return ((1 / rg + 1j * w * (cgs + cgd + cx)) / 2,
            1j * w * (cgd - cx) / 2,
            -(gm - 1j * w * (cgd - cx)) / 2,
            (1 / rl + 1 / ro + 1j * w * (cdb + LOAD + cgd + cx)) / 2)


def rollett(y11, y12, y21, y22):
    return ymodel.rollett((y11, y12, y21, y22))


def closed_form(f, residual, rg, rd, gm):
    """The reference's Eq. (6): k of its equivalent circuit with Cgd - Cx = residual."""
    return ymodel.k_eq6(ymodel.Pair(gm=gm, cgs=0.0, cgd=residual, cdg=residual, cdb=0.0, rg=rg, rd=rd), f, 0.0)


def parallel(a, b):
    return a * b / (a + b)


def ideal_run(tmp_path, bench, driver, nocx=None, names=()):
    """Run one bench on ideal blocks in place of driver and driver_nocx."""
    blocks = [benches.ideal_block("driver", **driver)]
    if nocx:
        blocks.append(benches.ideal_block("driver_nocx", **nocx))
    found = benches.run(tmp_path / bench, f"{bench} on ideal blocks", benches.ideal_header(blocks),
                        BENCHES / f"{bench}.sp", names)
    print(f"benches: {bench} on ideal blocks: {found}")
    return found


# Log reading

LOG = "gain_db             =  1.633476e+01\nbw_mhz = 1.188754e+03\n"


def test_log_is_read():
    found = benches.figures("Circuit: ac\n" + LOG)
    print(f"benches: read {found}")
    assert found == {"gain_db": 16.33476, "bw_mhz": 1188.754}


@pytest.mark.parametrize("change, reason", [
    (lambda log: log.replace("1.188754e+03", "1.l88754e+03"), "is not a number"),
    (lambda log: log.replace("1.188754e+03", "nan"), "is not finite"),
    (lambda log: log + "bw_mhz = 1.188754e+03\n", "printed twice"),
    (lambda log: "Error: measure  bw_hz  when(WHEN) : out of interval\n" + log, "ngspice reported"),
    (lambda log: log + "Warning from checkvalid: vector k_min is not available or has zero length.\n",
     "ngspice reported"),
    (lambda log: "", "no figure"),
], ids=["garbled", "not_finite", "twice", "failed_measure", "missing_vector", "empty"])
def test_bad_log_fails(change, reason):
    with pytest.raises(RunError) as caught:
        benches.figures(change(LOG))
    print(f"benches: {caught.value}")
    assert reason in str(caught.value)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(RunError, match="no k_min in the log"):
        ideal_run(tmp_path, "supply", NEAR, names=("idd_ma", "k_min"))


# Cells shared by driver and driver_nocx

def test_shared_cells_are_alike(sky130, default_recipe):
    # ngspice keeps the first of two definitions of a subcircuit and only warns, so the yparams bench,
    # which reads both blocks' netlists in one deck, needs each shared cell written alike in both
    pattern = re.compile(r"^\.subckt (\S+).*?^\.ends\b.*?$", re.M | re.S)
    cells = [{match[1]: match[0] for match in pattern.finditer(Driver(default_recipe, with_cx).netlist(sky130))}
             for with_cx in (True, False)]
    shared = sorted(set(cells[0]) & set(cells[1]))
    print(f"benches: cells in both netlists: {', '.join(shared)}")
    assert shared == ["biaspair", "diffpair", "loadpair", "tailmirror"]
    for name in shared:
        assert cells[0][name] == cells[1][name]


# The benches on ideal blocks

def test_ac_on_an_ideal_block(tmp_path):
    block = dict(NEAR, cgd=(10e-15, 10e-15), cx=(9e-15, 9e-15))
    found = ideal_run(tmp_path, "ac", block, names=("gain_db", "bw_mhz"))

    # Take the differential transfer (gm - jw (Cgd - Cx)) / (G + jw C) and its edge 3 dB under 10 MHz,
    # exactly 3 dB as the row reads, not half the power
    residual = 1e-15
    conductance = 1 / NEAR["rl"] + 1 / NEAR["ro"]
    capacitance = LOAD + NEAR["cdb"] + 10e-15 + 9e-15
    w = 2 * math.pi * 10e6
    squared = (NEAR["gm"] ** 2 + (w * residual) ** 2) / (conductance ** 2 + (w * capacitance) ** 2)
    target = squared * 10 ** -0.3
    edge = math.sqrt((target * conductance ** 2 - NEAR["gm"] ** 2) / (residual ** 2 - target * capacitance ** 2))
    gain_db = 10 * math.log10(squared)
    bw_mhz = edge / (2 * math.pi) / 1e6
    print(f"benches: ac: gain {found['gain_db']:.4f} dB against {gain_db:.4f} dB, "
          f"bandwidth {found['bw_mhz']:.2f} MHz against {bw_mhz:.2f} MHz")

    # Allow for the bench's linear interpolation between points 6 % apart, under 0.05 % here; a full AC on
    # each input would read 6 dB more, and an edge taken 6 dB down about 1.7 times the bandwidth
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert found["bw_mhz"] == pytest.approx(bw_mhz, rel=0.001)


def test_ac_edge_beyond_the_sweep_fails(tmp_path):
    # Put the output pole near 32 GHz, above the sweep, so the bandwidth's measure finds nothing
    with pytest.raises(RunError, match="ngspice reported"):
        ideal_run(tmp_path, "ac", {"gm": 1.0, "rl": 50, "rg": 1000}, names=("bw_mhz",))


@pytest.mark.parametrize("cx", [(9e-15, 11.5e-15), (11.5e-15, 9e-15)], ids=["side2_larger", "side1_larger"])
def test_yparams_reads_each_side(tmp_path, cx):
    cgd = 10e-15
    found = ideal_run(tmp_path, "yparams", dict(NEAR, cgd=(cgd, cgd), cx=cx), dict(NEAR, cgd=(cgd, cgd)),
                      ("y12_rejection_db", "dc_ff", "cgd_ff", "dc_side1_ff", "dc_side2_ff", "hold_ua"))
    sides = [(cgd - c) * 1e15 for c in cx]
    residual = sum(sides) / 2
    rejection = 20 * math.log10(cgd * 1e15 / abs(residual))
    print(f"benches: yparams: sides {found['dc_side1_ff']:.4f} and {found['dc_side2_ff']:.4f} fF against "
          f"{sides[0]:.4f} and {sides[1]:.4f} fF, rejection {found['y12_rejection_db']:.4f} dB against "
          f"{rejection:.4f} dB")

    # Hold the ideal blocks to their own elements closely; a side swapped or a sign turned is 2.5 fF off
    assert found["dc_side1_ff"] == pytest.approx(sides[0], abs=1e-4)
    assert found["dc_side2_ff"] == pytest.approx(sides[1], abs=1e-4)
    assert found["dc_ff"] == pytest.approx(residual, abs=1e-4)
    assert found["cgd_ff"] == pytest.approx(cgd * 1e15, abs=1e-4)
    assert found["y12_rejection_db"] == pytest.approx(rejection, abs=1e-3)
    assert found["hold_ua"] < 1e-6


# Least k at the top of the sweep, inside it, and at its foot; Cx above Cgd inside it
@pytest.mark.parametrize("cgd, cx, index", [
    (10e-15, 9e-15, 120),
    (10e-15, 1.01e-12, 55),
    (200.01e-12, 10e-15, 0),
], ids=["last", "inside", "first"])
def test_k_min_is_the_least_point(tmp_path, cgd, cx, index):
    block = dict(NEAR, cgd=(cgd, cgd), cx=(cx, cx))
    names = ("k_min", "k_min_mhz", "y11_re_ms", "y11_im_ms", "y12_re_ms", "y12_im_ms", "y21_re_ms",
             "y21_im_ms", "y22_re_ms", "y22_im_ms")
    found = ideal_run(tmp_path, "yparams", block, dict(NEAR, cgd=(cgd, cgd)), names)

    # Take the least of Eq. (6) over the same points, which is Rollett's k of this circuit exactly
    rd = parallel(NEAR["rl"], NEAR["ro"])
    ks = [closed_form(f, cgd - cx, NEAR["rg"], rd, NEAR["gm"]) for f in GRID]
    least = min(range(len(GRID)), key=ks.__getitem__)
    print(f"benches: k_min {found['k_min']:.6g} at {found['k_min_mhz']:.6g} MHz, Eq. (6) {ks[least]:.6g} "
          f"at {GRID[least] / 1e6:.6g} MHz")
    assert least == index
    assert found["k_min"] == pytest.approx(ks[least], rel=1e-4)
    assert found["k_min_mhz"] == pytest.approx(GRID[least] / 1e6, rel=1e-6)

    # Hold each printed Y entry to the circuit's own, so a sign or a halving in one of them shows
    expected = ideal_y(GRID[least], cgd=cgd, cx=cx, **NEAR)
    for name, value in zip(("y11", "y12", "y21", "y22"), expected):
        printed = complex(found[f"{name}_re_ms"], found[f"{name}_im_ms"]) * 1e-3
        print(f"benches: {name} {printed:.6g} S against {value:.6g} S")
        assert abs(printed - value) <= 1e-5 * abs(value)


def test_yparams_without_forward_coupling_fails(tmp_path):
    # Couple the outputs back to the inputs and nothing forward, so Y21 and Y12 Y21 are zero and k is
    # undefined at every point, while Y12 keeps the isolation row's ratio defined
    block = (".subckt {} inp inn outp outn vcm ibias vdd vss\nRG1 inp vcm 1k\nRG2 inn vcm 1k\n"
             "RL1 vdd outn 1k\nRL2 vdd outp 1k\nRreference ibias vss 5k\n"
             "Greverse1 inp vss outn vss 1m\nGreverse2 inn vss outp vss 1m\n.ends\n")
    header = benches.ideal_header([block.format("driver"), block.format("driver_nocx")])
    with pytest.raises(RunError, match="k_min is not available"):
        benches.run(tmp_path, "yparams on uncoupled blocks", header, BENCHES / "yparams.sp", ("k_min",))


@pytest.mark.parametrize("ratio", [8, 4])
def test_supply_on_an_ideal_block(tmp_path, ratio):
    found = ideal_run(tmp_path, "supply", dict(NEAR, ratio=ratio), names=("idd_ma",))
    expected = (ratio + 1) * IREF * 1e3
    print(f"benches: supply {found['idd_ma']:.6g} mA against (N + 1) iref = {expected:.6g} mA")
    assert found["idd_ma"] == pytest.approx(expected, rel=1e-6)


# The offset bench on ideal blocks

def output_offset(loads, ro, ratio=8):
    """v(outp) - v(outn) in mV: each side's share of the tail, as weighted_load takes it, times its own load."""
    shares = [1 / (1 + load / ro) if ro else 1.0 for load in loads]
    drops = [ratio * IREF * share / sum(shares) * load for load, share in zip(loads, shares)]
    return (drops[0] - drops[1]) * 1e3


@pytest.mark.parametrize("loads, ro", [
    ((1610, 1600), None),
    ((1600, 1610), None),
    ((1600, 1600), None),
    ((1610, 1600), 2500),
], ids=["rl1_larger", "rl2_larger", "equal", "with_ro"])
def test_offset_on_an_ideal_block(tmp_path, loads, ro):
    found = ideal_run(tmp_path, "offset", dict(NEAR, rl=loads, ro=ro), names=("offset_mv",))
    expected = output_offset(loads, ro)
    print(f"benches: offset {found['offset_mv']:.6f} mV against {expected:.6f} mV")

    # Hold the figure to the half tail times the load difference, 520 uA x 10 Ohm = +5.2 mV with RL1 the larger,
    # which a swapped sign or a whole tail in place of its half would miss by 10.4 or 5.2 mV
    assert found["offset_mv"] == pytest.approx(expected, abs=1e-4)


def test_offset_without_a_block_fails(tmp_path):
    with pytest.raises(RunError, match="ngspice"):
        benches.run(tmp_path, "offset without a driver", benches.ideal_header([]), BENCHES / "offset.sp",
                    ("offset_mv",))


def test_garbled_offset_fails():
    with pytest.raises(RunError, match="is not a number"):
        benches.figures("offset_mv = 7.22416O-02\n")


# The mismatch bench's pass rule on ideal blocks

def solve(function, low, high, steps=80):
    """The root of a monotonic function between low and high, by halving on a log scale."""
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def mismatch_block(gain_db, k_min):
    """An ideal block near the SKY130 one with the given gain at 10 MHz and least k over the bench's sweep."""
    block = dict(NEAR, cgd=10e-15, cx=8e-15)

    def gain(rl):
        _, _, y21, y22 = ideal_y(10e6, **dict(block, rl=rl))
        return 20 * math.log10(abs(y21 / y22))

    block["rl"] = solve(lambda rl: gain(rl) - gain_db, 100, 1e5)

    def least(rg):
        return min(rollett(*ideal_y(f, **dict(block, rg=rg))) for f in GRID)

    block["rg"] = solve(lambda rg: least(rg) - k_min, 10, 1e7)
    return dict(block, cgd=(block["cgd"],) * 2, cx=(block["cx"],) * 2)


@pytest.mark.parametrize("gain_db, k_min, expected", [
    (12.01, 1.001, 1),
    (11.99, 1.001, 0),
    (12.01, 0.999, 0),
    (11.99, 0.999, 0),
], ids=["both_met", "gain_under", "k_under", "both_under"])
def test_mismatch_pass_rule(tmp_path, gain_db, k_min, expected):
    found = ideal_run(tmp_path, "mismatch", mismatch_block(gain_db, k_min), names=("gain_db", "k_min", "pass"))
    print(f"benches: mismatch: gain {found['gain_db']:.5f} dB against {gain_db} dB, k_min {found['k_min']:.6f} "
          f"against {k_min}, pass {found['pass']:g}")

    # Hold both figures to the block's own well inside the margins, so each case sits on its side of the limit
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.001)
    assert found["k_min"] == pytest.approx(k_min, abs=1e-4)
    assert found["pass"] == expected


# The mismatch bench's tail current and mean load on ideal blocks

def weighted_load(loads, ro):
    """Both loads' drop over the tail current, with each side's share of the tail set by its load and ro.

    Each side's current is gm vgs + (vdd - I RL - vt) / ro, alike on both sides but for I RL / ro, so it goes
    as 1 / (1 + RL / ro); with no ro each side carries half the tail.
    """
    shares = [1 / (1 + load / ro) if ro else 1.0 for load in loads]
    return sum(load * share for load, share in zip(loads, shares)) / sum(shares)


@pytest.mark.parametrize("ratio, loads, ro", [
    (8, (1500, 1700), None),
    (8, (1700, 1500), None),
    (4, (1500, 1700), None),
    (8, (1500, 1700), 2500),
], ids=["side2_larger", "side1_larger", "half_tail", "with_ro"])
def test_mismatch_tail_and_load_on_an_ideal_block(tmp_path, ratio, loads, ro):
    block = dict(NEAR, rl=loads, ro=ro, ratio=ratio, cgd=(10e-15, 10e-15), cx=(8e-15, 8e-15))
    found = ideal_run(tmp_path, "mismatch", block, names=("tail_ua", "rl_ohm"))
    tail = ratio * IREF * 1e6
    load = weighted_load(loads, ro)
    print(f"benches: mismatch: tail {found['tail_ua']:.4f} uA against N iref = {tail:.4f} uA, mean load "
          f"{found['rl_ohm']:.4f} Ohm against {load:.4f} Ohm")

    # Hold the tail to N iref, which the supply's (N + 1) iref would miss by one reference, and the load to the
    # mean of both sides, which one side's would miss by 100 Ohm
    assert found["tail_ua"] == pytest.approx(tail, rel=1e-6)
    assert found["rl_ohm"] == pytest.approx(load, rel=1e-6)


# Second calculations on the schematic at tt, one run of each bench and one of the operating point

@pytest.fixture(scope="module")
def typical(sky130, default_recipe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    header = benches.kit_header(sky130, default_recipe, folder)
    found = {}
    for name, deck in (("ac", BENCHES / "ac.sp"), ("yparams", BENCHES / "yparams.sp"),
                       ("supply", BENCHES / "supply.sp"), ("cmrr", BENCHES / "cmrr.sp"),
                       ("op", benches.OPERATING_POINT)):
        found[name] = benches.run(folder / name, f"{name} at tt", header, deck, ())
        print(f"benches: {name} at tt: {found[name]}")
    print("benches: 5 ngspice runs at tt")
    return found


@pytest.fixture(scope="module")
def side(typical, default_recipe):
    """M1 summed over its fingers, and the load RL || ro of one side."""
    op = typical["op"]
    fingers = default_recipe.diffpair.fingers
    gm = fingers * op["m1_gm_ms"] * 1e-3
    ro = 1 / (fingers * op["m1_gds_us"] * 1e-6)
    rl = (benches.TYPICAL.vdd - op["outn_mv"] * 1e-3) / (fingers * op["m1_id_ua"] * 1e-6)
    return {"gm": gm, "ro": ro, "rl": rl, "rd": parallel(rl, ro)}


def test_gain_against_gm_times_the_load(typical, side):
    # Take gm of M1's fingers and RL || ro, with RL as its voltage over its current from the op
    found = typical["ac"]["gain_db"]
    expected = 20 * math.log10(side["gm"] * side["rd"])
    print(f"benches: gain {found:.3f} dB at 10 MHz, gm (RL || ro) = {side['gm'] * 1e3:.3f} mS x "
          f"{side['rd']:.1f} Ohm = {expected:.3f} dB")

    # Allow 0.5 dB: the op's gm leaves out the source and drain series resistance, about 0.1 dB here,
    # while a factor of 2 is 6 dB
    assert found == pytest.approx(expected, abs=0.5)


def test_bandwidth_against_the_output_pole(typical, side, default_recipe):
    # Sum what loads outn: the 100 fF, each finger's drain junction, gate overlap and BSIM gate-drain term,
    # the outn end of each RL1 segment, and Cx2 to inn; an AC-driven input holds the far end of the last two
    op = typical["op"]
    fingers = default_recipe.diffpair.fingers
    segments = default_recipe.loadpair.segments
    device = fingers * (op["m1_capbd_ff"] + op["m1_cgdo_ff"] + op["m1_cgd_ff"])
    capacitance = (LOAD * 1e15 + device + segments * op["rl_end_ff"] + op["cx2_ff"]) * 1e-15
    expected = 1 / (2 * math.pi * side["rd"] * capacitance) / 1e6
    found = typical["ac"]["bw_mhz"]
    print(f"benches: bandwidth {found:.1f} MHz, 1 / (2 pi R C) with R = {side['rd']:.1f} Ohm and "
          f"C = {capacitance * 1e15:.2f} fF ({device:.2f} fF of M1) = {expected:.1f} MHz")

    # Allow 10 %: Cgd and Cx also couple outn to the inputs, whose drive moves against it, and the zero at
    # gm / (Cgd - Cx) lies far above; a factor of 2 in R or C is 50 % or 100 %
    assert found == pytest.approx(expected, rel=0.1)


def test_k_min_against_rollett_from_the_printed_y_matrix(typical):
    found = typical["yparams"]
    y = {name: complex(found[f"{name}_re_ms"], found[f"{name}_im_ms"]) for name in ("y11", "y12", "y21", "y22")}
    expected = rollett(y["y11"], y["y12"], y["y21"], y["y22"])
    print(f"benches: k_min {found['k_min']:.5f} at {found['k_min_mhz']:.0f} MHz, Rollett's k from the "
          f"printed Y entries {expected:.5f}")

    # Allow for the Y entries' printed digits; a lost factor of 2 in 2 Re Y11 Re Y22 would halve k
    assert found["k_min"] == pytest.approx(expected, rel=1e-3)


def test_k_min_against_eq6(typical, side, sky130, default_recipe):
    # Take gm and RD = RL || ro from the op, RG from the library and Cgd - Cx from Y12 at 1 GHz
    found = typical["yparams"]
    rg = bias_pair(default_recipe.biaspair).resistance(sky130)
    residual = found["dc_ff"] * 1e-15
    expected = closed_form(found["k_min_mhz"] * 1e6, residual, rg, side["rd"], side["gm"])
    print(f"benches: k_min {found['k_min']:.4f} at {found['k_min_mhz']:.0f} MHz, Eq. (6) {expected:.4f} with "
          f"gm {side['gm'] * 1e3:.3f} mS, RG {rg:.1f} Ohm, RD {side['rd']:.1f} Ohm, Cgd - Cx {found['dc_ff']:.4f} fF")

    # Allow 10 %: Eq. (6) leaves out Re Y12 and takes Cdg for Cgd, each near 1 % of k here, and the op's gm
    # leaves out the series resistance; k goes as 1 / (gm RG RD), so a factor of 2 in any is 50 % or 100 %
    assert found["k_min"] == pytest.approx(expected, rel=0.1)


def test_rejection_against_the_two_y12_reads(typical, default_recipe):
    found = typical["yparams"]
    expected = 20 * math.log10(found["cgd_ff"] / abs(found["dc_ff"]))
    print(f"benches: rejection {found['y12_rejection_db']:.3f} dB, Cgd / |Cgd - Cx| = {found['cgd_ff']:.4f} / "
          f"{abs(found['dc_ff']):.4f} fF = {expected:.3f} dB")

    # Allow 0.5 dB for the real part of Y12, which the two capacitances leave out; a factor of 2 is 6 dB
    assert found["y12_rejection_db"] == pytest.approx(expected, abs=0.5)

    # Hold Cgd to M1's gate overlap and BSIM's own cgd from the op, positive as +2 Im(Y12,dd)/w gives it;
    # a turned sign reads negative and a lost factor of 2 reads half
    op = typical["op"]
    overlap = default_recipe.diffpair.fingers * (op["m1_cgdo_ff"] + op["m1_cgd_ff"])
    print(f"benches: Cgd {found['cgd_ff']:.4f} fF from driver_nocx's Y12, {overlap:.4f} fF from the op")
    assert found["cgd_ff"] == pytest.approx(overlap, rel=0.1)

    # Hold the residual to Cgd less the MIM's own capacitance, and each side to it on the symmetric schematic
    print(f"benches: Cgd - Cx {found['dc_ff']:.4f} fF, Cgd less Cx2 {found['cgd_ff'] - op['cx2_ff']:.4f} fF, "
          f"sides {found['dc_side1_ff']:.4f} and {found['dc_side2_ff']:.4f} fF")
    assert found["dc_ff"] == pytest.approx(found["cgd_ff"] - op["cx2_ff"], abs=0.05)
    assert found["dc_side1_ff"] == pytest.approx(found["dc_ff"], abs=0.01)
    assert found["dc_side2_ff"] == pytest.approx(found["dc_ff"], abs=0.01)


def test_outputs_held_at_their_operating_point(typical):
    # Hold the four output sources of the yparams bench to no DC current, 1 nA in all
    found = typical["yparams"]["hold_ua"]
    print(f"benches: DC current in the output sources {found:.3g} uA")
    assert found < 1e-3


def test_supply_against_the_mirror(typical, default_recipe):
    found = typical["supply"]["idd_ma"]
    expected = (default_recipe.tailmirror.ratio + 1) * default_recipe.tailmirror.reference_current * 1e-3
    print(f"benches: supply {found:.4f} mA, (N + 1) iref = {expected:.4f} mA")

    # Allow 10 % under: MT sits at the tail's lower vds than MR's, so the tail runs a few per cent under
    # N iref; leaving the reference out would read 11 % under, and a factor of 2 far more
    assert 0.9 * expected < found <= expected


def test_common_mode_gain_against_the_tail_resistance(typical, side, default_recipe):
    # Both inputs move together, so each side is M1 over half the tail: gm RD / (1 + 2 gm Ro), with Ro the
    # output resistance of every MT finger together, 2 N fingers of the op's one, and nearly RD / (2 Ro)
    fingers = 2 * default_recipe.tailmirror.ratio
    ro_tail = 1 / (fingers * typical["op"]["mt_gds_us"] * 1e-6)
    expected = 20 * math.log10(side["gm"] * side["rd"] / (1 + 2 * side["gm"] * ro_tail))
    found = typical["cmrr"]["acm_db_10meg"]
    print(f"benches: common-mode gain {found:.2f} dB at 10 MHz, gm RD / (1 + 2 gm Ro) with Ro {ro_tail:.0f} Ohm "
          f"= {expected:.2f} dB")
    # Allow 1 dB: the tail node's capacitance already lowers its impedance a little at 10 MHz; a factor
    # of 2 is 6 dB
    assert found == pytest.approx(expected, abs=1.0)


def test_cmrr_is_the_two_gains_apart(typical):
    # The differential gain at 10 MHz less the common-mode gain there, both from the same deck's runs
    found = typical["cmrr"]
    assert found["cmrr_db_10meg"] == pytest.approx(typical["ac"]["gain_db"] - found["acm_db_10meg"], abs=0.05)


# A second calculation of the rejection that can disagree with the bench: each Cx at half of the Cgd that sizing
# reads, so the rejection must be 20 log10(Cgd / |Cgd - Cx|), 6.0 dB, whatever the bench computes

PLANTED = Path(__file__).resolve().parent / "cases" / "planted"


def expected_rejection(cgd_ff, cx_ff):
    return 20 * math.log10(cgd_ff / abs(cgd_ff - cx_ff))


@pytest.fixture(scope="module")
def half(sky130, default_recipe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("half")

    # Read Cgd as sizing reads it, +2 Im(Y12,dd)/w at 100 MHz on the schematic driver_nocx at tt
    header = ngspice.header(sizing.TYPICAL, drawer(sky130).model_library().parent)
    nocx = folder / "driver_nocx.spice"
    nocx.write_text(Driver(default_recipe, False).netlist(sky130))
    vcm, iref = default_recipe.bias.vcm, default_recipe.tailmirror.reference_current
    ngspice.run(folder / "y", sizing.ymatrix_deck(sizing.TYPICAL, header, nocx, vcm, iref, []), ["points"])
    frequencies, matrices, _ = sizing.read_ymatrix(folder / "y", [])
    cgd = sizing.per_side_ff(matrices[sizing.at(frequencies, sizing.CGD_AT)], sizing.CGD_AT)[0]

    # Size each MIM by the kit's formula to half of it, and run the yparams bench on that block
    side = study.mim_side(sky130, cgd / 2 * 1e-15)
    cx = drawer(sky130).capacitance(side, side)
    recipe = replace(default_recipe, cxpair=replace(default_recipe.cxpair, width=side, length=side))
    block = folder / "block"
    kit = benches.kit_header(sky130, recipe, block)
    found = benches.run(block / "yparams", "yparams at tt, Cx at Cgd / 2", kit, BENCHES / "yparams.sp", ())
    print(f"benches: Cgd {cgd:.4f} fF read as sizing reads it; {side} nm MIMs, {cx:.4f} fF by the kit's formula")
    return {"cgd": cgd, "cx": cx, "kit": kit, "block": block, "yparams": found}


def test_rejection_at_half_of_cgd_against_its_closed_form(half):
    expected = expected_rejection(half["cgd"], half["cx"])
    found = half["yparams"]["y12_rejection_db"]
    print(f"benches: rejection {found:.3f} dB with Cx = {half['cx']:.4f} fF, 20 log10(Cgd / |Cgd - Cx|) = "
          f"{expected:.3f} dB")

    # Hold the MIMs to half of Cgd within 2 %, so the closed form lies near 6.0 dB
    assert half["cx"] / half["cgd"] == pytest.approx(0.5, rel=0.02)
    assert expected == pytest.approx(6.02, abs=0.4)

    # Allow 0.5 dB for the MIM model's corner-free deviation from the formula and Cgd's change from 100 MHz to
    # 1 GHz; a factor of 2 in |Y12| of either block is 6 dB
    assert found == pytest.approx(expected, abs=0.5)


def test_rejection_off_by_a_factor_of_two_disagrees(half, tmp_path):
    # Apply the planted bench bug to a copy: Y12 of driver read twice its value
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCHES / "yparams.sp", copy / "benches" / "yparams.sp")
    patch = PLANTED / "yparams_y12_doubled.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    found = benches.run(tmp_path / "yparams", "yparams at tt, planted bug", half["kit"],
                        copy / "benches" / "yparams.sp", ())["y12_rejection_db"]
    expected = expected_rejection(half["cgd"], half["cx"])
    print(f"benches: planted bench reads {found:.3f} dB against {expected:.3f} dB")
    assert found != pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(expected - 20 * math.log10(2), abs=0.5)
