CI budget
=========

`.ci/run` must end within 60 minutes, and the plan holds it to 50 minutes on a two-core machine. The budget is kept in CPU-minutes, because the machine that CI gets may have two cores or more. This page records each timed run of the whole script. The budget for the extracted mixer, which is the large item in the plan, starts when the mixer is first extracted.

Timed runs
----------

Both runs below were made on 21 December 2026 on a fresh clone of this release, with `shared/` beside it, `HOME` empty and `CI=true`, as CI runs the script. The second was pinned to two cores with `taskset -c 0,1`. A last run on 8 cores, after one test of unused code was removed with that code, took 50 s of wall time with 63 tests passed in 24 s. Its CPU time was not recorded.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time, user and system
     - Unit tests
   * - 8 cores
     - 51 s
     - 71 s
     - 64 passed in 25 s
   * - 2 cores
     - 57 s
     - 65 s
     - 64 passed in 23 s

The primitives configuration alone, `signoff run signoff/primitives.toml`, took 14 s of wall time and 32 s of CPU time on 8 cores in a separate run of the same day. Its CPU time exceeds its wall time, so `signoff` runs some of its steps at once. In the two-core run its checks reported 8 s for DRC and 12 s for the two fault entries, against 5 s and 7 s on 8 cores. Which of its simulations it overlaps was not measured, and the timed run that settles it for the mixer's benches is still to come.

Against the plan
----------------

The plan's first item, the build, unit tests, DRC, LVS and extraction of the primitives and the mixer, is estimated at 10 wall-minutes. The primitives' share of it is under one minute on two cores. The noise, transient, IIP2 and fault items of the plan are not built yet, and none of them has been timed.
