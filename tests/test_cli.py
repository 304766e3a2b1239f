"""Command line and its messages"""

import subprocess
import sys
from pathlib import Path

import pytest

from annulet import cli
from annulet.checks import run

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("argv", [["--help"], ["-h"], []])
def test_help_lists_every_command(argv, capsys):
    assert cli.main(argv) == 0
    out, err = capsys.readouterr()
    assert err == ""
    lines = out.splitlines()
    assert lines[0] == "usage: annulet COMMAND [options]"
    for name in ("views", "check", "characterise", "size", "study", "mismatch", "crossings", "datasheet"):
        assert len([line for line in lines if line.startswith(f"  {name} ")]) == 1


def test_help_from_the_installed_command_exits_0():
    done = subprocess.run([sys.executable, "-m", "annulet.cli", "--help"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "  check " in done.stdout


@pytest.mark.parametrize("argv", [["bogus"], ["--kit", "sky130"], ["-x"]])
def test_unknown_command_fails(argv, capsys):
    assert cli.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err == (f"annulet: unknown command '{argv[0]}'. The commands are views, check, characterise, size, study, "
                   "mismatch, crossings and datasheet.\n")


def test_unknown_command_from_the_installed_command_fails():
    done = subprocess.run([sys.executable, "-m", "annulet.cli", "bogus"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown command 'bogus'" in done.stderr


def test_check_names_a_missing_views_folder(tmp_path, capsys):
    folder = tmp_path / "mine"
    assert run.main(["--root", str(ROOT), "--views", str(folder)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"check: views folder {folder} not found (annulet views writes it)\n"


def test_check_names_the_default_views_folder(tmp_path, capsys):
    assert cli.main(["check", "--root", str(tmp_path)]) == 2
    assert f"views folder {tmp_path / 'build' / 'sky130'} not found" in capsys.readouterr().err


@pytest.mark.parametrize("present, missing", [((), "gds and no spice"), (("gds",), "spice"), (("spice",), "gds")])
def test_check_names_a_views_folder_without_its_subfolders(tmp_path, capsys, present, missing):
    for name in present:
        (tmp_path / name).mkdir()
    assert run.main(["--root", str(ROOT), "--views", str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"check: views folder {tmp_path} holds no {missing} folder\n"
