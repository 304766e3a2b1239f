# Annulet

Annulet is a Python library of layout primitives for differential RF stages. It draws with gdstk, and each primitive gives its layout and its SPICE netlist from the same object. The primitives are meant to build one block, a capacitively neutralized, cross-coupled differential driver stage with resistive loads.

Today the library draws seven primitives and the block on SKY130. IHP SG13G2 is planned. Its sign-off configuration exists, and every item of it is on the pending list.

## Set-up

You need two commands:

    make        # installs the package into .venv and builds every view of SKY130
    make test   # runs the tests, the checks and the sign-off runs of both kits

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, every one of them listed in `signoff/pending`, which `make test` prints. No run of this release ends in `SIGNOFF PASS`.

## Tools

The flow needs the following on your PATH, with `PDK_ROOT` set to a folder that holds `sky130A` and `ihp-sg13g2`:

| tool | used for |
| --- | --- |
| Python 3.11 | the package, with gdstk, klayout and matplotlib (the study's plots) from PyPI |
| `signoff` | the project's sign-off: DRC with Magic's full rules and the kit's KLayout deck, LVS, extraction and the specification |
| Magic, Netgen, KLayout | called by `signoff` |
| ngspice | sizing in `make size`, the characterisation of the tail mirror and the capacitor pair in `make characterise`, and the block's benches in `make test` and in signoff's runs |
| GNU make | the flow |

`.ci/run` installs make and patch if they are missing, installs the Python packages into `.venv` and calls `make test`. The tests apply planted bench bugs with patch.

## What is built

The seven primitives and the two forms of the block are drawn on SKY130 only. Their netlists and LEF abstracts are committed under `views/sky130/`, and two `[[rebuilt]]` entries in the sign-off configuration hold them equal to the ones that `make views` builds. Signoff's `lef` check judges the built LEFs.

| cell | contents | ports |
| --- | --- | --- |
| `guardring` | a closed p+ tap ring with contacts up to met1, of any inner size | `vss` |
| `taprow` | a straight row of contacted p+ taps up to met1 | `vss` |
| `diffpair` | M1 and M2 of `sky130_fd_pr__nfet_01v8`, interdigitated ABBA BAAB in one row, with dummy gates at both row ends, inside its own guard ring | `inp inn outp outn tail vss` |
| `tailmirror` | MR and MT of `sky130_fd_pr__nfet_01v8` in one row, MT split in two halves about MR, with dummy gates at both row ends, inside its own guard ring | `ibias tail vss` |
| `loadpair` | RL1 and RL2 of `sky130_fd_pr__res_high_po`, interdigitated ABBA BAAB segments in one row, with dummy segments at both row ends, inside its own guard ring | `outp outn vdd vss` |
| `biaspair` | RG1 and RG2, the `loadpair` drawing with its own sizes, turned upside down | `inp inn vcm vss` |
| `cxpair` | Cx1 and Cx2 of `sky130_fd_pr__cap_mim_m3_1`, mirror images about the axis, with the crossing of their branches between them | `inp inn outp outn` |
| `driver` | the block: `loadpair`, `cxpair`, `diffpair`, `tailmirror` and `biaspair` stacked on the axis, with the routes between them | `inp inn outp outn vcm ibias vdd vss` |
| `driver_nocx` | `driver` with the two MIMs' top plates and the cuts onto them left out, the reference of the isolation row | `inp inn outp outn vcm ibias vdd vss` |

The kit's device drawer writes the device parameters of each netlist in the kit's own units. SKY130's subcircuits take lengths in um and areas in um2 without a suffix, for example `W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28` in `views/sky130/diffpair.spice`. Each MOS finger carries the area and perimeter of its drawn drain and source, from the same region widths that the drawer uses: 280 nm between two gates (two licon.11 spaces and a licon) and 265 nm at a row end. The two fingers beside a shared region each take half of its area and half of its whole perimeter, gate edges included, as Magic's extraction writes them, and an end region goes whole to its one finger.

Magic gives a finger whose drain and source are one net only one of its two regions, and writes 0 for the other. The dummies therefore carry more junction in the schematic than in the extraction: 2.025 um2 more on `tail` in `diffpair` and 3.24 um2 more on `vss` in `tailmirror` at the default size. Every active finger matches `signoff extract signoff/driver-sky130.toml diffpair tailmirror` exactly at both sizes.

### The input pair

`diffpair` is drawn to the block's floorplan. M1 has gate `inp` and drain `outn`, M2 has gate `inn` and drain `outp`, and both sources are on `tail`. Each unit is two fingers around a shared drain. The units stand in blocks of ABBA and BAAB in turn, and the last block is BAAB (ABBA BAAB at the default 8 fingers a side), so M1 ends the row at the bottom and M2 at the top. The row is turned by 90 degrees, so it runs from bottom to top and the gate fingers run from left to right.

The gate bar of M1 (contacted poly, up to met1) lies along the left side of the row and the gate bar of M2 along the right side. Both bars span every active finger of the row, so both gates see the same wiring. Three met2 buses run vertically over the source and drain strips, with `outn` left of the vertical axis, `tail` on the axis and `outp` right of it.

The recipe key `dummies` sets the number of dummy gates at each row end. Their diffusion is shorted to `tail`. Each dummy gate is contacted at both of its ends by poly pads, which are tied to the guard ring on li.

The cell is its own mirror image about its vertical axis on every layer except poly and via1, and the mirror maps `inp` onto `inn`, `outn` onto `outp` and `tail` onto itself. Because the row runs along the axis, the mirror maps each unit onto itself, not onto the other device, so two parts of the drawing are not mirrored. Each active finger runs from its own gate bar and stops 210 nm short of the other bar, so both ends of every active finger differ from the mirror image. Each drain strip has its via1 cuts only over its own device's bus, M1's left of the axis and M2's right. An XOR of the default size's built GDS with its mirror image, layer by layer in KLayout, found 32 pieces of 210 by 180 nm on poly (1.2096 um2) and 24 of the 63 via1 cuts with no image (48 pieces, 1.08 um2), and nothing on any other layer. The dummy gates, the metal and every other cut are mirrored exactly.

Each device must end the row once because of the source wiring. Every tail strip between two units carries the current of two active fingers, but a strip at a row end carries one, because the dummy beside it is off. The finger there sees half the drop of the strip's contacts (14 licons, 13 mcons and 3 via1 cuts, about 15.6 Ohm with the resistances of the kit's Magic rules). With ABBA ABBA, M1 held both row ends, its sources sat 0.25 mV below M2's, and the extracted `driver` at tt put `outp` 2.53 mV above `outn` with both inputs at `vcm`. A row of a single block (4 fingers a side, as in the second size) cannot split its ends, so it keeps ABBA and M1 holds both. The second size's extracted `driver` reads +1.561 mV at tt (`signoff sim signoff/driver-sky130.toml offset -D views=sky130-small --corner tt` on commit 80c2d1e).

| order | offset of the extracted `diffpair`, ideal loads and tail |
| --- | --- |
| ABBA ABBA | +2.723 mV |
| BAAB BAAB | -2.723 mV |
| ABBA BAAB | +0.017 mV |
| BAAB ABBA | -0.017 mV |

These figures come from the default size at tt, with 1638.3 Ohm from 1.8 V to each drain, 1.04 mA drawn from `tail` and both gates at 1.2 V. ABBA ABBA and ABBA BAAB were extracted by `signoff extract signoff/driver-sky130.toml diffpair`, and the two others by Magic with the same extraction script on the cell drawn in that order. Swapping the device at the row ends swaps the sign, and nothing else in the cell changes with the order. The same cell with its `tail` wiring scaled to a thousandth gave +0.007 mV, and with the wiring of any other net scaled the same way it gave +2.72 mV.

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
| `length` | gate length, nm, written by `annulet size` | 180 | 150 |
| `dummies` | dummy gates at each row end | 1 | 2 |

The default gives 40 um of gate per side, which the isolation row needs on SKY130.

### The tail mirror

`tailmirror` holds MR, a diode at `ibias`, and MT, whose drain is `tail`. Both are built from units of two fingers around a shared drain, with every source on `vss`. MR is one unit and MT is N units, N being the tail ratio. The row runs along x as N/2 MT units, the MR unit and N/2 MT units, so MR sits on the cell's vertical axis and the two centroids coincide. N must be a multiple of 4, so that N and N/2 both split evenly about MR. The dummy gates at the row ends have every terminal on `vss`.

The gate bar lies below the row and spans every active finger. MR's drain strip runs down into it. A met2 bus joins the MT drains in the upper half of the row, and every source strip runs up on met1 into the ring.

| port | edge | layer |
| --- | --- | --- |
| `tail` | top, on the axis | met2 |
| `ibias` | bottom, on the axis | met2 |
| `vss` | the guard ring | met1 |

| key | meaning | default | second size |
| --- | --- | --- | --- |
| `ratio` | N, MT units per MR unit, a multiple of 4 | 8 | 4 |
| `finger_width` | nm | 8000 | 2000 |
| `length` | gate length, nm | 500 | 300 |
| `dummies` | dummy gates at each row end | 1 | 2 |
| `reference_current` | uA into MR, the benches' `iref`. Every row is measured with `vcm` and `iref` held at the recipe's values by ideal sources, and no tolerance on either is characterised. At ss_hot_rhigh the input pair sits close to triode, and an `iref` or a `vcm` well above these values fails the gain row. | 130 | 100 |

The default mirror is sized for N x 130 uA = 1040 uA in the tail, so the stage would draw (N + 1) iref = 1.17 mA with the reference if MT copied the reference exactly. It draws a little less (section Benches).

The length sets a trade between the output resistance of the mirror and the headroom that MT needs at the slow corner. `make characterise` runs the deck `characterisation/tailmirror-sky130.sp` at ss and 125 C, with the recipe's reference current into MR from an ideal source and MT's drain held at 0.4 V. That drain voltage is an assumed bias for the block's tail node, which no run of the block gives yet. The deck's supply of 1.62 V feeds only the ideal reference source, so it changes no figure. It prints MT's saturation voltage (BSIM's `vdsat`), its threshold and gate-source voltages, the tail current and the mirror's output resistance from a 20 mV step of the drain. The table gives that run for the default recipe and for the same recipe with the length changed to 300 nm and 800 nm, each by `annulet characterise --kit sky130` on the sources of commit 4caf2a7.

| length | MT vdsat | tail current | output resistance |
| --- | --- | --- | --- |
| 300 nm | 157 mV | 964 uA | 3.43 kOhm |
| 500 nm (default) | 202 mV | 983 uA | 4.33 kOhm |
| 800 nm | 253 mV | 998 uA | 5.06 kOhm |

500 nm is the default. Against 300 nm it adds 26 % to the output resistance for 45 mV of headroom, and 800 nm would cost another 50 mV for 17 % more. Given MT's saturation voltage at the default length, the tail node must stay above about 0.25 V at the slow corner, which `vcm` has to provide. The tail current reads 5.4 % below N times the reference current, because MR's drain sits at its own gate voltage of 0.78 V, well above MT's drain.

### The resistor pairs

`loadpair` and `biaspair` are one class of resistor pair in `sky130_fd_pr__res_high_po`. Each resistor is `segments` upright segments in parallel. The segments of both resistors stand in one row in the order ABBA BAAB, repeated, with dummy segments at both row ends. Side 1 (RL1 or RG1) ends the row on the left and side 2 on the right, so the row is its own mirror image with the two sides swapped. The centroids of the two sides coincide, and each side has one dummy beside it. Both heads of a dummy are tied to the ring on li, and its netlist instance has every terminal on `vss`.

A segment is drawn as Magic writes one. Each head is 2.16 um of poly with slotted contacts of 0.19 by 2.0 um, and the poly.res marker covers the body and reaches 80 nm into each head, up to the slots. The marker's length is the model's `L`, which is what Magic extracts. One psdm, npc and rpm rectangle covers the whole row, and the ring keeps 615 nm from the poly, so that the two psdm layers stay 380 nm apart.

In `loadpair` a met1 bar joins the upper heads of every active segment, and a met2 stub carries `vdd` from its middle to the top edge. Each side's lower heads are joined by a met2 bus, side 1's above side 2's. The two buses have the same length and run one stub's width past opposite row ends, where each side's stub runs down to the bottom edge. Both stubs reach up to the top of the upper bus, so the two sides' metal has the same area on every layer. `biaspair` is the same drawing turned upside down, with the shared net at the bottom.

| cell | port | edge | layer |
| --- | --- | --- | --- |
| `loadpair` | `vdd` | top, on the axis | met2 |
| `loadpair` | `outn`, `outp` | bottom, left and right of the axis | met2 |
| `biaspair` | `inp`, `inn` | top, left and right of the axis | met2 |
| `biaspair` | `vcm` | bottom, on the axis | met2 |
| both | `vss` | the guard ring | met1 |

| key | meaning | `loadpair` | `biaspair` | second size |
| --- | --- | --- | --- | --- |
| `segments` | segments per resistor, in parallel, a multiple of 4 | 4 | 4 | 4 and 4 |
| `width` | segment width, nm | 1410 | 1410 | 690 and 2850 |
| `length` | body length between the poly.res ends, nm; `biaspair`'s is written by `annulet size` | 27205 | 80300 | 6000 and 9255 |
| `dummies` | dummy segments at each row end | 1 | 1 | 2 and 1 |

The library gives each side's resistance at the nominal corner from the technology's figures, which come from the kit's combined ngspice model: a head term of 345.8312 Ohm um over (w - 0.001 um + 0.1558 um) for both ends together, and 325 Ohm per square over a body of (l + 0.247 um) by (w - 0.001 um). A load segment of 27.205 um is 6553.1 Ohm and RL, four such segments in parallel, is 1638.3 Ohm. The load's length is the one on the 5 nm grid that comes nearest to the resistance of the former two segments a side (13 um long), within 0.01 Ohm. A bias segment of 80.3 um is 18800.0 Ohm and RG is 4700.0 Ohm, the length on the grid that sizing takes for 4.7 kOhm (section Sizing). At the second size a bias segment of 2.85 by 9.255 um is 1199.0 Ohm and each bias resistor is 299.8 Ohm.

Because each side ends the row once, the two sides see nearly the same capacitance to `vss`. The datasheet `doc/datasheet-sky130.md` sets each capacitance of the extracted wiring of `loadpair`, `biaspair`, `diffpair`, `cxpair` and the block beside its mirror image's, with every node of a net summed, from the netlists of its sign-off run.

With the former order ABBA of two segments a side, side 1 stood beside the dummies at both row ends, and the same extraction gave side 1 and side 2 1.966 and 1.181 fF in `loadpair`, and 1.939 and 1.155 fF in `biaspair`. The difference that remains comes from the two buses under the lower heads, because side 2's bus lies between side 1's and the ring. A build with the two buses swapped gave the same two figures with the sides exchanged.

### The capacitor pair

`cxpair` holds Cx1, with top plate `inp` and bottom plate `outp`, and Cx2, with top plate `inn` and bottom plate `outn`. Each is a `sky130_fd_pr__cap_mim_m3_1`: a met3 bottom plate, the capm top plate, and an array of via3 cuts onto the top plate under met4. Cx1 stands at the left edge and Cx2, its mirror image, at the right edge. Each top plate's met4 runs out to its own edge, where `inp` and `inn` are labelled.

The drain nets pass through the cell on two met2 lines from the bottom edge to the top edge, `outn` left of the axis and `outp` right of it. `annulet views` puts each line as far from the axis as the input pair's drain port on its side, so the drains of `diffpair` continue straight up through the cell. Each bottom plate drops on met3 at its inner edge to a channel below the capacitors. From there it runs across the axis to the other side's drain line, where one via2 lands it. The two branches therefore cross on the axis.

The channel has two tracks, 680 nm apart on centres: a 380 nm wire and the 300 nm space of met3 and met4. Each branch runs along the lower track from its drop to the axis, jogs up to the upper track and runs on to its drain line. The two jogs lie over each other, so the branches must sit on different metals there. `outp` runs on met4 from 880 nm left of the axis on the lower track, over the jog, to 880 nm right of it on the upper track. `outn` stays on met3 through the jog, and runs a met4 stretch of the same length along its lower track, right of the axis. Each branch makes two changes of metal, each through two via3 cuts, and spends the same length on met3 and on met4. Every other shape is mirror-symmetric about the axis with the sides swapped, the via3 arrays on the top plates included. The crossing check finds the same area and perimeter for `outp` and `outn` on each layer, and `make check` prints them.

The capacitors stand beyond the ends of the channel, so no part of the crossing lies under either of them. A first drawing placed Cx2 over `outn`'s met4 stretch. `signoff extract signoff/driver-sky130.toml cxpair` of that drawing read 0.533 fF from `inn` to `outn` beside Cx2, and 0.474 fF from `inp` to `outp` beside Cx1. That is a difference between the sides that no Cx can cancel on both at once. In this release's drawing the capacitances beside Cx, from each top plate to the substrate and from each top plate to the other side's bottom plate are equal for both sides, as the datasheet's table Side against side gives them. Only the drain nets' capacitances to the substrate differ, because of the crossing's met3 and met4 over the substrate. That difference loads the outputs, which carry 100 fF each in the benches, and does not enter the residual Cgd - Cx of either side.

| port | edge | layer |
| --- | --- | --- |
| `inp` | left | met4 |
| `inn` | right | met4 |
| `outn` | top and bottom, left of the axis | met2 |
| `outp` | top and bottom, right of the axis | met2 |

The cell holds no device on the substrate, so it has no ring and no `vss` port.

| key | meaning | default | second size |
| --- | --- | --- | --- |
| `width` | each top plate along x, nm, written by `annulet size` | 2070 | 3000 |
| `length` | each top plate along y, nm, written by `annulet size` | 2070 | 1500 |

The second size's plate is oblong so that LVS sees width and length the right way round. Magic extracts it as `w=3 l=1.5`, which netgen matches to the netlist's `W=3 L=1.5`. The loader refuses a plate side under the 1 um of capm.1. The drawer keeps the MIM rules of the technology file: 140 nm of met3 around the top plate (capm.3), 140 nm of top plate around each via3 (capm.4), and 1.34 um from a top plate to any met3 that is not its own bottom plate (capm.11 as Magic's rules give it; the KLayout deck asks 0.5 um). The drain lines stand at least 1435 nm from the axis, where `outp`'s via2 clears its via3 pad, and at most 3245 nm, where they would reach the drops. At the second size the drain ports of `diffpair` are 670 nm from its axis, closer than the crossing allows. There the drain lines stand at 1435 nm, and the block will need a jog between the two cells.

The library gives each side's Cx at the nominal corner from the technology's figures, which are the kit's model: 2 fF/um2 times (w + 0.15 um)(l + 0.15 um). The default square of 2.07 um, which sizing chose (section Sizing), is 9.857 fF, and the second size's 3 by 1.5 um is 10.395 fF. `make characterise` also runs `characterisation/cxpair-sky130.sp` at tt. The deck drives `inp` and then `inn` with 1 V of AC at 10 MHz and holds every other port at ground. It reads each capacitor from the current in its output's source. On this release's default recipe the run gave 9.857 fF for both sides and 0 fF from `inp` to `outn`, and on the second size 10.39 fF for both sides, as the printed four figures round 10.395 fF. `test_capacitance_against_ngspice` runs the same deck on the second size and holds both sides within 2 % of the library's figure.

### The block

`driver` is drawn from the five cells alone, each centred on the block's vertical axis. From top to bottom they are `loadpair`, `cxpair`, `diffpair`, `tailmirror` and `biaspair` (Annulet architecture, section The block). Its netlist holds the five cells' subcircuits and one instance of each, in the port order `inp inn outp outn vcm ibias vdd vss`. The internal net `tail` joins `diffpair` to `tailmirror`. Each route of side 1 (`inp`, `outn`) is drawn once and mirrored onto side 2 (`inn`, `outp`), and the routes on the axis are symmetric in themselves.

Where a route must jog between two cells, they stand 700 nm apart, room for a 380 nm metal2 jog with metal2 space on both sides. `diffpair` and `tailmirror` face each other with their rings 400 nm apart, which keeps their psdm at least 380 nm (psd.2) apart.

| net | route |
| --- | --- |
| `outn`, `outp` | metal2 from `loadpair`'s bottom ports to `cxpair`'s drain lines, jogging inward between them, and on out to the block's left and right edges. From `cxpair` straight down to `diffpair`'s drain ports, with a jog wherever the two lie apart. |
| `inp`, `inn` | a metal3 line down each side edge, from the height of `cxpair`'s top plate to the gap above `biaspair`. `cxpair`'s met4 runs out onto it through two via3 cuts. `diffpair`'s metal2 gate port runs out and up onto it through two via2 cuts, and so does `biaspair`'s port, which jogs out above the cell. |
| `tail` | metal2 straight down from `diffpair` to `tailmirror`, at the narrower port's width |
| `ibias` | metal2 down from `tailmirror`, up through two via2 cuts, and metal3 down the axis over `biaspair` to the bottom edge |
| `vss` | metal1 from each ring to the next one down across their gap. The ring of `loadpair` is tied to that of `diffpair` beside `cxpair`, on both sides. |

| port | edge | layer |
| --- | --- | --- |
| `inp`, `outn` | left | met3, met2 |
| `inn`, `outp` | right | met3, met2 |
| `vdd` | top, on the axis | met2 |
| `vcm`, `ibias` | bottom, on the axis | met2, met3 |
| `vss` | the rings | met1 |

The `[bias]` table of the recipe holds the block's bias, which `annulet views` writes into `bias.spice` for the benches.

| key | meaning | default | second size |
| --- | --- | --- | --- |
| `vcm` | input common mode, mV, which the benches set on `vcm` and RG1 and RG2 carry to the gates, written by `annulet size`. Every row is measured with `vcm` and `iref` held at the recipe's values by ideal sources, and no tolerance on either is characterised. At ss_hot_rhigh the input pair sits close to triode, and an `iref` or a `vcm` well above these values fails the gain row. | 1200 | 1200 |

`driver_nocx` is the same drawing less the two MIM top plates and the 32 via3 cuts onto them (a 4 by 4 array on each, which a 2.07 um plate holds), and its netlist leaves out `cxpair`'s instance. Every other shape stays, including the routing inside `cxpair`, so the drains keep their loads. A test holds the two drawings to exactly that difference. At the default size the block is 18.05 by 147.875 um, set by the width of the resistor pairs and by the five cells' heights with the gaps between them. `biaspair`, whose 80.3 um segments give RG of 4.7 kOhm, takes 86.52 um of that height, `loadpair` 33.43 um, `tailmirror` 10.75 um, `diffpair` 10.21 um and `cxpair` 4.61 um. These sizes are the `SIZE` of each cell's LEF in `views/sky130/`, which `[[rebuilt]]` holds to the views of every sign-off. The datasheet gives the stretch row `area_um2`, the bounding box of everything drawn in `driver`, which allows 20000 um2. A shorter RG would buy most of the height back: the block's width is the resistor pairs' row of ten 1.41 um segments, and its height the five cells' stacked with their gaps.

A missing ring side leaves the block without the tie to it, and the ring check then finds the ring missing or open. The planted ring faults build the block that way, and `make check KIT=sky130` fails on `driver` too.

### LEF views

`annulet views` writes one LEF abstract per cell, `CLASS BLOCK`, with its origin at the lower left of everything drawn. Each port's pin holds the merged metal under that port's labels, on the labelled layer only, so every pin sits on its own net's metal. All other metal on li1 and met1 to met4 goes under `OBS`. The writer refuses a port with no label, a label on no metal, a label that is no port and two ports' labels on one piece of metal.

## Geometry checks

`make check KIT=sky130` reads each built GDS with KLayout's Python module and flattens its top cell, because KLayout's net tracer names a net only within one cell. It never reads the generator's placement lists. Each check prints one line per cell, and the command exits non-zero on any failure, on a missing or unreadable GDS or netlist, on a missing port label and on a layer that the technology file does not name.

Before the checks judge a cell, the runner counts the MOS gates (poly over diffusion), the resistor bodies and the MIM top plates (capm over met3) in its GDS and the devices of its subcircuit, kind by kind, dummies included. When the counts differ, every check of the cell fails with `the GDS holds ... where <cell>.spice holds ...`, so a lost layer, a missing or extra finger and a drawer that no longer crosses poly over diffusion all fail. The runner reads the subcircuit strictly: every line must be an instance of a kit device with its full set of terminals or of a subcircuit in the same file, with `m` and `nf` as whole-number multipliers, and any other line stops the check. A cell whose netlist holds a kind that the checks cannot find in a GDS fails too; every kind of the technology file has its drawn form today.

| check | what it holds | failure lines |
| --- | --- | --- |
| centroid | Each MOS finger is found from poly over diffusion and named by its gate net and the nets on both sides of its channel, traced from the port labels. Each resistor segment is found from poly under the poly.res marker and named by the nets of its two heads. The fingers of each diffusion piece, and the segments on each piece of rpm, form one row. Each device's centroid is taken over every row that holds it, and all the devices of one kind (MOS or resistor) in a cell share one centroid exactly, in integer nm, so a pair drawn as two rows of one device each fails and a two-row common-centroid array (AB over BA) passes. Each row ends in a dummy at both ends: a gate on `vss`, a gate with both sides on its own net, or a segment with both heads on one net. The MIMs of a cell, named by their top and bottom plates' nets, are mirror images about the cell's vertical axis (the middle of its bounding box): the image of each top plate's centre is another top plate's centre, exactly, in integer nm. | `centroid unequal: <cell>: ...`, `dummy missing: <cell>: ...`, `mirror unequal: <cell>: ...` |
| rings | Every MOS gate and every resistor body lies in the hole of exactly one ring on each of tap, li and met1, merged so that shapes touching only at a corner do not close a ring. A device is in an open ring where one piece still lies on three of its four sides, and has no ring where none does. | `ring open: <cell>: ...`, `ring missing: <cell>: ...`, `ring nested: <cell>: ...` |
| crossing | For each mirrored pair of ports that a cell holds, `inp` and `inn` and `outp` and `outn`, both nets are traced from their labels. On every conductor that the technology's cuts join, the two nets' merged shapes have equal area, and on every cut layer equal cut counts, exactly. The perimeters are printed beside the areas but not compared, because a symmetric crossing may split one branch's wire into two pieces where the other's stays whole. Two labels of a pair on one net fail. | `crossing unequal: <cell> <pair> <layer> area <a>/<b>` or `... <layer> cuts <a>/<b>`, `crossing error: <cell>: ...` |

The nets are traced with diffusion cut at every gate and poly cut at every poly.res marker, as the kit's LVS deck cuts them. Met3 is taken out under capm, as the deck's `met3_ncap` does, so a via3 onto a top plate joins the top plate alone. A resistor body is the poly under the marker less 80 nm at each head. This trim is the checks' own choice, because Magic extracts the whole marker as the body. The trimmed body ends where the li over a head's slots ends, so the li that ties a dummy head to the ring stays off the body. A probe of the ring check with no trim, on this release's default views, found the dummy segments of `loadpair` and `biaspair` in no closed ring on li. The centroid check reads each head's net 81 nm beyond the trimmed body, which is 1 nm beyond the marker, on the head's own poly. The centroid check holds every device of one kind in a cell to one centroid, which fits each primitive. A cell whose subcircuit instantiates other cells, such as `driver`, holds one matched group in each of their rings, so there the devices of one kind are held to one centroid ring by ring, each ring found as a hole of the tap. A primitive's netlist instantiates kit devices alone, so a pair split over two rings in one primitive still fails. Two cases fail today and stay in the tests as listed misses, each a row of `signoff/pending`. A ring removed from among three neighbouring rings reads as open, not missing. Metal of the ring's net crossing a gate splits the met1 hole and makes a closed ring read as open.

The sign-off configuration plants two faults in a copy of the project, each a patch in `tests/faults/sky130/`. After `make views KIT=sky130`, `make check KIT=sky130` must fail with `ring open` when one side of the guard ring is left out, and with `ring missing` when the guard ring of `diffpair` is left out.

## Benches

The benches in `benches/` are plain ngspice decks, each a `[[bench]]` of the sign-off configuration. Signoff runs them at the six corners of the specification on the extracted `driver` and `driver_nocx`. Every bench puts 100 fF on each output, feeds `ibias` from `vdd` through an ideal source of `{iref}` and holds `vcm` at `{vcm}`. Both parameters come from the recipe through `build/<kit>/spice/bias.spice`, which `annulet views` writes and the configuration's `[spice]` table includes. Sources, loads and terminations live only in the benches.

| bench | what it does | figures |
| --- | --- | --- |
| `ac` | drives the inputs around `vcm`, half the AC on each in opposite phase, 40 points a decade from 1 MHz to 20 GHz | `gain_db` at 10 MHz, and `bw_mhz` where the gain falls 3 dB below it; a sweep that never reaches that edge fails the run |
| `yparams` | `driver` and `driver_nocx` in one deck. After op it drives each mixed-mode port in turn, 40 points a decade from 10 MHz to 10 GHz, while a copy of each block with no AC holds the other port at its operating point through unity-gain sources | `y12_rejection_db` at 1 GHz, `k_min` at the sweep's least point with the frequency there and the four Y entries, each block's +2 Im(Y12,dd)/w at 1 GHz (`cgd_ff`, `dc_ff`), and each side's residual Cgd - Cx from single-ended drives (`dc_side1_ff`, `dc_side2_ff`) |
| `supply` | the block at its operating point | `idd_ma`, the current from `vdd`, the reference's included |
| `offset` | holds both inputs at `vcm` and runs op on the nominal netlist | `offset_mv`, the systematic offset with no mismatch: v(`outp`) - v(`outn`) in mV, positive when M1 carries more current than M2 |
| `cmrr` | drives the inputs differentially and then together, 1 V of AC around `vcm`, 40 points a decade from 1 MHz to 10 GHz, and reads the outputs as their difference and their mean | `cmrr_db` at 1 GHz for the stretch row, with `cmrr_db_10meg` and the common-mode gain at 10 MHz and 1 GHz (`acm_db_10meg`, `acm_db_1g`); the stretch row misses 30 dB, and Common-mode rejection of the SKY130 driver stage gives the figures and the routes to it |

The `offset` bench has no row in the specification. `signoff validate` accepts a `[[bench]]` that no row names, and `signoff sim signoff/driver-sky130.toml offset --corner tt` prints its figure as `offset tt: offset_mv=0.072242` with no row line after it, and writes nothing for it into `spec/table.md` or `spec/values.csv`. A full `signoff run` does not simulate such a bench: the full sign-off of commit 99264fe kept no `offset` run in its `spec/` folder. `make test` and `make datasheet` therefore run it with `signoff sim` into `build/signoff/offset-sky130/`, and the datasheet gives its figure at each corner and refuses to be written when it lies beyond 0.5 mV, the most systematic offset, with no mismatch, that a pair drawn to be symmetric should show. No document gives the offset under mismatch. On the extracted `driver` the bench gave these figures (`signoff sim signoff/driver-sky130.toml offset` at the six corners, on the views of commit b78854b, with M1 at both row ends of `diffpair`, and on those of commit 80c2d1e, which ends the row on BAAB):

| corner | ABBA ABBA | ABBA BAAB |
| --- | --- | --- |
| tt | +2.5297 mV | +0.0722 mV |
| tt_low | +2.4146 mV | +0.0690 mV |
| ss_hot_rlow | +1.9123 mV | +0.0667 mV |
| ss_hot_rhigh | +2.0186 mV | +0.0560 mV |
| ff_cold_rlow | +2.6517 mV | +0.0797 mV |
| ff_cold_rhigh | +3.2095 mV | +0.0785 mV |

A hand calculation at tt gives the figure before the change to within 8 %. M1's two row-end fingers each see 60.4 uA (the schematic's 483.4 uA a side over 8 fingers) less through the strip's 15.6 Ohm, so M1's sources lie lower by 2 / 8 x 60.4 uA x 15.6 Ohm = 0.236 mV, against 0.252 mV between the two devices' mean source voltages in the op of the extracted block. The source moves the body's bias too, so the outputs part by (gm + gmb) (RL || ro) times that, with 6.686 mS, 1.085 mS and 1238 Ohm from the schematic's op, which gives 2.27 mV. The loads' wiring adds 0.075 mV, for 2.34 mV against the bench's 2.53 mV. The rest after the change, 0.072 mV at tt, is mostly that wiring. In `loadpair` side 1's bus lies above side 2's, so `outn`'s current runs one bus height and one met2 space further down its stub, 1.24 squares of met2 or 0.155 Ohm, and 483.4 uA through it gives 0.075 mV. Scaling the `outn` and `outp` wiring of the extracted `driver` to a thousandth leaves 0.016 mV.

The `yparams` deck reads both blocks' netlists, which define the four shared cells twice. ngspice keeps the first definition and warns, so a test holds the shared cells to the same text in both netlists.

The datasheet `doc/datasheet-sky130.md` gives every row of the specification at every corner, as the full sign-off that it names measured them on the extracted netlists of the sized recipe, and `make test` holds it to its own sign-off run line by line. It also gives the `offset` bench's systematic offset, with no mismatch, and each side's residual Cgd - Cx from the `yparams` bench at every corner. Every binding row holds at every corner. The thinnest is isolation at ss, 125 C with the resistors and capacitors high, where Cx sits at its high corner and both residuals are negative. The difference between the two sides' residuals is the coupling left unequal between them. The section Corner crossings gives the same rows at the corner crossings.

The supply falls short of (N + 1) iref because MT's drain sits lower than MR's. Against the schematic, whose figures at tt the table below gives, extraction takes about a fifth off the bandwidth at tt. At the same load resistance, 1 / (2 pi RL f) puts about 38 fF more on each output after extraction, mostly wiring, because both netlists hold the drawn junctions.

Each kind of figure is held at tt, on the schematic, to a second calculation in `tests/test_benches.py` that can disagree with the bench, because it takes its inputs from another run or from the kit's figures:

| figure | bench | second calculation | tolerance |
| --- | --- | --- | --- |
| `gain_db` | 18.272 dB | gm (RL \|\| ro) from the operating point: 6.686 mS times 1238.1 Ohm, 18.359 dB | 0.5 dB |
| `bw_mhz` | 920.1 MHz | 1 / (2 pi R C), with R the same 1238.1 Ohm and C = 139.27 fF (100 fF, M1's drain junction and gate overlap 20.67 fF, four load segment ends 8.75 fF, Cx2 9.86 fF), 923.0 MHz | 10 % |
| `k_min` | 3.8613 | the reference's Eq. (6) with gm, RD and RG from the operating point and the library, 3.7381 | 10 % |
| `y12_rejection_db` | 6.018 dB, with each Cx at half of Cgd | 20 log10(Cgd / \|Cgd - Cx\|) with Cgd read as sizing reads it (9.638 fF, +2 Im(Y12,dd)/w at 100 MHz from sizing's own deck on `driver_nocx`) and Cx from the kit's formula for the square MIM that comes nearest to half of it, sized as the study sizes its MIMs (1402 nm, 4.817 fF), 6.018 dB | 0.5 dB |
| `idd_ma` | 1.0968 mA | (N + 1) iref = 1.170 mA | 0.9 to 1.0 times it |

For the rejection, the block is built with each MIM sized to half of Cgd, because at the committed Cx the residual is too small to read from a second run. A planted bench bug in `tests/cases/planted/`, which a test applies to a copy of `yparams.sp`, forms Y12 of `driver` without the halving of Id. The copy reads -0.003 dB on the same block, and the second calculation rejects it.

Two further tests check the bench's own arithmetic and cannot disagree with it, so they count as consistency tests only. Rollett's k in Python from the Y entries that the deck prints at its least point gives the deck's 3.8613, and Cgd / |Cgd - Cx| from the deck's two +2 Im(Y12,dd)/w reads at the committed Cx (9.6378 / 0.2190 fF) gives its 32.872 dB.

The same tests run the benches on ideal blocks (transconductors, resistors and capacitors, no kit device) and hold each figure to its closed form. For `offset_mv` that is each side's share of the tail times its own load, +5.2 mV with RL1 10 Ohm above RL2 and -5.2 mV the other way round, and a deck run with no `driver` to simulate fails. A test fails one of them for a sweep that never reaches the 3 dB edge and for a block with no forward coupling, where `k_min` is undefined.

## Mismatch

The `mismatch` bench runs one fixed-seed mismatch sample of the extracted `driver` at tt_low. It prints the differential gain at 10 MHz, the least Rollett k from 10 MHz to 10 GHz and `pass`, 1 when the gain is at least 12 dB and k_min is above 1. At the operating point it also prints the tail current `tail_ua`, which is the current from `vdd` less the reference's, and the mean load resistance `rl_ohm`, which is the drop over both loads divided by that current. The bench senses the reference's current through a source of its own, and it reads only the block's ports, so both figures work on the extracted netlist, whose devices are renumbered. The bench feeds its output sources through 1 F, so each sample keeps its own operating point. A copy of the block holding the outputs, as `yparams` does, would draw its own mismatch and hold them at the wrong point. The `mismatch_yield` row takes the mean of `pass` over 40 samples.

After the SKY130 sign-off, `make test` runs `annulet mismatch --kit sky130`. It reads each sample's figures from the sign-off run and prints them, the worst gain and k_min, the yield and the sigma of the gain. It then holds each part of that sigma to its own second calculation (Design review of the plan, finding 20). The second calculation runs the schematic nine times at tt_low and carries three sources of mismatch into the gain:

| term | mismatch | gain's sensitivity |
| --- | --- | --- |
| mirror | MR's mean threshold against MT's, from the kit's matching constant and the fingers' areas, times MT's gm/Id | the gain's change per unit of ln Itail, with the reference current 5 % under and over |
| loads | the mean load resistance, from the kit's body and head constants over both sides' segments | the gain's change per unit of ln RL, with the loads 5 % shorter and longer and the tail current's part taken out |
| input pair | the mean threshold of the pair's fingers, and to second order its two sides and its fingers apart | the gain's change with every finger's threshold 2 mV lower and higher, and with the sides and two fingers of each side 10 mV apart |

The loads' sensitivity comes from runs because a longer load lowers M1's drain, and with it ro and gm. It is 3.66 dB per unit of ln RL at tt_low, as the command prints it, about 0.56 of the 6.57 dB that 20 log10(e) ro / (RL + ro) gives with ro and gm held at their values at tt (RL 1636 Ohm and ro 5092 Ohm in `doc/sizing-sky130.md`). The input pair's mean threshold moves the gain to first order through the tail node, which sets M1's drain-source voltage. Its sides and fingers apart move it to second order, and the pair's term comes out as large as the loads'.

The command measures each term from the samples and compares it with its estimate:

| term | measured from the samples | estimate |
| --- | --- | --- |
| mirror | the gain's regression on ln Itail, times the sigma of ln Itail | the mirror's term |
| loads | the sigma of ln RL, times the loads' sensitivity | the loads' term |
| remainder | the gain's sigma about the regression | the loads' and the input pair's terms together |

The command fails when any ratio lies outside 2/3 to 3/2. With 40 samples each measured term is 11 % to 13 % from its true value at one sigma, so a sound estimate falls outside in under 1 % of runs, while an estimate off by a factor of 2 falls inside in about 3 % at most. The command also fails when a sample is missing or when its gain, k_min, `pass`, tail current or load resistance is missing, garbled or, for the last two, not positive. With `--recipe` you hold the samples of a size of your own to that recipe's estimate, and with `--run` you read another run's folder, such as the one that `signoff sim signoff/driver-sky130.toml mismatch --corner tt_low --samples 40 --out FOLDER` writes.

Note that 40 samples cannot hold the loads' sensitivity or the input pair's term on their own. The loads' check takes its sensitivity from the estimate, because a regression on ln RL would be about 20 % off at one sigma, and the pair's term is held only together with the loads' in the remainder. Halving either passes, and two listed misses in `tests/test_mismatch.py` record this.

The figures below come from the full sign-off of commit 0a2250f, followed by `annulet mismatch --kit sky130` on its run. All 40 samples passed, with a worst gain of 17.686 dB and a worst k_min of 3.456. The gain's sigma was 0.0150 dB against 0.0179 dB from all three terms (input pair 0.0052 dB).

| term | measured | estimate | ratio |
| --- | --- | --- | --- |
| mirror | 0.0134 dB (1.360 % of tail current) | 0.0165 dB (1.500 %) | 0.815 |
| loads | 0.0041 dB (0.113 % of RL) | 0.0048 dB (0.130 %) | 0.871 |
| remainder | 0.0068 dB | 0.0070 dB | 0.967 |

The remainder is not the loads' alone. Against the loads' term by itself its ratio would be 1.42, near the band's upper edge, and the input pair's thresholds make up the difference.

## Sizing

`make size KIT=sky130` runs `annulet size --kit sky130`, which chooses four values of `recipes/driver-sky130.toml` from ngspice runs and writes them back, each line marked `# written by annulet size`: the input pair's gate length, `vcm`, the MIM side and RG's segment length. The rest of the recipe, the pair's fingers, the tail mirror and the loads, is set by hand and read as it stands. It also writes the whole table of the run into `doc/sizing-sky130.md`. `make test` runs the same command into `build/size/driver-sky130.toml` and fails unless that file equals the committed recipe, so the recipe in the repository is always the one the code chose. Sizing follows Annulet architecture, section Sizing:

| step | netlist | choice |
| --- | --- | --- |
| 1, 2 | schematic | For each gate length of 150, 180, 200 and 250 nm, `vcm` on a 10 mV grid from 0.9 to 1.5 V, for the most headroom (vds - vdsat) of the worse of MT and M1 at ss, 125 C, 1.62 V with the resistors low and high and at ff, 125 C, 1.62 V with them high. Then the shortest length whose gain keeps 13 dB (the row and the plan's 1 dB) at the fast, hot, low-supply crossing at all four resistor and capacitor pairings. |
| 3 | schematic and extracted | gm and the output resistance of M1 at tt from the operating point, and Cgd as +2 Im(Y12,dd)/w and Cdg as +2 Im(Y21,dd)/w at 100 MHz on `driver_nocx`, for the table |
| 4 | extracted `driver_nocx` | the square MIM side on the 5 nm grid, from 2 um to the widest top plate the block leaves room for, with the best worst-case `y12_rejection_db` over the sixteen corner crossings: ss and ff, hot and cold, each with the resistors and capacitors low and high. Each side's two MIMs are added to the extracted Y matrix as the kit's model gives them at that corner, so one run per corner judges every side. |
| 5 | extracted `driver_nocx`, drawn for each value | the largest RG of the E12 series from 680 Ohm to 4.7 kOhm whose least Rollett k from 10 MHz to 10 GHz keeps 1.2 with the resistors high, the capacitors high and low (Cgd - Cx of both signs) at all four device cases |

Step 4 takes the best worst case only among the sides that keep the rejection row (10 dB) at every crossing and the plan's aim (11.5 dB) at each sign-off corner that the sixteen cases hold. When no side keeps both, sizing fails and names the best side with its worst figure at the crossings and at the sign-off corners.

Steps 4 and 5 repeat until the MIM and RG they choose are those their extraction was drawn with. The sized recipe is then drawn, `driver` and `driver_nocx` are extracted, and the `ac`, `yparams` and `supply` benches run at the six sign-off corners and at the twelve crossings that the sign-off corners do not hold. Sizing fails when any binding row misses its limit at any of these cases, and prints a `MISS` line for each that names the row, the case and the figure. It also fails if the drawn block lies more than 0.5 dB of rejection or 15 % of k_min from the estimates of steps 4 and 5 at any case that both cover. Because `make test` runs sizing, a recipe that misses a row at a crossing fails `make test`. Every run is kept in `build/size/sky130/`, one folder per deck with its log.

`doc/sizing-sky130.md` gives every figure of the run that wrote it, on the sources of commit 287339d (141 simulations and 5 extractions in 189 s). What that run chose, and why:

- Length: 180 nm. At the fast, hot, low-supply crossing 150 nm falls below the 12 dB row with the resistors high, because M1's output resistance falls to about RL there. The longer gate costs some of the least bandwidth at the sign-off corners on the schematic.
- `vcm`: 1200 mV, which gives the most headroom to the worse of MT (at ss, 125 C with the resistors high) and M1 (at ff, 125 C, 1.62 V with them high).
- Readings at tt: the extracted Cdg is about three times the schematic's because the gate wiring's resistance delays gm (Annulet architecture, section The Y-parameter model).
- MIM: 2070 nm. Cgd at 1 GHz rises from the slow, cold cases to the fast, hot ones with the resistors high, so the best worst case lies at a crossing with the capacitors low, above the 10 dB row. The plan's aim of 11.5 dB is met at the sign-off corners but not at every crossing.
- RG: 4.7 kOhm, the top of the list, which k does not bind. The list stops at 4.7 kOhm, where RG loads a 50 Ohm source by about 1 %, because more buys little for a longer `biaspair`. The margin rests on the gate wiring's resistance that the extraction finds: on the schematic, which has none, the same sums at tt give a k_min below 1 with Cx at 0.7 and 1.3 Cgd.

The drawn, extracted block meets every binding row at every sign-off corner and every crossing, the tail current at both slow, hot corners lies within 0.2 % of its tt value, and the estimates of steps 4 and 5 lie within 0.5 dB of rejection and 15 % of k_min of the drawn block, the estimates of k below the drawn figures. The figures at the sign-off corners are those of the datasheet's sign-off.

Tests in `tests/test_sizing.py` hold each choice on fixed tables, with every worst case in several orders and each aim just met and just missed, and hold the confirmation, on stubbed bench figures, to fail on each row just past its limit at a crossing and at a sign-off corner, and hold sizing's reading of ngspice's output to fail on a missing, truncated, garbled or erroneous log. Three second calculations run at tt on the schematic: gm from the operating point against the `ac` bench's gain over RD (6.686 against 6.620 mS, within 5 %), Cgd from Y12 against BSIM's overlap capacitance of the pair's 40 um (9.64 against 9.85 fF, within 10 %), and the MIM's capacitance from the kit's model against the technology file's area and edge figures (within 2 %).

The sign-off configuration plants three circuit faults, each a patch in `tests/faults/sky130/` that changes the code, so layout and schematic change together and the patches still apply after sizing. `cx_to_own_drain` wires each MIM to its own side's drain line in the netlist and the drawing, and `y12_rejection_db` reads -6.52 to -4.63 dB over the six corners. `cx_doubled` doubles each MIM's length, and so its area, and the row reads -3.22 to 4.57 dB. Both are caught in the full sign-off on the sources of 287339d, which gave these figures. `tail_ratio_halved` halves N, and is not caught: the sized block still reads 12.51 dB of gain at ss_hot_rlow with N halved, over the 12 dB row, and its row `driver-sky130:faults:tail_ratio_halved` stays on the pending list. The design is not made weaker to catch it.

## Corner crossings

`make crossings KIT=sky130` runs `annulet crossings --kit sky130`, outside CI. It draws and extracts the committed recipe's block into `build/crossings/sky130`, then runs the `ac`, `yparams` and `supply` benches on the extracted `driver` and `driver_nocx` at 16 corner crossings: slow and cold (ss, -40 C, 1.62 V), fast and hot at low supply (ff, 125 C, 1.62 V), and the two sign-off extremes (ss, 125 C, 1.62 V and ff, -40 C, 1.98 V), each with the resistor and capacitor corners low and high. Each case's models are composed from the kit's combined library the way its own `hl` and `lh` sections compose theirs, with the device parameters of the case's process corner. Sizing's confirmation runs the same cases through the same code. The command prints the five binding rows at each crossing, each row's worst with its margin and every miss, exits with 1 on a miss or a failed run, and writes `doc/crossings-sky130.md`. `doc/crossings-sky130.md` gives every crossing of the run that wrote it, with the worst of each row and its margin. In that run every crossing meets every binding row, and the thinnest margin is that of `y12_rejection_db`, fast and hot at the low supply with the resistors high and the capacitors low.

## The Y-parameter model

`annulet.ymodel` holds the capacitive cross-coupling reference's equations (A 60 GHz CMOS Power Amplifier Using Capacitive Cross-Coupling Neutralization with 16 % PAE, section II, Eqs. (1) to (10)) for one side of the pair, `ymodel.y(pair, f, cx)`, and the general forms that take any two-port Y matrix: Rollett's k (`rollett`, Eq. 5), G_MA (`g_ma`, Eq. 7, which refuses a point where k < 1 and names its frequency) and G_MS (`g_ms`, Eq. 9). Sizing, the study and the benches' tests take k from `rollett`, so the project has one Rollett k.

The reference puts Cgd into Y21, but the kit's models give a Cdg of their own, and the extracted pair has a gate resistance between the gate line, where RG and Cx join, and the channel. The model's `Pair` therefore carries gm, Cgs, Cgd, Cdg, Cdb, RG, RD, the gate resistance and the gate line's own capacitance ahead of it. With Cdg = Cgd and neither of the last two it is the reference's form, and tests hold the closed forms (6), (8) and (10) equal to the general forms on Eqs. (1) to (4) at three points, one with Cx above Cgd, and one point of k, G_MS and G_MA to a hand calculation written out in the test.

`ymodel.extract` reads a `Pair` from the mixed-mode Y sweep of `driver_nocx`, each netlist on its own. The gate resistance delays all that lies behind it by tau = Rgate Cin, Cin being the channel's gate capacitance. Both Y12 and Y21 carry that delay, while Y11 gains a real part above 1/RG. The fit takes tau from the phase of Y12, Cin from Re Y11, and Cdg and gm from Y21 with the delay taken out, from 1 to 10 GHz, so the delay is counted once. A test adds 100 Ohm between each gate line and its device in the schematic and reads 99.9 Ohm back, with Cdg unchanged. The study's document gives the fit of the extracted `driver_nocx` at tt, its gate resistance in front of the channel's gate capacitance and a Cdg close to the schematic's. The Cdg that +2 Im(Y21,dd)/w reads at 100 MHz on the extracted netlist, about three times the schematic's, is mostly that delay, gm Rgate (Cgs + Cgd).

## The neutralization study

`make study KIT=sky130` runs `annulet study --kit sky130`. It repeats the reference's stability and gain figures on the block's input pair, and writes `doc/study-neutralization-sky130.md` with four PNG plots beside it. The study simulates the recipe's `driver_nocx` at tt with port sources, once as the schematic and once as the netlist that `signoff extract` writes. Cgd of each netlist is read from its own sweep without Cx (+2 Im(Y12,dd)/w at 100 MHz). Cx1 and Cx2 are placed as the kit's `sky130_fd_pr__cap_mim_m3_1`, sized by the kit's formula for 21 steps of Cx from 0 to 2 Cgd. The sweep runs from 10 MHz to 21.1 GHz at 40 points a decade. The Y-parameter model is fitted to each netlist's sweep without Cx and evaluated with each Cx. Every run is kept in `build/study/sky130/`, and the study fails unless each run with MIMs equals the run without them plus the MIMs' stamp at 1 GHz.

The model and ngspice must agree within a factor of 1.2 on k and G_MS at 100 MHz, 1 GHz and 5 GHz (read at 5.01 GHz) wherever |Cgd - Cx| >= 0.25 Cgd. Closer points are reported with their ratio and marked ill-conditioned. `make test` runs the study with `--check`, which fails on any judged point outside the factor. In the run that wrote the document every judged point agrees, and the document gives the worst ratio of k and of G_MS.

On the schematic, |Y12| is least and k peaks at Cx = Cgd within 1 % at all three frequencies, as the reference says. On the extracted netlist they move below Cgd as the frequency rises. The fitted gate resistance delays the channel's Cgd current, while Cx at the gate line is not delayed. Taking that resistance out of the model puts both back at Cgd, and setting Cdg equal to Cgd hardly moves them. The document gives each of these places and figures. `make study` writes the same document and plots again on a second run; only the named commit changes after a new commit.

## Inputs

The technology file `tech/sky130.toml` holds the manufacturing grid, the layers from the kit's layer properties, the project's subset of the kit's design rules (each with the kit's rule name in a comment), the cuts that join each conductor to the next as the kit's LVS deck joins them, the layer each label names, the LEF name of each metal, the layers a guard ring is closed on, the top plate of each MIM with its bottom plate's metal, the device names and the figures that sizing needs. Lengths are integers in nm. The loader rejects an unknown key, a missing key, a length off the grid and a kit that is not installed, with a message that names the file, the key and the reason.

The recipe loader refuses every value that the drawer could not draw or would draw against a rule, before anything is drawn, with the file, the key, the value and the limit with its rules. Each limit comes from the technology's rules in code:

| key | limit at the default recipe | what sets it |
| --- | --- | --- |
| `diffpair.finger_width` | at least 1200 nm, a multiple of 10 nm | three metal2 buses of one via1 row with their spacing (via.1a, m2.4, m2.2); an even number of grid steps keeps the turned cell's axis on the grid |
| `diffpair.finger_width` | at most 9730 nm | the drain ports within 3245 nm of the axis, where `cxpair`'s drain lines can continue them |
| `tailmirror.finger_width` | at least 1500 nm | the tail bus of two via1 rows in the upper half of the finger (via.1a, via.2, m2.4, m2.5) |
| `loadpair.length`, `biaspair.length` | at least 510 nm | 350 nm of resistor between the two heads' li, where Magic reads the body (poly.1a of P+ poly) |
| `cxpair.width` | at most 3455 nm | 1340 nm (capm.11) from the `inp` and `inn` lines at the block's edges, which stand beside the widest other cell |
| `cxpair.width`, `cxpair.length` | at least 1000 nm | capm.1 |

Lengths of 15, 100 and 150 nm, which shorted `outn`, `outp` and `vdd` through the heads before, now fail when the recipe loads. Tests hold each limit just past its edge and at it, and the recipes `tests/cases/driver-sky130-least.toml` and `driver-sky130-widest.toml` sit at the limits. `annulet views` and `annulet check` on both passed, and so did `signoff run signoff/driver-sky130.toml -D views=NAME --only drc,lvs,pex` (drc and pex 9 of 9, lvs open only on the two `tool:` rows) in this release.

`annulet views` draws every cell, with its netlist and LEF, before it writes any file, so a run that fails leaves its output folder as it was. A test fails a run at the third cell into a folder built before and finds every file unchanged.

## Commands

| target | result |
| --- | --- |
| `make views KIT=sky130` | GDS in `build/sky130/gds/`, SPICE in `build/sky130/spice/` and LEF in `build/sky130/lef/` for every drawn cell |
| `make check KIT=sky130` | the centroid, ring and crossing checks on every drawn cell, one line per cell and check, with the recipe the views were drawn from |
| `make redraw KIT=sky130 VIEWS=NAME` | the views in `build/NAME/` drawn again from the copy of the recipe that the folder holds, as each planted fault's build does |
| `make characterise` | the tail mirror's deck at the slow corner and the capacitor pair's at tt on the SKY130 recipe, in `build/sky130/characterise/tailmirror/` and `build/sky130/characterise/cxpair/` |
| `make size KIT=sky130` | sizing (section Sizing): writes the sized lines of `recipes/driver-sky130.toml` and the table into `doc/sizing-sky130.md`, with every run in `build/size/sky130/` |
| `make crossings KIT=sky130` | the 16 corner crossings on the extracted block, outside CI: the five rows at each and `doc/crossings-sky130.md`, with every run in `build/crossings/sky130/` |
| `make libraries` | the kit's two ngspice libraries compared on the extracted `driver` at tt, one device swapped at a time, outside CI, with every run in `build/libraries/sky130/` (`doc/model-libraries-sky130.md` describes it) |
| `make datasheet KIT=sky130` | the `offset` bench by `signoff sim` into `build/signoff/offset-sky130/`, then `doc/datasheet-sky130.md` from that run and the last full sign-off in `build/signoff/driver-sky130/` |
| `make study KIT=sky130` | the neutralization study: `doc/study-neutralization-sky130.md` and its plots, with every run in `build/study/sky130/`; `annulet study --check` fails on a judged point outside 1.2 |
| `make signoff KIT=<kit>` | `signoff run signoff/driver-<kit>.toml` on the built views |
| `make test` | the unit tests, sizing against the committed recipe, the study's agreement test, the views of the three sizes, the ring connectivity check, the geometry checks, the sign-off runs below, the pending list and a summary |

`make` installs the command `annulet` into `.venv/bin`, and `make views`, `make check`, `make characterise`, `make size`, `make study` and `make crossings` call it. `annulet --help`, `annulet -h` and `annulet` with no argument list its commands, `views`, `check`, `characterise`, `size`, `study`, `mismatch`, `crossings` and `datasheet`, one line each, and exit 0. `annulet COMMAND --help` lists the options of one command. An unknown command fails with exit status 2 and a message that names it. `annulet check` also exits with status 2, naming the folder, when its views folder or the `gds` or `spice` folder in it is missing. `make check` and `make redraw` take the views folder `build/$(VIEWS)/`, which is `build/<kit>/` unless `VIEWS` is given.

A file that is not there is named with the words `file not found`, for example `views: nothere.toml: file not found`. When the root holds no `tech/` folder, the message says so and names `--root`, as it does when you run `annulet` from outside the project without it.

`make test` prints the output of every step as it runs and ends with a summary, read from the logs that it keeps in `build/test/`:

| line | contents |
| --- | --- |
| `test: unit tests: ...` | pytest's own result line, with the counts of passed, failed and xfailed tests and the time |
| `test: listed misses: N xfailed` | the count of listed misses, followed by the name of each on a line of its own |
| `test: sign-off RUN: ...` | the last line of each sign-off run, for `sky130-small`, `sky130-own`, `sky130` and `ihp-sg13g2` |
| `test: stretch row KIT ROW: ...` | each stretch row as the kit's sign-off notes it, `met`, `missed` or `not measured`, with its figure |
| `test: sizing of KIT: ...` | the count of simulations and extractions that sizing ran and its time |
| `test: neutralization study of sky130: ...` | the count of the study's judged points within 1.2, with each point outside listed under it as `test:   OUTSIDE ...` |
| `test: mismatch of sky130: ...` | the yield of the 40 mismatch samples and the ratio of each term (mirror, loads and remainder) to its second calculation, with `no ... line` and a failed run for any line that the mismatch log lacks |
| `test: datasheet of sky130: ...` | the agreement of `doc/datasheet-sky130.md` with this run's SKY130 sign-off and `offset` run, or `differs from its run or could not be written`, after a line for each line that differs |
| `test: N pending rows` | the rows of `signoff/pending` |
| `test: N bench runs in the SKY130 sign-off` | one run per bench and corner, and one per mismatch sample |
| `test: make test took N s` | the run time |
| `test: FAILED` | printed when any step failed, including a pytest log with no result line, a sign-off log that does not end in a `SIGNOFF` line, sizing that fails or writes another recipe than the committed one, a planted fault of the size of one's own that is not caught, a datasheet that differs from its run, a stretch row that is not met and has no row `annulet:stretch:KIT:ROW` in `signoff/pending`, a met stretch row that still has one, and a pending stretch row that the sign-off does not report |

A test runs a copy of the script with pytest and signoff replaced by stubs, and holds the summary to these lines.

## Your own size

A size of your own is a copy of a recipe with your values, drawn, checked and signed off under a name you choose. Run the commands from the project's root after `make`, which puts `annulet` in `.venv/bin`:

    cp recipes/driver-sky130.toml mine.toml
    .venv/bin/annulet views --kit sky130 --recipe mine.toml --out build/mine
    .venv/bin/annulet check --kit sky130 --views build/mine
    signoff run signoff/driver-sky130.toml -D views=mine

`.venv/bin/annulet size --kit sky130 --recipe mine.toml --out build/size/mine` sizes it from its hand-set parts and writes the four sized lines back into `mine.toml` (`--write` names another file). A recipe whose hand-set parts cannot meet an aim fails with the step and the best figure it found, and leaves the file as it was. The keys of each table are described with their cells above. `annulet views` writes the GDS, SPICE and LEF of every cell and the benches' bias into `build/mine/`, with a copy of `mine.toml` in `build/mine/recipe/`. `annulet check` judges that folder with the recipe it was drawn from. It refuses a `--recipe` that differs from the copy, because checks of views drawn from another recipe would judge the wrong sizes, so edit `mine.toml` and draw the views again. `annulet views --kit sky130 --again build/mine` (or `make redraw VIEWS=mine`) draws the folder again from its copy. The sign-off configuration reads its views from `build/$views/`, so the output folder must lie in `build/` and `-D views` is given its name. An absolute folder is put after `build/` as it stands, so every check that reads a view fails with a line such as `layout of driver: there is no file build//<folder>/gds/driver.gds`, and the run ends in `SIGNOFF FAIL`.

`--root` names the project's root, the folder that holds `tech/` and `recipes/`, and defaults to the current folder. Both commands read `tech/<kit>.toml` under it, and `recipes/driver-<kit>.toml` when no `--recipe` is given. Their default views folder is `build/<kit>/` under it too. Give `--root` when you run `annulet` from another folder. The paths given to `--recipe`, `--out` and `--views` are taken from the current folder, not from the root.

A full sign-off of your own size fails `rebuilt`, and this is expected. The two `[[rebuilt]]` entries hold the built netlists and LEFs to those committed in `views/sky130/`, which are the default recipe's, so every view differs. The netlists of `guardring` and `taprow` differ only in their first line, which names the recipe. Every other check judges your size, and the benches take `vcm` and `iref` from its bias view. The run reports into `build/signoff/driver-sky130/`, as the default run does, and empties that folder first, unless you name another with `--out`.

Each planted fault's build is `make redraw KIT=sky130 VIEWS=$views`, so the patch reaches the views that the run judges, drawn from the recipe they were drawn with, and the ring faults judge them with `make check KIT=sky130 VIEWS=$views`. `tests/cases/driver-sky130-own.toml` is such a size of one's own, the committed recipe with the loads' segments 30000 nm long in place of 27205 nm. `make test` draws it into `build/sky130-own/` and runs `signoff run signoff/driver-sky130.toml -D views=sky130-own --only spec,faults`, which fails unless each Cx fault and each ring fault is caught on those views. A full sign-off of that size, `signoff run signoff/driver-sky130.toml -D views=sky130-own --out build/signoff/own-full` on commit 0a2250f, gave these results:

| check | result |
| --- | --- |
| `lock`, `lef`, `pex`, `drc` | pass |
| `rebuilt` | fails, 0 of 19 items, because every committed netlist and LEF differs from this size's |
| `lvs` | open, 12 of 14 items, with the two `tool:` rows of `guardring` and `taprow` |
| `spec` | open, 7 of 9 items. Every binding row holds at the six corners: `gain_db` 14.57 to 20.84 dB, `bw_mhz` 612.5 to 796.9 MHz, `y12_rejection_db` 12.66 to 27.91 dB, `k_min` 1.99 to 4.47 and `supply_ma` 1.091 to 1.095 mA, and `mismatch_yield` is 1. The two open items are the pending rows of the Verilog-A bench. |
| `faults` | open, 4 of 5 items. `cx_doubled` takes `y12_rejection_db` to -2.04 dB and `cx_to_own_drain` to -6.22 dB at ff_cold_rhigh, and both ring faults fail `make check` on `driver`. `tail_ratio_halved` is not caught, as on the committed size, and stays on the pending list. |
| `goals` | not applicable |

Its last line was `SIGNOFF FAIL driver-sky130 (not signed off): 4 passed; failed: rebuilt; open: lvs, spec, faults; not applicable: goals`, so `rebuilt` alone fails.

The second input-pair size (`tests/cases/driver-sky130-small.toml`, built into `build/sky130-small/`) exists to test the drawers and was never sized to the specification. Its gain and isolation fail at every corner, so a Cx fault cannot turn the isolation row from pass to fail on it, and signoff says so for each circuit fault. `make test` runs it with `--only drc,lvs,pex` for that reason.

## Python interface

Each cell is drawn by an object from `annulet.primitives`. `DiffPair`, `TailMirror` and `CxPair` take their table of a recipe, and the functions `load_pair` and `bias_pair` take theirs and return the two resistor pairs. `GuardRing` and `TapRow` take sizes that exist only here, a ring's inner width and height (`GuardRing(inner_width, inner_height)`, 5000 by 5000 nm when not given) and a tap row's length (`TapRow(length)`, 10000 nm when not given). Every object draws its layout with `draw(tech)` and gives its subcircuit with `netlist(tech)`. The example below runs from the project's root:

```python
from annulet import recipe, tech
from annulet.primitives import DiffPair, GuardRing, load_pair

sky130 = tech.load("tech/sky130.toml")
driver = recipe.load("recipes/driver-sky130.toml", sky130)

pair = DiffPair(driver.diffpair)
pair.draw(sky130).write_gds(sky130, "diffpair.gds")
print(pair.netlist(sky130))

ring = GuardRing(8000, 6000).draw(sky130)
ring.write_gds(sky130, "ring.gds")
print("ring", ring.bbox(["tap"]), "nm")
print("RL", round(load_pair(driver.loadpair).resistance(sky130), 1), "Ohm")
```

It writes `diffpair.gds` and `ring.gds`, prints the input pair's subcircuit, and ends with `ring (-290, -290, 8290, 6290) nm` and `RL 1638.3 Ohm`. Lengths are integers in nm. The loaders check their files as the commands do. `draw` returns the cell's rectangles and labels, `bbox` gives their extent on the layers named (or on every layer), and `write_gds` writes them as one top cell. `netlist` returns the subcircuit as `annulet views` writes it, without the first line that names the recipe. `resistance` is each side's resistance at the nominal corner with its segments in parallel. `make test` copies this block out of the README and runs it in a temporary folder that holds copies of `tech/` and `recipes/`, so the example stays in step with the library.

The five cells of the block and the block itself are drawn with their lower left corner at (0, 0). A ring is drawn around its hole, whose lower left corner is the origin. `GuardRing(5000, 5000)` spans -290 to 5290 nm on tap, li and met1, and its psdm -415 to 5415 nm. A tap row starts at (0, 0) on tap, li and met1, and its psdm reaches 125 nm beyond that on every side. `annulet views` moves the lower left corner of each cell, psdm included, to (0, 0), so the GDS of `guardring` spans 0 to 5.83 um.

## Sign-off

`signoff/driver-sky130.toml` and `signoff/driver-ihp-sg13g2.toml` include the locked specification (`signoff/driver-<kit>.limits.toml`, copied unchanged from the lock) and list all nine cells of the block. Cells that are not drawn yet fail, and each such failure is a row of `signoff/pending`.

`make test` makes four sign-off runs and one `signoff sim` run:

| run | last line | what it shows |
| --- | --- | --- |
| `signoff run signoff/driver-sky130.toml -D views=sky130-small --only drc,lvs,pex` | `SIGNOFF PARTIAL` | DRC, LVS and extraction of the second size. It is partial because `--only` leaves the other checks out. The drc, lvs and pex items of the drawn cells pass, except the two `tool:` rows for the `lvs` of `guardring` and `taprow`. |
| `signoff run signoff/driver-sky130.toml -D views=sky130-own --only spec,faults --out build/signoff/driver-sky130-own` | `SIGNOFF PARTIAL` | the specification and the planted faults on the views of a size of one's own (section Your own size), which fails unless both Cx faults and both ring faults are caught on those views |
| `signoff run signoff/driver-sky130.toml` | `SIGNOFF OPEN` | the full SKY130 sign-off at the default size, with every failure on `signoff/pending` |
| `signoff sim signoff/driver-sky130.toml offset --out build/signoff/offset-sky130` | none | the `offset` bench at the six corners, which the datasheet reads |
| `signoff run signoff/driver-ihp-sg13g2.toml` | `SIGNOFF OPEN` | nothing drawn yet, with every item on `signoff/pending` |

The summary at the end of `make test` gives the last line of each run. In the run of `.ci/run` on a clean clone of commit f153d37, held to two cores (`taskset -c 0,1`) while other runs shared the machine, it also counted 64 bench runs in the SKY130 sign-off (four benches at six corners and 40 mismatch samples), 141 simulations and 5 extractions in sizing (197 s of the whole) with no row missed, 48 of 48 judged points of the study within 1.2 (57 s), 40 of 40 mismatch samples passing with the mirror's, the loads' and the remainder's ratios at 0.815, 0.871 and 0.967, the datasheet in agreement with the sign-off, one stretch row missed (`cmrr_db`) and on the pending list, and 32 pending rows. The planted faults on the size of one's own took 188 s of spec and faults runs. It gave a run time of 739 s, within the plan's budget of 60 minutes.

Signoff's LVS matches every finger and segment, dummies included: in `diffpair` 16 fingers and 2 dummy gates, in `tailmirror` 2 MR fingers, 16 MT fingers and 2 dummy gates, in each resistor pair 8 segments and 2 dummy segments, in `cxpair` the 2 MIMs, and in `driver` all of these (38 MOS fingers, 20 resistor segments and 2 MIMs), which `driver_nocx` holds less the 2 MIMs. Signoff extracts `diffpair`, `tailmirror` and both blocks with resistance. The datasheet `doc/datasheet-sky130.md` gives, for each cell of its sign-off run, the devices and ports matched, the area, and the wiring's capacitance and resistor count.

Magic extracts a 1.41 um segment as `sky130_fd_pr__res_high_po_1p41` with its `l` only, and netgen matches it to the netlist's `sky130_fd_pr__res_high_po W=1.41 L=27.205`. The plan extracts `loadpair` and `biaspair` with capacitance only (Annulet architecture, section Sign-off), and signoff's help names Magic's resistance extraction on cells with no MOS as a trap. An extraction of both cells with `parasitics = "rc"` passed nonetheless. That run was `signoff run --only pex` on this release's default views, with a copy of the configuration that set both cells to `"rc"`, and it gave 14.19 fF and 204 resistors of wiring for `loadpair` and 14.19 fF and 190 resistors for `biaspair`.

Signoff's LVS refuses a cell with no device ("the schematic holds no device"). The `lvs` items of `guardring` and `taprow` therefore stay pending with a reason that starts with `tool:`, and the connectivity check stands in for them:

    python -m annulet.checks.connectivity --tech tech/sky130.toml --holes N GDS...

The option `--holes` is required. It gives the number of holes that each of tap, li and met1 must have (1 for a ring, 0 for a tap row). The check compares each of the three layers with it, and requires every hole of one layer to lie over a hole of the other two, so a ring that is cut in one place and slotted in another still fails. Each layer must also be one piece, joined to the next by contacts, with the `vss` label on the metal.

The project's table of design-review findings is in `doc/design_review.rst`.

## Extracted netlists

The netlists in `views/sky130/` are the schematic views, which hold no wiring. For figures at layout level, simulate the netlists that signoff extracts, as the benches do. Every sign-off run that includes `pex` writes one netlist per cell into `build/signoff/<run>/netlists/<cell>.spice`, where `<run>` is the configuration's name (`driver-sky130`). `signoff extract signoff/driver-sky130.toml CELL...` writes the same netlists into `build/extracted/` in a few seconds, without the other checks, from the views that `-D views=NAME` names (`build/sky130/` when not given). On this release's default views both gave the same text for `diffpair`, `loadpair`, `cxpair` and `driver`.

Each netlist is one flat subcircuit that Magic extracted from the GDS, with the schematic's port order. In `driver` the five cells appear as their devices and wiring, with no subcircuit of their own. A netlist holds these lines:

| lines | contents |
| --- | --- |
| `X` | every finger, segment and MIM, dummies included. A MOS finger is a `sky130_fd_pr__nfet_01v8` with `w` and `l` and the junction geometry of its drawn diffusion (`ad`, `as`, `pd`, `ps`), in um and um2, as the kit's subcircuits take them. A resistor segment is a `sky130_fd_pr__res_high_po_1p41` with its `l` alone and the substrate's net as third terminal. A MIM is a `sky130_fd_pr__cap_mim_m3_1` with its top plate first. |
| `Cw` | the wiring's capacitance in F between two nodes. The substrate is the `vss` net, except in `cxpair`. |
| `Rw` | the wiring's resistance in Ohm, present only in the cells extracted with resistance |

`signoff/driver-sky130.toml` extracts `diffpair`, `tailmirror`, `driver` and `driver_nocx` with `parasitics = "rc"`. `guardring`, `taprow`, `loadpair`, `biaspair` and `cxpair` take the library's `"c"`. In a `"c"` cell each net is one node, named after its port. In an `"rc"` cell each net is split into nodes that the `Rw` resistors join. One node keeps the net's own name (`outp`, or `tail` inside `driver`), and the others carry a suffix that Magic adds (`outp__label2xt1`). The devices sit on those inner nodes, so the wiring's resistance lies between a port and each finger. Probe a net at the node that carries its own name. Note that Magic puts each net's wiring capacitance on a few of its nodes, in equal shares. In the extracted `driver` all four of `inp`'s shares sit on metal near the port, but one of `inn`'s four sits on a gate node of the input pair (`inn__label6xt10`, the gate of `X3`), behind the gate poly's resistance. A figure that rests on the balance of the two inputs, such as the differential output that a common-mode input makes, therefore reads worse in this netlist than the drawing gives. No row of the specification reads such a figure, and `cmrr_db` takes the mean of the outputs.

`cxpair` has no `vss` port. Its capacitances to the substrate go to a node `untied_substrate`, which the netlist ties to SPICE ground through 1 mOhm (`Rsubstrate`) and through 1e15 Ohm (`Rfloat0`). The netlists of `guardring` and `taprow` hold nothing between `.subckt` and `.ends`.

The datasheet `doc/datasheet-sky130.md` gives the count of each kind of line in each netlist of its sign-off run, with the wiring's capacitance and the area of each cell.

An inner finger of `diffpair` reads `ad=0.7 pd=5.28` in its netlist. It shares a drain strip of 280 nm (a 170 nm contact with licon.11's 55 nm to the gate on each side) by 5 um with the next finger, and takes half of its area, 1.4 um2, and half of its perimeter, 10.56 um.

To simulate a netlist in a bench of your own, include the kit's combined library `libs.tech/combined/sky130.lib.spice` under `$PDK_ROOT/sky130A/`, the bias view `build/sky130/spice/bias.spice` (it sets `vcm` and `iref`) and the netlist, and place the subcircuit by its ports. Set the corner's temperature and `vdd` yourself, because the library sets neither. Each bench run of a sign-off keeps its deck and the netlists it read in `build/signoff/driver-sky130/spec/<bench>/<corner>/`, as `run.sp` and `cells.spice`, and the first lines of `run.sp` are the corner's model includes, which you can copy.

Signoff composes each corner from the files of the combined library. At `tt` and `tt_low` they are the files of the library's `tt` section, so `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` gives the same models. The library has no section that pairs ss or ff devices with low or high resistors and capacitors, so for the other four corners signoff takes the `ss` or `ff` section and puts the resistor and capacitor files of the `ll` or `hh` section in place of the nominal ones.

| corner | devices | resistors and capacitors | vdd | temperature |
| --- | --- | --- | --- | --- |
| tt | tt | nominal | 1.8 V | 27 C |
| tt_low | tt | nominal | 1.62 V | 27 C |
| ss_hot_rlow | ss | low | 1.62 V | 125 C |
| ss_hot_rhigh | ss | high | 1.62 V | 125 C |
| ff_cold_rlow | ff | low | 1.98 V | -40 C |
| ff_cold_rhigh | ff | high | 1.98 V | -40 C |

The quickest route to a bench's figures is signoff itself. `signoff sim signoff/driver-sky130.toml ac --corner tt` extracts `driver`, runs the `ac` bench on it and prints the figures that the datasheet gives at tt, in a few seconds. Without `--corner` it runs all six corners.

Note that the kit's other library, `libs.tech/ngspice/sky130.lib.spice`, which many ngspice and xschem set-ups take, gives the extracted `driver` more gain and less bandwidth at tt. Most of the bandwidth's difference comes from `sky130_fd_pr__res_high_po_1p41`, whose model in that library adds a sidewall term to the substrate capacitance and so puts more capacitance on each segment's end. The gain's difference comes from `sky130_fd_pr__nfet_01v8`, which that library models in size bins without drain or source resistance. `make libraries` runs this comparison, swapping one device at a time between the two libraries, and `doc/model-libraries-sky130.md` gives its figures with the run that made them. Signoff and every run of this project use the combined library.
