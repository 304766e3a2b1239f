"""Mismatch table and gain spread"""

import math
import random
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from annulet import mismatch
from annulet.mismatch import MismatchError, Sample, Terms

ROOT = Path(__file__).resolve().parents[1]

# A sample's log as the mismatch bench prints it under ngspice
LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
       "tail_ua = {tail:.10e}\nrl_ohm = {load:.10e}\n"
       "gain_db             =  {gain:.6e}\nk_min = {k:.10e}\npass = {passed:.10e}\n")


def centred(values):
    mean = sum(values) / len(values)
    return [x - mean for x in values]


def scaled(values, degrees):
    """values scaled so that their sum of squares over degrees is 1."""
    size = math.sqrt(sum(x * x for x in values) / degrees)
    return [x / size for x in values]


# Three fixed patterns of 40 draws with mean 0: the tail's and the loads' with sigma 1 (n - 1), and the
# remainder's orthogonal to the tail's with sigma 1 about a regression (n - 2)
COUNT = 40
TAIL = scaled(centred([math.sin(3.7 * i + 0.4) for i in range(COUNT)]), COUNT - 1)
LOAD = scaled(centred([math.cos(5.1 * i + 0.7) for i in range(COUNT)]), COUNT - 1)
_OTHER = centred([math.sin(1.3 * i + 2.1) for i in range(COUNT)])
_SHARE = sum(a * b for a, b in zip(_OTHER, TAIL)) / sum(a * a for a in TAIL)
REMAINDER = scaled([a - _SHARE * b for a, b in zip(_OTHER, TAIL)], COUNT - 2)

# An estimate with this block's terms, and what the samples of the release's run measure of them
BLOCK = {"mirror_db": 0.0165, "load_slope_db": 3.66, "load_db": 0.00476, "pair_db": 0.00516}
RUN = Terms(tail_sigma=0.0136, slope_db=1.057, mirror_db=0.01438, remainder_db=0.00735, load_sigma=0.001136)


def draws(slope, tail_sigma, remainder, load_sigma, gain=17.69, tail=960.0, load=1644.0):
    """Samples whose gain has exactly this regression on ln Itail, remainder and spread of ln RL."""
    return [Sample(i + 1, gain + slope * tail_sigma * t + remainder * r, 3.47, tail * math.exp(tail_sigma * t),
                   load * math.exp(load_sigma * z), True)
            for i, (t, r, z) in enumerate(zip(TAIL, REMAINDER, LOAD))]


def log(sample):
    passed = 1.0 if sample.gain_db >= 12 and sample.k_min > 1 else 0.0
    return LOG.format(gain=sample.gain_db, k=sample.k_min, tail=sample.tail_ua, load=sample.rl_ohm, passed=passed)


def write_run(folder, samples, corner="tt_low"):
    """A run's mismatch folders, one log per sample."""
    for sample in samples:
        path = folder / f"{corner}_sample_{sample.number}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(log(sample))
    return folder


def gains(values, ks=None):
    """Samples of these gains and k_min, at one tail current and load."""
    ks = ks or [3.47] * len(values)
    return [Sample(i + 1, gain, k, 960.0, 1644.0, True) for i, (gain, k) in enumerate(zip(values, ks))]


# The band

@pytest.mark.parametrize("ratio, inside", [
    (0.66, False), (0.67, True), (1.49, True), (1.51, False),
], ids=["under", "low_edge", "high_edge", "over"])
def test_ratio_band(ratio, inside):
    found, judged = mismatch.judge(ratio * 0.02, 0.02)
    print(f"mismatch: ratio {found:.3f}, inside {judged}, band {mismatch.BAND[0]:.3f} to {mismatch.BAND[1]:.3f}")
    assert found == pytest.approx(ratio)
    assert judged is inside


def test_estimate_of_zero_fails():
    with pytest.raises(MismatchError, match="not positive"):
        mismatch.judge(0.02, 0.0)


def test_band_against_the_sampling_error():
    # Draw 5000 runs of 40 samples from this block's terms, with the input pair's sides and fingers apart to
    # second order, and count how often each term falls outside, and how often it would fall inside were its
    # estimate halved or doubled
    draw = random.Random(24)
    finger = 5.13e-3
    common = 2.53 * finger / 4
    tail_sigma = BLOCK["mirror_db"] / 1.1
    load_sigma = BLOCK["load_db"] / BLOCK["load_slope_db"]
    runs = 5000
    outside = {name: 0 for name in ("mirror", "loads", "remainder")}
    halved = dict(outside)
    doubled = dict(outside)
    for _ in range(runs):
        samples = []
        for i in range(COUNT):
            tail = draw.gauss(0, tail_sigma)
            load = draw.gauss(0, load_sigma)
            sides = draw.gauss(0, finger / 2)
            fingers = sum(draw.gauss(0, finger) ** 2 for _ in range(14))
            gain = (17.69 + 1.1 * tail + BLOCK["load_slope_db"] * load + draw.gauss(0, common)
                    - 283 * sides ** 2 - 21.8 * fingers)
            samples.append(Sample(i + 1, gain, 3.47, 960 * math.exp(tail), 1644 * math.exp(load), True))
        for name, (_, _, ratio, inside) in mismatch.verdicts(mismatch.measure(samples), BLOCK).items():
            outside[name] += not inside
            halved[name] += mismatch.BAND[0] <= 2 * ratio <= mismatch.BAND[1]
            doubled[name] += mismatch.BAND[0] <= ratio / 2 <= mismatch.BAND[1]
    for name in outside:
        print(f"mismatch: {name}: sound estimate outside in {outside[name] / runs:.2%} of runs, inside when halved "
              f"in {halved[name] / runs:.2%}, when doubled in {doubled[name] / runs:.2%}")

    # Keep a sound estimate inside in 98.5 % of runs, and one off by a factor of 2 outside in 95 %
    for name in outside:
        assert outside[name] < 0.015 * runs
        assert halved[name] < 0.05 * runs
        assert doubled[name] < 0.05 * runs


# The samples

def test_samples_are_read(tmp_path):
    samples = gains([17.70, 17.68, 11.99], [3.47, 0.999, 3.40])
    samples[1] = replace(samples[1], tail_ua=951.25, rl_ohm=1646.5)
    folder = write_run(tmp_path, samples)
    found = mismatch.read_samples(folder, "tt_low", 3)
    print(f"mismatch: read {found}")
    assert [s.passed for s in found] == [True, False, False]
    assert found[1].k_min == pytest.approx(0.999)
    assert (found[1].tail_ua, found[1].rl_ohm) == (pytest.approx(951.25), pytest.approx(1646.5))


def test_missing_sample_fails(tmp_path):
    folder = write_run(tmp_path, gains([17.70, 17.68, 17.66]))
    shutil.rmtree(folder / "tt_low_sample_2")
    with pytest.raises(MismatchError, match="sample 2: no log"):
        mismatch.read_samples(folder, "tt_low", 3)


def test_short_run_fails(tmp_path):
    folder = write_run(tmp_path, gains([17.70, 17.68]))
    with pytest.raises(MismatchError, match="sample 3: no log"):
        mismatch.read_samples(folder, "tt_low", 3)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("1.768000e+01", "1.76800Oe+01"), "is not a number"),
    (lambda text: text.replace("pass = ", "pass: "), "no pass in the log"),
    (lambda text: text.replace("k_min = 3.4700000000e+00", "k_min = nan"), "is not finite"),
    (lambda text: text + "pass = 1.0\n", "printed twice"),
    (lambda text: text.replace("pass = 1.0000000000e+00", "pass = 5.0000000000e-01"), "neither 0 nor 1"),
    (lambda text: text.replace("pass = 1.0000000000e+00", "pass = 0.0000000000e+00"), "against gain"),
    (lambda text: "Error: measure  gain_db  failed\n" + text, "ngspice reported"),
    (lambda text: "", "no figure"),
    (lambda text: text.replace("tail_ua = 9.6000000000e+02\n", ""), "no tail_ua in the log"),
    (lambda text: text.replace("rl_ohm = ", "rl_ohm: "), "no rl_ohm in the log"),
    (lambda text: text.replace("tail_ua = 9.6000000000e+02", "tail_ua = 9.6OO000000e+02"), "is not a number"),
    (lambda text: text.replace("rl_ohm = 1.6440000000e+03", "rl_ohm = inf"), "is not finite"),
    (lambda text: text.replace("tail_ua = 9.6000000000e+02", "tail_ua = -9.6000000000e+02"), "is not positive"),
    (lambda text: text.replace("rl_ohm = 1.6440000000e+03", "rl_ohm = 0"), "is not positive"),
], ids=["garbled", "unparsed", "not_finite", "twice", "not_boolean", "rule_disagrees", "error", "empty",
        "tail_missing", "load_unparsed", "tail_garbled", "load_not_finite", "tail_negative", "load_zero"])
def test_bad_sample_fails(tmp_path, change, reason):
    folder = write_run(tmp_path, gains([17.70, 17.68, 17.66]))
    path = folder / "tt_low_sample_2" / "run.log"
    path.write_text(change(path.read_text()))
    with pytest.raises(MismatchError) as caught:
        mismatch.read_samples(folder, "tt_low", 3)
    print(f"mismatch: {caught.value}")
    assert "sample 2" in str(caught.value) and reason in str(caught.value)


# Worst values, picked from samples given in both orders

@pytest.mark.parametrize("order", [1, -1], ids=["as_given", "reversed"])
def test_worst_of_each_figure(order):
    samples = gains([17.70, 17.65, 17.72], [3.40, 3.48, 3.45])[::order]
    least_gain, least_k = mismatch.worst(samples)
    print(f"mismatch: least gain in sample {least_gain.number}, least k_min in sample {least_k.number}")
    assert least_gain.number == 2
    assert least_k.number == 1


def test_no_sample_fails():
    with pytest.raises(MismatchError, match="no sample"):
        mismatch.worst([])


# The measured terms

def test_terms_are_measured():
    found = mismatch.measure(draws(1.1, 0.015, 0.007, 0.0013))
    print(f"mismatch: measured {found}")
    assert found.tail_sigma == pytest.approx(0.015, rel=1e-9)
    assert found.slope_db == pytest.approx(1.1, rel=1e-9)
    assert found.mirror_db == pytest.approx(1.1 * 0.015, rel=1e-9)
    assert found.remainder_db == pytest.approx(0.007, rel=1e-9)
    assert found.load_sigma == pytest.approx(0.0013, rel=1e-9)


def test_falling_gain_gives_a_positive_term():
    found = mismatch.measure(draws(-1.1, 0.015, 0.007, 0.0013))
    assert found.slope_db == pytest.approx(-1.1, rel=1e-9)
    assert found.mirror_db == pytest.approx(1.1 * 0.015, rel=1e-9)


def test_equal_tail_currents_fail():
    samples = [replace(sample, tail_ua=960.0) for sample in draws(1.1, 0.015, 0.007, 0.0013)]
    with pytest.raises(MismatchError, match="same tail current"):
        mismatch.measure(samples)


def test_two_samples_fail():
    with pytest.raises(MismatchError, match="three samples or more"):
        mismatch.measure(draws(1.1, 0.015, 0.007, 0.0013)[:2])


# Each term against its own estimate

def terms_at(mirror=1.0, loads=1.0, remainder=1.0, estimate=BLOCK):
    """Measured terms at these ratios to the estimate's."""
    return Terms(tail_sigma=0.015, slope_db=estimate["mirror_db"] / 0.015, mirror_db=mirror * estimate["mirror_db"],
                 remainder_db=remainder * math.hypot(estimate["load_db"], estimate["pair_db"]),
                 load_sigma=loads * estimate["load_db"] / estimate["load_slope_db"])


@pytest.mark.parametrize("term", ["mirror", "loads", "remainder"])
@pytest.mark.parametrize("ratio, inside", [
    (0.66, False), (0.67, True), (1.49, True), (1.51, False),
], ids=["under", "low_edge", "high_edge", "over"])
def test_each_term_against_its_band(term, ratio, inside):
    found = mismatch.verdicts(terms_at(**{term: ratio}), BLOCK)
    print(f"mismatch: {term} at {ratio}: {found}")
    assert found[term][2] == pytest.approx(ratio)
    assert found[term][3] is inside
    assert all(verdict[3] for name, verdict in found.items() if name != term)


def test_release_run_is_inside():
    found = mismatch.verdicts(RUN, BLOCK)
    print(f"mismatch: the release's run against this block's estimate: {found}")
    assert all(inside for _, _, _, inside in found.values())


@pytest.mark.parametrize("change, term", [
    (lambda e: dict(e, mirror_db=e["mirror_db"] / 2), "mirror"),
    (lambda e: dict(e, load_db=e["load_db"] / 2), "loads"),
    (lambda e: dict(e, mirror_db=e["mirror_db"] * 2), "mirror"),
    (lambda e: dict(e, load_db=e["load_db"] * 2), "loads"),
    (lambda e: dict(e, pair_db=0.0), "remainder"),
], ids=["mirror_halved", "loads_halved", "mirror_doubled", "loads_doubled", "pair_left_out"])
def test_a_term_off_by_half_fails(change, term):
    # The release's run passed with either term halved when only the sum was judged
    found = mismatch.verdicts(RUN, change(BLOCK))
    print(f"mismatch: {found}")
    assert not found[term][3]


@pytest.mark.parametrize("term, name", [("mirror_db", "mirror"), ("load_db", "loads")],
                         ids=["mirror_left_out", "loads_left_out"])
def test_a_term_left_out_fails(term, name):
    with pytest.raises(MismatchError, match=f"{name} term: the estimate 0.0 is not positive"):
        mismatch.verdicts(RUN, dict(BLOCK, **{term: 0.0}))


@pytest.mark.xfail(strict=True, reason="40 samples cannot hold the loads' sensitivity: the input pair's thresholds "
                                       "move the gain as much as the loads do, so a regression on ln RL is 20 % off "
                                       "at one sigma, and the loads' term takes the sensitivity from the estimate")
def test_loads_sensitivity_halved_fails():
    halved = dict(BLOCK, load_slope_db=BLOCK["load_slope_db"] / 2, load_db=BLOCK["load_db"] / 2)
    found = mismatch.verdicts(RUN, halved)
    print(f"mismatch: {found}")
    assert not all(inside for _, _, _, inside in found.values())


@pytest.mark.xfail(strict=True, reason="the input pair's term is held only with the loads' in the remainder, so "
                                       "halving it moves the remainder's estimate by a quarter, inside the band")
def test_pair_term_halved_fails():
    found = mismatch.verdicts(RUN, dict(BLOCK, pair_db=BLOCK["pair_db"] / 2))
    print(f"mismatch: {found}")
    assert not found["remainder"][3]


# The limits' row

def test_row_is_read():
    assert mismatch.row(ROOT / "signoff" / "driver-sky130.limits.toml") == ("tt_low", 40)


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "gain_db"\nfigure = "ac.gain_db"\nmin = 12\n')
    with pytest.raises(MismatchError, match="0 rows read mismatch.pass"):
        mismatch.row(limits)


# The second calculation, run on the kit at the row's corner

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    found = mismatch.estimate(ROOT, "sky130", tmp_path_factory.mktemp("second"))
    print(f"mismatch: estimate {found['sigma_db']:.4f} dB, mirror {found['mirror_db']:.4f} dB, "
          f"loads {found['load_db']:.4f} dB, input pair {found['pair_db']:.4f} dB, 9 ngspice runs")
    return found


def test_estimate_terms(second):
    # Hold the mirror's threshold spread to the kit's own figure for a finger of 8 by 0.5 um: 3.356 mV um over
    # 2 um, times the model's geometry factor of 1.13, and 0.75 of that between 2 MR and 16 MT fingers
    assert second["vth_finger_mv"] == pytest.approx(3.356 / 2 * 1.1296, rel=0.001)
    assert second["vth_mirror_mv"] == pytest.approx(second["vth_finger_mv"] * 0.75, rel=1e-6)
    assert (second["count_r"], second["count_t"]) == (2, 16)

    # Hold each segment to the recipe's 6553.1 Ohm at tt, which its body and head give together
    assert second["segment_ohm"] == pytest.approx(6553.1, rel=0.002)

    # Hold the pair's finger to 3.356 mV um over its 0.949 um, times the geometry factor of 1.450 at 5 by 0.18 um
    assert second["count_p"] == 8
    assert second["vth_pair_mv"] == pytest.approx(3.356 / math.sqrt(0.9) * 1.4499, rel=0.001)

    # Hold the pair's term to its three parts in quadrature, its mean over 16 fingers
    common = abs(second["common_slope_db"]) * second["vth_pair_mv"] * 1e-3 / 4
    assert second["common_db"] == pytest.approx(common, rel=1e-9)
    assert second["pair_db"] == pytest.approx(math.sqrt(second["common_db"] ** 2 + second["sides_db"] ** 2
                                                        + second["fingers_db"] ** 2), rel=1e-9)
    assert second["sigma_db"] == pytest.approx(math.sqrt(second["mirror_db"] ** 2 + second["load_db"] ** 2
                                                         + second["pair_db"] ** 2), rel=1e-9)


def test_pair_falls_with_imbalance(second):
    # Hold the gain to falling as the pair's sides or fingers move apart, to second order
    print(f"mismatch: {second['sides_curve_db']:.1f} dB per V squared between sides, "
          f"{second['fingers_curve_db']:.1f} between fingers")
    assert second["sides_curve_db"] > 0
    assert second["fingers_curve_db"] > 0


def gain_from_the_op(run, fingers):
    """20 log10 of gm (RL || ro), with M1's gm and ro summed over its fingers from the op."""
    gm = fingers * run["m1_gm_ms"] * 1e-3
    ro = 1 / (fingers * run["m1_gds_us"] * 1e-6)
    return 20 * math.log10(gm * run["rl_ohm"] * ro / (run["rl_ohm"] + ro))


@pytest.mark.parametrize("low, high, figure", [
    ("iref_under", "iref_over", "slope_db"),
    ("loads_short", "loads_long", "load_slope_db"),
    ("pair_low", "pair_high", "common_slope_db"),
], ids=["tail", "loads", "pair"])
def test_sensitivity_against_the_op(second, low, high, figure):
    # Take the gain's change between the runs as gm (RL || ro) from each run's op, less the tail current's part
    # for the loads and the pair, over ln Itail, ln RL or the pair's threshold
    runs = second["runs"]
    change = gain_from_the_op(runs[high], second["count_p"]) - gain_from_the_op(runs[low], second["count_p"])
    if figure != "slope_db":
        change -= second["slope_db"] * math.log(runs[high]["tail_ua"] / runs[low]["tail_ua"])
    step = {"slope_db": math.log(runs[high]["tail_ua"] / runs[low]["tail_ua"]),
            "load_slope_db": math.log(runs[high]["rl_ohm"] / runs[low]["rl_ohm"]),
            "common_slope_db": 2 * mismatch.COMMON_SHIFT}[figure]
    print(f"mismatch: {figure} {second[figure]:.4f} from the gain at 10 MHz, {change / step:.4f} from the op")

    # Allow 5 %: the op leaves out the Cx and the 100 fF, under 0.1 dB at 10 MHz, while a factor of 2 is 100 %
    assert second[figure] == pytest.approx(change / step, rel=0.05)


def test_loads_sensitivity_is_under_the_ceiling(second):
    # Hold the loads' sensitivity well under RL || ro over RL, which leaves out that a longer load lowers M1's
    # drain and with it ro and gm
    base = second["runs"]["base"]
    ro = 1 / (second["count_p"] * base["m1_gds_us"] * 1e-6)
    ceiling = mismatch.DB_PER_NEPER * ro / (base["rl_ohm"] + ro)
    print(f"mismatch: loads' sensitivity {second['load_slope_db']:.3f} dB per unit of ln RL, RD / RL gives "
          f"{ceiling:.3f}")
    assert second["load_slope_db"] < 0.75 * ceiling


def test_recipe_of_ones_own_changes_the_estimate(second, tmp_path):
    own = mismatch.estimate(ROOT, "sky130", tmp_path, ROOT / "tests" / "cases" / "driver-sky130-small.toml")
    print(f"mismatch: the second size's estimate {own['sigma_db']:.4f} dB against {second['sigma_db']:.4f} dB")
    assert own["recipe"].name == "driver-sky130-small.toml"
    assert (own["count_r"], own["count_t"], own["count_p"]) == (2, 8, 4)
    assert own["sigma_db"] > 2 * second["sigma_db"]


# The command on written runs, in a copy of the project's inputs

def run_command(tmp_path, samples, missing=None, run=None, options=()):
    """annulet mismatch on a written run; return its status."""
    root = tmp_path / "project"
    for part in ("tech", "recipes", "signoff"):
        shutil.copytree(ROOT / part, root / part)
    folder = root / (run or "build/signoff/driver-sky130")
    write_run(folder / "spec" / "mismatch", samples)
    if missing:
        shutil.rmtree(folder / "spec" / "mismatch" / f"tt_low_sample_{missing}")
    arguments = ["--kit", "sky130", "--root", str(root)] + (["--run", str(folder)] if run else []) + list(options)
    return mismatch.main(arguments)


def run_like(second, mirror=1.0, loads=1.0, remainder=1.0):
    """Samples whose terms are these factors of the estimate's."""
    return draws(second["slope_db"], mirror * second["mirror_db"] / second["slope_db"],
                 remainder * math.hypot(second["load_db"], second["pair_db"]),
                 loads * second["load_db"] / second["load_slope_db"])


@pytest.mark.parametrize("factors, status", [
    ({}, 0),
    ({"mirror": 0.5}, 1),
    ({"loads": 2.0}, 1),
    ({"remainder": 0.5}, 1),
], ids=["as_estimated", "mirror_half", "loads_twice", "remainder_half"])
def test_command_on_a_run(tmp_path, second, capsys, factors, status):
    found = run_command(tmp_path, run_like(second, **factors))
    out = capsys.readouterr().out
    print(out)
    assert found == status
    assert "yield: 40 of 40 (1.000)" in out
    for name in ("mirror", "loads", "remainder"):
        ratio = factors.get(name, 1.0)
        verdict = "inside" if mismatch.BAND[0] <= ratio <= mismatch.BAND[1] else "OUTSIDE"
        assert f"{name} ratio: {ratio:.3f}, {verdict} 0.667 to 1.500" in out


def test_command_reads_a_sim_run(tmp_path, second, capsys):
    # Write the samples where signoff sim --out would, and none where the sign-off run would
    found = run_command(tmp_path, run_like(second), run="build/mismatch-sim")
    out = capsys.readouterr().out
    print(out)
    assert found == 0
    assert "yield: 40 of 40 (1.000)" in out


def test_command_with_a_recipe_of_ones_own(tmp_path, second, capsys):
    recipe = ROOT / "tests" / "cases" / "driver-sky130-small.toml"
    found = run_command(tmp_path, run_like(second), options=["--recipe", str(recipe)])
    out = capsys.readouterr().out
    print(out)

    # Judge the default block's samples against the second size's estimate, whose mirror is ten times larger
    assert found == 1
    assert "estimated from the recipe driver-sky130-small.toml" in out
    assert "mirror ratio: 0.1" in out


def test_command_with_a_missing_sample_fails(tmp_path, capsys):
    found = run_command(tmp_path, draws(1.1, 0.015, 0.007, 0.0013), missing=17)
    err = capsys.readouterr().err
    print(err)
    assert found == 1
    assert "sample 17: no log" in err
