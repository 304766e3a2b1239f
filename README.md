# Annulet

Annulet is a Python library of layout primitives for differential RF stages. It draws with gdstk, and each primitive gives its layout and its SPICE netlist from the same object. The primitives are meant to build one block, a capacitively neutralized, cross-coupled differential driver stage with resistive loads.

Today the library draws three primitives on SKY130. IHP SG13G2 is planned. Its sign-off configuration exists, and every item of it is on the pending list. The block, its benches and its corner and mismatch runs do not exist yet, so every specification row of the block is pending.

## Set-up

You need two commands:

    make        # installs the package into .venv and builds every view of SKY130
    make test   # runs the tests, the checks and the sign-off runs of both kits

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, every one of them listed in `signoff/pending`, which `make test` prints. No run of this release ends in `SIGNOFF PASS`.

## Tools

The flow needs the following on your PATH, with `PDK_ROOT` set to a folder that holds `sky130A` and `ihp-sg13g2`:

| tool | used for |
| --- | --- |
| Python 3.11 | the package, with gdstk, numpy and klayout from PyPI |
| `signoff` | the project's sign-off: DRC with Magic's full rules and the kit's KLayout deck, LVS, extraction and the specification |
| Magic, Netgen, KLayout | called by `signoff` |
| ngspice | the benches, once the block is built |
| GNU make | the flow |

`.ci/run` installs make if it is missing, installs the Python packages into `.venv` and calls `make test`.

## What is built

The three primitives are drawn on SKY130 only. Their netlists and LEF abstracts are committed under `views/sky130/`, and two `[[rebuilt]]` entries in the sign-off configuration hold them equal to the ones that `make views` builds. Signoff's `lef` check judges the built LEFs.

| cell | contents | ports |
| --- | --- | --- |
| `guardring` | a closed p+ tap ring with contacts up to met1, of any inner size | `vss` |
| `taprow` | a straight row of contacted p+ taps up to met1 | `vss` |
| `diffpair` | M1 and M2 of `sky130_fd_pr__nfet_01v8`, interdigitated ABBA in one row, with dummy gates at both row ends, inside its own guard ring | `inp inn outp outn tail vss` |

The kit's device drawer writes the device parameters of each netlist in the kit's own units. SKY130's subcircuits take lengths in um without a suffix, for example `W=5 L=0.15`.

### The input pair

`diffpair` is drawn to the block's floorplan. M1 has gate `inp` and drain `outn`, M2 has gate `inn` and drain `outp`, and both sources are on `tail`. Each unit is two fingers around a shared drain. The ABBA row of units is turned by 90 degrees, so the row runs from bottom to top and the gate fingers run from left to right.

The gate bar of M1 (contacted poly, up to met1) lies along the left side of the row and the gate bar of M2 along the right side. Both bars span every active finger of the row, so both gates see the same wiring. Three met2 buses run vertically over the source and drain strips, with `outn` left of the vertical axis, `tail` on the axis and `outp` right of it.

The recipe key `dummies` sets the number of dummy gates at each row end. Their diffusion is shorted to `tail`. Each dummy gate is contacted at both of its ends by poly pads, which are tied to the guard ring on li, so the cell is mirror-symmetric about its vertical axis.

Every port is labelled on metal in the top cell. `inp` is a met2 stub that runs from the middle of M1's bar across the ring to the left edge, and `inn` is its mirror image on the right.

| port | edge | layer |
| --- | --- | --- |
| `inp` | left | met2 |
| `inn` | right | met2 |
| `outn` | top, left of the axis | met2 |
| `outp` | top, right of the axis | met2 |
| `tail` | bottom, on the axis | met2 |
| `vss` | the guard ring | met1 |

The pair's size comes from `recipes/driver-sky130.toml`. `make test` also draws and checks a second size from `tests/cases/driver-sky130-small.toml`.

| key | meaning | default | second size |
| --- | --- | --- | --- |
| `fingers` | fingers per device, a multiple of 4 | 8 | 4 |
| `finger_width` | nm | 5000 | 2000 |
| `length` | gate length, nm | 150 | 150 |
| `dummies` | dummy gates at each row end | 1 | 2 |

The default gives 40 um of gate per side, which the isolation row needs on SKY130.

### LEF views

`annulet views` writes one LEF abstract per cell, `CLASS BLOCK`, with its origin at the lower left of everything drawn. Each port's pin holds the merged metal under that port's labels, on the labelled layer only, so every pin sits on its own net's metal. All other metal on li1, met1 and met2 goes under `OBS`. The writer refuses a port with no label, a label on no metal, a label that is no port and two ports' labels on one piece of metal.

## Geometry checks

`make check KIT=sky130` reads each built GDS with KLayout's Python module. It never reads the generator's placement lists. Each check prints one line per cell, and the command exits non-zero on any failure, on a missing or unreadable GDS or netlist, on a missing port label and on a layer that the technology file does not name.

| check | what it holds | failure lines |
| --- | --- | --- |
| centroid | Each MOS finger is found from poly over diffusion and named by its gate net and the nets on both sides of its channel, traced from the port labels. The devices of each diffusion row share one centroid exactly, in integer nm, and each row ends in a dummy (gate on `vss`, or gate and both sides on one net) at both ends. | `centroid unequal: <cell>: ...`, `dummy missing: <cell>: ...` |
| rings | Every MOS gate lies in the hole of exactly one ring on each of tap, li and met1, merged so that shapes touching only at a corner do not close a ring. A gate is in an open ring where one piece still lies on three of its four sides, and has no ring where none does. | `ring open: <cell>: ...`, `ring missing: <cell>: ...`, `ring nested: <cell>: ...` |

Resistor bodies join the rings check, and resistor segments the centroid check, with `loadpair` and `biaspair`. Three cases fail today and stay in the tests as listed misses, each a row of `signoff/pending`. The centroid check compares devices within one row, so a pair drawn as two rows passes. A ring removed from among three neighbouring rings reads as open, not missing. Metal of the ring's net crossing a gate splits the met1 hole and makes a closed ring read as open.

The sign-off configuration plants two faults in a copy of the project, each a patch in `tests/faults/sky130/`. After `make views KIT=sky130`, `make check KIT=sky130` must fail with `ring open` when one side of the guard ring is left out, and with `ring missing` when the guard ring of `diffpair` is left out.

## Inputs

The technology file `tech/sky130.toml` holds the manufacturing grid, the layers from the kit's layer properties, the project's subset of the kit's design rules (each with the kit's rule name in a comment), the cuts that join each conductor to the next as the kit's LVS deck joins them, the layer each label names, the LEF name of each metal, the layers a guard ring is closed on, the device names and the figures that sizing needs. Lengths are integers in nm. The loader rejects an unknown key, a missing key, a length off the grid and a kit that is not installed, with a message that names the file, the key and the reason.

## Commands

| target | result |
| --- | --- |
| `make views KIT=sky130` | GDS in `build/sky130/gds/`, SPICE in `build/sky130/spice/` and LEF in `build/sky130/lef/` for every drawn cell |
| `make check KIT=sky130` | the centroid and ring checks on every drawn cell, one line per cell and check |
| `make signoff KIT=<kit>` | `signoff run signoff/driver-<kit>.toml` on the built views |
| `make test` | the unit tests, the views of both sizes, the ring connectivity check, the geometry checks on both sizes, the sign-off runs below, the pending list and the run time |

## Sign-off

`signoff/driver-sky130.toml` and `signoff/driver-ihp-sg13g2.toml` include the locked specification (`signoff/driver-<kit>.limits.toml`, copied unchanged from the lock) and list all nine cells of the block. Cells that are not drawn yet fail, and each such failure is a row of `signoff/pending`.

`make test` makes three sign-off runs:

| run | last line | what it shows |
| --- | --- | --- |
| `signoff run signoff/driver-sky130.toml -D views=sky130-small --only drc,lvs,pex` | `SIGNOFF PARTIAL` | DRC, LVS and extraction of the second size. It is partial because `--only` leaves the other checks out. The drc, lvs and pex items of the drawn cells pass, except the two `tool:` rows for the `lvs` of `guardring` and `taprow`. |
| `signoff run signoff/driver-sky130.toml` | `SIGNOFF OPEN` | the full SKY130 sign-off at the default size, with every failure on `signoff/pending` |
| `signoff run signoff/driver-ihp-sg13g2.toml` | `SIGNOFF OPEN` | nothing drawn yet, with every item on `signoff/pending` |

Signoff's LVS matches every finger of `diffpair`, dummy gates included. In the full SKY130 sign-off it matches 18 devices (16 fingers and 2 dummy gates) and 6 ports at the default size.

Signoff's LVS refuses a cell with no device ("the schematic holds no device"). The `lvs` items of `guardring` and `taprow` therefore stay pending with a reason that starts with `tool:`, and the connectivity check stands in for them:

    python -m annulet.checks.connectivity --tech tech/sky130.toml --holes N GDS...

The option `--holes` is required. It gives the number of holes that each of tap, li and met1 must have (1 for a ring, 0 for a tap row). The check compares each of the three layers with it, and requires every hole of one layer to lie over a hole of the other two, so a ring that is cut in one place and slotted in another still fails. Each layer must also be one piece, joined to the next by contacts, with the `vss` label on the metal.

The project's table of design-review findings is in `doc/design_review.rst`.
