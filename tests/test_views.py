"""View writer"""

from pathlib import Path

import pytest

from annulet.views import write_views

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("recipe", ["recipes/driver-sky130.toml", "tests/cases/driver-sky130-small.toml"],
                         ids=["default", "small"])
def test_each_view_names_its_writer(tmp_path, recipe):
    write_views("sky130", ROOT, tmp_path, ROOT / recipe)
    for name in ("guardring", "taprow", "diffpair", "tailmirror", "loadpair", "biaspair"):
        for folder, comment in (("spice", "*"), ("lef", "#")):
            first = (tmp_path / folder / f"{name}.{folder}").read_text().splitlines()[0]
            print(f"views: {folder}/{name}: {first}")
            assert first == f"{comment} {name} from {Path(recipe).name}, written by annulet views; do not edit"
