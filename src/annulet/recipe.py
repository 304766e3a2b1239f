"""Block recipe loader"""

from dataclasses import dataclass, replace
from pathlib import Path

from annulet.inputs import InputError, check_keys, read_toml
from annulet.kits import drawer
from annulet.primitives import CxPair, DiffPair, TailMirror, bias_pair, load_pair
from annulet.tech import KITS


@dataclass(frozen=True)
class DiffPairRecipe:
    fingers: int        # per device, a multiple of 4 for ABBA units of two fingers
    finger_width: int   # nm
    length: int         # nm
    dummies: int        # dummy gates at each row end


@dataclass(frozen=True)
class TailMirrorRecipe:
    ratio: int              # N, MT units per MR unit, a multiple of 4
    finger_width: int       # nm; a unit is two fingers around a shared drain
    length: int             # nm
    dummies: int            # dummy gates at each row end
    reference_current: int  # uA into MR

    @property
    def tail_current(self):
        """Tail current in uA, N times the reference."""
        return self.ratio * self.reference_current


@dataclass(frozen=True)
class ResistorPairRecipe:
    segments: int       # per resistor, in parallel, a multiple of 4 for ABBA BAAB
    width: int          # nm
    length: int         # nm, the body between the heads
    dummies: int        # dummy segments at each row end


@dataclass(frozen=True)
class CxPairRecipe:
    width: int          # nm, each MIM's top plate along x
    length: int         # nm, each MIM's top plate along y


@dataclass(frozen=True)
class BiasRecipe:
    vcm: int            # mV, the input common mode that the benches set through RG1 and RG2


@dataclass(frozen=True)
class Recipe:
    path: Path
    kit: str
    diffpair: DiffPairRecipe
    tailmirror: TailMirrorRecipe
    loadpair: ResistorPairRecipe
    biaspair: ResistorPairRecipe
    cxpair: CxPairRecipe
    bias: BiasRecipe


TABLES = {"diffpair": DiffPairRecipe, "tailmirror": TailMirrorRecipe,
          "loadpair": ResistorPairRecipe, "biaspair": ResistorPairRecipe, "cxpair": CxPairRecipe,
          "bias": BiasRecipe}
LENGTHS = {"finger_width", "length", "width"}


def _positive_int(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise InputError(path, key, f"must be a positive integer, got {value!r}")
    return value


def _table(path, data, name, tech):
    """One table's values, each a positive integer and each length on the grid."""
    kind = TABLES[name]
    keys = set(kind.__dataclass_fields__)
    table = data[name]
    check_keys(path, table, f"{name}.", keys)
    values = {key: _positive_int(path, f"{name}.{key}", table[key]) for key in keys}
    for key in sorted(keys & LENGTHS):
        if values[key] % tech.grid:
            raise InputError(path, f"{name}.{key}", f"{values[key]} nm is off the {tech.grid} nm grid")
    return values


def _multiple(path, key, value, of, why):
    if value % of:
        raise InputError(path, key, f"{value} is not a multiple of {of} ({why})")


def _gate_length(path, key, value, tech):
    """Refuse a gate shorter than the kit's poly width."""
    shortest = tech.rules["poly_width"]
    if value < shortest:
        raise InputError(path, key, f"gate length {value} nm is under the poly_width rule of {shortest} nm")


def load(path, tech):
    """Read and check a recipe against its technology; raise InputError naming file, key and reason."""
    path = Path(path)
    data = read_toml(path)
    check_keys(path, data, "", {"kit", *TABLES})
    kit = data["kit"]
    if kit not in KITS:
        raise InputError(path, "kit", f"kit {kit!r} is not installed (known: {', '.join(KITS)})")
    if kit != tech.kit:
        raise InputError(path, "kit", f"recipe is for {kit!r} but the technology is {tech.kit!r}")
    values = {name: _table(path, data, name, tech) for name in TABLES}

    pair = values["diffpair"]
    _multiple(path, "diffpair.fingers", pair["fingers"], 4, "ABBA units of two fingers")
    _gate_length(path, "diffpair.length", pair["length"], tech)

    mirror = values["tailmirror"]
    _multiple(path, "tailmirror.ratio", mirror["ratio"], 4, "so that N and N / 2 both split evenly about MR")
    _gate_length(path, "tailmirror.length", mirror["length"], tech)

    # Refuse a resistor narrower than the kit's precision resistor
    narrowest = tech.rules["resistor_width"]
    for name in ("loadpair", "biaspair"):
        resistor = values[name]
        _multiple(path, f"{name}.segments", resistor["segments"], 4,
                  "ABBA BAAB segments, so that each side ends the row once")
        if resistor["width"] < narrowest:
            raise InputError(path, f"{name}.width",
                             f"{resistor['width']} nm is under the resistor_width rule of {narrowest} nm")

    # Refuse a MIM narrower than the kit's top plate
    smallest = tech.rules["capm_width"]
    for key in ("width", "length"):
        if values["cxpair"][key] < smallest:
            raise InputError(path, f"cxpair.{key}",
                             f"{values['cxpair'][key]} nm is under the capm_width rule of {smallest} nm (capm.1)")

    recipe = Recipe(path, kit, *(TABLES[name](**values[name]) for name in TABLES))
    check_limits(path, recipe, tech)
    return recipe


def _round_up(value, step):
    return -(-value // step) * step


def _largest(limits):
    """The largest of several (value, reason) limits, the first of equal ones."""
    return max(limits, key=lambda limit: limit[0])


def _contacted_finger(tech):
    """The least finger that holds a source or drain contact with its end enclosures (licon.5c)."""
    r = tech.rules
    return (r["licon_size"] + 2 * r["diff_licon_enclosure_end"],
            "the least finger that holds a contact with its end enclosures (licon.1, licon.5c)")


def pair_finger_least(tech):
    """The least input pair finger, whose thirds each hold a metal2 bus of one via1 row and its space."""
    r = tech.rules
    bus = drawer(tech).via_span(1) + 2 * r["met2_via_enclosure"] + r["met2_space"]
    value, why = _largest([(3 * bus, "the least finger that holds three metal2 buses of one via1 row with their "
                                     "spacing (via.1a, m2.4, m2.2)"),
                           _contacted_finger(tech)])
    return _round_up(value, 2 * tech.grid), why


def farthest_drain_line(tech):
    """The farthest cxpair's drain lines may stand from the axis, their via2 pads met3.2 clear of the drops."""
    r = tech.rules
    _, pad, pitch, reach = CxPair(None).channel(tech)
    drop = 3 * reach + pitch + pad // 2
    return drop - r["met3_space"] - r["via2_size"] // 2 - r["met3_via2_enclosure"]


def pair_finger_widest(pair, tech):
    """The widest input pair finger whose drain ports cxpair's drain lines can continue."""
    farthest = farthest_drain_line(tech)
    step = 2 * tech.grid

    # Search down from where a third of the finger alone lies beyond the farthest line
    widest = (3 * (farthest + 1) - 1) // step * step
    while DiffPair(replace(pair, finger_width=widest)).drain_offset(tech) > farthest:
        widest -= step
    return widest, (f"the widest finger whose drain ports lie within {farthest} nm of the axis, where "
                    f"cxpair's drain lines keep their via2 pads met3.2 clear of the bottom plates' drops")


def mirror_finger_least(tech):
    """The least tail mirror finger: its upper half holds the tail bus of two via1 rows, as TailMirror draws it."""
    r = tech.rules
    bus = drawer(tech).via_span(2) + 2 * r["met2_via_enclosure"] + 2 * r["met2_via_enclosure_end"]
    value, why = _largest([(2 * bus, "the least finger whose upper half holds the tail bus of two via1 rows "
                                     "(via.1a, via.2, m2.4, m2.5)"),
                           _contacted_finger(tech)])
    return _round_up(value, tech.grid), why


def resistor_length_least(tech):
    """The least resistor body, from the gap it leaves between a segment's two heads' li.

    Each head's li ends where Magic's contact region of the head ends, resistor_overlap
    into poly.res, so the resistor that Magic reads lies between the two heads' li.
    """
    r = tech.rules
    gaps = [(r["resistor_width"], f"{r['resistor_width']} nm of resistor between the two heads' li, "
                                  f"where Magic reads the body (P+ poly.1a)"),
            (r["li_space"], f"the two heads' li {r['li_space']} nm apart (li.3)")]
    gap, why = _largest(gaps)
    return gap + 2 * drawer(tech).resistor_overlap(), f"the least body that leaves {why}"


def block_edge(recipe, tech):
    """The block's half width without cxpair, and the cell that sets it."""
    halves = {}
    for cell in (load_pair(recipe.loadpair), bias_pair(recipe.biaspair), DiffPair(recipe.diffpair),
                 TailMirror(recipe.tailmirror)):
        x0, _, x1, _ = cell.draw(tech).bbox()
        halves[cell.name] = (x1 - x0) // 2
    widest = max(halves, key=halves.get)
    return halves[widest], widest


def plate_widest(recipe, tech):
    """The widest MIM top plate that keeps its distance from the inp and inn lines at the block's edges.

    The block runs inp and inn down its side edges on metal3, one channel wire wide, at the half
    width of its widest other cell. Each top plate must keep capm.11 from them, and each bottom
    plate capm.2b.
    """
    r = tech.rules
    edge, widest = block_edge(recipe, tech)

    # Measure the top plates' outer edges from cxpair's own axis
    cx = CxPair(recipe.cxpair)
    layout = cx.draw(tech)
    x0, _, x1, _ = layout.bbox()
    outer = (x0 + x1) // 2 - layout.bbox(["capm"])[0]

    space, rule = _largest([(r["capm_met3_space"], "capm.11"),
                            (r["capm_plate_space"] + r["met3_capm_enclosure"], "capm.2b with capm.3")])
    plate = recipe.cxpair.width + edge - cx.channel(tech)[0] - space - outer
    return plate, (f"keeps {space} nm ({rule}) from the inp and inn lines at the block's edges, "
                   f"{edge} nm from the axis beside {widest}")


def check_limits(path, recipe, tech):
    """Refuse every value that the drawer cannot draw, or would draw against a rule, naming its limit."""
    def least(key, value, limit):
        if value < limit[0]:
            raise InputError(path, key, f"{value} nm is under {limit[0]} nm, {limit[1]}")

    def greatest(key, value, limit):
        if value > limit[0]:
            raise InputError(path, key, f"{value} nm is over {limit[0]} nm, {limit[1]}")

    pair = recipe.diffpair
    least("diffpair.finger_width", pair.finger_width, pair_finger_least(tech))

    # Keep the turned input pair an even number of grid steps wide, so that the block can centre it
    step = 2 * tech.grid
    if pair.finger_width % step:
        raise InputError(path, "diffpair.finger_width",
                         f"{pair.finger_width} nm is not a multiple of {step} nm, so diffpair would have no axis "
                         f"on the {tech.grid} nm grid where the block centres it")
    greatest("diffpair.finger_width", pair.finger_width, pair_finger_widest(pair, tech))

    least("tailmirror.finger_width", recipe.tailmirror.finger_width, mirror_finger_least(tech))
    for name in ("loadpair", "biaspair"):
        least(f"{name}.length", getattr(recipe, name).length, resistor_length_least(tech))

    # Refuse any plate where the other cells leave no room for the least one (capm.1)
    plate, why = plate_widest(recipe, tech)
    width = recipe.cxpair.width
    if plate < tech.rules["capm_width"]:
        raise InputError(path, "cxpair.width",
                         f"{width} nm does not fit: no top plate of {tech.rules['capm_width']} nm (capm.1) or more "
                         f"{why}; widen loadpair, biaspair or tailmirror")
    greatest("cxpair.width", width, (plate, f"the widest top plate that {why}"))
