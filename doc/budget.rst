CI budget
=========

`.ci/run` must end within 60 minutes, and the plan holds it to 50 minutes on a two-core machine. The budget is kept in CPU-minutes, because the machine that CI gets may have two cores or more. This page records each timed run of the whole script. The budget for the extracted mixer, which is the large item in the plan, starts when the mixer is first extracted.

Timed runs
----------

The release that adds the `noise` bench puts one run at each of the four corners into the spec item. A run holds both modes. For each mode it runs an operating point, a noiseless multi-tone transient and a table sweep, and then two seeded transients of 0.26 us, which give a T B of 210. The record doubles only while a figure lies within four spreads of its limit. In `signoff run signoff/mixer.toml` of 22 December 2026 no record grew, and a run took 389 to 422 CPU-seconds, 26.5 CPU-minutes for the four corners. The whole configuration took 605 s of wall time and 3720 s of user CPU time on 8 cores, while the long form ran beside it for part of the time.

The transients are costly because every random source steps together every 8.58 ps, and ngspice cuts its time step to a tenth after each step of a source and then doubles it back. A noise transient therefore takes about five points in each sample time, against one in the noiseless multi-tone run. One seed cost about 87 CPU-seconds in the long form's run of 258 seeds at tt on 23 December 2026, and a mode's operating point, tones and tables about 20.

The plan counts every noise row at the short form's cap, a T B of 840, which is eight seeds for each mode. Counted that way, a run costs about 16 times 87 s plus 40 s, near 1450 CPU-seconds, and the four corners about 97 CPU-minutes, against the 26.5 that the records of this release took. The plan's table gives 25 to 37 CPU-minutes for both noise benches after extraction. With every record at the cap, the schematic's CI would come to about 146 CPU-minutes, 73 minutes on two cores, which is over the 60-minute limit. That count is an upper bound. The relaxed figures lie about 17 dB under their limit, so their records cannot grow. With only the demanding records at the cap, the noise runs come to about 61 CPU-minutes and the whole CI to about 111, 56 minutes on two cores. The extracted mixer's recount must take this up before the layout enters the configuration.

This release was timed on 23 December 2026 on a fresh clone of commit 61b970c, pinned to two cores with `taskset -c 0,1`, with `shared/` beside it, `HOME` empty and `CI=true`, while the long form ran on the machine's other six cores. It took 2554 s of wall time, 42.6 minutes, and 4794 s of CPU time, with 964 passed and 4 listed misses in 362 s of unit tests, 1587 s and 519 s for the mixer's spec and fault items, SIGNOFF OPEN on the mixer and SIGNOFF PASS on the 21 primitive cells. That is under the 60-minute limit and over the plan's 50-minute target. No record grew in that run. The fault items took 519 s against 146 s on 8 cores, because their two noise entries hold about 15 CPU-minutes of `noise_check` runs, which take two cores about 7 minutes.

The release that adds the static noise check puts one `noise_check` run at each of the four corners into the spec item, and one more at each corner into each of its two fault entries, `noise_shot_halved` and `noise_collector_shot_outside`. One run is two LO states, each with its `.noise` run, its transfers and two transients of 0.52 us with the random sources held for 100 ps, and it runs those six jobs in parallel itself. In `signoff run signoff/mixer.toml` of 22 December 2026 on 8 cores with other work on the machine, a run took 104 to 118 CPU-seconds, about 7.3 CPU-minutes for the four corners and 14.6 for the fault entries. The whole configuration took 417 s of wall time and 2588 s of user CPU time, with 258 s in the spec item and 157 s in the fault entries. `.ci/run` on a fresh clone of this release, on 8 cores with `HOME` empty and `CI=true`, took 654 s of wall time and 2875 s of CPU time on 22 December 2026, with 837 passed and 4 listed misses. No two-core timed run was made for it. Half its CPU time is 24 minutes, under the 50-minute target.

The plan's table counts the noise benches after extraction. To see how the static check grows with an extracted netlist, `doc/noise_cost.py` puts 1 ohm resistors in series with the cell's HBT and rppd terminals, each with its own noise source, and times one run at tt with two workers. The runs shared the machine with other work, so their spread of about 10 % is noise.

.. list-table::
   :header-rows: 1

   * - Parasitic resistors
     - CPU time of one run
   * - 0
     - 111 s
   * - 60
     - 106 s
   * - 150
     - 125 s
   * - 300
     - 123 s

The transients' cost is set by the devices and by the steps that the held sources force every 100 ps, so a few hundred resistors add little. The first extracted netlist will show whether its capacitance changes that.

The longer sample time is the plan's lever for the static check. At tt, one run with the sources held for 25 ps took 331 CPU-seconds against 91 for 100 ps (`python3 -m wesmi.noise_check` with `--step 25e-12` and the default, 22 December 2026). The plan's table puts both noise benches at 25 to 37 CPU-minutes after extraction, and the static check's 7.3 CPU-minutes at the four corners leave most of that for the transient noise figure, whose sources must be held for 10 ps or less.

The release that repairs the benches from the fourth review was timed on 22 December 2026 on a fresh clone of commit bf17f3a, pinned to two cores with `taskset -c 0,1`, with `shared/` beside it, `HOME` empty and `CI=true`. It took 948 s of wall time and 1590 s of CPU time, with 692 passed and 2 listed misses in 245 s of unit tests, 507 s and 118 s for the mixer's spec and fault items, SIGNOFF OPEN on the mixer and SIGNOFF PASS on the 21 primitive cells. A run of the commit before the refactor of the bench commands, d9555f2, took 896 s the same way.

This release adds the `region` bench and removes the `match` bench. One `region` run is two operating points and took 0.44 s of CPU time at tt on one core, measured with `/usr/bin/time` on 22 December 2026. The spec item runs it at the 16 supply and temperature points, and its two fault entries each rebuild the netlist and run it at the same 16 points, about 12 s of wall time each. The `match` bench's four transients, about 5 s of CPU time each, leave the spec item, since `conv` now gives S11 from its own window. The step tests no longer run the `soa` bench at three points of their own, since the locked row `quad_forward_bias_max` judges the quad's forward bias at all 16, and they no longer run the `match` deck at two steps. `tests/test_region.py` adds 24 small ngspice runs of a few kit devices, and `tests/test_build.py` builds three mirrors at their widest resistor. The whole run took 67 s more than the release before it, within this machine's drift from hour to hour.

The release that adds the two-tone, IIP2, leakage and match benches was timed on 22 December 2026 on a fresh clone of the commit that made them, pinned to two cores with `taskset -c 0,1`, with `shared/` beside it, `HOME` empty and `CI=true`. It took 881 s of wall time and 1490 s of CPU time, with 586 passed and 2 listed misses in 224 s of unit tests, 470 s and 113 s for the mixer's spec and fault items, SIGNOFF OPEN on the mixer and SIGNOFF PASS on the 21 primitive cells. The mixer's spec item now holds 74 more bench runs, yet the whole run took about as long as the 870 s of the release before, because this machine ran about twice as fast in this session, as the `conv` timing below shows.

The table below gives the CPU time of one run of each new bench on the schematic at tt, the median of three runs made one at a time on one pinned core, on 22 December 2026. The `conv` deck was timed in the same session for comparison. It took 5.2 s there against 11.8 s in the table of the schematic repairs below, so this machine ran about twice as fast in that session, and you should compare benches within one table only. The last column counts the runs of each bench in the mixer's spec item.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Runs in the spec item
   * - `iip3`, two levels at 100 points in each LO period
     - 17.9 s
     - 14, the four corners and 10 mismatch samples, and 4 more in the fault entry `input_resistors_halved`
   * - `iip3_relaxed`
     - 19.5 s
     - 1
   * - `iip2`, one level at 50 points
     - 5.6 s
     - 40 mismatch samples
   * - `leak`
     - 5.9 s
     - 14
   * - `leak_relaxed`
     - 5.5 s
     - 1
   * - `match`
     - 5.2 s
     - 4
   * - `conv`, for comparison
     - 5.2 s
     - 22

The new benches add about 600 CPU-seconds to the spec item and 72 to the fault entries. The `iip2` bench is the largest share after `iip3`, because its stretch row runs 40 samples.

The release that repairs the schematic from review was timed on 22 December 2026 against the release before it, each on a fresh clone pinned to two cores with `taskset -c 0,1`, with `shared/` beside it, `HOME` empty and `CI=true`. The two runs were made one after the other on the same machine, because this machine's speed drifts from hour to hour, and the release before this one took 438 s when it was first timed earlier the same day. Both ended with SIGNOFF PASS on the 13 primitive cells and SIGNOFF OPEN on the mixer, whose open rows are all in `signoff/pending`.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time, user and system
     - Unit tests
     - Mixer spec and faults
   * - Before the repairs, 2 cores
     - 844 s
     - 1383 s
     - 438 passed and 1 listed miss in 175 s
     - 437 s and 112 s
   * - After the repairs, 2 cores
     - 806 s
     - 1352 s
     - 476 passed and 2 listed misses in 260 s
     - 350 s and 68 s

The release that repairs the layout library was timed the same way on 22 December 2026, on a fresh clone of the commit that made the changes, pinned to two cores. It took 870 s of wall time and 1388 s of CPU time, with 531 passed and 2 listed misses in 350 s of unit tests, 326 s and 50 s for the mixer's spec and fault items, and SIGNOFF PASS on the 21 primitive cells. The unit tests take 90 s more than in the run before, for the eight new primitive cells that the tests build, the refusal tests and the layout check cases. In `signoff run signoff/primitives.toml` on eight cores on 22 December 2026, the primitives' sign-off took 65 s, against 28 s for the 13 cells before in a run the same day. In `make check-layout` on the same build, the layout check of the 15 ringed cells took about 5 s.

The mixer's spec and fault items take 131 s less, mostly because the `conv` bench runs at 50 points in each LO period in place of 100 and settles for 12 LO periods in place of 47. The unit tests take 85 s more. The new step and settling tests in `tests/test_bench_steps.py` run ten benches, and the `soa` bench that the node-voltage tests run now holds a two-tone run and a 2 us ramp.

The table below gives the CPU time of one run of each mixer bench on the schematic at tt, the median of three runs made one at a time on one core, on 22 December 2026. The last column counts the runs of each bench in the mixer's spec item, and the fault entries add 16 `startup` runs and 4 `conv` runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before the repairs
     - After the repairs
     - Runs in the spec item
   * - `op`
     - 0.4 s
     - 0.4 s
     - 4 corners and 80 mismatch samples
   * - `startup`
     - 2.9 s
     - 3.4 s
     - 16
   * - `soa`
     - 6.7 s
     - 13.1 s
     - 16
   * - `conv`
     - 23.4 s
     - 11.8 s
     - 22, the corners, their temperature limits and 10 mismatch samples
   * - `conv_relaxed`
     - 21.7 s
     - 9.6 s
     - 1

The `conv` decks cost half as much at 50 points in each LO period, and the shorter settling takes another eighth. The `startup` bench now ramps the supply over the least ramp time of 2 us in place of 0.55 us, and steps at a tenth of the decoupling time constant in place of a twentieth, so it costs about as much as before. The `soa` bench costs twice as much, because it now holds the two-tone run and the same longer ramps. Each saving is held by a test that halves the step, and `conv` also by one that doubles its settling, as the mixer page describes. A `startup` step of a fifth of the time constant was tried and failed to converge at the mode step at tt, -40 C and 2.375 V, so the bench keeps a tenth.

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

The plan's first item, the build, unit tests, DRC, LVS and extraction of the primitives and the mixer, is estimated at 10 wall-minutes. The primitives' share of it is under two minutes on two cores. In the latest timed run, the mixer's DC, start-up, safe-operating-area and gain items cost 350 s of wall time on two cores at schematic level, and its two fault entries 68 s. The plan's recount of the extracted mixer takes the `conv` deck's cost on the schematic times 4.7. The deck now takes about 12 CPU-seconds at 50 points in each LO period, against about 23 s at 100 points in the same session, so the extracted transient may cost about 55 s on this machine. That is measured when the mixer is first extracted. The two-tone, IIP2, leakage and DC region benches now run on the schematic, S11 comes from the `conv` run, and the noise benches are not built yet. The plan's lever of 50 points in each LO period does not hold for the `iip3` bench. At 50 points its IIP3 at the cold corner moved by 0.12 dB and its IM3 slope by 0.09 when the step was halved, past the plan's 0.1 dB, and the slope read 3.32 against the row's 3.3. The bench therefore steps at 100 points, and its two levels cost about 3.4 times a `conv` run on the schematic, which the recount of the extracted mixer must carry.
