"""Technology file loader"""

import re
from pathlib import Path

import pytest

from annulet import tech
from annulet.inputs import InputError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = (ROOT / "tech" / "sky130.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


def expect_error(path, key, reason):
    with pytest.raises(InputError) as caught:
        tech.load(path)
    message = str(caught.value)
    assert str(path) in message
    assert caught.value.key == key
    assert reason in caught.value.reason
    return message


def test_sky130_loads(sky130):
    assert sky130.kit == "sky130"
    assert sky130.grid == 5
    assert sky130.rules["poly_width"] == 150
    assert sky130.layer("met1") == (68, 20)
    assert sky130.devices["nfet"] == "sky130_fd_pr__nfet_01v8"


def test_every_rule_names_its_kit_rule():
    for line in SOURCE.split("[rules]")[1].split("[devices]")[0].splitlines():
        if "=" in line:
            assert re.search(r"#\s*[a-z0-9]+\.[0-9a-z]+", line), line


def test_unknown_key_fails(tmp_path):
    path = write(tmp_path, SOURCE.replace("[rules]\n", "[rules]\npoly_halo = 100\n"))
    expect_error(path, "rules.poly_halo", "unknown key")


def test_unknown_top_key_fails(tmp_path):
    path = write(tmp_path, SOURCE.replace("grid = 5\n", "grid = 5\nspacing = 3\n"))
    expect_error(path, "spacing", "unknown key")


def test_missing_key_fails(tmp_path):
    text = re.sub(r"\npoly_space = .*\n", "\n", SOURCE)
    expect_error(write(tmp_path, text), "rules.poly_space", "missing key")


def test_missing_layer_fails(tmp_path):
    text = re.sub(r"\nmcon = .*\n", "\n", SOURCE)
    expect_error(write(tmp_path, text), "layers.mcon", "missing key")


def test_value_one_step_off_grid_fails(tmp_path):
    text = SOURCE.replace("poly_width = 150 ", "poly_width = 151 ")
    expect_error(write(tmp_path, text), "rules.poly_width", "off the 5 nm grid")


def test_value_on_grid_loads(tmp_path):
    loaded = tech.load(write(tmp_path, SOURCE.replace("poly_width = 150 ", "poly_width = 155 ")))
    assert loaded.rules["poly_width"] == 155


def test_area_is_not_held_to_the_grid(tmp_path):
    loaded = tech.load(write(tmp_path, SOURCE.replace("tap_area = 70110", "tap_area = 70111")))
    assert loaded.rules["tap_area"] == 70111


def test_kit_not_installed_fails(tmp_path):
    text = SOURCE.replace('kit = "sky130"', 'kit = "nokit"').replace('pdk = "sky130A"', 'pdk = "nokit"')
    message = expect_error(write(tmp_path, text), "kit", "not installed")
    assert "nokit" in message


def test_kit_folder_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    expect_error(write(tmp_path, SOURCE), "pdk", "not installed under PDK_ROOT")


def test_missing_file_fails(tmp_path):
    expect_error(tmp_path / "absent.toml", None, "file not found")


def test_garbled_file_fails(tmp_path):
    expect_error(write(tmp_path, SOURCE[:400] + "\n[rules\npoly = "), None, "not valid TOML")


def test_garbled_layer_fails(tmp_path):
    path = write(tmp_path, SOURCE.replace("poly = [66, 20]", "poly = [66]"))
    expect_error(path, "layers.poly", "[layer, datatype]")


def test_text_where_a_number_belongs_fails(tmp_path):
    path = write(tmp_path, SOURCE.replace("poly_space = 210", 'poly_space = "210"'))
    expect_error(path, "rules.poly_space", "integer")


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    expect_error(write(tmp_path, SOURCE), "pdk", "PDK_ROOT is not set")


def test_pdk_of_another_kit_fails(tmp_path):
    # Name a kit folder that is installed, so only the match with the kit can refuse it
    path = write(tmp_path, SOURCE.replace('pdk = "sky130A"', 'pdk = "ihp-sg13g2"'))
    expect_error(path, "pdk", "'ihp-sg13g2' is not the kit folder of 'sky130'")


def test_routing_on_an_unknown_layer_fails(tmp_path):
    path = write(tmp_path, SOURCE.replace('metal2 = "met2"', 'metal2 = "met9"'))
    expect_error(path, "routing.metal2", "layer 'met9' is not in [layers]")


def test_zero_grid_fails(tmp_path):
    expect_error(write(tmp_path, SOURCE.replace("grid = 5\n", "grid = 0\n")), "grid", "must be positive")


def test_grid_of_one_loads(tmp_path):
    assert tech.load(write(tmp_path, SOURCE.replace("grid = 5\n", "grid = 1\n"))).grid == 1


def test_cut_onto_unnamed_layer_fails(tmp_path):
    text = SOURCE.replace('mcon = { below = ["li"]', 'mcon = { below = ["li2"]')
    expect_error(write(tmp_path, text), "cuts.mcon.below", "layer 'li2' is not in [layers]")


def test_cut_without_upper_layer_fails(tmp_path):
    text = SOURCE.replace('via = { below = ["met1"], above = "met2" }', 'via = { below = ["met1"] }')
    expect_error(write(tmp_path, text), "cuts.via.above", "missing key")


def test_label_on_unjoined_conductor_fails(tmp_path):
    text = SOURCE.replace('met2_label = "met2"', 'met2_label = "boundary"')
    expect_error(write(tmp_path, text), "labels.met2_label", "'boundary' is joined by no cut")


def test_label_on_conductor_without_lef_name_fails(tmp_path):
    text = SOURCE.replace('met2 = "met2"\n', "").replace('li = "li1"', 'li = "li1"\n')
    expect_error(write(tmp_path, text), "labels.met2_label", "'met2' has no LEF name in [lef]")


def test_garbled_lef_name_fails(tmp_path):
    text = SOURCE.replace('li = "li1"', 'li = "li 1"')
    expect_error(write(tmp_path, text), "lef.li", "must be a LEF layer name, got 'li 1'")


def test_ring_layer_not_named_fails(tmp_path):
    text = SOURCE.replace('layers = ["tap", "li", "met1"]', 'layers = ["tap", "li", "metal1"]')
    expect_error(write(tmp_path, text), "rings.layers", "layer 'metal1' is not in [layers]")


def test_tables_the_checks_read(sky130):
    assert sky130.cuts["licon"] == (("diff", "tap", "poly"), "li")
    assert sky130.labels["met2_label"] == "met2"
    assert sky130.lef["li"] == "li1"
    assert sky130.rings == ("tap", "li", "met1")


BODY = 'polyres = { conductor = "poly", overlap = 80, row = "rpm" }'


def replaced(line, text, table):
    """The technology with one line of a table replaced."""
    assert SOURCE.count(line) == 1
    print(f"tech: [{table}] {text or '(empty)'}")
    return SOURCE.replace(line, text)


def body(text):
    """The technology with its one [bodies] line replaced."""
    return replaced(BODY, text, "bodies")


def test_bodies_table_reads(sky130):
    assert sky130.bodies == {"polyres": ("poly", 80, "rpm")}


def test_body_of_an_unknown_marker_fails(tmp_path):
    path = write(tmp_path, body('polyrez = { conductor = "poly", overlap = 80, row = "rpm" }'))
    expect_error(path, "bodies.polyrez", "layer 'polyrez' is not in [layers]")


def test_body_on_an_unknown_conductor_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly2", overlap = 80, row = "rpm" }'))
    expect_error(path, "bodies.polyres.conductor", "layer 'poly2' is not in [layers]")


def test_body_on_a_conductor_no_cut_joins_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "rpm", overlap = 80, row = "rpm" }'))
    expect_error(path, "bodies.polyres.conductor", "'rpm' is joined by no cut in [cuts]")


def test_body_without_overlap_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly", row = "rpm" }'))
    expect_error(path, "bodies.polyres.overlap", "missing key")


def test_body_with_an_unknown_key_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly", overlap = 80, row = "rpm", width = 350 }'))
    expect_error(path, "bodies.polyres.width", "unknown key")


def test_overlap_as_text_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly", overlap = "80", row = "rpm" }'))
    expect_error(path, "bodies.polyres.overlap", "must be an integer, got '80'")


@pytest.mark.parametrize("overlap", [83, 77, -5, -80])
def test_overlap_off_the_grid_or_negative_fails(tmp_path, overlap):
    path = write(tmp_path, body(f'polyres = {{ conductor = "poly", overlap = {overlap}, row = "rpm" }}'))
    expect_error(path, "bodies.polyres.overlap", f"{overlap} nm is not a length on the 5 nm grid")


@pytest.mark.parametrize("overlap", [0, 85])
def test_overlap_on_the_grid_loads(tmp_path, overlap):
    loaded = tech.load(write(tmp_path, body(f'polyres = {{ conductor = "poly", overlap = {overlap}, row = "rpm" }}')))
    assert loaded.bodies == {"polyres": ("poly", overlap, "rpm")}


def test_body_without_a_row_layer_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly", overlap = 80 }'))
    expect_error(path, "bodies.polyres.row", "missing key")


def test_body_on_an_unknown_row_layer_fails(tmp_path):
    path = write(tmp_path, body('polyres = { conductor = "poly", overlap = 80, row = "rpn" }'))
    expect_error(path, "bodies.polyres.row", "layer 'rpn' is not in [layers]")


def test_bodies_other_than_a_table_fail(tmp_path):
    text = body("").replace("[bodies]\n", "").replace("grid = 5\n", "grid = 5\nbodies = 3\n")
    expect_error(write(tmp_path, text), "bodies", "must be a table")


PLATE = 'capm = { bottom = "met3" }'


def plate(text):
    """The technology with its one [plates] line replaced."""
    return replaced(PLATE, text, "plates")


def test_plates_table_reads(sky130):
    assert sky130.plates == {"capm": "met3"}


@pytest.mark.parametrize("text, key, reason", [
    ('capn = { bottom = "met3" }', "plates.capn", "layer 'capn' is not in [layers]"),
    ('rpm = { bottom = "met3" }', "plates.rpm", "'rpm' is joined by no cut in [cuts]"),
    ('capm = { bottom = "met9" }', "plates.capm.bottom", "layer 'met9' is not in [layers]"),
    ('capm = { bottom = "rpm" }', "plates.capm.bottom", "'rpm' is no other conductor joined by a cut in [cuts]"),
    ('capm = { bottom = "capm" }', "plates.capm.bottom", "'capm' is no other conductor joined by a cut in [cuts]"),
    ('capm = { }', "plates.capm.bottom", "missing key"),
    ('capm = { bottom = "met3", top = "met4" }', "plates.capm.top", "unknown key"),
    ('capm = "met3"', "plates.capm", "must be a table"),
], ids=["unknown top", "top joined by no cut", "unknown bottom", "bottom joined by no cut", "bottom is top",
        "no bottom", "unknown key", "not a table"])
def test_bad_plate_fails(tmp_path, text, key, reason):
    expect_error(write(tmp_path, plate(text)), key, reason)
