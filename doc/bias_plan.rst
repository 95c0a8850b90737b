cml_bias plan
=============

cml_bias sets VBT for every tail of the library. The circuit is the Brokaw-bandgap bias of
design review row G4 (``benches/review/bias_bandgap.cir``). It cannot be drawn in today's
template (rows G1 and G2), so the template first gets a second kind of resistor. This plan
covers that resistor, the cell and its sign-off. Nothing of it is built yet.

Circuit
-------

A Brokaw core (XQ1 with one emitter, XQ2 with eight, XR2 between their emitters, XR1 to
VEE) runs at about 0.15 mA a side. XQ1C and XQ2C cascode it, so its Vce stays under 1 V at
any supply. A pair (XQB1, XQB2) compares the collectors and drives the follower XQF, which
holds the core bases B at the bandgap voltage above VEE. XRUP feeds S, which the diodes
XQS2 and XQS hold two Vbe above B. From S the chain XRA, XQDC, XQD and XR5 forms a
replica of a tail at 0.25 mA, with XR5 twice RE. The follower XQH drives VBT from the
replica's collector node and supplies the base current of every tail, so the fanout
hardly moves VBT, and XRH holds its own current near 0.6 mA. XQK takes a seventh of the
current of the level diodes out of the replica, which cancels most of the swing's
dependence on vdd. Every tail on VBT copies the replica's current, so the swing is a
bandgap voltage times a ratio of rppd, with no loop closed around VBT. XRUP and the
level diodes pull the core out of its zero-current state on the supply ramp, so no other
start-up element is needed.

The cell has 16 npn13G2 and 13 rppd. Its figures, from ``make review``:

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Figure
     - Value
     - Condition
   * - swing, both drives
     - 0.282 to 0.318 V
     - tt, ss and ff at -40 and 125 C, fanout 1 and 9
   * - swing over vdd
     - 0.8 % and 1.3 %
     - 0.5 and 1.5 mA latch, tt, vdd 3.135 to 3.465 V
   * - swing from fanout 1 to 9
     - at most 0.7 %
     - 1.5 mA latch, ss, 125 C
   * - tail current, 0.5 / 1.5 mA
     - -10.5 / -11.8 %
     - ss, 125 C, fanout 9 (row G3)
   * - tail current, 0.5 / 1.5 mA
     - +12.5 / +15.2 %
     - ff, -40 C (row G3)
   * - largest Vce, forward Vbc
     - 1.439 V, 0.272 V
     - XQF at ff and 125 C, XQH at ss and -40 C
   * - largest rppd current
     - 0.97 mA per um
     - XRBT, ff, -40 C
   * - VBT within 1 % after a 1 ns ramp
     - 1.00 to 1.23 ns
     - every corner and temperature
   * - settling to 1 mV after a fanout step
     - 0.19 to 0.37 ns
     - eight 1.5 mA tails on and off, 100 ps edges
   * - bandgap loop: phase margin
     - 59 to 91 degrees
     - loop broken at the base of XQF, every corner, fanout 1 and 9
   * - bandgap loop: gain margin
     - 9.3 to 12.0 dB
     - 9.3 dB at ss and -40 C, with the phase crossing at 69 GHz
   * - VBT impedance
     - 39 to 74 ohm at 1 MHz, peak 137 to 207 ohm at 13 to 29 GHz
     - every corner, fanout 1 and 9
   * - own supply current
     - 2.85 mA
     - tt, 27 C

Fanout 9 is nine 1.5 mA tails on VBT (the 1.5 mA latch and eight more) beside the 0.5 mA
latch; fanout 1 is the two latches alone. The start-up decks integrate with gear, because
the default method stalls on the self-heating of a switched-off tail at some corners. The
break of the loop takes XQF's base load off the amplifier's output, and the phase
crossings lie between 61 and 131 GHz, where the npn13G2 model is least certain, so the
gain margins are approximate. The local loop of XQH and XQD was not measured apart; the
impedance of VBT stands for it.

Free resistors
--------------

Today every rppd stands upright in a band with one end on a rail: GND above the ring, at
most 2.065 um long, or VEE below it, at most 3.62 um. IMRPPD (1.2 mA per um of width)
then caps its drop near 0.68 V and 1.2 V. Twelve of the thirteen resistors of the circuit
break that rule: six have no end on a rail (XR2, XRC1, XRC2, XRFC, XRA, XRHC) and six are
longer than their band (XRBT, XRBL, XRN, XRUP, XR5 and XRH, up to 12 um).

A free resistor lies along x in a band. Both heads are Metal1 boxes at its ends, each with
a Metal2 stub to the nearest channel (channel 0 from the lower band, the top channel from
the upper one), as the inner head of an upright resistor has today. Its length reaches the
stage width less two edge bands, and its width is at least Rppd.a. Upright and free resistors share a band in one row, apart by Sal.b along
x.

- ``ResDef`` gains an orientation and its own width and length. Upright resistors keep the
  drive's sizes.
- Placement gives a free resistor an x extent of its length plus both heads and a y extent
  of its width plus the implant and SalBlock margins, and puts both head stubs on the wire
  length of their nets.
- The stack keeps its rows, and a free resistor's width and margins must fit its band's
  height. The widest in the circuit are 2 um (XRFC, XRN, XRUP, XRHC), which is to be
  checked against the upper band first, the shorter one.
- The router stubs both heads, with the via count of the net's current. IMRPPD is held on
  each resistor's own current, not on the drive's Itail.
- The drawing places the rppd PCell turned by 90 degrees. The plan's head metal check
  covers it, as for upright resistors.
- LVS merges series rppd and does not compare bodies, so a long resistor may be drawn as
  one PCell or as several in series.
- The change lands only with the LEF, plan and GDS of every existing variant equal to
  before and the whole sign-off green.

Cell
----

cml_bias is one variant at the 0.5 mA drive, of three stages: the core with its cascodes,
the amplifier with XQF, and the level diodes with the replica and XQH. Its ports are VBT (OUTPUT, ANALOG), GND
and VEE, and its LEF, CDL (hand-written, ``cells/cml_bias.cdl.in``) and Verilog (a module
with no logic) follow the other cells. Today the router reaches VBT only from tail bases,
through a stub down to the Metal3 track. In cml_bias VBT is also XQH's emitter and a
resistor head, so the router must route VBT in the channels and land it once on the
track.

Sign-off
--------

- cml_bias joins ``[library] cells`` with a ``bench`` and ``reason``, and binding spec rows
  at tt, ss and ff at -40 and 125 C: the current of a 0.5 mA and a 1.5 mA tail at fanout 1
  and 9 within 10 % of nominal, the swing of a cml_lat of each drive at fanout 9, and both
  drives on one cml_bias. The current rows miss at ss and ff (row G3) and stand in
  ``signoff/pending`` with their figures; the swing rows must hold.
- Start-up from a 1 ns supply ramp and settling after a fanout step are binding rows at
  the same corners and temperatures, and a headroom bench covers the cell's own HBTs.
- The fixture of every cell becomes an instance of the extracted cml_bias on a supply of
  its own, in place of the stand-in. Its rows in ``signoff/pending`` then go.
- The bias track check runs on cml_bias too, and the fault ``vbt_on_rail`` is applied
  again after the template change. The second opinion compares VBT at tt with Vbe(0.5 mA)
  + 0.5 mA x RE from the model and fails beyond 20 mV.
- Every deck of the characterisation, the arcs check and the benches gains 16 HBTs and
  13 rppd. The 2-core CI took 50 minutes before this change, so the characterisation and
  the CI must be timed on 2 cores with the bias fixture before it lands.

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
