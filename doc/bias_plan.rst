cml_bias plan
=============

cml_bias sets VBT for every tail of the library. It is built as cml_bias_nx1_i0p5, a
Brokaw-bandgap bias with a base-current helper on VBT (design review rows G4 and G5),
drawn with a second kind of resistor that the template gained for it (row G1). This
document gives the circuit, the resistors, the cell and its sign-off, and the review of
the plan it was built from.

Circuit
-------

A Brokaw core (XQ1 against the eight devices XQ2_1 to XQ2_8, XR2 between their emitters,
XR1 to VEE) runs at about 0.11 mA a side. XQ1C and XQ2C cascode it, so its Vce stays
under 1 V at any supply. A pair (XQB1, XQB2) compares the collectors and drives the
follower XQF, which holds the core bases B at the bandgap voltage above VEE. Four
npn13G2 with the emitter on the base (XQM_1 to XQM_4) bridge XQB2 from C2 to BA with
their base-collector junctions, the Miller compensation of the loop. XRUP (two 1 um
strips) feeds S, which XQS2 and the seven level diodes XQS_1 to XQS_7 hold two Vbe
above B. From S the chain XRA, XQDC, XQD and XR5 forms a replica of a tail at 0.25 mA,
with XR5 twice RE. The follower XQH drives VBT from the replica's collector node and
supplies the base current of every tail, so the fanout hardly moves VBT, and XRH holds
its own current near 0.6 mA. XQK takes a seventh of the current of the level diodes out
of the replica, which cancels most of the swing's dependence on vdd. Every tail on VBT
copies the replica's current, so the swing is a bandgap voltage times a ratio of rppd,
with no loop closed around VBT. XRUP and the level diodes pull the core out of its
zero-current state on the supply ramp, so no other start-up element is needed.

The cell has 33 npn13G2 and 14 rppd (``cells/cml_bias.cdl.in``). Its schematic figures,
from ``make review`` on that netlist:

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Figure
     - Value
     - Condition
   * - swing, both drives
     - 0.282 to 0.317 V
     - tt, ss and ff at -40 and 125 C, fanout 1 and 9
   * - swing over vdd
     - 0.7 % and 1.2 %
     - 0.5 and 1.5 mA latch, tt, vdd 3.135 to 3.465 V
   * - tail current, 0.5 / 1.5 mA
     - -10.4 / -11.8 %
     - ss, 125 C, fanout 9 (row G3)
   * - tail current, 0.5 / 1.5 mA
     - +12.4 / +15.1 %
     - ff, -40 C (row G3)
   * - largest Vce, forward Vbc
     - 1.442 V, 0.272 V
     - XQF at ff and 125 C, XQH at ss and -40 C
   * - largest rppd current
     - 0.71 mA per um
     - XRN, ff, -40 C
   * - VBT within 1 % after a 1 ns ramp
     - 1.12 to 1.24 ns
     - every corner and temperature, 5 ps steps
   * - settling to 1 mV after a fanout step
     - 0.14 to 0.21 ns
     - eight 1.5 mA tails on and off, 100 ps edges
   * - bandgap loop: phase margin
     - 61 to 82 degrees
     - loop broken at the base of XQF, every corner, fanout 1 and 9
   * - bandgap loop: gain margin
     - 7.8 to 11.7 dB
     - 7.8 dB at ss and -40 C, with the phase crossing at 40 GHz
   * - VBT impedance
     - 39 to 74 ohm at 1 MHz, peak 136 to 208 ohm at 14 to 31 GHz
     - every corner, fanout 1 and 9
   * - own supply current
     - 2.85 mA
     - tt, 27 C

Fanout 9 is nine 1.5 mA tails on VBT (the 1.5 mA latch and eight more) beside the 0.5 mA
latch; fanout 1 is the two latches alone. The start-up decks integrate with gear, because
the default method stalls on the self-heating of a switched-off tail at some corners, and
step at most 5 ps, because larger steps damp the loop's ringing (row G6). The phase
crossings lie between 40 and 76 GHz, where the npn13G2 model is least certain, so the
gain margins are approximate. The schematic decks do not see the wiring: without XQM the
extracted cell oscillated at about 4 GHz (row G5).

Resistors
---------

An rppd of the latches stands upright in a band with one end on a rail: GND above the
ring, at most 2.065 um long, or VEE below it, at most 3.62 um. cml_bias has resistors
between inner nets and resistors up to 12 um long, so gleam-gen also lays a resistor
along x in a band. The rppd PCell is turned by 90 degrees; its heads are the Metal1 boxes
at its ends. A head on the band's rail (GND above, VEE below) runs on Metal1 to the rail.
Every other head carries a column of Via1 cuts for the resistor's own current and a
Metal2 stub to the channel next to the band, channel 0 from the lower band and the top
channel from the upper one. The pSD and EXTBlock of a lying resistor reach 0.61 um beyond
its body's ends and 0.2 um beyond its sides, and these margins, not the body, are held
to the edge bands, the ring, the rows' TRANS (npnG2.d1 and npnG2.d2) and, by Sal.b, to
the other resistors of the band. A stage gives each resistor its own width, length and
current, or the drive's sizes for an upright one. IMRPPD is held on each resistor's own
current.

Two more pieces of routing serve cml_bias. An HBT terminal on GND (the diodes XQCT, XQFC
and XQHC) puts GND on a track in the top channel, which rises on one Metal2 column across
the ring and the upper band to the GND rail. VBT is XQH's emitter and a head of XRH, so
the replica stage routes it in the channels and drops it on one column from channel 0 to
its Metal3 track. XQD's base reaches the track as a tail's base does.

Cell
----

cml_bias_nx1_i0p5 is one variant at the 0.5 mA drive, 133.92 um wide, in five stages:

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Stage
     - HBTs
     - Resistors
   * - core
     - XQ1, XQ2_1 to XQ2_8
     - XR2 lying, XR1 upright, both below
   * - cascode
     - XQ1C, XQ2C, XQCT
     - XRC1 and XRC2 lying, above
   * - amp
     - XQB1, XQB2, XQF, XQFC, XQM_1 to XQM_4
     - XRBL above, XRBT, XRFC and XRN below, all lying
   * - levels
     - XQS2, XQS_1 to XQS_7, XQK
     - XRUP_1 and XRUP_2 lying, above
   * - replica
     - XQDC, XQD, XQH, XQHC
     - XRA above, XR5, XRHC and XRH below, all lying

The plan had three stages. Five keep each stage's placement small, because eight
devices of Nx = 1 in parallel would leave the solver many equal placements to try. Its
ports are VBT (OUTPUT, ANALOG), GND and VEE. The CDL is hand-written
(``cells/cml_bias.cdl.in``), and the Verilog model is a module with no logic. The stage
currents that size its wires are the schematic's largest, at ff and -40 C, a fifth up.
Its supply current of 2.85 mA exceeds what a 1.5 um rail carries to one tile edge, as for
the larger latches (``library:limit:rail_current``).

Sign-off
--------

cml_bias joins ``[library] cells`` with the bench ``bias`` (``benches/bias.sp``) in place
of the logic and arcs checks. The bench runs the extracted cell at tt, ss and ff at -40
and 125 C under a cml_lat of each drive and eight more 1.5 mA tails, and its binding rows
are:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Limit
     - Figure
   * - tail_05_f1, tail_15_f1
     - 0.90 to 1.10 of nominal
     - tail current of each latch at fanout 1
   * - tail_05_f9, tail_15_f9
     - 0.90 to 1.10 of nominal
     - as above, fanout 9
   * - swing_05_f9, swing_15_f9
     - 0.27 to 0.33 V
     - static swing of each latch at fanout 9, both on one cml_bias
   * - startup
     - at most 2 ns
     - VBT within 1 % after a 1 ns ramp of every supply from 0 V
   * - startup_state
     - 1
     - VBT at its operating point and the 0.5 mA tail at least half on after the ramp
   * - bias_vce_max, bias_vbc_max
     - at most 1.6 V and 0.40 V
     - largest static Vce and forward Vbc of the cell's own npn13G2, fanout 1 and 9
   * - vbt_ripple
     - at most 1000 uV
     - VBT peak to peak from 10 to 20 ns after the fanout drops from 9 to 1

A stretch row, bias_vce_stretch, holds the same Vce to 1.4 V (BVCEO minimum) and gates
nothing; XQF reaches 1.442 V at ff and 125 C. The current rows miss at ss and 125 C and
at ff and -40 C (row G3) and stand in
``signoff/pending`` with their figures. ``make test`` ends with ``doc/vbt_second.py``,
which compares VBT of the extracted cell at tt and 27 C with Vbe(0.5 mA) + 0.5 mA x RE
from the model and the drive table, and fails beyond 20 mV. The bias track check runs on
cml_bias as on every cell, and ``vbt_on_rail`` is applied to the new generator.

The plan made the extracted cml_bias the fixture of every cell, in the sign-off, the
characterisation and the benches. That is not done. With it, each deck holds 33 more
npn13G2 and 14 rppd, and the characterisation of two cells at tt on 2 cores took 373 s
against 167 s with the stand-in, which would take the 2-core CI past 60 minutes (design
review row G7). The characteriser already includes the netlist of a library cell that
the fixture names, so the swap is a change of the fixture once the time allows.

Review
------

One reviewer read the issue, the architecture's sections on supply and levels and on the
layout template, and this plan as first written (with the circuit before XQH, XQK and
XQS2 were added), and nothing else. Its findings and what becomes of them:

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42

   * - Row
     - Finding
     - Severity
     - Disposition
   * - P1
     - The issue asks for a buffer or base-current helper on VBT; the plan has none, and
       the fanout costs 3.5 % of the swing at ss and 125 C.
     - High
     - Adopted. XQH drives VBT from the replica's collector node, its collector on the
       diode XQHC. The fanout now costs at most 0.7 % of the swing.
   * - P2
     - The tail current rows would stand in ``signoff/pending`` at ss and ff.
     - High
     - Kept as a listed miss, which is how the project holds an unmet figure; the limit
       stays. The conflict of the current and swing rows (row G3) goes on the issue with
       its numbers.
   * - P3
     - Start-up, settling and phase margin have no bench or row of the sign-off.
     - High
     - Adopted. The start-up decks of ``make review`` run the ramp and the step at every
       corner, and the loop decks the bandgap loop's gain and VBT's impedance; with the
       cell they become binding rows of its bench.
   * - P4
     - cml_bias has no headroom rows; XQF's collector is not stated.
     - High
     - Adopted. XQF collects through the diode XQFC and XRFC. The headroom decks of
       ``make review`` cover all 16 HBTs and every rppd's current; with the cell the
       datasheet states them.
   * - P5
     - A 2 um wide free resistor does not fit the upper band with Sal.b.
     - Medium
     - Adopted. Resistors of 2 um go in the lower band or are drawn as parallel strips
       of 1 um, each within IMRPPD.
   * - P6
     - A free resistor's heads would reach into the edge bands.
     - Medium
     - Adopted. Its length plus both heads and their SalBlock stays out of the edge
       bands.
   * - P7
     - The band margins of a free resistor leave out npnG2.d1 and npnG2.d2.
     - Medium
     - Adopted. They apply as for upright resistors.
   * - P8
     - Head stubs can fall off the Metal2 pitch.
     - Medium
     - Adopted. The resistor's x is chosen so that both stubs sit on the pitch.
   * - P9
     - The swing ratio needs RA, RE and RL to track, and RA is drawn turned and wider.
     - Medium
     - Adopted. The swing rows run on the extracted cml_bias, so the drawn ratio is what
       they judge; RA is drawn at the width of RE where IMRPPD allows.
   * - P10
     - A wrong cml_bias could pass: LVS does not compare resistor bodies, and the second
       opinion has no limit.
     - High
     - Adopted. The fixture is the extracted cml_bias. The second opinion on VBT at tt
       fails beyond 20 mV.
   * - P11
     - The template change could move the existing cells.
     - Medium
     - Adopted. The change lands only with every existing variant's LEF, plan and GDS
       equal to before (the rebuilt check holds the LEF) and the full sign-off green.
   * - P12
     - The bias track check and ``vbt_on_rail`` must still hold once VBT is routed in
       the channels.
     - Medium
     - Adopted. VBT runs on Metal1 and Metal2 in the channels and lands once on its
       Metal3 track; the bias track check runs on cml_bias too, and the fault is
       reapplied.
   * - P13
     - The bias's own current must stay out of each cell's power, and the larger decks
       have no time budget.
     - Medium
     - Adopted. The fixture's cml_bias takes its supply from a source of its own, as the
       stand-in does, and the 2-core CI must stay within 60 minutes.
   * - P14
     - Fanout and devices are not traceable.
     - Low
     - Adopted: fanout defined above; every device is in the circuit's deck.
   * - P15
     - The fanout is not in the datasheet or README.
     - Low
     - Adopted with the cell.

As built, P10 and P13 wait for the fixture swap, which is not done (see Sign-off). The
swing rows of P9 run on the extracted cml_bias in its own bench. P5 is met by the 2 um
resistors lying in the lower band and by XRUP as two 1 um strips above.
