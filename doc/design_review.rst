Design review
=============

Each finding of the design review of the architecture (round 1, R1 to R13), each case
of the second plan review that held for the plan (C1 to C5), and each finding of the
review of the plan changes made with the first cell (V1 to V10) has a row here: the
failing case, how severe it is, the fix or the reason for none, and the test or run that
covers it. "Not built yet" marks a row whose covering test is still in ``signoff/pending``.
Severity is high where a cell would fail its specification or sign-off silently, medium
where a check or budget would be wrong, low where only a report would be.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One VBT cannot bias both emitter-follower sinks and latch tails: a sink needs
       V_RE >= 1.11 V at ff and 125 C, a tail V_RE <= 0.69 V at ss and -40 C.
     - High
     - A level-shift element above every follower sink, so that no HBT spans two levels;
       the datasheet states each level's Vce and Vbc at the four extremes.
     - Not built yet: headroom rows on every cell with followers (``library:spec:vce_max``,
       ``library:spec:vbc_max``); no follower cell exists yet.
   * - R2
     - CI over its 60-minute budget once the upset matrix, the rule sweep and Liberty are
       counted.
     - Medium
     - A budget counted stage by stage from measured runs; the full study and the full
       rule sweep run under their own make targets.
     - ``doc/budgets.rst``, from the CI run of this landing.
   * - R3
     - The plan's text for circuit C described circuit A, so a planted "back to A" patch
       would pass LVS.
     - High
     - Circuit C stated with net names (P1 on X, X_N; P2 on Y, Y_N; S1 bases on X, X_N,
       collectors on Y, Y_N; S2 the reverse), checked against the study's section IV.B.
     - Not built yet: LVS of cml_lat_dup and the fault ``dup_bases_own``
       (``library:cell:cml_lat_dup``, ``library:fault:dup_bases_own``).
   * - R4
     - A rule value moved just past its limit is absorbed by the track grid and the run
       passes silently.
     - High
     - Widths, enclosures and spacings come from the rule table; gleam-gen writes a
       report of each row, binding or with its grid slack; a test moves binding rows.
     - ``build/plan/VARIANT.rules.txt`` and ``test_rule_report_states_every_row`` in
       ``tests/test_generator.py``. Not built yet: ``tests/test_rules.py`` and the fault
       ``rule_loosened`` (``library:use:rule_sweep``, ``library:fault:rule_loosened``).
   * - R5
     - An unsat run leaves no GDS, which signoff counts as a crash, not a catch; a fault
       entry names one check.
     - Medium
     - One catcher per fault; the unsat case is a command fault that prints
       ``unsat: RULE``.
     - The faults check of ``signoff run signoff/gleam.toml``: ``unsat_rule`` (command,
       prints ``unsat: npnG2.d1``) and ``lost_spacing`` (fails drc).
   * - R6
     - Bisection prints its bracket end as Qcrit, and linear steps resolve 0.49 fC
       against a Qcrit near 7 fC.
     - Medium
     - Both bracket ends first, "none up to 2 pC" reported apart and kept out of the
       least and median; bisection on log Q, 10 steps.
     - Not built yet: the upset study (``library:spec:upset``).
   * - R7
     - Pin access counted on the wrong axis: every 0.20 um Metal2 pin scores one.
     - Medium
     - Count crossings of the pin's Metal2 track with Metal3 tracks where a Via2 fits;
       pins span two Metal3 tracks.
     - gleam-gen places every signal pin across two free Metal3 crossings off the VBT
       track. Not built yet: ``checks/pin_access.py`` and its tests
       (``library:check:pin_access``).
   * - R8
     - The every-pair abutment array is past signoff's 500-junction cap.
     - Medium
     - Identical edge bands holding only rails, ring and VBT, so the array needs each
       tile beside itself and beside gr_end.
     - Not built yet: ``checks/edge_band.py`` and the abutment array cell
       (``library:check:edge_band``, ``library:cell:abutment_array``).
   * - R9
     - A 10 GHz demonstrator against cells bound to 6 Gbit/s: a 66 ps edge at 0.5 mA
       into 50 fF exceeds the 50 ps half period at ss.
     - Medium
     - Binding row at a 6 GHz clock at every corner, stretch row at 12 GHz.
     - Not built yet: the demonstrator (``library:use:demonstrator``).
   * - R10
     - Self-heating takes a 1.5 mA tail past the model's 125 C at 125 C ambient.
     - Low
     - The datasheet states the hottest junction; stretch row <= 125 C.
     - Not built yet: ``library:spec:junction_stretch``.
   * - R11
     - cml_ckgate's clock at L1 could not be driven by any clock cell, all at L2.
     - Medium
     - Every clock input at L2.
     - The logic check drives CK and CK_N of cml_lat at L2. Not built yet: cml_ckgate fed
       from cml_ckmux2 (``library:cell:cml_ckgate``).
   * - R12
     - VBT would be driven as a logic input by signoff.
     - High
     - ``bias`` leaves VBT open and a fixture drives it.
     - The logic check of both cml_lat variants with VBT open, fed by the fixture.
   * - R13
     - Liberty missing from the CI build.
     - Medium
     - ``char/`` in make, Liberty under ``[[rebuilt]]``.
     - LEF is under ``[[rebuilt]]`` (rebuilt check). Not built yet: Liberty, the liberty
       and arcs checks (``library:view:liberty``).
   * - C1
     - Cells of different drives on one VBT miss their swing: with one V_RE of 0.5 V for
       every drive, a 1.5 mA cell on a 0.5 mA reference bias draws too little current.
       Schematic run ``benches/review/mixed_bias.sp`` (``make review``, 2026-12-19; typical, VEE -3.3 V): 1.348 mA and
       0.268 V at 27 C, 1.329 mA and 0.263 V at 125 C.
     - High
     - One reference bias, 0.5 mA, for every variant; each drive's RE is sized from its
       own Vbe, RE = (VBT - Vbe(Itail)) / Itail with VBT - VEE = 1.345 V, so 294 ohm at
       1.5 mA. The same run then gives 1.479 to 1.514 mA and 0.292 to 0.303 V over -40
       to 125 C. Hand check at 27 C: (1.341 - 0.904) V / 294 ohm = 1.487 mA against
       1.501 mA simulated.
     - The logic check runs both drives on the 0.5 mA reference fixture. Not built yet:
       the tail current and swing rows (``library:spec:tail_current``,
       ``library:spec:swing``).
   * - C2
     - Strikes just before the rising edge and samples at bit centres miss upsets of the
       slave latch, which the next flip-flop would capture.
     - High
     - Strike each latch at several times, early in its own hold phase too, and judge an
       upset by the bits that a following unstruck flip-flop captures.
     - Not built yet: ``library:case:strike_timing``.
   * - C3
     - The placer may put an S2 HBT collecting on X beside an S1 HBT collecting on Y, so
       one ion pulls both storage nodes down.
     - High
     - A least distance between HBTs collecting on matching X and Y nodes of cml_lat_dup,
       from the thesis's track data, and two-node strikes in the study.
     - Not built yet: ``library:case:dup_pair_distance``.
   * - C4
     - Swing, delay and toggle rows had no stated output load. Schematic run
       ``benches/review/output_load.sp`` (``make review``, 2026-12-19; typical,
       transparent, 6 Gbit/s): the 0.5 mA cell swings 0.298, 0.289, 0.274 and 0.244 V
       into 0, 50, 70 and 100 fF; the 1.5 mA cell stays at 0.298 V.
     - High
     - Benches load Q and Q_N with one cml_dff_dup input plus a stated route capacitance
       per drive, and the datasheet states that as the largest load. The value for each
       drive comes from the extracted swing bench at ss and ff (V2): the schematic run
       leaves the 0.5 mA cell only 7 to 15 mV above 0.27 V with 50 fF of route.
     - Not built yet: ``library:case:output_load``.
   * - C5
     - The VEE rail drop along a row shifts tail currents and no row measures it.
     - Medium
     - A VEE drop budget, rails strapped to upper metal; the tile keeps Metal2 and Metal3
       out of its edge bands, so a block can drop vias onto both rails at every tile
       boundary. A demonstrator swing row at the cell farthest from cml_bias.
     - Not built yet: ``library:case:vee_drop``.
   * - V1
     - The first fixture held the tail current at 0.5 mA, so the swing moved one for one
       with the rppd corner: 0.33 V at +10 % sheet resistance, 0.27 V at -10 %, and the
       headroom rows would describe another bias than cml_bias.
     - High
     - The fixture now sets its reference current to 0.30 V across a replica of the
       0.5 mA load, mirrored ideally into the replica npn13G2 and RE, so the swing holds
       over the resistor corners as cml_bias's will.
     - The logic check of both variants at tt, ss and ff runs on this fixture. The fixture
       stays in ``signoff/pending`` until cml_bias replaces it.
   * - V2
     - The 0.5 mA drive has 7 to 15 mV of swing left at 6 Gbit/s with 50 fF of route and a
       cml_dff_dup input, before the extracted output net is counted.
     - High
     - The largest load is stated per drive from extracted runs, see C4.
     - Not built yet: ``library:case:output_load``.
   * - V3
     - Metal1 rails 1.0 um wide carry 1.0 mA, and a 1.5 mA tile sends up to its whole
       supply current to one tile edge.
     - High
     - Rails widened to 1.5 um, the same in every tile; the rule report states the rail
       margin against JMAXM1 with the tile's whole current to one edge (0 mA of margin at
       1.5 mA). Tiles with several tails need straps, see C5.
     - ``build/plan/VARIANT.rules.txt`` (JMAXM1 row) and ``test_no_rule_row_violated`` in
       ``tests/test_generator.py``. Not built yet: ``library:case:vee_drop``.
   * - V4
     - At 1.5 mA the collector bar needs all four of its Via1, and the kit PCells' contacts
       carry the full tail current with no row to check them.
     - Medium
     - gleam-gen refuses, with exit 2, a drive whose collector bar or resistor head cannot
       hold the vias its current needs, and reports the least via margin (0.1 mA at
       1.5 mA). The PCells' own contacts are the kit's and are not checked; the rule
       report says so.
     - ``build/plan/VARIANT.rules.txt`` (JMAXVIA1 row).
   * - V5
     - The current-density rows are the kit's values for 11 years at 105 C; at 125 C the
       allowed current is roughly halved.
     - Medium
     - None yet: derating needs the mission's temperature profile and lifetime.
     - Not built yet: ``library:limit:em_derating``.
   * - V6
     - A corner parameter for Vbe sets L2 at every temperature of the headroom rows, up to
       0.14 V off at the other temperature.
     - Medium
     - Headroom benches drive CK and CK_N through an npn13G2 emitter follower, so L2
       follows the row's temperature and current.
     - Not built yet: ``library:spec:vce_max``, ``library:spec:vbc_max``.
   * - V7
     - One unbuffered 0.5 mA reference loses 60 to 100 uA to the bases of about 20 tails at
       1.5 mA, and VBT drops by 60 to 100 mV.
     - Medium
     - cml_bias gets a base-current helper or buffer and a stated fanout.
     - Not built yet: ``library:cell:cml_bias``.
   * - V8
     - Abutment is not checked; the edge bands hold ring pSD whose gap at a junction must
       be zero or at least pSD.b.
     - Medium
     - The ring's pSD reaches the tile edge, so abutted rings merge. A probe run on
       2026-12-19 (kit DRC, main and extra rules, not a committed check) on an array of
       both variants side by side, as drawn and flipped, with a row flipped below it
       sharing VEE, gave no marker.
     - Not built yet: the abutment array cell (``library:cell:abutment_array``).
   * - V9
     - GND is ngspice's ground inside every subcircuit, so a bench cannot put rail
       impedance between the supply and a cell's GND pin.
     - Low
     - The sign-off biases GND at 0 V; benches model rail impedance on VEE only.
     - README, Layout section, for the bias.
   * - V10
     - The rule report covers only the generator's own wires.
     - Low
     - Margins are printed as numbers, in um, um2 and mA, and the report states what it
       leaves out.
     - ``test_rule_report_states_every_row`` in ``tests/test_generator.py``.
