CI budget
=========

`.ci/run` must end within 60 minutes, and the plan holds it to 50 minutes on a two-core machine. The budget is kept in CPU-minutes, because the machine that CI gets may have two cores or more. This page records each timed run of the whole script. The budget for the extracted mixer, which is the large item in the plan, starts when the mixer is first extracted.

Timed runs
----------

The two runs below were made on 22 December 2026 on a fresh clone of the release that adds the mirror, the rppd and cap_cmim arrays, the LO route and the layout check, with `shared/` beside it, `HOME` empty and `CI=true`, as CI runs the script. The second was pinned to two cores with `taskset -c 0,1`. Both ended in SIGNOFF PASS on the 13 primitive cells.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time, user and system
     - Unit tests
   * - 8 cores
     - 93 s
     - 125 s
     - 300 passed and 1 listed miss in 50 s
   * - 2 cores
     - 100 s
     - 119 s
     - 300 passed and 1 listed miss in 47 s

In the two-core run `signoff` reported 10 s for DRC, 12 s for the spec benches and 16 s for the three fault entries. The release before this one took 51 s on 8 cores and 57 s on 2 cores with five cells, as this page recorded then.

Against the plan
----------------

The plan's first item, the build, unit tests, DRC, LVS and extraction of the primitives and the mixer, is estimated at 10 wall-minutes. The primitives' share of it is under two minutes on two cores. The noise, transient, IIP2 and fault items of the plan are not built yet, and none of them has been timed.
