Budgets
=======

CI has 60 minutes. The times below are wall-clock seconds on a machine with 8 cores
(``nproc``). Stage times come from a timing run in a clean clone of commit ``df31f76``
on 2026-12-19: each stage was started on its own with the earlier ones done, and the
signoff check times are the ``seconds`` of each check in that run's
``build/signoff/gleam/report.json``.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Stage
     - Seconds
     - Note
   * - ``make venv`` (z3-solver and pytest from PyPI)
     - 10.7
     - once per clone
   * - ``make gen`` (CMake, gleam-gen with ``-j 2``)
     - 27.2
     - once per clone
   * - gleam-gen, cml_lat_nx1_i0p5
     - 6.0
     - under the 10 s a cell of the plan
   * - gleam-gen, cml_lat_nx1_i1p5
     - 6.0
     -
   * - drawing (KLayout), cml_lat_nx1_i0p5
     - 4.0
     - under the 30 s a cell of the plan
   * - drawing (KLayout), cml_lat_nx1_i1p5
     - 4.0
     -
   * - CDL and Verilog templates, both variants
     - 0.7
     -
   * - pytest (generator, drawing, templates)
     - 36.6
     - runs gleam-gen once for each case
   * - signoff drc
     - 9.9
     - both variants, main and extra rules
   * - signoff lvs
     - 0.7
     -
   * - signoff pex
     - 0.7
     -
   * - signoff lef, original, rebuilt
     - 0.4
     -
   * - signoff logic
     - 5.0
     - tt, ss and ff, both variants
   * - signoff faults
     - 52.3
     - lost_spacing rebuilds the generator and redraws; unsat_rule runs pytest
   * - whole ``signoff run signoff/gleam.toml``
     - 63.2
     -

A whole ``.ci/run`` (Debian packages, ``make test``, the pending list) in a clean clone of
commit ``6cd3d51`` with an empty HOME took 159 s on the same machine, 32 pytest cases
included; the budget leaves about 57 minutes for the benches, the study rows and the
demonstrator still to come.
