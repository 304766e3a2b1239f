"""The README's Python example"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from annulet import views
from annulet.primitives import GuardRing, TapRow

ROOT = Path(__file__).resolve().parents[1]


def python_block(text):
    """The one fenced python block of a Markdown text."""
    openings = re.findall(r"^```python$", text, re.M)
    blocks = re.findall(r"^```python\n(.*?)^```$", text, re.M | re.S)
    if len(openings) != 1 or len(blocks) != 1:
        raise ValueError(f"{len(openings)} python fences and {len(blocks)} closed python blocks, where one is expected")
    return blocks[0]


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    """Run the README's block in a folder that holds copies of tech/ and recipes/."""
    folder = tmp_path_factory.mktemp("readme")
    shutil.copytree(ROOT / "tech", folder / "tech")
    shutil.copytree(ROOT / "recipes", folder / "recipes")
    script = folder / "example.py"
    script.write_text(python_block((ROOT / "README.md").read_text()))
    done = subprocess.run([sys.executable, str(script)], cwd=folder, capture_output=True, text=True, timeout=120)
    return folder, done


def test_example_runs(example):
    _, done = example
    assert done.returncode == 0, done.stderr
    assert ".subckt diffpair inp inn outp outn tail vss\n" in done.stdout


def test_example_prints_what_the_readme_says(example):
    _, done = example
    lines = done.stdout.splitlines()
    assert lines[-2:] == ["ring (-290, -290, 8290, 6290) nm", "RL 1638.3 Ohm"]


def test_example_writes_readable_gds(example):
    folder, _ = example
    for name, cell in (("diffpair.gds", "diffpair"), ("ring.gds", "guardring")):
        library = gdstk.read_gds(str(folder / name))
        assert [top.name for top in library.top_level()] == [cell]


def test_ring_origin_is_its_hole_corner(sky130):
    layout = GuardRing(5000, 5000).draw(sky130)
    for layer in ("tap", "li", "met1"):
        assert layout.bbox([layer]) == (-290, -290, 5290, 5290)
    assert layout.bbox() == (-415, -415, 5415, 5415)


def test_tap_row_starts_at_the_origin(sky130):
    layout = TapRow().draw(sky130)
    for layer in ("tap", "li", "met1"):
        assert layout.bbox([layer]) == (0, 0, 10000, 290)
    assert layout.bbox() == (-125, -125, 10125, 415)


def test_views_move_the_ring_to_the_origin(tmp_path):
    views.write_views("sky130", ROOT, tmp_path)
    library = gdstk.read_gds(str(tmp_path / "gds" / "guardring.gds"))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    assert (x0, y0) == (0, 0)
    assert (round(x1, 3), round(y1, 3)) == (5.83, 5.83)


@pytest.mark.parametrize("text", [
    "no block here\n",
    "```python\nprint(1)\n",
    "```python\nprint(1)\n```\n\n```python\nprint(2)\n```\n",
])
def test_readme_without_exactly_one_block_fails(text):
    with pytest.raises(ValueError, match="where one is expected"):
        python_block(text)


def test_one_block_is_read():
    assert python_block("text\n\n```python\nprint(1)\n```\n\nmore\n") == "print(1)\n"
