"""Load and bias resistor pairs"""

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from annulet.ngspice import read as figures
from annulet.checks.gds import Drawing, Nets, ports_of
from annulet.kits import drawer
from annulet.primitives import bias_pair, load_pair
from annulet.recipe import ResistorPairRecipe
from annulet.views import write_views
from cases import resistors as cases
from test_floorplan import port_places

ROOT = Path(__file__).resolve().parents[1]
RECIPES = ["recipes/driver-sky130.toml", "tests/cases/driver-sky130-small.toml"]

# Edge and side of the axis for each port, from the block's floorplan table
EDGES = {
    "loadpair": {"vdd": ("top", "axis"), "outn": ("bottom", "left"), "outp": ("bottom", "right")},
    "biaspair": {"inp": ("top", "left"), "inn": ("top", "right"), "vcm": ("bottom", "axis")},
}

# Shared net and the nets of side 1 and side 2 of each pair
NETS = {"loadpair": ("vdd", "outn", "outp"), "biaspair": ("vcm", "inp", "inn")}
PORTS = {"loadpair": "outp outn vdd vss", "biaspair": "inp inn vcm vss"}
BUILDERS = {"loadpair": load_pair, "biaspair": bias_pair}


def recipes(default_recipe, small_recipe, which):
    return {"default": default_recipe, "small": small_recipe}[which]


def pair(width=1410, length=13000, segments=4, dummies=1):
    return load_pair(ResistorPairRecipe(segments, width, length, dummies))


def instances(text):
    """Instance lines of a netlist as (name, nets, model, sizes)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, *rest = line.split()
            found.append((name, tuple(rest[:3]), rest[3], " ".join(rest[4:])))
    return found


@pytest.mark.parametrize("name", ["loadpair", "biaspair"])
@pytest.mark.parametrize("which", ["default", "small"])
def test_netlist_holds_every_segment(sky130, default_recipe, small_recipe, name, which):
    recipe = getattr(recipes(default_recipe, small_recipe, which), name)
    text = BUILDERS[name](recipe).netlist(sky130)
    lines = instances(text)
    groups = Counter(device.split("_")[0] for device, *_ in lines)
    print(f"{name}: {which}: {dict(groups)}")

    # Count each side's segments and the dummies of both ends
    assert groups == {"XR1": recipe.segments, "XR2": recipe.segments, "XRD": 2 * recipe.dummies}
    shared, side1, side2 = NETS[name]
    ends = {"XR1": (shared, side1, "vss"), "XR2": (shared, side2, "vss"), "XRD": ("vss", "vss", "vss")}
    sizes = f"W={recipe.width / 1000:g} L={recipe.length / 1000:g}"
    for device, nets, model, given in lines:
        assert nets == ends[device.split("_")[0]], device
        assert (model, given) == ("sky130_fd_pr__res_high_po", sizes), device
    assert f".subckt {name} {PORTS[name]}\n" in text
    assert " m=" not in text.lower()


def test_default_netlists_in_full(sky130, default_recipe):
    load = load_pair(default_recipe.loadpair).netlist(sky130)
    bias = bias_pair(default_recipe.biaspair).netlist(sky130)
    print(f"loadpair: {len(load.splitlines())} lines, biaspair: {len(bias.splitlines())} lines")
    for line in ("XR1_0 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=27.205",
                 "XR2_3 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=27.205",
                 "XRD_1 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=27.205"):
        assert line + "\n" in load
    for line in ("XR1_3 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=80.3",
                 "XR2_0 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=80.3"):
        assert line + "\n" in bias
    assert "XR1_4 " not in load + bias and "XRD_2 " not in load + bias


@pytest.mark.parametrize("recipe", RECIPES, ids=["default", "small"])
def test_ports_sit_on_the_floorplan_edges(sky130, tmp_path, recipe):
    write_views("sky130", ROOT, tmp_path, ROOT / recipe)
    for name, edges in EDGES.items():
        layout = kdb.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        places = port_places(layout, layout.top_cell(), sky130)
        assert set(places) == set(PORTS[name].split()), name
        for port, (edge, side) in edges.items():
            reached, found_side = places[port]
            print(f"{name}: {port}: reaches {sorted(reached)}, side {found_side}")
            assert (reached, found_side) == ({edge}, side), (name, port)


def test_bias_pair_is_the_load_pair_flipped(sky130, default_recipe, small_recipe):
    # Draw both with one recipe, so that only the flip and the net names differ
    names = dict(zip(NETS["loadpair"], NETS["biaspair"]), vss="vss")
    for recipe in (default_recipe.loadpair, small_recipe.biaspair):
        load = load_pair(recipe).draw(sky130)
        bias = bias_pair(recipe).draw(sky130)
        height = load.bbox()[3]
        load.flip()
        load.move(0, height)
        print(f"biaspair: {len(bias.rects)} rectangles against {len(load.rects)} of loadpair flipped")
        assert sorted(bias.rects, key=repr) == sorted(load.rects, key=repr)
        flipped = {(names[label.text], label.layer, label.x, label.y) for label in load.labels}
        assert {(label.text, label.layer, label.x, label.y) for label in bias.labels} == flipped


def side_areas(tech, paths, cell):
    """Area in nm2 of each side's net on every traced layer, from the GDS as the checks read it."""
    drawing = Drawing(paths[0], tech)
    nets = Nets(drawing, ports_of(paths[1], drawing.name))
    texts = {text.text: text for text in drawing.texts()}
    areas = {}
    for port in NETS[cell][1:]:
        text = texts[port]
        net = nets.l2n.probe_net(nets.layers[tech.labels[text.layer]], kdb.Point(text.x, text.y))
        areas[port] = {layer: nets.l2n.shapes_of_net(net, region, True).merged().area()
                       for layer, region in sorted(nets.layers.items())}
    return areas


@pytest.mark.parametrize("cell", ["loadpair", "biaspair"])
@pytest.mark.parametrize("which", ["default", "small"])
def test_sides_have_equal_metal_on_every_layer(sky130, default_recipe, small_recipe, tmp_path, cell, which):
    recipe = recipes(default_recipe, small_recipe, which)
    first, second = side_areas(sky130, cases.pair(sky130, recipe, tmp_path, cell), cell).values()
    for layer in first:
        print(f"{cell}: {which}: {layer}: {first[layer]} and {second[layer]} nm2")
    assert first == second
    assert all(first[layer] > 0 for layer in ("poly", "licon", "li", "mcon", "met1", "via", "met2"))


def test_one_side_widened_by_a_grid_step_differs(sky130, default_recipe, tmp_path):
    # Widen outp's stub by one grid step on its outer side, which adds 5 nm times its height on met2
    heights = []

    def widen(layout):
        label = next(label for label in layout.labels if label.text == "outp")
        stub = next(r for r in layout.rects if r.layer == "met2" and r.x0 <= label.x <= r.x1
                    and r.y0 <= label.y <= r.y1)
        layout.add("met2", stub.x1, stub.y0, stub.x1 + sky130.grid, stub.y1)
        heights.append(stub.height)

    outn, outp = side_areas(sky130, cases.pair(sky130, default_recipe, tmp_path, "loadpair", "widened", widen),
                            "loadpair").values()
    print(f"loadpair: met2 of outn {outn['met2']} nm2, of outp {outp['met2']} nm2, stub {heights} nm tall")
    assert {layer for layer in outn if outn[layer] != outp[layer]} == {"met2"}
    assert outp["met2"] - outn["met2"] == sky130.grid * heights[0]


def test_sides_hold_equal_segments(default_recipe, small_recipe):
    for recipe in (default_recipe, small_recipe):
        for name in NETS:
            devices = BUILDERS[name](getattr(recipe, name)).devices()
            sides = [sorted(str(device.sizes) for device in devices if device.name.startswith(prefix))
                     for prefix in ("R1_", "R2_")]
            print(f"{name}: {len(sides[0])} and {len(sides[1])} segments")
            assert sides[0] == sides[1] and sides[0]


@pytest.mark.parametrize("segments", [2, 3, 6])
def test_segment_count_off_a_multiple_of_4_is_refused(segments):
    print(f"loadpair: {segments} segments")
    with pytest.raises(ValueError, match=f"loadpair: {segments} segments is not a multiple of 4"):
        pair(segments=segments)


@pytest.mark.parametrize("segments, order", [(4, "12212112"), (8, "1221211212212112")])
def test_each_side_ends_the_row_once(segments, order):
    units = pair(segments=segments).units()
    print(f"loadpair: {segments} segments: {units}")
    assert units == order

    # Read the row backwards with the sides swapped, which must give the row again
    swapped = units[::-1].translate(str.maketrans("12", "21"))
    assert swapped == units
    assert (units[0], units[-1]) == ("1", "2")

    # Sum each side's places along the row, which must agree for coincident centroids
    places = {side: sum(i for i, unit in enumerate(units) if unit == side) for side in "12"}
    assert places["1"] == places["2"]


@pytest.mark.parametrize("width, length, reason", [
    (345, 13000, "resistor width 345 nm is under 350 nm"),
    (1411, 13000, "resistor width 1411 nm is off the 5 nm grid"),
    (1410, 13001, "resistor length 13001 nm is off the 5 nm grid"),
    (1410, 12999, "resistor length 12999 nm is off the 5 nm grid"),
], ids=["narrow", "width off grid", "length over", "length under"])
def test_bad_size_is_refused(sky130, width, length, reason):
    print(f"loadpair: {width} by {length} nm")
    with pytest.raises(ValueError, match=reason):
        pair(width, length).draw(sky130)


@pytest.mark.parametrize("width, length", [(350, 13000), (1410, 13005), (1415, 12995)])
def test_size_at_a_limit_is_drawn(sky130, width, length):
    print(f"loadpair: {width} by {length} nm")
    layout = pair(width, length).draw(sky130)
    assert len([rect for rect in layout.rects if rect.layer == "polyres"]) == 10


# Each side of the default loadpair by hand, from the kit model's figures for w = 1.41 um,
# l = 27.205 um and four segments in parallel (one head term per segment, tt, 30 C):
#   (345.8312 / (1.409 + 0.1558) + 325 x (27.205 + 0.247) / 1.409) / 4
#   = (221.007 + 6332.079) / 4 = 1638.272 Ohm
# A missed head is 3.4 % off and a missed parallel a factor of 2 or more, both far outside 0.1 %.
LOAD_OHM = 1638.272

# Each side of the default biaspair likewise, l = 80.3 um, where a missed head is 1.2 % off:
#   (345.8312 / 1.5648 + 325 x 80.547 / 1.409) / 4 = (221.007 + 18578.974) / 4 = 4699.995 Ohm
BIAS_OHM = 4699.995

# The resistance each length aims at. RL and the second size's RG keep what they had as two
# segments, of w = 1.41 um and l = 13 um, and of w = 2.85 um and l = 4 um against four of l = 9.255 um:
#   (221.007 + 325 x 13.247 / 1.409) / 2 = (221.007 + 3055.554) / 2 = 1638.280 Ohm
#   (345.8312 / (2.849 + 0.1558) + 325 x 4.247 / 2.849) / 2 = (115.093 + 484.477) / 2 = 299.785 Ohm
#   (115.093 + 325 x 9.502 / 2.849) / 4 = (115.093 + 1083.942) / 4 = 299.759 Ohm
# The default RG's length is sizing's and aims at 4700 Ohm, the top of its list.
# One grid step of 5 nm on the length moves a side of four by 325 x 0.005 / 1.409 / 4 = 0.288 Ohm
# at w = 1.41 um and by 325 x 0.005 / 2.849 / 4 = 0.143 Ohm at w = 2.85 um.
AIMS = [
    pytest.param("default_recipe", "loadpair", 1638.280, 1638.272, 0.288, id="RL"),
    pytest.param("default_recipe", "biaspair", 4700, 4699.995, 0.288, id="RG"),
    pytest.param("small_recipe", "biaspair", 299.785, 299.759, 0.143, id="small RG"),
]


def test_load_pair_resistance_matches_hand_calculation(sky130, default_recipe):
    found = load_pair(default_recipe.loadpair).resistance(sky130)
    print(f"loadpair: {found:.3f} Ohm a side against {LOAD_OHM} Ohm by hand")
    assert found == pytest.approx(LOAD_OHM, rel=1e-3)


def test_bias_pair_resistance_matches_hand_calculation(sky130, default_recipe):
    found = bias_pair(default_recipe.biaspair).resistance(sky130)
    print(f"biaspair: {found:.3f} Ohm a side against {BIAS_OHM} Ohm by hand")
    assert found == pytest.approx(BIAS_OHM, rel=1e-3)


@pytest.mark.parametrize("recipe, cell, aim, hand, step", AIMS)
def test_four_segments_land_nearest_their_aim(sky130, request, recipe, cell, aim, hand, step):
    chosen = getattr(request.getfixturevalue(recipe), cell)
    found = BUILDERS[cell](chosen).resistance(sky130)
    print(f"{cell}: {chosen.segments} of {chosen.length} nm: {found:.3f} Ohm a side, "
          f"{hand} by hand, {aim} aimed at, {step} Ohm a grid step")
    assert chosen.segments == 4
    assert found == pytest.approx(hand, abs=1e-3)
    assert abs(found - aim) < step / 2

    # Check that one grid step either way lands further from the aim
    kit = drawer(sky130)
    for length in (chosen.length - sky130.grid, chosen.length + sky130.grid):
        other = kit.resistance(chosen.width, length) / chosen.segments
        assert abs(other - aim) > abs(found - aim)
        assert abs(other - found) == pytest.approx(step, abs=1e-3)


def simulated_cases(default_recipe, small_recipe):
    """Pairs to simulate, each renamed so that every subcircuit in the deck is distinct."""
    # Take the narrowest width the recipe accepts, where the model also narrows the body
    narrow = pair(width=350)
    narrow.name = "narrowpair"
    small_load = load_pair(small_recipe.loadpair)
    small_load.name = "smallload"
    small_bias = bias_pair(small_recipe.biaspair)
    small_bias.name = "smallbias"
    load = load_pair(default_recipe.loadpair)
    bias = bias_pair(default_recipe.biaspair)

    # Name each run by the pair and the side it drives; the other side is left open
    return {"load_outn": (load, 1), "load_outp": (load, 2), "bias_inp": (bias, 1), "bias_inn": (bias, 2),
            "smallload_outn": (small_load, 1), "smallbias_inp": (small_bias, 1),
            "narrow_outn": (narrow, 1)}


def deck(sky130, cases):
    """One op run: 1 V from each pair's shared net to one side, with vss and the driven side at 0."""
    library = drawer(sky130).model_library()
    lines = ["Resistor pairs at tt, 30 C, the model's tnom", f'.lib "{library}" tt']
    lines += [f".include {cell.name}.spice" for cell in {cell.name: cell for cell, _ in cases.values()}.values()]
    lines.append(".temp 30")
    for run, (cell, side) in cases.items():
        sides = cell.sides
        nodes = {cell.shared: f"s_{run}", sides[0]: f"a_{run}", sides[1]: f"b_{run}", "vss": "0"}
        nodes[sides[side - 1]] = "0"
        lines.append(f"V{run} s_{run} 0 1")
        lines.append(f"X{run} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    lines += [".control", "set num_threads=1", "op"]
    for run in cases:
        lines.append(f"let r_{run} = -1 / i(v{run})")
        lines.append(f'echo "r_{run} = $&r_{run}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(sky130, default_recipe, small_recipe, tmp_path_factory):
    """Resistance of each case in Ohm from one single-threaded ngspice run."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    cases = simulated_cases(default_recipe, small_recipe)
    folder = tmp_path_factory.mktemp("resistorpair")
    for cell, _ in cases.values():
        (folder / f"{cell.name}.spice").write_text(cell.netlist(sky130))
    (folder / "pairs.sp").write_text(deck(sky130, cases))
    print(f"resistorpair: ngspice on {len(cases)} cases")
    result = subprocess.run([ngspice, "-b", "pairs.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "pairs.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log}"
    found = figures(log, tuple(f"r_{run}" for run in cases))
    return {run: (cell, found[f"r_{run}"]) for run, (cell, _) in cases.items()}


def test_deck_drives_the_named_side(sky130, default_recipe, small_recipe):
    # Ports outp outn vdd vss: load_outn holds outn and vss at 0 and leaves outp open
    text = deck(sky130, simulated_cases(default_recipe, small_recipe))
    print(f"resistorpair: deck of {len(text.splitlines())} lines")
    assert "Vload_outn s_load_outn 0 1\nXload_outn b_load_outn 0 s_load_outn 0 loadpair\n" in text
    assert "Xload_outp 0 a_load_outp s_load_outp 0 loadpair\n" in text
    assert "Xbias_inn a_bias_inn 0 s_bias_inn 0 biaspair\n" in text
    assert text.count(".include ") == 5 and "set num_threads=1\n" in text


def test_deck_without_the_model_library_fails(sky130, default_recipe, small_recipe, tmp_path, monkeypatch):
    print("resistorpair: PDK_ROOT on an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no model library"):
        deck(sky130, simulated_cases(default_recipe, small_recipe))


def test_simulated_load_pair_matches_hand_calculation(simulated):
    _, found = simulated["load_outn"]
    print(f"loadpair: vdd to outn, outp open: {found:.2f} Ohm against {LOAD_OHM} Ohm by hand")
    assert found == pytest.approx(LOAD_OHM, rel=5e-3)


@pytest.mark.parametrize("run", ["load_outn", "load_outp", "bias_inp", "bias_inn", "smallload_outn",
                                 "smallbias_inp", "narrow_outn"])
def test_resistance_matches_simulation(sky130, simulated, run):
    cell, found = simulated[run]
    expected = cell.resistance(sky130)
    print(f"{cell.name}: {run}: {found:.2f} Ohm simulated, {expected:.2f} Ohm from the figures")
    assert expected == pytest.approx(found, rel=5e-3)


@pytest.mark.parametrize("first, second", [("load_outn", "load_outp"), ("bias_inp", "bias_inn")])
def test_simulated_sides_are_equal(simulated, first, second):
    (cell, one), (_, other) = simulated[first], simulated[second]
    print(f"{cell.name}: {one:.2f} and {other:.2f} Ohm")
    assert one == pytest.approx(other, rel=1e-5)
