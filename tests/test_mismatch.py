"""Mismatch table and gain spread"""

import math
import shutil
from pathlib import Path

import pytest

from annulet import mismatch
from annulet.mismatch import MismatchError, Sample

ROOT = Path(__file__).resolve().parents[1]

# A sample's log as the mismatch bench prints it under ngspice
LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
       "gain_db             =  {gain:.6e}\nk_min = {k:.10e}\npass = {passed:.10e}\n")

# Forty fixed deviations with mean 0 and sigma 1 (n - 1), for the runs written below
RAW = [math.sin(3.7 * i + 0.4) for i in range(40)]
MEAN = sum(RAW) / len(RAW)
SIGMA = math.sqrt(sum((x - MEAN) ** 2 for x in RAW) / (len(RAW) - 1))
UNIT = [(x - MEAN) / SIGMA for x in RAW]


def log(gain, k):
    return LOG.format(gain=gain, k=k, passed=1.0 if gain >= 12 and k > 1 else 0.0)


def write_run(folder, gains, ks=None, corner="tt_low"):
    """A sign-off run's mismatch folders, one log per sample."""
    ks = ks or [3.47] * len(gains)
    for number, (gain, k) in enumerate(zip(gains, ks), start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(log(gain, k))
    return folder


# The band

@pytest.mark.parametrize("ratio, inside", [
    (0.66, False), (0.67, True), (1.49, True), (1.51, False),
], ids=["under", "low_edge", "high_edge", "over"])
def test_ratio_band(ratio, inside):
    found, judged = mismatch.judge(ratio * 0.02, 0.02)
    print(f"mismatch: ratio {found:.3f}, inside {judged}, band {mismatch.BAND[0]:.3f} to {mismatch.BAND[1]:.3f}")
    assert found == pytest.approx(ratio)
    assert judged is inside


@pytest.mark.parametrize("ratio, inside", [
    (0.5, False), (0.72, True), (1.30, True), (2.0, False),
], ids=["half", "sampling_low", "sampling_high", "twice"])
def test_band_against_a_factor_of_two_and_the_sampling_error(ratio, inside):
    # Keep the 99 % range of the sigma of 40 samples, 0.72 to 1.30, inside, and a factor of 2 either way outside
    assert mismatch.judge(ratio, 1.0)[1] is inside


def test_estimate_of_zero_fails():
    with pytest.raises(MismatchError, match="not positive"):
        mismatch.judge(0.02, 0.0)


# The samples

def test_samples_are_read(tmp_path):
    folder = write_run(tmp_path, [17.70, 17.68, 11.99], [3.47, 0.999, 3.40])
    samples = mismatch.read_samples(folder, "tt_low", 3)
    print(f"mismatch: read {samples}")
    assert [s.passed for s in samples] == [True, False, False]
    assert samples[1].k_min == pytest.approx(0.999)


def test_missing_sample_fails(tmp_path):
    folder = write_run(tmp_path, [17.70, 17.68, 17.66])
    shutil.rmtree(folder / "tt_low_sample_2")
    with pytest.raises(MismatchError, match="sample 2: no log"):
        mismatch.read_samples(folder, "tt_low", 3)


def test_short_run_fails(tmp_path):
    folder = write_run(tmp_path, [17.70, 17.68])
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
], ids=["garbled", "unparsed", "not_finite", "twice", "not_boolean", "rule_disagrees", "error", "empty"])
def test_bad_sample_fails(tmp_path, change, reason):
    folder = write_run(tmp_path, [17.70, 17.68, 17.66])
    path = folder / "tt_low_sample_2" / "run.log"
    path.write_text(change(path.read_text()))
    with pytest.raises(MismatchError) as caught:
        mismatch.read_samples(folder, "tt_low", 3)
    print(f"mismatch: {caught.value}")
    assert "sample 2" in str(caught.value) and reason in str(caught.value)


# Worst values, picked from samples given in both orders

@pytest.mark.parametrize("order", [1, -1], ids=["as_given", "reversed"])
def test_worst_of_each_figure(order):
    samples = [Sample(1, 17.70, 3.40, True), Sample(2, 17.65, 3.48, True), Sample(3, 17.72, 3.45, True)][::order]
    least_gain, least_k = mismatch.worst(samples)
    print(f"mismatch: least gain in sample {least_gain.number}, least k_min in sample {least_k.number}")
    assert least_gain.number == 2
    assert least_k.number == 1


def test_no_sample_fails():
    with pytest.raises(MismatchError, match="no sample"):
        mismatch.worst([])


# The limits' row

def test_row_is_read():
    assert mismatch.row(ROOT / "signoff" / "driver-sky130.limits.toml") == ("tt_low", 40)


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "gain_db"\nfigure = "ac.gain_db"\nmin = 12\n')
    with pytest.raises(MismatchError, match="0 rows read mismatch.pass"):
        mismatch.row(limits)


# The command on written runs, with the second calculation run on the kit at the row's corner

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    found = mismatch.estimate(ROOT, "sky130", tmp_path_factory.mktemp("second"))
    print(f"mismatch: estimate {found['sigma_db']:.4f} dB, mirror {found['mirror_db']:.4f} dB, "
          f"loads {found['load_db']:.4f} dB")
    return found


def test_estimate_terms(second):
    # Hold the mirror's threshold spread to the kit's own figure for a finger of 8 by 0.5 um: 3.356 mV um over
    # 2 um, times the model's geometry factor of 1.13, and 0.75 of that between 2 MR and 16 MT fingers
    assert second["vth_finger_mv"] == pytest.approx(3.356 / 2 * 1.1296, rel=0.001)
    assert second["vth_mirror_mv"] == pytest.approx(second["vth_finger_mv"] * 0.75, rel=1e-6)
    assert (second["count_r"], second["count_t"]) == (2, 16)

    # Hold each segment to the recipe's 6553.1 Ohm at tt, which its body and head give together
    assert second["segment_ohm"] == pytest.approx(6553.1, rel=0.002)


def run_command(tmp_path, gains, missing=None):
    """annulet mismatch on a written run in a copy of the project's inputs; return its status."""
    root = tmp_path / "project"
    for part in ("tech", "recipes", "signoff"):
        shutil.copytree(ROOT / part, root / part)
    folder = write_run(root / "build" / "signoff" / "driver-sky130" / "spec" / "mismatch", gains)
    if missing:
        shutil.rmtree(folder / f"tt_low_sample_{missing}")
    return mismatch.main(["--kit", "sky130", "--root", str(root)])


@pytest.mark.parametrize("factor, status", [(1.0, 0), (2.0, 1), (0.5, 1)], ids=["as_estimated", "twice", "half"])
def test_command_on_a_run(tmp_path, second, capsys, factor, status):
    gains = [17.69 + factor * second["sigma_db"] * x for x in UNIT]
    found = run_command(tmp_path, gains)
    out = capsys.readouterr().out
    print(out)
    assert found == status
    assert f"sigma of the gain: {factor * second['sigma_db']:.4f} dB over 40 samples" in out
    assert "yield: 40 of 40 (1.000)" in out


def test_command_with_a_missing_sample_fails(tmp_path, capsys):
    found = run_command(tmp_path, [17.69 + 0.02 * x for x in UNIT], missing=17)
    err = capsys.readouterr().err
    print(err)
    assert found == 1
    assert "sample 17: no log" in err
