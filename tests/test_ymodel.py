"""The Y-parameter model: the reference's closed forms, the general forms, and the fit of Cdg and the gate resistance"""

import math
from pathlib import Path

import pytest

from annulet import ngspice, sizing, views, ymodel
from annulet.kits import drawer
from annulet.ymodel import ModelError, Pair

ROOT = Path(__file__).resolve().parents[1]

# A pair near the block's: the reference's form, Cdg = Cgd and no gate resistance
REFERENCE = Pair(gm=6.6e-3, cgs=70e-15, cgd=9.6e-15, cdg=9.6e-15, cdb=20e-15, rg=4700.0, rd=1240.0)


def test_reference_form_is_eqs_1_to_4():
    f, cx = 2e9, 4e-15
    w = 2 * math.pi * f
    p = REFERENCE
    expected = (1 / p.rg + 1j * w * p.cgs + 1j * w * (p.cgd + cx), -1j * w * (p.cgd - cx),
                p.gm - 1j * w * (p.cgd - cx), 1 / p.rd + 1j * w * p.cdb + 1j * w * (p.cgd + cx))
    assert ymodel.y(p, f, cx) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("f, cx", [(1e8, 0.0), (1e9, 7e-15), (5e9, 14e-15)], ids=["no_cx", "under_cgd", "over_cgd"])
def test_closed_forms_equal_the_general_forms(f, cx):
    matrix = ymodel.y(REFERENCE, f, cx)
    k = ymodel.rollett(matrix)
    assert k == pytest.approx(ymodel.k_eq6(REFERENCE, f, cx), rel=1e-9)
    assert ymodel.g_ms(matrix) == pytest.approx(ymodel.g_ms_eq10(REFERENCE, f, cx), rel=1e-9)
    if k >= 1:
        assert ymodel.g_ma(matrix, f) == pytest.approx(ymodel.g_ma_eq8(REFERENCE, f, cx), rel=1e-9)
    else:
        with pytest.raises(ModelError):
            ymodel.g_ma_eq8(REFERENCE, f, cx)


def test_closed_forms_at_a_point_that_keeps_k_over_one():
    # The points above do not all reach k >= 1, so hold Eq. (8) at one that does
    f, cx = 1e9, 8e-15
    matrix = ymodel.y(REFERENCE, f, cx)
    assert ymodel.rollett(matrix) > 1
    assert ymodel.g_ma(matrix, f) == pytest.approx(ymodel.g_ma_eq8(REFERENCE, f, cx), rel=1e-9)


def test_k_and_g_ms_by_hand():
    # gm 5 mS, Cgd - Cx = 5 fF, RG 1 kOhm, RD 2 kOhm at 1 GHz:
    # w (Cgd - Cx) = 6.2832e9 x 5e-15 = 3.1416e-5 S, squared times RG RD = 9.8696e-10 x 2e6 = 1.9739e-3
    # sqrt((3.1416e-5)^2 + (5e-3)^2) = 5.00010e-3, and w (Cgd - Cx) RG RD = 62.832
    # k = (2 + 1.9739e-3) / (62.832 x 5.00010e-3) = 2.0019739 / 0.314166 = 6.3724
    # G_MS = 5.00010e-3 / 3.1416e-5 = 159.158, and G_MA = 159.158 x (6.3724 - sqrt(6.3724^2 - 1)) = 12.566
    pair = Pair(gm=5e-3, cgs=30e-15, cgd=10e-15, cdg=10e-15, cdb=10e-15, rg=1000.0, rd=2000.0)
    matrix = ymodel.y(pair, 1e9, 5e-15)
    assert ymodel.rollett(matrix) == pytest.approx(6.3724, rel=1e-4)
    assert ymodel.g_ms(matrix) == pytest.approx(159.158, rel=1e-5)
    assert ymodel.g_ma(matrix, 1e9) == pytest.approx(12.566, rel=1e-4)


def test_g_ma_where_k_is_under_one_names_the_frequency():
    matrix = ymodel.y(REFERENCE, 1e9, 0.0)
    assert ymodel.rollett(matrix) < 1
    with pytest.raises(ModelError, match="undefined at 1000 MHz, where k = 0.8"):
        ymodel.g_ma(matrix, 1e9)


def test_undefined_k_and_unbounded_g_ms_fail():
    matrix = ymodel.y(REFERENCE, 1e9, REFERENCE.cgd)
    with pytest.raises(ModelError, match="unbounded"):
        ymodel.g_ms(matrix)
    with pytest.raises(ModelError, match="undefined"):
        ymodel.rollett((1e-3 + 0j, 0j, 5e-3 + 0j, 1e-3 + 0j))


def test_gate_resistance_by_nodal_analysis():
    # Solve the two ports with the channel's gate as an inner node behind Rgate, and compare
    pair = Pair(gm=6e-3, cgs=60e-15, cgd=10e-15, cdg=20e-15, cdb=15e-15, rg=2000.0, rd=1200.0, rgate=150.0,
                cline=12e-15)
    f, cx = 3e9, 8e-15
    w = 2 * math.pi * f
    a11, a12 = 1j * w * (pair.cgs + pair.cgd), -1j * w * pair.cgd
    a21, a22 = pair.gm - 1j * w * pair.cdg, 1j * w * (pair.cdb + pair.cgd)
    for v1, v2 in ((1.0, 0.0), (0.0, 1.0), (0.3 - 0.2j, 0.7 + 0.1j)):
        inner = (v1 / pair.rgate - a12 * v2) / (1 / pair.rgate + a11)
        # Cx runs from this side's gate to the other side's drain, at -v2, and from the other side's gate,
        # at -v1, to this side's drain
        i1 = (v1 - inner) / pair.rgate + v1 / pair.rg + 1j * w * pair.cline * v1 + 1j * w * cx * (v1 + v2)
        i2 = a21 * inner + a22 * v2 + v2 / pair.rd + 1j * w * cx * (v2 + v1)
        y11, y12, y21, y22 = ymodel.y(pair, f, cx)
        assert y11 * v1 + y12 * v2 == pytest.approx(i1, rel=1e-12)
        assert y21 * v1 + y22 * v2 == pytest.approx(i2, rel=1e-12)


def test_from_dd_undoes_the_benches_convention():
    # The benches' ideal pair: Y12,dd = +jw(Cgd - Cx)/2 and Y21,dd = -(gm - jw(Cdg - Cx))/2
    f, cx = 1e9, 3e-15
    w = 2 * math.pi * f
    p = Pair(gm=4e-3, cgs=20e-15, cgd=4e-15, cdg=7e-15, cdb=5e-15, rg=1000.0, rd=1500.0)
    dd = ((1 / p.rg + 1j * w * (p.cgs + p.cgd + cx)) / 2, 1j * w * (p.cgd - cx) / 2,
          -(p.gm - 1j * w * (p.cdg - cx)) / 2, (1 / p.rd + 1j * w * (p.cdb + p.cgd + cx)) / 2)
    assert ymodel.from_dd(dd) == pytest.approx(ymodel.y(p, f, cx), rel=1e-12)
    assert ymodel.rollett(dd) == pytest.approx(ymodel.rollett(ymodel.from_dd(dd)), rel=1e-12)


# The fit, on ideal sweeps

def sweep(pair, load=100e-15):
    """The mixed-mode sweep of a block whose side is pair, 40 points a decade from 10 MHz to 10 GHz."""
    frequencies = [10 ** (7 + i / 40) for i in range(121)]
    matrices = []
    for f in frequencies:
        y11, y12, y21, y22 = ymodel.y(pair, f, 0.0)
        y22 += 2j * math.pi * f * load
        matrices.append((y11 / 2, -y12 / 2, -y21 / 2, y22 / 2))
    return frequencies, matrices


@pytest.mark.parametrize("rgate", [0.0, 35.0, 200.0])
def test_fit_recovers_an_ideal_pair(rgate):
    cline = 20e-15 if rgate else 0.0
    pair = Pair(gm=6.5e-3, cgs=50e-15, cgd=9.9e-15, cdg=42e-15, cdb=55e-15, rg=4700.0, rd=1250.0, rgate=rgate,
                cline=cline)
    found = ymodel.extract(*sweep(pair), load=100e-15)
    print(f"ymodel: fitted {found}")
    # Capacitances compare in fF, so that pytest's absolute tolerance of 1e-12 does not swallow them
    assert found.rgate == pytest.approx(rgate, rel=0.02, abs=0.5)
    assert found.cline * 1e15 == pytest.approx(cline * 1e15, rel=0.03, abs=0.1)
    assert found.cgs * 1e15 == pytest.approx(pair.cgs * 1e15, rel=0.03)
    assert found.cdg * 1e15 == pytest.approx(pair.cdg * 1e15, rel=0.03)
    assert found.cgd * 1e15 == pytest.approx(pair.cgd * 1e15, rel=0.01)
    assert found.gm * 1e3 == pytest.approx(pair.gm * 1e3, rel=0.01)
    assert found.cdb * 1e15 == pytest.approx(pair.cdb * 1e15, rel=0.03)


@pytest.mark.parametrize("change, reason", [
    (lambda f, m: (f[:40] + f[41:], m[:40] + m[41:]), "no point at 1e\\+08"),
    (lambda f, m: (f[:81], m[:81]), "fewer than two points"),
    (lambda f, m: (f, m[:60] + [(complex(math.nan, 0),) + m[60][1:]] + m[61:]), "not finite"),
    (lambda f, m: (f, m[:-1]), "differ in number"),
], ids=["no_100_mhz", "no_band", "nan", "short"])
def test_fit_of_a_bad_sweep_fails(change, reason):
    frequencies, matrices = change(*sweep(REFERENCE))
    with pytest.raises(ModelError, match=reason):
        ymodel.extract(frequencies, matrices, load=100e-15)


# The fit on the schematic pair with a known gate resistor

GATE = 100.0


@pytest.fixture(scope="module")
def fitted(sky130, default_recipe, tmp_path_factory):
    """The fit on the schematic driver_nocx as drawn, and with GATE Ohm between each gate line and its device."""
    folder = tmp_path_factory.mktemp("ymodel")
    drawn, bias = views.draw_views("sky130", sky130, default_recipe, default_recipe.path.name, quiet=True)
    views.write(sky130, drawn, bias, folder / "views")
    netlist = (folder / "views" / "spice" / "driver_nocx.spice").read_text()
    line = "Xpair inp inn outp outn tail vss diffpair"
    assert netlist.count(line) == 1
    resistive = netlist.replace(line, f"Rgate1 inp inp_gate {GATE}\nRgate2 inn inn_gate {GATE}\n"
                                      "Xpair inp_gate inn_gate outp outn tail vss diffpair")
    (folder / "resistive.spice").write_text(resistive)
    header = ngspice.header(sizing.TYPICAL, drawer(sky130).model_library().parent)
    vcm, iref = default_recipe.bias.vcm, default_recipe.tailmirror.reference_current
    jobs = [(folder / name, sizing.ymatrix_deck(sizing.TYPICAL, header, path, vcm, iref, []), ["points"])
            for name, path in (("drawn", folder / "views" / "spice" / "driver_nocx.spice"),
                               ("resistive", folder / "resistive.spice"))]
    ngspice.run_all(jobs, 2)
    found = {}
    for name in ("drawn", "resistive"):
        frequencies, matrices, _ = sizing.read_ymatrix(folder / name, [])
        found[name] = ymodel.extract(frequencies, matrices, load=100e-15)
        print(f"ymodel: {name}: {found[name]}")
    return found


def test_fit_recovers_a_known_gate_resistor(fitted):
    # The schematic has no gate resistance of its own; with 100 Ohm added the fit must find it
    assert fitted["drawn"].rgate < 5
    assert fitted["drawn"].cline == 0 and fitted["resistive"].cline > 0
    assert fitted["resistive"].rgate == pytest.approx(GATE, rel=0.05)


def test_fit_does_not_count_the_delay_twice(fitted):
    # The gate resistor delays Y21, which read at 100 MHz alone looks like more Cdg; the fit keeps Cdg
    assert fitted["resistive"].cdg * 1e15 == pytest.approx(fitted["drawn"].cdg * 1e15, rel=0.10)
