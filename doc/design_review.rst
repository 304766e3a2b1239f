Design review
=============

The table below holds one row for each case in which the plan would have
failed. Each row gives the failing case, its severity, the change made to the
plan and the test or run that shows the change holds. Rows 1 to 10 follow the
first ten findings of Design review of the plan. Rows 11 and 12 come from its
section Second review, which gives no severity, so they are rated on the same
scale (blocker, serious, minor). Rows 13 to 17 come from its section Review of
the block floorplan and rows 18 to 27 from its section Review of the sizing,
model and mismatch steps, each keeping the severity that its section gives it.
Row 28 comes from a measurement of the extracted block's output offset with
both inputs at ``vcm``, and row 29 from the datasheet's table of each wiring
capacitance beside its mirror image's, both rated on the same scale.

So far the project holds the SKY130 technology file and its loader, the
SKY130 device drawer, the primitives ``guardring``, ``taprow``,
``diffpair``, ``tailmirror``, ``loadpair``, ``biaspair`` and ``cxpair`` with
their netlists, the block ``driver`` and its reference ``driver_nocx``, the sign-off configurations, the pending list, a
connectivity check of the guard ring and the tap row, the LEF writer, the
centroid, ring and crossing checks with the two SKY130 ring faults,
characterisation runs of the tail mirror and the capacitor pair, sizing in
code (``annulet size``) and the circuit faults ``cx_to_own_drain`` and
``cx_doubled``, the Y-parameter model (``annulet.ymodel``) and the
neutralization study on SKY130 (``annulet study``), the mismatch and
common-mode benches, the SKY130 corner crossings (``annulet crossings``), the
offset bench and the SKY130 datasheet (``annulet datasheet``).
The primitives are drawn
to the block's floorplan (Annulet architecture, section The block). Rows 1,
2, 3, 5, 7, 10, 12, 14, 15, 16, 17, 18, 19, 20, 21, 22 and 28 are tested
on SKY130, and rows 4, 6, 13, 26 and 29 in part. For
every other row, the last column names the later part of the order of work
that brings the test. Until that part lands, the rule stands in the plan but
nothing checks it, and its rows stay on the pending list.

When you build a part, you add the tests that its rows name and remove those
rows from the pending list in the same change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The plan read the per-side residual as dC = -2 Im(Y12,dd)/w, which
       returns Cx - Cgd, because M1's drain is ``outn``. Its example of
       1.97 fF for a 16 um nfet_01v8 also lacked the factor 2. A drain drive
       of that device gives 3.91 fF. Sized to 1.97 fF, Cx falls on the
       smallest MIM (2.64 fF) and isolation is 9 dB at tt, below the 10 dB
       row.
     - blocker
     - The plan states the sign of every Y term and uses
       dC = Cgd - Cx = +2 Im(Y12,dd)/w, with 3.9 fF per side for the 16 um
       device (Annulet architecture, section The driver stage).
     - Unit tests on an ideal pair of 4 mS transconductors with 4 fF from
       each gate to its own drain expect +4.00 fF with no Cx, 0 with
       Cx = Cgd and -4.00 fF with Cx = 2 Cgd. The 16 um device must read
       3.9 fF ± 5 %. Both are built: ``test_per_side_residual_on_an_ideal_pair``
       in ``tests/test_sizing.py`` reads +4.00, 0 and -4.00 fF from sizing's
       own read-out, and ``test_single_16_um_device_by_drain_drive`` reads
       3.95 fF from the device at tt.
   * - 2
     - The SKY130 MIM moves with its area capacitance (± 11.5 %) and its edge
       growth (dw 0.15 ± 0.095 um), so a 1.25 um MIM swings +27 % and -23 %
       between the cap corners while Cgd moves about 4 % from ss to ff. With
       Cx matched at tt, a schematic probe of a 24 um pair gave 9.1 dB
       isolation at ss, 125 C, cap high, against the 10 dB row. Centring Cx
       between the extremes gave 10.5 to 13.6 dB.
     - blocker
     - Sizing picks the MIM with the best worst-case isolation over the
       ss/cap-high and ff/cap-low corners on the extracted netlist. Each Cx
       is at least 2 um on a side, the pair is about 40 um per side, and the
       target is 11.5 dB (Annulet architecture, section Sizing). Row 17
       widens the two corner pairings to all four.
     - The ``yparams`` bench at ss_hot_rhigh and ff_cold_rlow on the
       extracted block, printed by sizing with its margin, and
       ``y12_rejection_db`` at every sign-off corner. Built: ``annulet size``
       takes the MIM over all sixteen corner crossings on the extracted
       ``driver_nocx`` and prints every row with its margin at the six
       sign-off corners and the crossings on the drawn block (Sizing of the
       driver stage, SKY130). The sign-off row holds at every corner.
   * - 3
     - No step of the plan set RG, although k at 10 GHz falls as RG rises
       (k_min of 2.2, 0.95 and 0.51 for RG of 2, 5 and 10 kOhm at ff,
       -40 C, cap low). The model also put Cgd into Y21, while the kit gives
       Cdg = 7.3 fF against Cgd = 3.9 fF for the same device. With a large
       RG the model and ngspice then differ by a factor of 1.27 at Cx = 0
       and 0.71 at Cx = 2 Cgd at 5 GHz, outside the allowed 1.2.
     - serious
     - Sizing bounds RG from the reference's Eq. (6) with the worst residual
       at 10 GHz and writes it into the recipe. The model takes Cdg as its
       own parameter and gives the reference's form (Cdg = Cgd) beside it
       (Annulet architecture, sections Sizing and The Y-parameter model).
       Row 14 replaces the bound from Eq. (6).
     - ``yparams`` at tt with Cx at 0.7 and 1.3 Cgd must keep k_min above 1
       at the sized RG, and the study at the sized RG must keep every
       well-conditioned point within 1.2. The first is built:
       ``test_k_min_with_cx_off_cgd_at_the_sized_rg`` in
       ``tests/test_sizing.py`` adds the two MIMs to the extracted
       ``driver_nocx``'s Y matrix at tt and reads 2.09 and 1.58. On the
       schematic, which has no gate resistance, the same sums give 0.44 and
       0.22 at the sized 4.7 kOhm, so the margin rests on the gate wiring's
       resistance that the extraction finds. The second is built too:
       ``make study KIT=sky130`` at the sized RG of 4.7 kOhm judges 48
       well-conditioned points, schematic and extracted, and all lie within
       1.2 (worst 0.982 for k and 1.002 for G_MS), and ``make test`` runs it
       with ``--check`` (Neutralization study, SKY130).
   * - 4
     - A ring with one segment deleted merges into one polygon with no hole,
       which is what a ``taprow`` is. Two rings that share a side merge into
       one polygon with two holes, and a side that touches only at a corner
       merges closed. A check that looks only at the rings it finds passes a
       cell whose ring was removed.
     - serious
     - The ring check starts from the devices. Every MOS gate and resistor
       body must lie in the hole of exactly one ring, closed on the tap layer
       and on its metal, merged so that a corner-only contact does not close
       it. The check prints ``ring open`` or ``ring missing``, and the fault
       ``ring_removed`` is added (Annulet architecture, section Geometry checks).
     - In ``tests/test_rings.py``: ``test_tap_row_alone_passes``,
       ``test_deleted_side_fails_open``,
       ``test_gap_of_one_grid_step_fails_open``,
       ``test_corner_only_contact_fails_open``,
       ``test_shared_side_passes``, ``test_no_ring_fails_missing`` and
       ``test_ring_removed_between_neighbours_fails_missing``. On the drawn
       block, ``test_ring_removed_from_the_block_fails_missing`` in
       ``tests/test_driver.py`` removes the ring of ``diffpair`` from
       ``driver`` and the check calls it missing. The
       resistor bodies of ``loadpair`` and ``biaspair`` are held by
       ``test_built_pair_guards_every_body``,
       ``test_pair_with_a_deleted_ring_side_fails_open`` and
       ``test_pair_without_its_ring_fails_missing`` in
       ``tests/test_resistor_checks.py``. On
       SKY130 the faults ``ring_segment_deleted`` and ``ring_removed`` run
       ``make check KIT=sky130`` in the sign-off's ``faults`` check. Two
       cases fail and are listed misses on the pending list: a removed ring
       among three neighbouring rings is called open, and met1 of the ring's
       net crossing a gate makes a closed ring read as open. The SG13G2
       faults come with the SG13G2 primitives.
   * - 5
     - MR and MT share the gate net ``ibias``, so a centroid check that
       groups devices by gate net sees the tail mirror as one device. A
       mirror with every MT unit on one side then passes with nothing
       compared. The same check asked ``cxpair``, which holds one MIM per
       side, for coincident centroids and dummies, so a correct cell failed.
     - serious
     - Devices are named by all their terminal nets. ``cxpair`` is held to
       mirror symmetry of its two MIMs and to the crossing check (Annulet
       architecture, section Geometry checks).
     - In ``tests/test_centroid.py``:
       ``test_tail_mirror_sharing_its_gate_net_passes`` and
       ``test_tail_mirror_with_one_unit_moved_across_fails``, on a row drawn
       like the tail mirror, with MR and MT on one gate net. On the drawn
       ``tailmirror``, ``test_built_tail_mirror_passes`` and
       ``test_tail_mirror_with_one_unit_moved_across_fails`` in
       ``tests/test_resistor_checks.py`` do the same. In
       ``tests/test_cxpair.py``, ``test_built_cxpair_is_mirror_symmetric``
       passes the drawn ``cxpair`` at both sizes, and
       ``test_mim_one_grid_step_off_fails`` moves either top plate by one
       grid step to the left and to the right, each of which fails with
       ``mirror unequal``. ``test_mim_centres_by_hand`` compares the two MIM
       centres with a hand calculation from the drawing's dimensions.
   * - 6
     - With the schematics read from the committed views, a recipe patch
       changed only the GDS, so signoff's extraction stopped at the LVS
       match. That is an error, not a catch. An odd tail ratio cannot be
       halved and still drawn symmetric, and a fault is judged only where its
       row passes without it.
     - serious
     - The schematics are read from ``build/<kit>/spice/``, which
       ``make views`` writes as each fault's build, and ``[[rebuilt]]``
       holds the committed views equal to them. N is a multiple of 4. The
       ring faults run ``make check KIT=<kit>`` (Annulet architecture, section
       Sign-off).
     - ``signoff run --only faults`` on each kit must report every fault as
       caught and none as an error. On SKY130 the two ring faults run in
       every sign-off. A tail ratio that is no multiple of 4 is refused by
       the recipe loader (``test_value_just_past_a_limit_fails`` in
       ``tests/test_recipe.py``, with a ratio of 6) and by ``tailmirror``
       itself (``test_ratio_not_a_multiple_of_four_is_refused``). On SKY130
       ``cx_to_own_drain`` and ``cx_doubled`` run in every sign-off and are
       caught by ``y12_rejection_db``, and ``tail_ratio_halved`` runs too and
       is not caught (row 22). The SG13G2 faults come with the SG13G2 block
       step.
   * - 7
     - The lock held no ``signoff/pending``, which signoff reads as an empty
       list. Nothing could be pending, so every run would fail until the
       whole plan was built.
     - serious
     - The lock holds ``signoff/pending`` with every row the plan allows at
       this stage. A locked ``NAME:*`` row lets the project list
       ``NAME:CHECK:*`` rows (Annulet architecture, section Pending list).
     - Tested since the first landing. ``make test`` on a clean clone, with the
       lock beside it, shows ``lock`` as PASS and the verdict OPEN, not
       FAIL, for both kits.
   * - 8
     - The first step of the order of work held about 13 deliverables, and
       the IHP step repeated the whole SKY130 effort in one issue.
     - serious
     - The order of work has 14 steps of about three hours each, and each
       ends by removing named rows from the pending list (Annulet architecture, section
       Order of work).
     - The closing run of each step must show its rows gone from the pending
       list and its items passing. The test belongs to the closing run of
       each later step.
   * - 9
     - Each SKY130 run spends 6.7 s loading the kit's models, while the
       block's AC sweep takes under a second. A timed ratio inside sign-off
       therefore measures model loading, not the Verilog-A model.
     - minor
     - The timed budget is dropped. The ``va`` deck contains no kit device,
       and speed is measured outside CI as a ratio (Annulet architecture, section
       Budgets). Row 11 narrows this rule.
     - A unit test that the ``va`` deck instantiates no kit device. Not
       built yet. The test belongs to the Verilog-A step.
   * - 10
     - A p+ tap ring drawn with gdstk passed signoff's DRC (Magic's full
       rules and the KLayout deck) and extraction, but its ``lvs`` item
       failed with "the schematic holds no device". ``guardring`` and
       ``taprow`` hold no device, so the command cannot match them to a
       netlist. A two-finger nfet drawn the same way, with its port labels as
       text on the metal's label datatype, matched.
     - serious
     - The ``lvs`` items of ``guardring`` and ``taprow`` stay as pending rows
       whose reason starts with ``tool:`` and quotes the message. The ring
       check and a connectivity test of the ring stand in, and the LVS of
       every cell with devices checks the rings inside it (Annulet architecture, section
       Primitives).
     - Tested since the first landing. The ``lvs`` items of ``guardring``
       and ``taprow`` are pending rows whose reason starts with ``tool:``.
       The connectivity check (``python -m annulet.checks.connectivity``)
       stands in. It requires the tap, li and met1 of the guard ring and of
       the tap row to form one net labelled ``vss``, and each of the three
       layers must have the hole count that its required ``--holes`` option
       gives (1 for a ring, 0 for a tap row). A case with one side cut on
       metal must fail. ``make test`` also runs the check on the built
       ``guardring`` and ``taprow``. The ring check joins it when that part
       lands.
   * - 11
     - From the second review of the plan. The ``va`` bench must compare the
       model with the extracted block, but its deck may hold no kit device,
       so it can only compare with a stored figure. If the model is fitted at
       an extracted gain of 14.0 dB and the loads are later resized so that
       the extracted gain falls to 12.5 dB, the bench still compares 14.0
       with 14.0 and prints 0 dB. The row passes with a true error of 1.5 dB
       against its 0.5 dB limit. ``[[rebuilt]]`` does not catch this,
       because it holds only the SPICE and LEF views, not the fitted
       parameters.
     - serious
     - The ``va`` bench simulates the current extracted ``driver`` in every
       sign-off, in a second deck if needed, and computes
       ``va_gain_err_db`` and ``va_bw_err_pct`` from that result. The test
       for no kit device applies only to the model's own deck (Annulet
       architecture, sections Sign-off and Budgets).
     - Not built yet. The case is on the pending list under the Verilog-A
       rows, and its test belongs to the Verilog-A step.
   * - 12
     - From the second review of the plan. The corner crossings run only
       ``ac``. At fast devices, 125 C and 1.62 V with high resistors and low
       capacitors, Cx is about 0.98 x 0.81 = 0.79 of the nominal Cgd, and
       sign-off runs ff only at 1.98 V and -40 C. Low threshold, low supply
       and a larger load drop push the pair towards triode, which raises
       Cgd. A rise of 16 % gives a residual of (1.16 - 0.79)/1.16 = 0.32,
       or 9.9 dB of isolation, which misses the 10 dB row while the gain can still pass 12 dB. The crossings then
       count as closed. The crossings also run in the step before the SG13G2
       block exists, and the SG13G2 block step does not list them.
     - serious
     - ``ac``, ``yparams`` and ``supply`` run at every crossing on the
       extracted netlists, with the resistor and capacitor corners crossed
       too. The SG13G2 crossings belong to the SG13G2 block step (Annulet
       architecture, sections Corner crossings and Order of work).
     - Not built yet. The case is on the pending list under the crossings
       rows, and its runs belong to the crossings step on SKY130 and the
       SG13G2 block step on SG13G2. A single-device probe (ngspice,
       nfet_01v8 40 um / 0.15 um nf 8, drain drive at 100 MHz) with the gate
       held at 0.9 V and source and body at 0 V gave a Cgd of 9.85 fF at
       tt, 27 C, Vd 1.2 V, 10.28 fF at ff, 125 C, Vd 0.6 V and 10.29 fF at
       ff, -40 C, Vd 1.3 V. The hot case is 0.05 % below the cold one. The device stayed in saturation at
       all three points (vdsat at most 0.21 V), so the probe shows no rise
       at these biases and neither confirms nor rules out the case. Sizing
       now runs ``ac``, ``yparams`` and ``supply`` at all sixteen crossings
       on the drawn, extracted block. At ff, 125 C, 1.62 V with the resistors
       high and the capacitors low Cgd rises to 11.23 fF, against 9.31 fF at
       ss, -40 C (both read at 1 GHz), and isolation reads 10.81 dB, the block's thinnest figure, with
       the MIM centred over all sixteen (Sizing of the driver stage, SKY130).
       ``make crossings KIT=sky130`` runs the same three benches at the
       sixteen crossings outside CI and writes Corner crossings, SKY130:
       every crossing meets every binding row, and the thinnest figure is
       that isolation of 10.81 dB. ``tests/test_crossings.py`` holds the
       command to fail on a miss just past each limit, a failed deck and a
       missing or garbled log.
   * - 13
     - The floorplan routes ``outn`` and ``outp`` through ``cxpair`` on their
       way up to ``loadpair``. The plan built ``driver_nocx`` by leaving the
       whole ``cxpair`` instance out, so both drains were cut off from their
       loads. Its LVS would fail, and the isolation row would divide by the
       \|Y12\| of a stage that does not work.
     - blocker
     - ``driver_nocx`` drops only the two MIM devices, that is their top
       plates and the cuts onto them. Every route of ``cxpair`` stays, so the
       drains keep their loads and the reference carries the same routing
       coupling as the block (Annulet architecture, section The block).
     - Signoff's LVS matches ``driver_nocx`` (58 devices, 8 ports), with
       each drain on its load, and
       ``test_reference_differs_only_by_the_mims`` in ``tests/test_driver.py``
       holds its drawing to ``driver``'s less the two top plates and the 32
       via3 cuts onto them. The ``supply`` bench's current of
       ``driver_nocx`` against ``driver``'s is not compared yet.
   * - 14
     - The plan bounded RG with the reference's Eq. (6). With the residual of
       2.32 fF at ss/cap-high and a gm of 5.5 mS, that equation gives
       1.2 kOhm, not the 5 kOhm the plan named. Eq. (6) also has no Cdg
       term, so with Cdg above Cx the k at the bound falls below 1. The
       review's schematic ngspice run of the 40 um pair at ss, 125 C, 1.62 V
       gave k_min = 0.28 with RG = 5 kOhm and 1.72 with RG = 1 kOhm.
     - serious
     - Sizing bounds RG with the general Rollett k of the extracted Y matrix.
       It tries both signs of the residual and takes RG at its high corner.
       The Y-parameter model carries the gate resistance that lies behind the
       extracted Cdg (Annulet architecture, sections Sizing and The
       Y-parameter model).
     - ``k_min`` at every sign-off corner and at the four pairings of device
       and passive corners, printed by sizing with its margin. Built:
       ``annulet size`` reads k_min for every RG it tries on the extracted
       ``driver_nocx`` with the resistors high and Cgd - Cx of both signs,
       and prints k_min at every sign-off corner and crossing of the drawn
       block. ``choose_rg`` is held to k just above and just below the aim and
       1 at one pairing in ``tests/test_sizing.py``. The gate resistance in
       the model belongs to the Y-parameter model (row 21).
   * - 15
     - In ``loadpair``, a trace that starts at ``outn`` runs through the poly
       body of RL1, across the ``vdd`` strap and through RL2 to ``outp``. The
       two labels then share one net with one set of shapes, so any routing
       difference between the sides passes. ``biaspair`` and the block have
       the same path through their resistors.
     - serious
     - The crossing check cuts poly at every resistor body and diffusion at
       every gate, the way the kit's LVS deck separates nets, and fails a
       pair whose two labels end up in one net (Annulet architecture, section
       Geometry checks).
     - ``test_loadpair_with_one_grid_step_more_on_outn_fails`` in
       ``tests/test_crossing.py`` fails a ``loadpair`` with 5 nm more of
       met2 on ``outn``, and ``test_loadpair_passes`` passes the drawn one.
       ``test_both_labels_of_a_pair_on_one_net_fail`` fails a pair whose two
       labels share one net. The shared reader cuts poly at every poly.res
       marker, so the two heads of a segment are two nets
       (``test_resistor_marker_cuts_poly_into_two_heads`` in
       ``tests/test_gds.py``, and without the marker
       ``test_resistor_without_marker_joins_its_heads``). ``make check
       KIT=sky130`` runs the crossing check on ``loadpair`` and ``biaspair``
       at both sizes, and both pass.
   * - 16
     - The two branches of ``cxpair`` overlap where they cross, so they must
       be on different layers there. A reflection about the axis maps the
       crossing onto itself with both branches on one layer. A check that
       held the cell equal to its own mirror image would therefore ask for
       the branches to be shorted.
     - minor
     - ``cxpair`` is a mirror image everywhere except at the crossing. There
       each branch changes layer as often as the other and has the same
       length on each layer. The crossing check holds the area on each
       conducting layer and the cut count on each via layer equal. It prints
       the perimeters without a limit, because a drawn example of this
       crossing had perimeters that differ by two wire ends. The block's
       ``yparams`` bench prints the residual of each side, so that unequal
       coupling at the crossing shows (Annulet architecture, sections The
       block and Geometry checks).
     - The crossing check passes the drawn ``cxpair`` at both sizes
       (``test_built_cxpair_crossing_is_equal`` in ``tests/test_cxpair.py``)
       and ``make check KIT=sky130`` runs it on ``diffpair``, ``loadpair``,
       ``biaspair`` and ``cxpair``. In ``tests/test_cxpair.py``,
       ``test_one_grid_step_of_wire_fails`` and ``test_extra_channel_cut_fails``
       add 5 nm of met3 or one via3 cut to either branch of the crossing, in
       both orders. In ``tests/test_crossing.py``,
       ``test_mirror_image_routes_pass``, ``test_one_grid_step_longer_fails``,
       ``test_one_extra_cut_fails``, ``test_missing_label_fails``,
       ``test_missing_gds_fails``, ``test_truncated_gds_fails`` and
       ``test_layer_the_technology_does_not_name_fails`` hold the check
       itself, ``test_symmetric_crossing_passes_with_unequal_perimeters``
       passes a crossing whose perimeters differ, and
       ``test_area_and_perimeter_of_an_l_route_by_hand`` compares one area
       with a hand calculation. In the drawn ``cxpair`` the perimeters happen
       to be equal as well. The residual of each side from ``yparams`` is
       printed by ``annulet size`` at every sign-off corner and crossing of
       the drawn block: +0.03 and +0.02 fF at tt, and the two sides within
       0.05 fF of each other everywhere (Sizing of the driver stage, SKY130).
   * - 17
     - Sizing centred Cx over ss/cap-high and ff/cap-low only. The review's
       schematic run gave a Cgd of 9.90 fF at ss, 9.79 fF at tt and 9.69 fF
       at ff, which falls from slow to fast, while the extracted probe in the
       plan rose (9.996, 10.38 and 10.77 fF). If the schematic trend holds,
       the worst pairings are ss/cap-low and ff/cap-high, which sizing never
       ran. The same run put the tail node at 0.08 V at ss, 125 C with
       ``vcm`` at 0.9 V, so the tail device was in triode.
     - minor
     - Sizing takes the worst isolation over all four pairings of device
       corner and cap corner. It sets ``vcm`` for the tail device's headroom
       at the slow corner and for M1's at the fast, low-supply corner. The
       probe figures serve only as a guide (Annulet architecture, section
       Sizing).
     - Sizing's printed table must list all four pairings, and the
       ``supply`` bench at ss, 125 C must show the tail current within 5 % of
       its tt value. Built: ``annulet size`` takes the MIM over all sixteen
       crossings, which hold the four pairings with the resistors crossed
       too, and prints the tail current (supply less the reference) at both
       slow, hot corners against tt, within 0.3 % of it (Sizing of the driver
       stage, SKY130). ``make characterise`` gives MT's saturation voltage
       at the slow corner, and ``test_saturation_voltage_against_the_overdrive``
       in ``tests/test_characterise.py`` holds it to 0.7 to 1.0 times the
       overdrive.
   * - 18
     - Sizing set ``vcm`` from M1's headroom at ff, -40 C, 1.98 V, the fast
       corner with 0.36 V more supply than the fast, hot, low-supply
       crossing. A probe of the drawn cells read 11.1 dB of gain at ff,
       125 C, 1.62 V, below the 12 dB row, because M1 nears triode there and
       its output resistance at L = 0.15 um falls to about RL.
     - serious
     - M1's headroom is bounded at ff, 125 C, 1.62 V with the resistors high,
       and ``vcm`` and the pair's length are sizing's knobs for that crossing
       (Annulet architecture, section Sizing).
     - ``annulet size`` chooses ``vcm`` for the greatest headroom of the
       worse of MT and M1 at ss, 125 C, 1.62 V with the resistors low and
       high and at ff, 125 C, 1.62 V with them high, and prints MT's and M1's
       vds - vdsat at each. It then takes the shortest pair length that keeps
       13 dB at the fast, hot, low-supply crossing at all four passive
       pairings: 150 nm gives 11.36 dB there and 180 nm 16.20 dB on the
       schematic. The drawn block keeps 15.98 dB there (Sizing of the driver
       stage, SKY130). ``test_vcm_with_the_tail_device_just_in_and_just_out_of_saturation``
       and ``test_length_just_under_the_aim_is_passed_over`` hold the two
       choices.
   * - 19
     - The corner crossings gave the fast, hot, low-supply case one passive
       corner and crossed the passives only at the sign-off extremes. The
       worst case for isolation, ff, 125 C, 1.62 V with the resistors high and
       the capacitors low, where Cgd is highest and Cx lowest, never ran.
     - serious
     - Each of the four device cases (slow and cold, fast and hot at low
       supply, and the two sign-off extremes) runs at all four resistor and
       capacitor pairings (Annulet architecture, section Corner crossings).
     - ``make crossings KIT=sky130`` prints the 16 cases and writes them
       into ``doc/crossings-sky130.md`` (Corner crossings, SKY130). Every
       crossing meets every binding row; isolation is thinnest exactly at ff,
       125 C, 1.62 V with the resistors high and the capacitors low, 10.81 dB
       against the 10 dB row, and k_min at ss, -40 C with the passives high,
       1.79. Sizing runs the same cases in its confirmation. The SG13G2
       crossings belong to the SG13G2 block step.
   * - 20
     - The check of the mismatch bench's gain spread was to be a Pelgrom
       estimate from the input pair's area. A gm mismatch between M1 and M2
       moves the differential gain only to second order, so that estimate
       disagrees with a correct bench, and the test would fail a good design
       or be loosened until it meant nothing.
     - serious
     - The second calculation takes the mirror's mismatch (MR against MT)
       through the gain's dependence on the tail current, and adds the
       mismatch of the mean load resistance (Annulet architecture, section
       Sign-off). The input pair enters through its mean threshold, which
       moves the tail node and so M1's drain, and to second order through
       its sides and fingers apart.
     - ``annulet mismatch --kit sky130``, which ``make test`` runs after the
       SKY130 sign-off, holds each term to its own estimate and fails outside
       2/3 to 3/2: the gain's regression on the samples' tail current against
       the mirror's term, the spread of their mean load resistance against
       the loads' term, and the gain's remainder about the regression against
       the loads' and the input pair's terms together. In the spec run of
       ``signoff run signoff/driver-sky130.toml --only spec`` on this release
       the ratios were 0.872, 0.873 and 1.047. ``tests/test_mismatch.py``
       fails the estimate with either the mirror's or the loads' term left
       out or halved. Two cases stay listed misses, because 40 samples cannot
       hold them: the loads' sensitivity and the input pair's term on its
       own, each halved, still pass.
   * - 21
     - The gate resistance behind the extracted pair adds gm Rg Cg to
       +2 Im(Y21,dd)/w, the same term that Cdg gives. The extracted 62 fF is
       mostly that sum (sizing reads 65.6 fF on the extracted
       ``driver_nocx`` against 21.5 fF on the schematic), so a model that
       takes it as Cdg and adds the gate resistance as well counts the delay
       twice.
     - serious
     - Cdg and the gate resistance are fitted together over frequency, from
       Re Y11 and the phase of Y21 between 1 and 10 GHz (Annulet
       architecture, section The Y-parameter model).
     - ``annulet.ymodel.extract`` takes the gate's delay from the phase of
       Y12, the channel's capacitance from Re Y11 above 1/RG, and Cdg and gm
       from Y21 with the delay taken out, from 1 to 10 GHz. In
       ``tests/test_ymodel.py``, ``test_fit_recovers_a_known_gate_resistor``
       adds 100 Ohm between each gate line and its device in the schematic
       ``driver_nocx`` and reads 99.9 Ohm (0 without it), and
       ``test_fit_does_not_count_the_delay_twice`` holds Cdg to the same
       21.34 fF with and without the resistor. ``test_fit_recovers_an_ideal_pair``
       fits ideal sweeps with 0, 35 and 200 Ohm. On the extracted
       ``driver_nocx`` at tt the fit gives 112 Ohm of gate resistance and a
       Cdg of 23.3 fF, near the schematic's 21.3 fF, where +2 Im(Y21,dd)/w
       at 100 MHz reads 65.6 fF.
   * - 22
     - The sizing step let a row stay failing after three recorded attempts,
       yet dropped all three circuit-fault rows from the pending list. A
       fault is only judged where its row passes, so with isolation failing
       at one corner ``cx_to_own_drain`` and ``cx_doubled`` could be caught
       by nothing and had no row.
     - serious
     - A fault leaves the pending list only when signoff reports it caught;
       until then it keeps its own row with its reason (Annulet
       architecture, section Pending list).
     - ``signoff run signoff/driver-sky130.toml`` reports ``cx_to_own_drain``
       and ``cx_doubled`` caught by ``y12_rejection_db``, and their rows
       have left ``signoff/pending``. ``tail_ratio_halved`` runs in every
       sign-off and is not caught, because with N halved the sized block
       still keeps the gain row (12.51 dB at ss, 125 C with the passives
       low, in the sign-off of 287339d), so its row
       ``driver-sky130:faults:tail_ratio_halved`` stays with
       that figure.
   * - 23
     - Drawing ``guardring``, ``taprow`` and ``diffpair`` on SG13G2 and
       running ``make views KIT=ihp-sg13g2`` fails before any check runs. The
       recipe loader's limits read SKY130 rule names, ``annulet views``
       writes nothing if one of the nine cells fails, ``annulet check`` fails
       on every missing GDS and ``make test`` sizes every drawn kit. Both
       ring faults would then fail without the fault, which signoff does not
       count as a catch.
     - serious
     - The technology file lists the cells drawn on its kit. The loader,
       ``annulet views``, ``annulet check`` and the sign-off judge only
       those, the limits become kit-neutral, and ``make test`` tells drawn
       kits from sized ones (Annulet architecture, section Inputs).
     - Not built yet. The SG13G2 technology file, drawer and first cells
       (step 9 of the order of work) bring the tests: the SG13G2 recipe
       loads and ``views`` and ``check`` pass with three cells, and the
       SKY130 loader still refuses each limit just past its edge.
   * - 24
     - At a fixed pair width, sizing's current step cannot buy bandwidth. The
       extracted SG13G2 pair with 40 fingers, RG of 700 Ohm and 0.5 mA reads
       459 MHz at the slow, cold crossing against the 550 MHz aim, and cutting
       RL while holding the gain costs 35 to 55 % more current and leaves M1
       35 mV from triode at ff, 125 C, 1.08 V.
     - serious
     - Step 6 scales the pair's width with the current and RL inversely, and
       chooses the gate length again in the same loop (Annulet architecture,
       section Sizing).
     - Not built yet. Sizing step 6 (step 11a of the order of work) records
       whether the aims are reachable and the best figures found in its first
       run on SG13G2.
   * - 25
     - Removing the kit's prefix from sizing's source would leave SKY130 in
       it. The ``vcm`` grid runs from 0.9 to 1.5 V, where M1 on SG13G2 sits
       77 mV into triode at ff, 125 C, 1.08 V, and the decks read BSIM's
       ``vdsat``, ``id`` and ``cgdo``, which PSP 103 calls ``vdss``, ``ids``
       and ``cgdol``. None of these names carries the prefix a search would
       find.
     - serious
     - Candidate grids, operating-point names, instance paths and model
       sections come from the technology file or the drawer (Annulet
       architecture, section Sizing).
     - Not built yet. Sizing for a second kit (step 10b of the order of
       work) brings the test: each sizing deck written for SG13G2 runs one
       operating point at tt and at the slow, cold, high-supply case with
       every vector present.
   * - 26
     - The crossings ran slow and cold at the low supply only. SG13G2's RG
       is decided at ss, -40 C, 1.32 V, and on SKY130 a held-out bench of
       the extracted block read its least k, 1.646, at ss, -40 C, 1.98 V
       with the passives high, a case that no run of the project covered.
     - serious
     - The crossings are every combination of process, temperature and
       supply at the four passive pairings, 32 cases a kit (Annulet
       architecture, section Corner crossings).
     - In part. Sizing's confirmation now fails, naming the row, the case
       and the figure, on a missed row at any of the six sign-off corners or
       the twelve crossings it runs. ``tests/test_sizing.py`` holds each row
       just past its limit at a crossing and at a sign-off corner, and the
       stubbed fast, hot crossing that once passed. The 32 cases come with
       step 10b of the order of work.
   * - 27
     - Searching again in every ``make test`` breaks the budget. A search
       over 4 tail ratios, 6 reference currents and 6 load lengths, judged
       at 18 cases with 3 benches, takes about 4.8 hours on 2 cores.
     - serious
     - The search runs in ``make size``. ``make test`` confirms the
       committed recipe at every case and shows that each cheaper neighbour
       misses an aim (Annulet architecture, section Sizing).
     - Not built yet. Sizing step 6 (step 11a of the order of work) brings
       the count of runs and the time of that confirmation, and a test that
       fails a recipe whose cheaper neighbour still meets every aim.
   * - 28
     - A one-row pair of units ABBA repeated puts M1 at both row ends. The
       tail strip at a row end carries one finger's current, because the
       dummy beside it is off, where every other tail strip carries two, so
       M1's sources sat 0.25 mV below M2's. With both inputs at ``vcm`` the
       extracted ``driver`` put ``outp`` 2.53 mV above ``outn`` at tt and
       1.91 to 3.21 mV over the six sign-off corners, where the schematic
       gives 0.
     - minor
     - ``diffpair`` stands its units in blocks of ABBA and BAAB in turn and
       ends on BAAB, so each device ends the row once. Its netlist does not
       change. A row of one block (4 fingers a side) cannot split its ends
       and keeps ABBA.
     - The ``offset`` bench (``signoff sim signoff/driver-sky130.toml
       offset``) reads 0.056 to 0.080 mV at the six corners after the
       change. ``test_built_diffpair_gives_each_device_one_row_end`` in
       ``tests/test_centroid.py`` reads the row ends from the built GDS, and
       ``test_offset_on_an_ideal_block`` in ``tests/test_benches.py`` holds
       the bench to the half tail times a load difference in both signs.
   * - 29
     - ``loadpair`` stacks its two met2 buses, side 1's (``outn``) above
       side 2's, and ``biaspair`` is the same drawing turned upside down.
       Inside each cell the sides differ by 0.043 fF to ``vss``. In the
       block, the output routes in the gap below ``loadpair`` face the
       ``outn`` bus left of the axis and their own bus right of it, and
       ``biaspair``'s ``inn`` bus fringes onto ``tailmirror``'s ``ibias``
       gate bar and ``tail``. The extracted ``driver`` of 0a2250f gives
       ``outn`` 0.199 fF more than ``outp`` to ``vss``, ``inp`` 0.080 fF
       more than ``inn`` to ``vss``, and ``inn`` 0.091 fF more than ``inp``
       to ``ibias``. An XOR of the block with its mirror image finds no
       unmirrored piece outside the cells, and Magic gives the same figures
       per net on the mirrored GDS, so these are differences of drawing.
     - minor
     - Not mended. Crossing each pair's buses at the axis, as ``cxpair``
       crosses its branches, would face each route with the other side's
       bus on both sides. A hand estimate of the output difference against
       about 178 fF per output at tt, and a probe that added 0.2 fF to one
       output of the ``cmrr`` bench, put the common-mode input's
       differential output near -67 dB, which moves ``cmrr_db`` by under
       0.01 dB.
     - The table Side against side of ``doc/datasheet-sky130.md`` gives
       every difference from the sign-off run that it names, and ``make
       test`` holds it to its own run. No test bounds the differences yet.
