"""The runner behind make check"""

from pathlib import Path

import gdstk
import pytest

from annulet import views
from annulet.checks import run

ROOT = Path(__file__).resolve().parents[1]
CHECKS = list(run.CHECKS)


@pytest.fixture
def built(tmp_path):
    views.write_views("sky130", ROOT, tmp_path)
    return tmp_path


def judge(folder, capsys):
    status = run.run("sky130", ROOT, folder, CHECKS)
    return status, capsys.readouterr().out.splitlines()


def rewrite(path, change):
    library = gdstk.read_gds(str(path))
    change(library.top_level()[0])
    library.write_gds(str(path))


def test_clean_cells_pass(built, capsys):
    status, lines = judge(built, capsys)
    assert status == 0
    assert len(lines) == 6 * len(CHECKS)
    assert all(" pass: " in line for line in lines)
    text = "\n".join(lines)
    for cell in ("diffpair", "tailmirror", "loadpair", "biaspair"):
        assert f"rings pass: {cell}: " in text
        assert f"centroid pass: {cell}: 2 devices, centroids coincide" in text


def test_missing_gds_fails(built, capsys):
    (built / "gds" / "diffpair.gds").unlink()
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: diffpair: diffpair.gds not found" in lines
    assert "rings error: diffpair: diffpair.gds not found" in lines


def test_garbled_gds_fails(built, capsys):
    (built / "gds" / "taprow.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    status, lines = judge(built, capsys)
    assert status == 1
    assert any(line.startswith("rings error: taprow: taprow.gds cannot be read") for line in lines)


def test_missing_netlist_fails(built, capsys):
    (built / "spice" / "guardring.spice").unlink()
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: guardring: guardring.spice not found" in lines


def test_missing_label_fails(built, capsys):
    def drop_tail(cell):
        cell.remove(*[label for label in cell.labels if label.text == "tail"])
    rewrite(built / "gds" / "diffpair.gds", drop_tail)
    status, lines = judge(built, capsys)
    assert status == 1
    assert "rings error: diffpair: no label for port tail" in lines


def test_layer_the_technology_does_not_name_fails(built, capsys):
    def add_stray(cell):
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=99, datatype=7))
    rewrite(built / "gds" / "guardring.gds", add_stray)
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: guardring: guardring.gds: layer 99/7 is not in sky130.toml" in lines


def test_make_check_names_every_check():
    assert set(run.CHECKS) == {"centroid", "rings"}
