"""Tail mirror characterisation run"""

from pathlib import Path

import pytest

from annulet import characterise, ngspice
from annulet.characterise import TAILMIRROR
from annulet.ngspice import RunError
from annulet.ngspice import read as figures
from annulet.primitives import TailMirror

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "characterisation" / "tailmirror-sky130.sp"
LOG = "\n".join(f"{name} = {value}" for name, value in zip(TAILMIRROR, (982.8, 202.2, 551.4, 781.4, 400, 14.6, 4.25)))


def test_log_is_read():
    found = figures("Circuit: tail mirror\n" + LOG + "\n", TAILMIRROR)
    print(f"characterise: read {found}")
    assert found["mt_vdsat_mv"] == 202.2 and found["mt_rout_kohm"] == 4.25


@pytest.mark.parametrize("change, reason", [
    (lambda log: log.replace("mt_vdsat_mv = 202.2\n", ""), "no mt_vdsat_mv"),
    (lambda log: log.replace("202.2", "2O2.2"), "is not a number"),
    (lambda log: log.replace("202.2", "nan"), "is not finite"),
    (lambda log: log + "\nmt_vdsat_mv = 202.2", "printed twice"),
    (lambda log: "Error: no such vector @m.xdut.xmt_0.msky130_fd_pr__nfet_01v8[vdsat]\n" + log, "ngspice reported"),
    (lambda log: "", "no figure in the log"),
], ids=["missing", "garbled", "not_finite", "twice", "error_line", "empty"])
def test_bad_log_fails(change, reason):
    with pytest.raises(RunError) as caught:
        figures(change(LOG + "\n"), TAILMIRROR)
    print(f"characterise: {caught.value}")
    assert reason in str(caught.value)


def test_missing_deck_fails(sky130, default_recipe, tmp_path):
    with pytest.raises(OSError):
        characterise.tailmirror(sky130, default_recipe, tmp_path / "none.sp", tmp_path / "run")


def test_missing_pdk_root_fails(sky130, default_recipe, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(Exception) as caught:
        characterise.tailmirror(sky130, default_recipe, DECK, tmp_path / "run")
    assert "PDK_ROOT" in str(caught.value)


def test_written_files_name_their_command(sky130, default_recipe, tmp_path, monkeypatch):
    # Hide ngspice, so the run stops just after both files are written
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        characterise.tailmirror(sky130, default_recipe, DECK, tmp_path / "run")
    bodies = {"header": characterise.header(sky130, default_recipe),
              "tailmirror": TailMirror(default_recipe.tailmirror).netlist(sky130)}
    for name, body in bodies.items():
        first, rest = (tmp_path / "run" / f"{name}.spice").read_text().split("\n", 1)
        print(f"characterise: {name}.spice: {first}")
        assert first == f"* {name} from driver-sky130.toml, written by annulet characterise; do not edit"
        assert rest == body


def test_saturation_voltage_against_the_overdrive(sky130, default_recipe, tmp_path):
    # One run at ss, 125 C, 1.62 V. BSIM's vdsat of a short-channel device sits below its
    # overdrive vgs - vth; a factor of 2 either way, or vds read in its place, would fail.
    found = characterise.tailmirror(sky130, default_recipe, DECK, tmp_path / "run")
    overdrive = found["mt_vgs_mv"] - found["mt_vth_mv"]
    ratio = found["mt_vdsat_mv"] / overdrive
    print(f"characterise: vdsat {found['mt_vdsat_mv']:.1f} mV, overdrive {overdrive:.1f} mV, ratio {ratio:.3f}")
    assert 0.7 < ratio < 1.0
    assert found["mt_vds_mv"] == pytest.approx(400)

    # Hold the tail current to N times the reference, less the mirror's vds mismatch (MR sits at vgs)
    expected = default_recipe.tailmirror.tail_current
    print(f"characterise: tail {found['tail_ua']:.1f} uA against N x iref = {expected} uA")
    assert 0.9 * expected < found["tail_ua"] < expected

    # Compare the output resistance from the current's slope with BSIM's gds of the 2N MT fingers
    fingers = 2 * default_recipe.tailmirror.ratio
    from_gds = 1e3 / (fingers * found["mt_gds_us"])
    print(f"characterise: rout {found['mt_rout_kohm']:.3f} kOhm from the slope, {from_gds:.3f} kOhm from gds")
    assert found["mt_rout_kohm"] == pytest.approx(from_gds, rel=0.05)
