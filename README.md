# gleam-latch

Upset-aware SiGe HBT current-mode latches, flip-flops, clock muxes and clock gates for
IHP SG13G2, generated for multi-Gbit/s serial links in space. Each cell is placed and
tracked by `gleam-gen` (C++17 with z3), drawn with the kit's SG13_dev PCells in KLayout,
and signed off with the kit's DRC and LVS and simulation after extraction.

## Commands

    make          # set-up, generator, every variant generated and drawn, table of sizes
    make test     # the tests, then signoff run signoff/gleam.toml

`make` makes `.venv` with the Python packages of `requirements.txt`, builds
`build/gen/gleam-gen`, and writes for each variant of `drives.toml` its plan, LEF, GDS,
CDL and Verilog under `build/`. It ends with a table of variants and areas. `make test`
runs pytest on the generator, the drawing and the templates, then the sign-off. It passes
only on SIGNOFF PASS, or on SIGNOFF OPEN with every open item in `signoff/pending`.

`make study-tables` writes `build/doc/upset.rst`, the storage-pair spacing of the circuit
C cells read from their GDS and the coupling of their storage nets read from the netlists
of `signoff extract`. `make upset-doc` copies it to `doc/upset.rst`, which signoff holds
equal to the rebuilt one. Three probes have make targets of their own and are not part of the tests. `make review` runs the
schematic decks of `benches/review` that the design review quotes. `make abutment-probe`
runs the kit's DRC on every tile beside itself and the others, mirrored and in flipped
rows. `make pitch-probe` runs it on two HBTs at a range of row and column pitches.

## Tools

The project needs these on the machine: `signoff` (the sign-off; only its last line
`SIGNOFF PASS` means signed off), KLayout with the kit's PCells, ngspice, Magic, Netgen
and Icarus Verilog, which `signoff` runs, and the kit at `$PDK_ROOT/ihp-sg13g2`. From
Debian it uses cmake, g++, make and python3-venv, which `.ci/run` installs. z3++.h and
libz3 come from the PyPI package z3-solver (5.5.0.0), which CMake finds through
`python -c "import z3"` in `.venv`; no z3 from elsewhere is used.

## Cells

| variant | Nx | Itail per tail | tails | HBTs | RL | RE | size (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| cml_lat_nx1_i0p5 | 1 | 0.5 mA | 1 | 7 | 600 ohm | 1000 ohm | 25.44 x 26.88 | 683.8 |
| cml_lat_nx1_i1p5 | 1 | 1.5 mA | 1 | 7 | 200 ohm | 294 ohm | 25.44 x 26.88 | 683.8 |
| cml_lat_dup_nx1_i0p5 | 1 | 0.5 mA | 2 | 14 | 600 ohm | 1000 ohm | 50.88 x 26.88 | 1367.7 |
| cml_lat_dup_nx1_i1p5 | 1 | 1.5 mA | 2 | 14 | 200 ohm | 294 ohm | 50.88 x 26.88 | 1367.7 |
| cml_dff_dup_nx1_i0p5 | 1 | 0.5 mA | 4 | 28 | 600 ohm | 1000 ohm | 101.76 x 26.88 | 2735.3 |
| cml_dff_dup_nx1_i1p5 | 1 | 1.5 mA | 4 | 28 | 200 ohm | 294 ohm | 101.76 x 26.88 | 2735.3 |
| cml_bias_nx1_i0p5 | 1 | 0.25 mA replica | feeds 9 of 1.5 mA | 33 | - | - | 133.92 x 26.88 | 3599.8 |

Areas are the `CELL.area_um2` figures of `signoff run signoff/gleam.toml`.

cml_lat is the latch stage of circuit A: transparent while CK = 1, Q follows D.
cml_lat_dup is the latch stage of circuit C, with the same function and pins. Its pass
and storage pairs are duplicated, and each storage pair takes its bases from the other
copy's loads (Q, Q_N and Y, Y_N). cml_dff_dup is the rising-edge flip-flop of circuit C,
a cml_lat_dup master transparent while CK = 0 driving a cml_lat_dup slave transparent
while CK = 1. Data pins sit at L1 (GND to GND - 0.3 V), clock pins
one Vbe lower (L2). VBT is the tail bias, one Metal3 track across the tile at the same
height in every cell. RE of each drive is sized from that drive's own Vbe, so every
drive takes its tail current from the same VBT.

cml_bias drives VBT. Its fanout is nine tails of 1.5 mA beside one of 0.5 mA (the bias
bench's case): a cml_lat_nx1_i1p5, eight more 1.5 mA tails and a cml_lat_nx1_i0p5 on
one cml_bias. Each tail on VBT copies its 0.25 mA replica, scaled by its RE.

## Layout

| item | source |
|---|---|
| drives, tile height, VBT track | drives.toml |
| rule rows the generator reads | rules/sg13g2.rules |
| PCell footprints | rules/sg13g2.pcells, written by `make pcells` (draw/pcell_table.py) |
| topologies | gen/src/topology.cpp |
| CDL | cells/CELL.cdl.in, filled from drives.toml by cells/template.py |
| Verilog | verilog/CELL.v, renamed per variant by cells/template.py |
| LEF | lef/, written by gleam-gen; signoff holds it equal to the rebuilt one |

The tile is 64 Metal1 tracks (26.88 um) high and a whole number of 0.48 um Metal2 tracks
wide. GND and VEE run on 1.5 um of Metal1 along the top and bottom edges. A cell is a row
of stages. Each stage holds one tail with its HBTs in two rows inside a contacted ptap1
ring on VEE, loads between the ring and GND and the tail resistor between the ring and
VEE. The ring's height is fixed per drive, and neighbouring stages share their ring
strips as abutted tiles do. Nets that join stages leave each stage on a Metal2 corridor
and run on Metal3 tracks across the ring's inside. Circuit C's stages follow the
collector side, so HBTs collecting on Q, Q_N and those collecting on Y, Y_N stand in
different stages. Each stage keeps its storage-side HBTs in the columns at its left edge,
and the Y stage is drawn mirrored, so the two copies of a bit sit at the far ends of
the latch (32.6 um apart, `doc/upset.rst`). Two free Metal3 tracks separate Q from Y and
Q_N from Y_N, and inside a stage a free track or column separates their wires. In
cml_dff_dup one free Metal3 track separates CK and CK_N from Q and Q_N, and each of D, CK
and the master's outputs MX from its complement; gleam-gen adds such a pair to its model
where a solution put the two closer, so a layout whose wires keep clear is placed as
without the list. Signal
pins are Metal2 pieces on 0.48 um columns across two Metal3 tracks that nothing else
uses. `build/plan/VARIANT.rules.txt` lists for each rule row how close the layout comes
to it: binding, or the slack the grid leaves.

A resistor stands upright in its band with one head on the band's rail (the loads and
RE of the latches), or lies along x in the band (cml_bias, whose resistors join inner
nets or are longer than a band is high). A lying resistor is the rppd PCell turned by
90 degrees; each head that is not on the band's rail has a Metal2 stub to the channel
next to the band. An HBT terminal on GND rises on a Metal2 column from the top channel
to the GND rail, and a VBT that a stage drives (cml_bias) drops on one column from
channel 0 to its Metal3 track.

gleam-gen takes one or more variants and solves each distinct stage once per run. It
exits 2 on a bad drive, an unknown cell or a garbled or missing rule table, naming the
value or line, and 3 with `unsat: RULE` lines when the rules cannot fit the tile or a
stage does not route within its count of placements (`--placements`, default 8), which
it names. It writes no output on failure.

GND is ngspice's name for ground, so the sign-off biases GND at 0 V and VEE at -vdd.

## Own checks

Beside the sign-off, pytest runs the project's checks on the built cells.
`checks/storage_tracks.py` keeps same-polarity storage nets of circuit C two free Metal3
tracks apart in the plan, and `checks/bias_track.py` (under `klayout -zz`) reads each GDS
and holds VBT to one Metal3 wire across the whole tile on the template's track, alone.
`checks/liberty_pins.py` and `checks/leakage.py` read the committed Liberty (see below).

## Liberty

`make liberty` runs `char/characterise.py`: ngspice, one thread a run and a run for each
core, on the netlists of `signoff extract` with the stand-in VBT reference of the sign-off,
at tt, ss and ff. It writes `build/lib/gleam_CORNER.lib`; `make lib` copies them to `lib/`,
which signoff holds equal to the rebuilt ones. Each library has a `latch` group for cml_lat
and cml_lat_dup (CK to Q and D to Q arcs) and an `ff` group for cml_dff_dup (CK to Q),
with setup and hold of D against the storing edge. A deck starts from the DC operating
point, where a holding latch sits with Q at Q_N; where ngspice stops there with too small a
step, the deck runs once more with Q and Q_N started at their levels (`.ic`), and its first
log is kept as `deck_symmetric.log`. The clock edges before each measured edge set the
state either way.

| item | how it is taken |
|---|---|
| delay and slew | single-ended on the 0.30 V swing, 50 % and 20 to 80 %, 3 input slews by 3 loads |
| largest load | one cml_dff_dup D input of the same drive plus 10 fF (0.5 mA) or 50 fF (1.5 mA) |
| largest slew | 70 ps (20 to 80 %), clock and data; slower clock edges are outside the library |
| setup and hold | bisection in 8 steps from -50 to 150 ps, 2 by 2 slews: the least time at which Q (single-ended, 50 % of its own levels) is pushed out under 1 %, or a held output moves under 1 % of the swing beyond a run with D moved 250 ps away |
| pin capacitance | charge over swing |
| leakage | static power of the tails |
| energy | per output edge, from the supplies less leakage |

GND (0 V) is the primary power and VEE (-vdd) the primary ground, `voltage_map` GND 0
and VEE -vdd. signoff's liberty check refuses GND as the primary power, so that item is a
`tool:` row of `signoff/pending` and `checks/liberty_pins.py` stands in for it. The arcs
check counts every source of its deck as the cell's, so the stand-in reference returns its
current through a source of its own (`VFIX`), and `checks/leakage.py` holds leakage to the
tails' count x Itail x vdd as well.
`make specify` writes the Verilog models with specify blocks from `lib/gleam_tt.lib`
(`char/specify.py`) into `build/verilog_specify`, which the sign-off reads.

## Benches and datasheet

The spec check of the sign-off runs six benches on the extracted netlists at tt, ss and
ff. In the swing, headroom, delay and toggle benches each cell is fed from its own copy of
the stand-in VBT reference of the logic check; the held swing and bias benches take VBT
from cml_bias_nx1_i0p5.

| bench | measures | rows |
|---|---|---|
| `benches/swing.sp` | swing of Q and Q_N in clocked use with alternating data at 2, 4 and 6 Gbit/s, each latch the slave of a master-slave pair, read before the rising edges at which the load stores | swing |
| `benches/swing_held.sp` | least per-bit peak of V(Q) - V(Q_N) of cml_dff_dup_nx1_i1p5 at 6 Gbit/s, D from a transparent cml_lat_nx1_i1p5, clock through npn13G2 followers, into a cml_dff_dup_nx1_i1p5 D input held with CK low (as behind a stopped clock) and 50 fF, on cml_bias_nx1_i0p5 at its stated fanout | swing_held |
| `benches/headroom.sp` with `headroom.py` | static Vce and forward Vbc of every npn13G2 over four input states, at -40 and 125 C; tail currents; supply current; output levels; hottest junction | tail_current, vce_max, vbc_max, output_high, output_low; stretch vce_stretch, junction_stretch |
| `benches/delay.sp` | CK-to-Q at the 50 % differential crossing, Q rising and falling | stretch delay_stretch |
| `benches/toggle.sp` | highest clock of a divide-by-2 (Q_N to D) with 0.27 V swing, 2 to 40 GHz in 9 runs | stretch toggle_stretch |
| `benches/bias.sp` | cml_bias under a cml_lat of each drive and eight more 1.5 mA tails, at -40 and 125 C: tail currents and swing at fanout 1 and 9, Vce and forward Vbc of its own npn13G2, start-up from a 1 ns ramp, VBT after a fanout step | tail_05_f1, tail_15_f1, tail_05_f9, tail_15_f9, swing_05_f9, swing_15_f9, startup, startup_state, bias_vce_max, bias_vbc_max, vbt_ripple; stretch bias_vce_stretch |

Each output is loaded by one cml_dff_dup D input of its own drive and a route load of
10 fF at 0.5 mA or 50 fF at 1.5 mA. This is the largest load the swing rows hold for. In
the swing bench that load is clocked as the next flip-flop of a register, so its input
pair switches at every clock edge, and a latch takes its D from a latch of the same
variant on the inverted clock, so D moves after it closes.

`make datasheet`, run after `make test`, writes `doc/datasheet.rst` from the last spec
check (`build/signoff/gleam/spec`), the LEF and the kit's `sg13g2_dlhq_1` and
`sg13g2_dfrbpq_1` (LEF and typical Liberty, read by `doc/kit_cells.py`). It checks
power and swing of cml_lat_nx1_i0p5 against Itail x VEE and Itail x RL at tt, and reruns
the toggle rate of cml_dff_dup_nx1_i0p5 at tt in a second transient
(`doc/toggle_second.py`), and writes nothing when one of them disagrees. It quotes the
VBT comparison that `make test` left in `build/doc/vbt_second.txt`, and refuses one that
did not pass. The datasheet
names the commit and date of its run, so signoff does not hold it equal to a rebuilt one.

## Tail bias

cml_bias_nx1_i0p5 drives VBT: a Brokaw bandgap with a base-current helper, whose tail
replica sets VBT so that every tail copies it, scaled by its RE ("cml_bias plan" in
`doc/`). `make review` runs its schematic decks on `build/cdl/cml_bias_nx1_i0p5.cdl`
(`bias_bandgap_*`, `bias_start_*`, `bias_headroom_*`, `bias_loop_*`, `bias_zout_*`) and
those of a replica loop drawn to the upright resistors (`bias_template_*`). The sign-off
judges the cell with `benches/bias.sp` on its extracted netlist, in place of the logic
and arcs checks, and `make test` ends with `doc/vbt_second.py`, which holds VBT at tt to
Vbe(0.5 mA) + 0.5 mA x RE within 20 mV.

Every other bench, check and characterisation still takes VBT from the stand-in
reference. With cml_bias as the fixture of every deck the characterisation runs 2.2 times
as long, which would take the 2-core CI past 60 minutes (`library:fixture:vbt`).
