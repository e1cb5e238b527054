CI budget
=========

`.ci/run` must end within 60 minutes, and the plan holds it to 50 minutes on a two-core machine. The budget is kept in CPU-minutes, because the machine that CI gets may have two cores or more. This page records each timed run of the whole script. The budget for the extracted mixer, which is the large item in the plan, starts when the mixer is first extracted.

Timed runs
----------

The release that adds the conversion-gain benches was timed on 22 December 2026 on a fresh clone, pinned to two cores with `taskset -c 0,1`, with `shared/` beside it, `HOME` empty and `CI=true`. It ended with SIGNOFF PASS on the 13 primitive cells and SIGNOFF OPEN on the mixer, whose open rows are all in `signoff/pending`. It was not timed on eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time, user and system
     - Unit tests
     - Mixer spec and faults
   * - 2 cores
     - 438 s
     - 688 s
     - 438 passed and 1 listed miss in 107 s
     - 205 s and 59 s

The `conv` bench adds 23 transient runs to the mixer's spec item, at the four corners, at both temperature limits of each corner, on 10 mismatch samples at tt, and once in the relaxed mode at tt. One run of the schematic takes about 12 s of CPU time alone, a 120 ns transient at one hundredth of an LO period, and about twice that when eight run at once on eight cores. The fault entry `lo_pair_crossed` rebuilds the netlist and runs `conv` at the four corners. The unit test `tests/test_conv_ac.py` runs one `conv` transient and one static `.ac`, 13 s in all.

The release that adds the mixer schematic and its benches was timed on 22 December 2026 on a fresh clone, with `shared/` beside it, `HOME` empty and `CI=true`, as CI runs the script. The two-core run was pinned with `taskset -c 0,1`, and the eight-core run was made on the next commit, which changed only this page. Both ended with SIGNOFF PASS on the 13 primitive cells and SIGNOFF OPEN on the mixer, whose open rows are all in `signoff/pending`.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time, user and system
     - Unit tests
     - Mixer spec and faults
   * - 8 cores
     - 195 s
     - 420 s
     - 408 passed and 1 listed miss in 105 s
     - 20 s and 7 s
   * - 2 cores
     - 243 s
     - 343 s
     - 408 passed and 1 listed miss in 99 s
     - 54 s and 17 s

The mixer's spec item runs the `op` bench at the four corners and on 20 mismatch samples at each, and the `startup` and `soa` benches at 16 points each. Its fault entry rebuilds the netlist and runs `startup_demanding` at 16 points.

The release before this one, with the six primitives and the layout check, took 93 s on 8 cores and 100 s on 2 cores, as this page recorded then.

One thread a ngspice run
------------------------

ngspice 45 on this machine starts an OpenMP worker thread in every run, and `OMP_NUM_THREADS=1` does not stop it. When the threads outnumber the cores, that thread spin-waits for its partner. Four copies of the `soa` deck on two cores took 450 s each and 899 s of CPU time together, where one copy alone takes 2.5 s, and two copies on two cores took 200 s each. With `set num_threads=1` in the `.spiceinit`, the four copies took 4 to 6 s each. These runs were made on 22 December 2026 outside CI. Every configuration therefore sets `[spice] init = ["set num_threads=1"]`, and `wesmi.soa` adds the same line to the `.spiceinit` of its own runs.

Against the plan
----------------

The plan's first item, the build, unit tests, DRC, LVS and extraction of the primitives and the mixer, is estimated at 10 wall-minutes. The primitives' share of it is under two minutes on two cores. The mixer's DC, start-up and gain items cost 205 s of wall time on two cores at schematic level, and its two fault entries 59 s. The plan estimates 29 CPU-seconds for a 120 ns transient of the extracted mixer, and the schematic takes about 12 s. The two-tone, leakage, noise and IIP2 items of the plan are not built yet, and none of them has been timed.
