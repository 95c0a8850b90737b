Budgets
=======

CI has 60 minutes. The times below are wall-clock seconds from two runs of ``.ci/run``
on 2026-12-20, each in a clean clone of commit ``a9cfe08`` with an empty HOME: one on all
8 cores of the machine (``nproc`` 8) and one under ``taskset -c 0,1`` (``nproc`` 2), the
size of a later machine. gleam-gen times are the ones it prints for each variant, pytest
the time it reports, and the signoff check times the ``seconds`` of each check in that
run's ``build/signoff/gleam/report.json``. Drawing times were measured apart, one
``klayout -zz`` run on one core each, while the 2-core run held cores 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Stage
     - 8 cores
     - 2 cores
     - Note
   * - gleam-gen, cml_lat_nx1_i0p5
     - 1.1
     - 0.8
     - one stage; every variant under the 10 s of the plan
   * - gleam-gen, cml_lat_nx1_i1p5
     - 0.7
     - 0.8
     -
   * - gleam-gen, cml_lat_dup_nx1_i0p5
     - 3.7
     - 4.0
     - two stages
   * - gleam-gen, cml_lat_dup_nx1_i1p5
     - 3.9
     - 3.2
     -
   * - gleam-gen, cml_dff_dup_nx1_i0p5
     - 6.7
     - 6.6
     - four stages, three solved
   * - gleam-gen, cml_dff_dup_nx1_i1p5
     - 5.6
     - 5.4
     -
   * - drawing (KLayout), one variant
     - 3.0 to 3.5
     -
     - cml_lat_nx1_i0p5 3.0, cml_dff_dup_nx1_i1p5 3.5; under the 30 s of the plan
   * - pytest (94 cases, 3 of them listed misses)
     - 121
     - 130
     - builds the generator again for the planted storage-track case
   * - signoff drc
     - 9.2
     - 14.6
     - six variants, main and extra rules
   * - signoff lvs and pex
     - 1.2
     - 9.0
     - one extraction serves both
   * - signoff lef, original, rebuilt
     - 1.2
     - 1.3
     -
   * - signoff logic
     - 14.3
     - 29.7
     - tt, ss and ff, six variants
   * - signoff faults
     - 98.7
     - 186.1
     - four planted faults, each rebuilding the generator in a copy
   * - whole ``.ci/run``
     - 328
     - 436
     - Debian packages, ``make test`` and the pending list

The 2-core run leaves about 53 minutes for the benches, Liberty, the study rows and the
demonstrator still to come. The faults check is the largest stage, and it grows with
every planted fault that rebuilds the generator.

Benches
-------

The spec check came with commit ``abff46f``. Its four benches run at tt, ss and ff, the
headroom bench also at -40 and 125 C and the swing bench at three rates, 27 runs in all.
On 8 cores it took 563 s in ``signoff run signoff/gleam.toml --only spec`` on the working
tree that became ``abff46f``. On 2 cores it took 1059 s in ``.ci/run`` of commit
``c901dfa`` in a clean clone under ``taskset -c 0,1`` with an empty HOME, from that run's
``report.json``. The toggle search is the longest run, about 6.5 minutes at tt on one
core.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Stage, ``.ci/run`` of ``c901dfa``
     - 8 cores
     - 2 cores
     - Note
   * - pytest
     -
     - 94
     - 130 cases, 3 of them listed misses
   * - signoff logic
     -
     - 178
     - ran beside the spec check
   * - signoff spec
     - 563
     - 1059
     - the 8-core figure from the ``--only spec`` run
   * - signoff faults
     -
     - 180
     -
   * - whole ``.ci/run``
     -
     - 1413
     - 37 minutes left of the budget

The 8-core run of ``c901dfa`` was not made, because a Liberty characterisation held four
of the cores at the time.

Liberty
-------

The characterisation came with commit ``575bd7d``. Its first grid, 5 input slews by 5
loads and setup and hold on 3 by 3 slews in 10 bisection steps, took 1915 s on 4 cores
(118 CPU minutes), about an hour on 2 cores. The grid was cut to 3 by 3 and 2 by 2 in 8
steps. ``char/characterise.py --jobs 4`` under ``taskset -c 0-3`` then took 733 s while
another characterisation held cores 4 to 7, and ``--jobs 6`` under ``taskset -c 2-7``
took 371 s while a CI run held cores 0 and 1.

The 8-core column is ``.ci/run`` of commit ``c8ca42f`` in a clean clone with an empty HOME,
the 2-core column that of ``575bd7d`` under ``taskset -c 0,1``. The two commits differ in
the stand-in reference's supply and in the committed Liberty, not in the work done.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Stage
     - 8 cores
     - 2 cores
     - Note
   * - pytest
     - 103
     - 140
     - 268 cases, 5 of them listed misses
   * - characterisation
     - 267
     - 1142
     - ``--jobs`` set to the cores, as the characteriser printed it
   * - signoff logic
     - 13
     - 137
     - ran beside the other simulations
   * - signoff arcs
     - 66
     - 633
     - 826 items at three corners
   * - signoff spec
     - 379
     - 803
     -
   * - signoff faults
     - 90
     - 150
     - five planted faults
   * - whole ``.ci/run``
     - 895
     - 2313
     - 21 minutes left of the budget on 2 cores

The arcs, spec and logic checks run side by side, so their seconds overlap. The whole
run is the figure to hold against the budget.

``.ci/run`` of commit ``76e35a7`` under ``taskset -c 0,1`` in a clean clone with an empty
HOME took 3012 s (50.2 minutes): characterisation 1287 s, arcs 1118 s, spec 1317 s and
logic 186 s. The arcs check grew from 633 s because it now also simulates leakage, with
the stand-in reference on a source of its own. That left 9.8 minutes of the budget on 2
cores.

``.ci/run`` of commit ``8ffb651`` under ``taskset -c 0,1`` in a clean clone with an empty
HOME took 2989 s (49.8 minutes), with pytest 156 s, the characterisation 1316 s, logic
176 s, arcs 1003 s, spec 1205 s and faults 227 s. The characterisation at that commit runs
one delay deck for both outputs of an arc, which did not shorten it on 2 cores. The next
cell or fixture that adds simulations must be timed on 2 cores before it lands.

``.ci/run`` of commit ``862ca06``, which adds only documents and review decks to
``8ffb651``, took 2874 s under ``taskset -c 0,1`` (characterisation 1386 s, logic 224 s,
arcs 915 s, spec 1060 s, faults 169 s), in a clean clone with an empty HOME. That of
``596b5fb`` took 1653 s under ``taskset -c 3-7`` on 5 cores (characterisation 622 s, arcs
217 s, spec 627 s), while a helper's ngspice runs and then the 2-core run shared the
machine.

``.ci/run`` of commit ``d16c087``, which adds cml_bias (its generation and drawing, the
kit's DRC, LVS and extraction, the bias bench in the logic and spec checks, and the VBT
second opinion), took 3446 s (57.4 minutes) under ``taskset -c 0,1`` in a clean clone with
an empty HOME: pytest 202 s, characterisation 1528 s, logic 277 s, arcs 1128 s, spec
1274 s and faults 332 s. An abutment probe and two characterisation trials ran on the
other six cores during its first half, so these figures are high by an unknown share;
the characterisation alone took 1316 to 1386 s in the earlier runs. The bias bench's
transient was halved after this run (``deac097``). ``.ci/run`` of ``deac097`` on all 8
cores took 1400 s (characterisation 356 s, logic 78 s, arcs 96 s, spec 556 s, faults
180 s). With cml_bias as the fixture of every deck, the characterisation of two cells at
tt took 2.2 times as long on 2 cores (design review row G7), which does not fit.

``.ci/run`` of commit ``ccd5d53``, whose swing bench runs each latch as the slave of a
master-slave pair (four more latches in each of its nine runs) and clocks every load, took
1470 s on all 8 cores in a clean clone with an empty HOME: pytest 183 s, characterisation
353 s, logic 100 s, arcs 128 s, spec 662 s and faults 165 s. That of ``e33a4e2``, which adds
documents and a test to it, took 3546 s (59.1 minutes) under ``taskset -c 0,1``: pytest
199 s, characterisation 1511 s, logic 313 s, arcs 1206 s, spec 1437 s and faults 300 s.
Another ``.ci/run`` of ``e33a4e2`` held cores 2 to 7 for the first 26 minutes of that run,
so its figures are high by an unknown share. The characterisation, whose work did not
change, took 1257 s in the 2-core run of ``11aed6e`` on an otherwise idle machine.

``.ci/run`` of commit ``80439d0``, which adds only documents and a test to ``e33a4e2``, took
4128 s (68.8 minutes) under ``taskset -c 0,1`` in a clean clone with an empty HOME, with
nothing else running: pytest 227 s, characterisation 1679 s, logic 379 s, arcs 1536 s,
spec 1775 s and faults 330 s. That is over the 60 minutes; it stood in ``signoff/pending``
(``library:limit:ci_two_cores``) until the run of ``a791b01`` below.

``.ci/run`` of commit ``e01c4f7``, which moves the Metal1 track ends of the 1.5 mA cells
and cml_bias (design review row E1) and reruns a characterisation deck that stops with too
small a step, took 1448 s (24.1 minutes) on all 8 cores in a clean clone with an empty
HOME: pytest 188 s, characterisation 372 s, logic 81 s, arcs 90 s, spec 576 s and faults
196 s. One delay deck of cml_dff_dup_nx1_i1p5 at ss runs twice in it.

``.ci/run`` of commit ``a791b01``, which adds only documents to ``e01c4f7``, took 2933 s
(48.9 minutes) under ``taskset -c 0,1`` in a clean clone with an empty HOME, with nothing
else running: pytest 171 s, characterisation 1286 s, logic 276 s, arcs 974 s, spec 1113 s
and faults 278 s. That is within the 60 minutes. The run of ``80439d0``, which ran as many
decks on the layouts before row E1 and no rerun, took 4128 s on the same cores, 1195 s
more, with every stage slower; the 2-core figure moves that much with the machine's
speed, so the margin is not assured.
