"""Driver block tests: its netlists, its reference without the MIMs, and the checks on the block"""

from functools import partial

from annulet.checks import centroid, crossing, devices, rings
from annulet.checks.gds import Drawing, Nets, ports_of
from annulet.primitives import Driver
from cases import blocks as cases

PORTS = ".subckt {} inp inn outp outn vcm ibias vdd vss"


def judged(tech, paths, check):
    """Read a GDS and its netlist as the check runner does, and judge the cell with one check."""
    gds, spice = paths
    drawing = Drawing(gds, tech)
    devices.compare(drawing, spice, drawing.name)
    nets = Nets(drawing, ports_of(spice, drawing.name), devices.composed(spice, drawing.name))
    failures, summary = check.judge(drawing, nets)
    print(f"{check.__name__.rsplit('.', 1)[-1]}: {drawing.name}: {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures, summary


def test_netlists_wire_the_cells(sky130, default_recipe):
    block = Driver(default_recipe).netlist(sky130).splitlines()
    reference = Driver(default_recipe, False).netlist(sky130).splitlines()
    start = block.index(PORTS.format("driver"))
    assert block[start:] == [PORTS.format("driver"),
                             "Xload outp outn vdd vss loadpair",
                             "Xcx inp inn outp outn cxpair",
                             "Xpair inp inn outp outn tail vss diffpair",
                             "Xtail ibias tail vss tailmirror",
                             "Xbias inp inn vcm vss biaspair",
                             ".ends driver"]
    start = reference.index(PORTS.format("driver_nocx"))
    assert "Xcx inp inn outp outn cxpair" not in reference
    assert ".subckt cxpair inp inn outp outn" not in reference
    assert len(reference) - start == 6


def test_reference_differs_only_by_the_mims(sky130, default_recipe):
    # driver_nocx drops the two top plates and the via3 cuts onto them, and nothing else. A 2070 nm plate
    # less 140 nm (capm.4) at each side leaves 1790 nm, which holds 4 cuts of 200 nm at 200 nm space
    # (via3.1, via3.2), so 2 x 4 x 4 = 32 cuts
    block = Driver(default_recipe, True, 1670).draw(sky130)
    reference = Driver(default_recipe, False, 1670).draw(sky130)
    assert block.bbox() == reference.bbox()
    left = sorted(set(block.rects) - set(reference.rects), key=lambda r: (r.layer, r.x0, r.y0))
    assert set(reference.rects) <= set(block.rects)
    counts = {layer: sum(r.layer == layer for r in left) for layer in {r.layer for r in left}}
    print(f"driver: shapes only in driver: {counts}")
    assert counts == {"capm": 2, "via3": 32}
    assert block.labels == reference.labels


def test_devices_count_through_the_hierarchy(sky130, default_recipe, tmp_path):
    gds, spice = cases.driver(sky130, default_recipe, tmp_path)
    found = devices.compare(Drawing(gds, sky130), spice, "driver")
    print(f"devices: driver: {dict(found)}")
    assert dict(found) == {"nfet": 18 + 20, "resistor": 10 + 10, "mim": 2}
    assert devices.composed(spice, "driver")


def test_block_passes_its_checks(sky130, default_recipe, tmp_path):
    for with_cx in (True, False):
        paths = cases.driver(sky130, default_recipe, tmp_path, with_cx=with_cx)
        for check in (centroid, rings, crossing):
            failures, _ = judged(sky130, paths, check)
            assert failures == []


def test_each_ring_of_the_block_keeps_its_own_centroid(sky130, default_recipe, tmp_path):
    failures, summary = judged(sky130, cases.driver(sky130, default_recipe, tmp_path), centroid)
    assert failures == []
    assert summary.count("2 devices, centroids coincide") == 4
    assert summary.endswith("2 MIMs, mirror images about the axis at x = 9.0250 um")


def test_moved_finger_of_the_input_pair_fails_in_the_block(sky130, default_recipe, tmp_path):
    change = partial(cases.move_pair_finger, tech=sky130, recipe=default_recipe, dy=sky130.grid)
    failures, _ = judged(sky130, cases.driver(sky130, default_recipe, tmp_path, change=change), centroid)
    assert len(failures) == 1
    assert failures[0].startswith("centroid unequal: driver: MOS in the ring round ")


def test_ring_removed_from_the_block_fails_missing(sky130, default_recipe, tmp_path):
    change = partial(cases.drop_pair_ring, tech=sky130, recipe=default_recipe)
    failures, _ = judged(sky130, cases.driver(sky130, default_recipe, tmp_path, change=change), rings)
    assert len(failures) == 1
    assert failures[0].startswith("ring missing: driver: 18 gates lie in no closed ring on tap, li, met1")
