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
holds the core bases B at the bandgap voltage above VEE. XRUP and the diode XQS hold B2 one
Vbe above B, and the chain XRA, XQD (two emitters, 1 mA) and two 0.5 mA tail emitter
resistors in parallel hangs from B2. VBT is the collector and base of XQD, so every tail on
VBT copies the current of that replica, and

    swing = V_BG x RL / (2 RA + RE)

a bandgap voltage times a ratio of rppd. No loop closes around VBT. XRUP and XQS pull the
core out of its zero-current state on the supply ramp, so no other start-up element is
needed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure (``make review``)
     - Value
     - Condition
   * - swing, both drives
     - 0.283 to 0.316 V
     - tt, ss and ff at -40 and 125 C, fanout 1 and 9
   * - own supply current
     - 2.78 mA
     - tt, 27 C
   * - tail current, 0.5 / 1.5 mA
     - -10.1 / -11.4 %
     - ss, 125 C, fanout 9 (row G3)
   * - tail current, 0.5 / 1.5 mA
     - +11.6 to +14.8 %
     - ff, -40 and 125 C (row G3)

Fanout 9 in these figures is nine 1.5 mA tails on VBT (the 1.5 mA latch and eight more)
beside the 0.5 mA latch; fanout 1 is the two latches alone. VBT is not buffered, so the
fanout's base current costs up to 3.5 % of the swing (ss, 125 C). Start-up from a 1 ns supply ramp, settling after a fanout step and
the loop's phase margin were run at schematic level outside the repository. They are to
be rerun as benches of the cell.

Free resistors
--------------

Today every rppd stands upright in a band with one end on a rail: GND above the ring, at
most 2.065 um long, or VEE below it, at most 3.62 um. IMRPPD (1.2 mA per um of width)
then caps its drop near 0.68 V and 1.2 V. Nine of the twelve resistors of the circuit
break that rule: five have no end on a rail (XR2, XRC1, XRC2, XRFC, XRA) and four are
longer than their band (XRBT, XRN, XRBL and XRUP, up to 12 um).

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
  height. The widest in the circuit are 2 um (XRN, XRUP, XRA), which is to be checked
  against the upper band first, the shorter one.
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

cml_bias is one variant at the 0.5 mA drive, of two stages: the core with its cascodes and
amplifier, and the follower with the VBT replica. Its ports are VBT (OUTPUT, ANALOG), GND
and VEE, and its LEF, CDL (hand-written, ``cells/cml_bias.cdl.in``) and Verilog (a module
with no logic) follow the other cells. Today the router reaches VBT only from tail bases,
through a stub down to the Metal3 track. In cml_bias VBT is also a collector, a base of a
diode and a resistor head, so the router must route VBT in the channels and land it once
on the track.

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
- Every deck of the characterisation, the arcs check and the benches gains 11 HBTs and
  12 rppd. The 2-core CI took 50 minutes before this change, so the characterisation and
  the CI must be timed on 2 cores with the bias fixture before it lands.

Review
------

One reviewer read the issue, the architecture's sections on supply and levels and on the
layout template, and this plan, and nothing else. Its findings and what becomes of them:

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
     - Adopted. XQD gets a base-current helper (a follower from its collector onto VBT,
       its own collector on a diode to keep Vce under 1.6 V), and ss at fanout 9 is
       rerun. A first try kept the swing rows but took XQF past the Vce and forward Vbc
       limits, so the helper is not in the circuit yet.
   * - P2
     - The tail current rows would stand in ``signoff/pending`` at ss and ff.
     - High
     - Kept as a listed miss, which is how the project holds an unmet figure; the limit
       stays. The conflict of the current and swing rows (row G3) goes on the issue with
       its numbers.
   * - P3
     - Start-up, settling and phase margin have no bench or row of the sign-off.
     - High
     - Adopted. The bias bench runs the 1 ns ramp and a fanout step at tt, ss and ff at
       -40 and 125 C as binding rows, and the loop gain at tt.
   * - P4
     - cml_bias has no headroom rows; XQF's collector is not stated.
     - High
     - Adopted. XQF collects through the diode XQFC and XRFC. The headroom bench covers
       all 11 HBTs, and the datasheet states their largest Vce and Vbc.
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
     - The bias's own 2.78 mA must stay out of each cell's power, and the larger decks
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
