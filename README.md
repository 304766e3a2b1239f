# Annulet

Annulet is a Python library of layout primitives for differential RF stages. It draws with gdstk on SKY130 and IHP SG13G2, and each primitive gives its layout and its SPICE netlist from the same object. The library is proved on one block, a capacitively neutralized, cross-coupled differential driver stage with resistive loads, signed off over corners, mismatch and extraction.

## Set-up

You need two commands:

    make        # installs the package into .venv and builds every view of SKY130
    make test   # runs the tests and the sign-off of both kits

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, every one of them listed in `signoff/pending`, which `make test` prints.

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

This release draws three SKY130 primitives. Their netlists are committed under `views/sky130/`, and `[[rebuilt]]` in the sign-off configuration holds them equal to the ones that `make views` builds.

| cell | contents | ports |
| --- | --- | --- |
| `guardring` | a closed p+ tap ring with contacts up to met1, of any inner size | `vss` |
| `taprow` | a straight row of contacted p+ taps up to met1 | `vss` |
| `diffpair` | M1 and M2 of `sky130_fd_pr__nfet_01v8`, interdigitated ABBA in one row, one dummy gate at each row end, inside its own guard ring | `inp inn outp outn tail vss` |

In `diffpair`, M1 has gate `inp` and drain `outn`, and M2 has gate `inn` and drain `outp`. Each unit is two fingers around a shared drain. The gates of M1 are joined by a contacted poly bar above the row and those of M2 by one below it, with the port labels on their met1. Three met2 buses cross the row (`outn` at the top, `tail` in the middle and `outp` at the bottom). The dummy gates are tied to `vss` on li, and their diffusion is shorted to `tail`, so LVS drops them.

The pair's size comes from `recipes/driver-sky130.toml`:

| key | meaning | default |
| --- | --- | --- |
| `fingers` | fingers per device, a multiple of 4 | 8 |
| `finger_width` | nm | 5000 |
| `length` | gate length, nm | 150 |
| `dummies` | dummy gates at each row end | 1 |

The default gives 40 um of gate per side, which the isolation row needs on SKY130. `make test` also signs off a second size (4 fingers of 2 um, two dummies at each end) from `tests/recipes/driver-sky130-small.toml`, for DRC, LVS and extraction.

## Inputs

The technology file `tech/sky130.toml` holds the manufacturing grid, the layers from the kit's layer properties, the project's subset of the kit's design rules (each with the kit's rule name in a comment), the device names and the figures that sizing needs. Lengths are integers in nm. The loader rejects an unknown key, a missing key, a length off the grid and a kit that is not installed, with a message that names the file, the key and the reason.

## Commands

| target | result |
| --- | --- |
| `make views KIT=sky130` | GDS in `build/sky130/gds/` and SPICE in `build/sky130/spice/` for every drawn cell |
| `make signoff KIT=<kit>` | `signoff run signoff/driver-<kit>.toml` on the built views |
| `make test` | the unit tests, the views, the ring connectivity check, both sign-offs, the pending list and the run time |

## Sign-off

`signoff/driver-sky130.toml` and `signoff/driver-ihp-sg13g2.toml` include the locked specification (`signoff/driver-<kit>.limits.toml`, copied unchanged from the lock) and list all nine cells of the block. Cells that are not drawn yet fail, and each such failure is a row of `signoff/pending`.

Signoff's LVS refuses a cell with no device ("the schematic holds no device"). The `lvs` items of `guardring` and `taprow` therefore stay pending with a reason that starts with `tool:`, and the connectivity check (`python -m annulet.checks.connectivity`) stands in: the tap, li and met1 of the ring must each be one piece, joined by contacts, with the `vss` label on the metal.

The project's table of design-review findings is in `doc/design_review.rst`.
