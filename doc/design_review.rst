Design review
=============

Each finding of the design review of the architecture (round 1, R1 to R13, and round 2,
R14 to R21), each case of the second plan review that held for the plan (C1 to C5), each
finding of the review of the plan changes made with the first cell (V1 to V10) and each
repair from the review of the first cell (F1 to F12) has a row here, as does each finding
made while the duplicated cells were built (D1 to D3), while they were characterised
(B1 to B4), while the VBT track got its own check (K1) and while the Liberty was
characterised (L1 to L4), while cml_bias was planned and built (G1 to G7), when the
swing bench was clocked (W1), in a kit-rule run on a clean checkout of 2d7ca14 (E1) and
with a held load (H1). A row gives the failing case, how severe it is, the fix or the
reason for none, and the test or run that covers it. "Not built yet" marks a row whose
covering test is still in ``signoff/pending``. Runs named ``make review`` are the
schematic decks of ``benches/review``, run on 2026-12-19 with the kit's typical models
and VEE at -3.3 V, except the ``bias_template``, ``bias_bandgap``, ``bias_start``,
``bias_headroom``, ``bias_loop`` and ``bias_zout`` decks, run on 2026-12-20 at tt, ss
and ff with their supplies and temperatures.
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
     - The headroom rows of the latches and flip-flop (B1). Not built yet: the same rows on
       a cell with followers, none of which exists yet (``library:cell:cml_ef``).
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
       collectors on Y, Y_N; S2 the reverse), as the study's section IV.B describes it.
       ``cells/cml_lat_dup.cdl.in`` states this wiring, and the generator's circuit C
       stage builds it from one collector side.
     - The lvs check of ``signoff run signoff/gleam.toml`` on both cml_lat_dup variants,
       and the fault ``dup_bases_own`` (storage bases on their own collectors in the
       generator only), which fails lvs on cml_lat_dup_nx1_i0p5.
   * - R4
     - A rule value moved just past its limit is absorbed by the track grid and the run
       passes silently.
     - High
     - Widths, enclosures and spacings come from the rule table. gleam-gen reports each
       row as binding or with the slack the grid leaves, and a test moves binding rows.
     - ``build/plan/VARIANT.rules.txt`` and ``test_rule_report_states_every_row`` in
       ``tests/test_generator.py``. Not built yet: ``tests/test_rules.py`` and the fault
       ``rule_loosened`` (``library:use:rule_sweep``, ``library:fault:rule_loosened``).
   * - R5
     - An unsat run leaves no GDS, which signoff counts as a crash, not a catch, and a
       fault entry names one check.
     - Medium
     - One catcher per fault. The unsat case is a command fault that prints
       ``unsat: RULE``.
     - The faults check of ``signoff run signoff/gleam.toml``: ``unsat_rule`` (command,
       prints ``unsat: npnG2.d1``) and ``lost_spacing`` (fails drc, see F5).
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
     - LEF and Liberty are under ``[[rebuilt]]`` (rebuilt check); ``make signoff``
       characterises before the sign-off, and the liberty and arcs checks run on every
       variant at tt, ss and ff.
   * - R14
     - One z3 model over a whole cell does not scale past one tail: a 14-HBT circuit A
       flip-flop took 95 s at 0.5 mA and ended unsat at 1.5 mA.
     - High
     - Cells are built from stages, each placed and tracked alone in a sub-tile, side by
       side in one tile, joined on Metal3 by one small model. The ring of each drive is
       fixed before the stages, so a stage solves only its rows and columns. A stage is
       solved once per run for each set of pins and links that uses it, and a mirrored
       stage reuses the unmirrored one.
     - gleam-gen time per variant in ``doc/budgets.rst``: every variant, the 28-HBT
       cml_dff_dup included, under 10 s. cml_lat_dup and cml_dff_dup are generated in CI.
   * - R15
     - Stages split by tail put X and Y collectors side by side, one pitch (6.7 um) apart
       when mirrored.
     - High
     - Circuit C's stage type holds the pass and storage pairs that collect on one side
       with one clock pair and tail, so no HBT collecting on X stands in the stage of one
       collecting on Y. D1 moves the two sides to the far ends of each latch.
     - ``study/pair_spacing.py`` against its 22.0 um limit from the thesis (D1), and the
       lvs check of both circuit C cells.
   * - R16
     - Inter-stage tracks may put X beside Y, coupling about 6 fF into a 25 fF node.
     - High
     - The Metal3 model between stages keeps two free tracks between same-polarity
       storage nets wherever their spans meet (D2).
     - ``checks/storage_tracks.py`` on the plans of every circuit C variant
       (``tests/test_storage_tracks.py``), with cases just either side of one pitch, and
       ``study/coupling.py`` on the extracted netlists against 2.0 fF (D2). With the
       rule removed by ``tests/faults/storage_tracks_apart.patch``, the check finds the
       nets on adjacent tracks (``test_planted_adjacent_storage_tracks``).
   * - R17
     - The 'tool:' row for GND as primary power would hide the whole Liberty pins item.
     - High
     - The project's own check stands in for everything the item judges.
     - ``checks/liberty_pins.py`` on every library (``tests/test_liberty_pins.py``): pin set
       against the extracted ports, directions against Verilog and LEF, pg_types and the
       voltage_map against the bias, each with a planted case. The pins item stands in
       ``signoff/pending`` as a ``tool:`` row (L1).
   * - R18
     - Liberty leakage would be charged the bias current of the fixture.
     - Medium
     - The fixture draws from its own source where signoff allows, or leakage is declared
       in ``[models] differs`` and checked against the tails' count x Itail x vdd.
     - The arcs check counted the fixture's current as the cell's (3.296 mW against the
       Liberty's 1.651 mW for cml_lat_nx1_i0p5 at tt). The fixture now returns its
       reference current through a source of its own (``VFIX``), and the arcs check
       compares leakage. ``checks/leakage.py`` on every library (``tests/test_leakage.py``,
       10 % from both sides).
   * - R19
     - Pin access counts a Via2 site on the VBT track.
     - Medium
     - Pins cross two Metal3 tracks other than VBT's, and the Metal3 tracks between
       stages keep both crossings of every pin free.
     - The generator's pin and link models. Not built yet: ``checks/pin_access.py``
       (``library:check:pin_access``).
   * - R20
     - VBT joined by abutment fails OpenROAD's detailed route as a signal net.
     - Medium
     - VBT is a special net of the demonstrator.
     - Not built yet: ``library:use:demonstrator``.
   * - R21
     - Upset is not monotonic in charge, and 2 pC strikes do not converge.
     - Medium
     - A log grid up from 1 fC, then bisection, with a limited source whose charge is
       reported.
     - Not built yet: ``library:spec:upset``.
   * - C1
     - Cells of different drives on one VBT miss their swing: with one V_RE of 0.5 V for
       every drive, a 1.5 mA cell on a 0.5 mA reference bias draws too little current.
       Schematic run ``benches/review/mixed_bias.sp`` (``make review``): 1.348 mA and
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
     - Circuit C's stages follow the collector side (R15), so the HBTs collecting on X
       and on Y stand in different stages. A least distance between them from the
       thesis's track data, and two-node strikes in the study.
     - The stage type of cml_lat_dup. Not built yet: the distance check and the
       two-node strikes (``library:case:dup_pair_distance``).
   * - C4
     - Swing, delay and toggle rows had no stated output load. Schematic run
       ``benches/review/output_load.sp`` (``make review``, transparent latch, 6 Gbit/s):
       the 0.5 mA cell swings 0.298, 0.289, 0.274 and 0.244 V into 0, 50, 70 and
       100 fF, and the 1.5 mA cell stays at 0.298 V.
     - High
     - Benches load Q and Q_N with one cml_dff_dup input plus a stated route capacitance
       per drive, and the datasheet states that as the largest load. The value for each
       drive comes from the extracted swing bench at ss and ff (V2). The schematic run
       leaves the 0.5 mA cell 19 mV above 0.27 V with 50 fF and 4 mV with 70 fF, so the
       0.5 mA drive is stated for 10 fF beside its cml_dff_dup input and the 1.5 mA drive
       for 50 fF.
     - The swing row of the spec check on the extracted netlists (``benches/swing.sp``),
       which loads Q and Q_N with the D input of a clocked cml_dff_dup and 10 fF (0.5 mA)
       or 50 fF (1.5 mA). It holds at tt and ff and misses at ss (W1). The delay and toggle
       benches use the same load.
   * - C5
     - The VEE rail drop along a row shifts tail currents and no row measures it.
       Schematic run ``benches/review/vee_drop.sp`` (``make review``): 23 tails of
       1.5 mA return along one 1.5 um Metal1 rail fed from one end (0.110 ohm/sq from
       the Process Specification, 43 ohm in all). The far tail falls from 1.33 to
       0.50 mA with its VEE 0.32 V high. A 3 ohm rail still takes it from 1.337 to
       1.217 mA (45 mV).
     - High
     - A VEE drop budget and rails strapped to upper metal. The tile keeps Metal2 and
       Metal3 out of its edge bands, so a block can drop vias onto both rails at every
       tile boundary. A demonstrator swing row at the cell farthest from cml_bias.
     - Not built yet: ``library:case:vee_drop``.
   * - V1
     - The first fixture held the tail current at 0.5 mA, so the swing moved one for one
       with the rppd corner. As a hand calculation, 0.5 mA x 600 ohm x (1 +- 0.10) gives 0.33 and
       0.27 V at +-10 % sheet resistance, and the headroom rows would describe another
       bias than cml_bias.
     - High
     - The fixture now sets its reference current to 0.30 V across a replica of the
       0.5 mA load, mirrored ideally into the replica npn13G2 and RE, so the swing holds
       over the resistor corners as cml_bias's will.
     - The logic check of both variants at tt, ss and ff runs on this fixture. The fixture
       stays in ``signoff/pending`` until cml_bias replaces it.
   * - V2
     - At 6 Gbit/s the 0.5 mA drive keeps 19 mV of swing above 0.27 V with 50 fF on Q and
       4 mV with 70 fF (``benches/review/output_load.sp``), before the extracted output
       net is counted.
     - High
     - The largest load is stated per drive from extracted runs, see C4.
     - The swing row of the spec check, see C4.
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
     - One unbuffered 0.5 mA reference loses the base current of the tails it feeds.
       Schematic run ``benches/review/fanout.sp`` (``make review``): 20 tails of 1.5 mA
       take 49.6 uA at 27 C and 75.8 uA at 125 C, VBT drops by 53.8 and 84.9 mV, and
       each tail falls to 1.354 and 1.251 mA. A hand calculation at 27 C, 49.6 uA x 1000 ohm plus
       Vt ln(0.5 / 0.450) gives 52.3 mV.
     - Medium
     - cml_bias drives VBT through the base-current helper XQH and is stated for nine
       1.5 mA tails beside one of 0.5 mA (G4).
     - The bias bench's rows at fanout 1 and 9 (``benches/bias.sp``). The other benches
       and checks still run on the stand-in (``library:fixture:vbt``).
   * - V8
     - Abutment was not checked. Each edge band holds ring pSD whose gap at a junction
       must be zero or at least pSD.b.
     - Medium
     - The ring's pSD reaches the tile edge, so abutted rings merge. Resistor implants
       keep the edge band from the top and bottom edges (F10).
     - ``make abutment-probe`` (``tests/abut_probe.sh``, not in CI): every tile beside
       itself and the others in both mirrorings, rows flipped against its VEE and GND
       edges, and rows of unlike tiles stacked, through the kit's front, back and extra
       DRC runs. No marker on both cml_lat variants after F10. Not built yet: the
       abutment array judged by signoff (``library:cell:abutment_array``).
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
   * - F1
     - LEF pin directions came from cml_lat's port names, so cml_ckmux2's A, B and S
       would be written as outputs and cml_bias's VBT, which it drives, as an input.
     - High
     - Each port's direction and use are stated in the topology and written to the LEF
       from there.
     - ``lef_directions_follow_topology`` and ``lef_refuses_unknown_direction`` in
       ``gen/tests/unit.cpp`` (``tests/test_units.py``): a topology with inputs A and
       SEL and a cell that drives VBT.
   * - F2
     - The drives file reader truncated numbers: ``tile_tracks = 64.7`` drew a 64-track
       tile and ``vbt_track = 99`` ended unsat naming Metal1 rows.
     - Medium
     - Counts must be whole numbers and the VBT track must lie inside the tile, or
       gleam-gen exits 2 naming the key.
     - ``test_bad_drive_file`` and ``test_missing_drive_file`` in
       ``tests/test_generator.py``.
   * - F3
     - The refusals for the collector bar's vias, Rppd.a and IMRPPD had no test just past
       their limits, and the least-margin pick of the rule report had none.
     - Medium
     - A case on each side of each limit: 1.60 and 1.65 mA, rl_w and re_w of 0.500 and
       0.495 um, 1.20 and 1.21 mA/um. At 1.20 mA/um the load's head already holds too
       few vias, so IMRPPD never refuses a drive that the head would take.
     - ``test_limit_from_both_sides`` and its neighbours in ``tests/test_generator.py``,
       ``least_margin_either_order`` and ``model_report_least_either_order`` in
       ``gen/tests/unit.cpp``.
   * - F4
     - With the row pitch removed the kit flagged pSD.e, CntB.g2, CntB.h1 and Act.b, and
       the pitch was filed under npnG2.b, which asks only that a tie encloses its own
       TRANS.
     - High
     - The pitch is set by the strict design rule of the Layout Rules section 6.1 (no
       shape but connecting metal in a TRANS region), which the table now holds as
       ``TRANS.strict``. The rows pSD.d and npnG2.d keep a tie off the neighbour's
       collector contact, and Act.b takes tie strips as merged only where they overlap.
       The rules the kit named at 4.42 um arise only once a tie is well inside the
       neighbour's TRANS. The kit's deck does not check the strict rule.
     - The rule report (TRANS.strict binding, the others with slack).
       ``make pitch-probe`` (``tests/pitch_probe.sh``): two HBTs at 6.00 and 5.80 um row
       pitch and at 5.40 and 5.00 um column pitch give no marker although their ties lie
       in the other TRANS. No check reads the strict rule back from the GDS
       (``library:check:trans_strict``).
   * - F5
     - The lost_spacing fault was caught on the 0.5 mA variant only, and after F4 it is
       caught on neither, because the kit's deck does not check the strict rule.
     - Medium
     - lost_spacing now drops the spacing of Metal1 tracks from the lower edge of their
       channel, a constraint that binds in both variants.
     - The faults check: both variants fail drc under the patch (M1.b and V1.a at
       0.5 mA, V1.a, V1.b and M2.c1 at 1.5 mA).
   * - F6
     - Figures of C4, V1, V2 and V7 named no run or differed from their run, and R3 claimed
       a check of circuit C before cml_lat_dup existed.
     - Low
     - Each figure now names its run or hand calculation, and R3 says "not built yet".
     - This table.
   * - F7
     - ``signoff/pending`` lacked mirrored symmetric pairs, Liberty of every cell, the
       upset study's second opinions and Verilog specify delays.
     - Medium
     - Rows added.
     - ``signoff/pending``.
   * - F8
     - The abutment claim of V8 rested on a probe that was not committed.
     - Medium
     - The probe is committed under ``make abutment-probe``. Its first run found 12
       markers, see F10.
     - V8.
   * - F9
     - Scripts opened with a summary line and comments strung facts together.
     - Low
     - Reworded.
     - None.
   * - F10
     - The 1.5 mA tile's emitter resistor ended its pSD and EXTBlock 0.085 um above the
       tile edge, so two rows flipped against their shared VEE edge left a 0.17 um gap
       (6 pSD.b and 6 EXTB.b markers in ``make abutment-probe``).
     - High
     - Resistor implants keep the edge band (half the widest space row) from the top and
       bottom tile edges.
     - ``make abutment-probe``, no marker.
   * - F11
     - The kit's PCell library writes a fixed-name file into the temp folder, so KLayout
       runs side by side can fail with a missing ``via_stack_code_pre.py``.
     - Medium
     - Every drawing runs with a temp folder of its own.
     - The Makefile's drawing rule under ``make -j``.
   * - F12
     - The lost_spacing patch, the planted circuit A wiring and the planted D swap need
       the new generator's lines.
     - Low
     - ``lost_spacing`` drops the channel's lower spacing in the stage router,
       ``dup_bases_own`` changes only the circuit C stage, and ``dup_d_swapped`` swaps D
       and D_N at P2 in the topology and the CDL. Under the planted circuit A wiring the
       1.5 mA stage B does not route within 8 placements, so that fault rebuilds the
       0.5 mA variant only.
     - The faults check: lost_spacing fails drc on all four variants, dup_bases_own
       fails lvs and dup_d_swapped fails logic on cml_lat_dup_nx1_i0p5.
   * - D1
     - Stages split by collector side alone left the HBTs collecting on X and on Y one
       column apart across the stage boundary (8.0 um centre to centre in the first
       cml_lat_dup), closer than the thesis's array neighbours that collect 0.3 pC.
     - High
     - The HBTs of a circuit C stage that collect on its own side take the two columns
       at the stage's left edge, and the Y stage of each latch is drawn mirrored. The
       two copies of a bit then sit at the far ends of the latch with both clock pairs
       and tails between them. For cml_lat_dup the second column's centre
       (9.15 um) from each end of the 50.88 um tile leaves 50.88 - 2 x 9.15 = 32.58 um,
       as ``study/pair_spacing.py`` reads from the GDS of cml_lat_dup_nx1_i0p5 (32.581 to
       32.586 um in cml_lat_dup_nx1_i1p5, whose layout moved with row E1).
     - ``study/pair_spacing.py`` on the GDS of every circuit C variant
       (``tests/test_pair_spacing.py``, ``make study-tables``), against 22.0 um, two
       pitches of the thesis's 3x3 array (section 4.4.2). Its tests: unequal pairs in
       both orders, the limit from both sides, a pass pair beside the other side's
       storage pair, a missing GDS and a GDS without circuit C storage pairs.
   * - D2
     - With one free Metal3 track between them, Q and SY of cml_dff_dup_nx1_i0p5 still
       coupled 1.85 fF over a 29 um run. A Metal3 wire of Y_N above a Metal1 track of
       Q_N, and same-polarity Metal1 tracks inside a stage, gave up to 1.94 fF.
     - High
     - Two free Metal3 tracks between same-polarity storage nets, their wires a pitch
       clear of each other's Metal1 where they run together for over 1 um, and a free
       track or column between them inside a stage. The bound is 2.0 fF, where a 1 V
       drop on Y moves X by a quarter of the swing in R16's 25 fF node.
     - ``study/coupling.py`` on the netlists of ``signoff extract`` for every circuit C
       variant (``tests/test_coupling.py``, ``make study-tables``), largest 1.11 fF, and
       the coupling table of ``doc/upset.rst``. Not built yet: a second opinion on the
       extracted coupling (``library:check:coupling_second``).
   * - D3
     - The logic check of cml_dff_dup_nx1_i1p5 at ss settles Q and Q_N at -0.2693 to
       -0.2696 V against the -0.27 V low level. In the spec check the same cell swings 0.2635 V at
       ss and 2 Gbit/s, and its highest low is -0.2695 V.
     - Medium
     - None in the cell. The stand-in bias is an unbuffered 0.5 mA reference, which loses
       the base current of four 1.5 mA tails at 125 C (V7). The same logic deck, rerun
       outside the sign-off with an ideal buffer on VBT, settles at -0.2880 V.
     - Listed in ``signoff/pending`` until cml_bias, with its base-current helper,
       replaces the stand-in (``library:fixture:vbt``).
   * - W1
     - The swing bench held every latch and load transparent. In clocked use at ss
       the swing misses 0.27 V, down to 0.2588 V at 6 Gbit/s (cml_dff_dup_nx1_i1p5).
     - Medium
     - None after three attempts.
     - The swing row, listed in ``signoff/pending``.
   * - E1
     - In cml_lat_dup_nx1_i1p5, Metal1 tracks of Q and Q_N 1.84 um high ended 0.18 um from
       the ring's 0.5 um side strip, where M1.e asks 0.22 um. gleam-gen held a track's
       end to the ring at M1.b whatever its height. The kit's DRC deck, run with its
       Metal1 table on that layout, reported nothing.
     - High
     - A track whose wire or via pad runs more than 1.0 um beside a ring side strip keeps
       M1.e from it. The rule table gained the rule's width and run as the condition rows
       M1.e.width and M1.e.run. The layouts of the cells with such tracks moved (the
       1.5 mA latches and flip-flop, and cml_bias); none changed size, and the 0.5 mA
       cells are as before. On the moved layout three runs of one delay deck of
       cml_dff_dup_nx1_i1p5 at ss stopped at 1.22 ns with too small a step, while a
       holding latch left its symmetric operating point; the characteriser runs such a
       deck once more with Q and Q_N started at their levels.
     - ``test_wide_track_ends_keep_m1e_from_the_ring`` in ``tests/test_generator.py``,
       on every variant's plan (it finds the three tracks in the plan of 2d7ca14);
       ``test_a_step_fault_reruns_the_deck_with_the_outputs_apart`` and
       ``test_another_fault_is_not_rerun`` in ``tests/test_characterise.py``.
   * - H1
     - After E1, CK's Metal3 ran beside Q in cml_dff_dup_nx1_i1p5; into a held load at ss
       its swing fell to 0.2695 V.
     - Medium
     - In cml_dff_dup, clocks keep a free track from outputs, inputs from complements.
     - Row swing_held; ``test_the_clear_pairs_keep_a_free_metal3_track``.
   * - B1
     - The per-level budget of R1 for the latches and flip-flop. Spec run of the benches
       (``benches/headroom.sp``, four input states, clock through an npn13G2 follower):
       the largest Vce is 1.465 V on the tail level at ff and 125 C, over the 1.4 V stretch
       row, and the largest forward Vbc 0.309 V on the data level at ff and -40 C. The
       tail's Vbc is 0.14 V forward at most (ss, -40 C), so V_RE = 0.50 V leaves a window.
     - Medium
     - None needed for the binding rows (1.6 V and 0.40 V). The tail's Vce at ff and
       125 C follows from the supply less the Vbe stack, and the stretch row stays missed.
       The datasheet prints each level's Vce and Vbc at the four extremes.
     - The vce_max, vbc_max and tail_current rows of the spec check at -40 and 125 C on
       every corner; the vce_stretch row (printed, 1.4652 V).
   * - B2
     - At ff and 125 C the 1.5 mA tails run their junctions to 152 C by the model's thermal
       node, outside its stated -40 to 125 C, and the 0.5 mA tails to 134 C.
     - Medium
     - None in the cell. The datasheet states the hottest junction of every variant at
       both temperature ends.
     - The junction_stretch row (printed) and the datasheet's self-heating table.
   * - B3
     - A 0.5 mA circuit C cell toggles as a divide-by-2 only up to 4.4 to 4.7 GHz at tt
       and 3.2 GHz at ss, while its swing row passes at 6 Gbit/s. In the divider Q_N also
       drives the cell's own D, and D follows Q_N's slow edges instead of an ideal source.
     - Medium
     - None in the cell. The datasheet gives the toggle rate per corner, so a 6 GHz clock
       needs the 1.5 mA drive (8.5 GHz at tt). The toggle search agrees with a second
       transient of cml_dff_dup_nx1_i0p5 alone at tt (``doc/toggle_second.py``).
     - The toggle_stretch row (printed) and the datasheet's second transient.
   * - B4
     - The first draft of the datasheet's swing calculation gave Itail x RL in mV as V,
       a factor of 1000, and compared nothing.
     - Low
     - The datasheet compares power and swing with Itail x VEE and Itail x RL and the
       toggle rate with a second transient, and writes nothing when one is off by more
       than 10 % or disagrees.
     - ``tests/test_datasheet.py``: the limit from both sides in both orders, a factor of
       2 each way, a second transient that does not toggle at the found rate or toggles
       one step above, and a garbled figures file.
   * - K1
     - No check read the VBT track from the layout. A cell whose VBT wire left the
       template's track, stopped short of a tile edge or shared the track with another
       net would pass drc and lvs alone and break the VBT line of an abutted row.
     - High
     - ``checks/bias_track.py`` reads each GDS: the Metal3 shape under the VBT label must
       span the tile on the track of ``drives.toml``, stay within half a pitch of it (its
       own via pads widen it) and share the track with no other shape or label.
     - ``tests/test_bias_track.py`` on every built cell and on planted cases (one track
       off, short of either edge, a second net on the track, a net labelled on VBT, a
       shape leaving the track, no label, a missing GDS, a garbled template), and the
       fault ``vbt_on_rail``, which draws cml_lat's VBT over the VEE rail.
   * - L1
     - signoff's lef check refuses USE POWER on GND ("PIN GND has USE POWER", run on
       cml_lat_nx1_i0p5 with the uses swapped), while the Liberty declares GND the
       primary power. The LEF marks GND USE GROUND and VEE USE POWER, the opposite.
     - Medium
     - None that passes both checks. The LEF follows signoff's lef check, the Liberty
       the specification, and ``checks/liberty_pins.py`` does not compare the two.
     - ``signoff/pending``: ``library:view:lef_rail_use`` and the ``tool:`` row of the
       liberty pins item.
   * - L2
     - The first characterisation, 5 slews by 5 loads and setup and hold on 3 by 3
       slews in 10 steps, took 1915 s on 4 cores (118 CPU minutes), about 60 minutes on
       2 cores, past CI's budget.
     - High
     - 3 slews by 3 loads, the largest load the stated one, and setup and hold on 2 by 2
       slews in 8 steps (0.78 ps). The same characteriser then took 733 s on 4 cores
       (45 CPU minutes).
     - ``doc/budgets.rst``.
   * - L3
     - The arcs check finds 8 energy figures outside its factor of 1.35, each a few fJ or
       less and of either sign beside the tails' static mW, and 4 setup and hold times
       more than 30 % pessimistic (cml_dff_dup_nx1_i1p5 setup 52.34 ps at tt, still
       storing at 36.64 ps). On one D-arc item the check takes the load's CV2 off the
       supplies' energy (-103.9 fJ), though a CML output charges its load from GND
       through RL over 0.3 V.
     - Medium
     - Setup: the characteriser judged push-out on Q - Q_N, where Q_N's edge is pushed
       out first (2.9 % at 36.64 ps, Q 0 %). It now judges Q single-ended at 50 % of its
       own levels, as the check measures a delay, and both setup items pass. Hold of the
       two latches: a held output may move 1 % of the swing beyond the reference run;
       at the check's point it moves 11.9 and 13.7 mV more, which the check's run does
       not count as a glitch; listed. Energy: the supply charge of one CK edge of
       cml_dff_dup_nx1_i1p5 at tt, above a baseline stepped at the edge, is -8.7 fJ over
       200 ps and -3.0 fJ over 1000 ps on the characteriser's waveforms, so the figure
       depends on the window and is not settled; the 8 items were listed, the CV2 item as
       a ``tool:`` row. With the layouts of row E1 one energy item and one hold item
       stay listed; the CV2 item passes (-0.3738 fJ against -0.4305 fJ) and lost its row.
     - The arcs check: 814 of 826 items passing before, 816 of 828 after the setup change
       (``signoff run signoff/gleam.toml --only arcs,liberty`` on the libraries of that
       change).
   * - L4
     - Pin capacitance was held only to the arcs check's own charge-over-swing run.
     - Low
     - ``doc/pin_cap_second.py`` takes D of cml_lat_nx1_i0p5 at tt: the extracted
       netlist's capacitance on D plus the model's Cbe and Cbc of the npn13G2 on D,
       charge over swing in 7 operating points, within 30 % of the table (5.903 against
       6.887 fF in the library of ``8ffb651``).
     - ``tests/test_pin_cap_second.py``: the limit from both sides, either order of the
       levels, a missing and a garbled library, a missing netlist, the committed tt
       library.
   * - G1
     - The template cannot draw a reference for cml_bias. Every rppd has one end on GND
       (at most 2.065 um long) or on VEE (at most 3.62 um), and IMRPPD (1.2 mA per um of
       width) caps its drop at about 0.68 V and 1.2 V whatever the width. A divider
       across the supply, or a bandgap with resistors between inner nodes, does not fit.
     - High
     - gleam-gen also draws a resistor lying along x in its band: the rppd PCell turned
       by 90 degrees, each head off the band's rail stubbed on Metal2 to the channel
       next to the band, with the via count of the resistor's own current. An HBT
       terminal on GND rises on a Metal2 column to the rail, and a VBT driven in a stage
       drops once to its Metal3 track. The six existing variants keep their plans, LEF
       and rule reports byte for byte.
     - cml_bias_nx1_i0p5 passes the kit's DRC and LVS (``signoff run``); the plans, LEF
       and rule reports of the six other variants, generated before and after the change,
       compared equal on 2026-12-20, and the rebuilt check holds their LEF; unit tests
       ``free_heads_leave_the_bands_rail``, ``free_head_on_the_far_rail_is_refused``,
       ``stub_width_follows_current_and_rows`` and ``hbt_on_vee_is_refused``. ``make
       abutment-probe`` with cml_bias among the tiles (2026-12-20) gave one marker,
       npn13G2.bR, the kit's recommended bound of 4000 npn13G2 emitters per chip, over the
       probe's whole array of 10480.
   * - G2
     - With an ideal 0.3 V reference, a replica loop drawn to that rule (13 npn13G2 and
       7 rppd, 1.76 mA of its own at tt) holds the swing at tt (0.299 V for both drives
       at fanout 1 and with 8 more 1.5 mA tails) but not at ss and -40 C (0.244 and
       0.242 V) or at ff and 125 C (0.368 and 0.371 V). Its amplifier drives VBT from a
       GND-ended load, which spans at most 0.68 V, while the driving level must move by
       0.86 V over supply and temperature.
     - High
     - Not drawn. cml_bias follows G4 with the resistors of G1.
     - ``make review``: ``bias_template_tt``, ``_ss`` and ``_ff``.
   * - G3
     - The tail current row (within 10 % of nominal) and the swing row of cml_bias cannot
       both hold, because holding Itail x RL = 0.30 V makes the current follow the rppd
       load's corner. In the replica loop of G2 at ff and -40 C the swings are 0.302 and
       0.312 V while the tails run at 0.553 mA (+10.6 %) and 1.698 mA (+13.2 %).
     - Medium
     - None. Neither row is eased. The current rows of the bias bench miss at ss and
       125 C and at ff and -40 C and stand in ``signoff/pending`` with their figures.
     - ``make review``: ``bias_template_ff``; the bias bench's tail rows.
   * - G4
     - cml_bias is a Brokaw bandgap with a base-current helper on VBT. As drawn it has
       33 npn13G2 (the eight- and seven-emitter devices are eight and seven devices of
       Nx = 1, and four junctions compensate the loop, G5) and 14 rppd (XRUP is two 1 um
       strips, and XRBT is 0.75 um wide so that its heads hold two cuts for its 0.47 mA
       at ff and -40 C). At schematic level it holds the swing of both drives between
       0.282 and 0.317 V at fanout 1 and with 8 more 1.5 mA tails at tt, and at ss and
       ff at -40 and 125 C. Over vdd 3.135 to 3.465 V at tt the swing moves 0.7 %
       (0.5 mA) and 1.2 % (1.5 mA). Its largest Vce is 1.442 V (XQF, ff, 125 C), its
       largest forward Vbc 0.272 V and its largest rppd current 0.71 mA per um (XRN). VBT
       is within 1 % 1.12 to 1.24 ns after a 1 ns supply ramp and settles to 1 mV 0.14
       to 0.21 ns after a fanout step. The bandgap loop has 61 to 82 degrees of phase
       margin and 7.8 to 11.7 dB of gain margin (7.8 dB at ss and -40 C). VBT's
       impedance is 39 to 74 ohm at 1 MHz with a peak of 136 to 208 ohm at 14 to 31 GHz.
       The tail currents miss G3's row at ss and 125 C with the 8 tails (-10.4 % and
       -11.8 %) and at ff and -40 C (+12.4 % and +15.1 %).
     - High
     - Built as cml_bias_nx1_i0p5 in five stages: the core, the cascodes, the amplifier
       with its follower, the level diodes, and the replica with its helper. The bias
       bench runs it extracted at tt, ss and ff at -40 and 125 C.
     - ``make review``: ``bias_bandgap``, ``bias_start``, ``bias_headroom``, ``bias_loop``
       and ``bias_zout`` decks at tt, ss and ff on ``build/cdl/cml_bias_nx1_i0p5.cdl``;
       the bias bench of ``signoff run``.
   * - G5
     - The extracted cml_bias oscillated. In a transient of the extracted cell alone
       from its operating point at tt, VBT swung 0.317 V peak to peak with a period of
       0.25 ns; it did so at every corner and temperature but ss and -40 C. The
       schematic with the extraction's wiring capacitors added did the same, and with
       only those on C1 or only those on C2E, of about 1.4 to 5 fF each. With those
       capacitors the bandgap loop, broken at the base of XQF, had 6.8 dB of gain where
       its phase crossed -180 degrees at 5.8 GHz. The schematic decks of G4 had not
       shown it, with 28 degrees of phase margin at tt before compensation.
     - High
     - Miller compensation of the error amplifier: four npn13G2 with the emitter on the
       base, collector on C2 and base on BA, whose base-collector junctions (about 2.5 fF
       each, from 0.27 V reverse to 0.21 V forward over the corners) bridge XQB2. With
       the wiring capacitors the loop then had 72 degrees and 20 dB at tt, and the
       extracted cell stays static at tt, ss and ff at -40, 27 and 125 C. These runs were made in a scratch folder and are
       not committed.
     - The bias bench's ``vbt_ripple`` row: VBT moves at most 1000 uV peak to peak from
       10 to 20 ns after the fanout step, against 18 to 67 uV on the extracted cell at
       every corner and temperature (``signoff sim signoff/gleam.toml bias``,
       2026-12-20).
   * - G6
     - The start-up decks of G4 took 20 ps steps. With gear integration that damps the
       ringing of a marginal loop: before compensation, ff at -40 C gave VBT within 1 %
       at 1.17 ns with 10 ps steps, 1.61 ns with 5 ps and 2.72 ns with 2.5 ps, and ff at
       125 C stopped on a time step too small with the drawn devices.
     - Medium
     - ``bias_start`` steps at most 5 ps and the bias bench at most 10 ps. On the
       compensated extracted cell at ff and -40 C, 10 ps and 2.5 ps give 1.175 and 1.191
       ns to start and 0.165 and 0.131 ns to settle.
     - ``make review``: ``bias_start``; the bias bench's ``startup`` row.
   * - G7
     - The fixture of every cell is to become an instance of the extracted cml_bias. Each
       deck of the characterisation, the arcs and logic checks and the benches then holds
       33 more npn13G2 and 14 rppd. The characterisation of cml_lat_nx1_i0p5 and
       cml_dff_dup_nx1_i0p5 at tt took 373 s on 2 cores with cml_bias as the fixture
       against 167 s with the stand-in. The 2-core CI took 48 to 50 minutes with the
       stand-in, 22 to 23 of them in the characterisation, so it would pass 60 minutes.
       With the bias built before compensation (G5), the logic deck of cml_lat_nx1_i0p5
       ran minutes instead of seconds, because the oscillation held ngspice to small steps.
     - Medium
     - None yet. The fixture stays the stand-in, and cml_bias is judged by its own bench
       under a latch of each drive and eight more tails (``library:fixture:vbt``).
     - Not built yet (``library:fixture:vbt``); the times come from
       ``char/characterise.py --corners tt --jobs 2`` under ``taskset -c 6,7`` on
       2026-12-20, once with ``signoff/gleam.toml`` and once with a copy whose fixture
       was the cml_bias instance.
