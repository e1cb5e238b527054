SSB noise figure
================

This page is written by `doc/noise_figure_report.py` from the `noise` and
`noise_check` benches' records of one `signoff` run, and from the long form's
record. Do not edit it by hand. Run the script again.

How the bench works
-------------------

The `noise` bench reads the SSB noise figure of the running mixer in both
modes. The LO runs at 2.33 GHz and 0 dBm, and the RF port sees the 50 ohm
source held at 290 K. The only noise in the transient comes from the random
sources that `wesmi.noise` adds to the netlist, the sources that the
`noise_check` bench accepts against `.noise`. The collector and base shot
noise of each npn13G2 follows its quasi-static current, read from a 25-point
table of sqrt(2 q I) against its base-emitter voltage. The table spans the
device's swing in a noiseless run of the same bench, with 30 mV more on each
side.

For each mode the bench runs one noiseless multi-tone transient, with one RF
tone at LO + f for each IF bin f from 20 to 440 MHz in 10 MHz steps. Its
coherent DFT gives each bin's signal-sideband transfer. Seeded transients of
0.25 us each then give the output noise density by Welch's method, with
0.1 us Hann segments. Each bin's noise factor is its output density over the
source's own through the signal sideband, 4 k 290 K 50 ohm |H|^2, and the
figure is the mean factor over the band, in dB.

The record starts with two seeds, a T B of 210 and a spread of 0.30 dB. While
a figure lies within four spreads of its limit, the bench doubles that mode's
record, up to a T B of 840 in the short form that CI runs and 3360 in the long
form. A figure still that close at the cap is printed with a note. Each seed
runs in its own folder with one ngspice thread. The random sources step every
8.58 ps, one LO period over 50, and ngspice cuts its time step after each step
of a source, so a noise run takes about five points in each sample time.

Each mode's record is kept under `build/noise_record/`, keyed by the netlist's
checksum, the corner and the seeds, for the `model` bench.

Results
-------

The figures come from signoff run signoff/mixer.toml, 22 December 2026, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Noise figure
     - Spread
     - T B
     - Margin
     - Signal-sideband gain at 70 MHz
   * - tt
     - demanding
     - 13.14 dB
     - 0.30 dB
     - 210
     - 1.86 dB
     - 4.33 dB
   * - tt
     - relaxed
     - 11.29 dB
     - 0.30 dB
     - 210
     - 17.51 dB
     - 3.03 dB
   * - slow
     - demanding
     - 13.75 dB
     - 0.30 dB
     - 210
     - 1.25 dB
     - 4.51 dB
   * - slow
     - relaxed
     - 11.95 dB
     - 0.30 dB
     - 210
     - 16.85 dB
     - 3.00 dB
   * - fast
     - demanding
     - 12.32 dB
     - 0.30 dB
     - 210
     - 2.68 dB
     - 4.12 dB
   * - fast
     - relaxed
     - 10.51 dB
     - 0.30 dB
     - 210
     - 18.29 dB
     - 3.07 dB
   * - cold
     - demanding
     - 12.46 dB
     - 0.30 dB
     - 210
     - 2.54 dB
     - 5.07 dB
   * - cold
     - relaxed
     - 10.64 dB
     - 0.30 dB
     - 210
     - 18.16 dB
     - 4.05 dB

The limits are 15 dB in the demanding mode and 28.8 dB in the relaxed mode. The gain column is the voltage gain from the source's open-circuit voltage to the differential IF output, read from the multi-tone run.

The multi-tone run's transfer at 70 MHz gives the power gain into the two loads as |H|^2 times 100 ohm over one load's resistance. The table holds it against the `conv` bench's `gain_demanding_db` of the same run, a second simulation of the same gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transfer at 70 MHz
     - Load
     - Power gain from the transfer
     - `conv` bench
   * - tt
     - 4.326 dB
     - 199.8 ohm
     - 1.321 dB
     - 1.320 dB
   * - slow
     - 4.507 dB
     - 216.3 ohm
     - 1.155 dB
     - 1.155 dB
   * - fast
     - 4.122 dB
     - 184.1 ohm
     - 1.472 dB
     - 1.471 dB
   * - cold
     - 5.065 dB
     - 216.7 ohm
     - 1.706 dB
     - 1.705 dB

CPU time
--------

Each corner's run, both modes together, took this much CPU time. The seeds column gives the demanding and relaxed records' lengths.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Seeds
   * - tt
     - 389 s
     - 2 and 2
   * - slow
     - 422 s
     - 2 and 2
   * - fast
     - 390 s
     - 2 and 2
   * - cold
     - 392 s
     - 2 and 2

Largest contributors
--------------------

The static check's `.noise` runs rank the generators at two LO states. The tables give the largest at each corner as shares of the IF output noise over 20 MHz to 1 GHz, in the demanding mode. Parallel halves of one device form one generator, named by its first half. Rrf is the 50 ohm source.

tt, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - Rrf.thermal
     - 8.9 %
   * - XR3A.thermal
     - 7.0 %
   * - XR3B.thermal
     - 7.0 %
   * - XQ3A.rbi
     - 4.6 %
   * - XQ3B.rbi
     - 4.6 %
   * - XR2A.thermal
     - 4.3 %

tt, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - XQ6A.ic
     - 7.9 %
   * - XQ5A.ic
     - 7.9 %
   * - XQ7A.ic
     - 7.8 %
   * - XQ8A.ic
     - 7.8 %
   * - XQ6A.rbi
     - 6.5 %
   * - XQ5A.rbi
     - 6.5 %

tt, shares by kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - Peak
     - Zero differential LO
   * - collector shot
     - 11.7 %
     - 31.4 %
   * - rbi thermal
     - 15.8 %
     - 25.9 %
   * - rbp thermal across re
     - 9.2 %
     - 14.0 %
   * - re thermal
     - 7.1 %
     - 10.8 %
   * - rbx thermal
     - 6.8 %
     - 10.3 %
   * - resistor thermal
     - 48.0 %
     - 7.5 %
   * - base shot
     - 0.5 %
     - 0.0 %
   * - MOS channel
     - 0.9 %
     - 0.0 %

slow, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - Rrf.thermal
     - 8.0 %
   * - XR3B.thermal
     - 6.3 %
   * - XR3A.thermal
     - 6.3 %
   * - XQ3B.rbi
     - 4.5 %
   * - XQ3A.rbi
     - 4.5 %
   * - XRLNB.thermal
     - 4.0 %

slow, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - XQ6A.ic
     - 7.9 %
   * - XQ5A.ic
     - 7.9 %
   * - XQ7A.ic
     - 7.8 %
   * - XQ8A.ic
     - 7.8 %
   * - XQ6A.rbi
     - 5.9 %
   * - XQ5A.rbi
     - 5.9 %

slow, shares by kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - Peak
     - Zero differential LO
   * - collector shot
     - 12.3 %
     - 31.5 %
   * - rbi thermal
     - 15.1 %
     - 23.4 %
   * - rbp thermal across re
     - 10.7 %
     - 15.6 %
   * - rbx thermal
     - 7.5 %
     - 10.8 %
   * - re thermal
     - 7.0 %
     - 10.2 %
   * - resistor thermal
     - 45.4 %
     - 8.5 %
   * - base shot
     - 1.0 %
     - 0.1 %
   * - MOS channel
     - 0.8 %
     - 0.0 %

fast, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - Rrf.thermal
     - 10.2 %
   * - XR3B.thermal
     - 7.8 %
   * - XR3A.thermal
     - 7.8 %
   * - XR2B.thermal
     - 5.2 %
   * - XR2A.thermal
     - 5.2 %
   * - XQ3B.rbi
     - 4.8 %

fast, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - XQ6A.ic
     - 7.7 %
   * - XQ5A.ic
     - 7.7 %
   * - XQ7A.ic
     - 7.7 %
   * - XQ8A.ic
     - 7.7 %
   * - XQ6A.rbi
     - 7.4 %
   * - XQ5A.rbi
     - 7.4 %

fast, shares by kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - Peak
     - Zero differential LO
   * - collector shot
     - 10.6 %
     - 31.0 %
   * - rbi thermal
     - 16.7 %
     - 29.6 %
   * - rbp thermal across re
     - 7.3 %
     - 12.1 %
   * - re thermal
     - 7.0 %
     - 11.5 %
   * - rbx thermal
     - 5.8 %
     - 9.5 %
   * - resistor thermal
     - 51.6 %
     - 6.3 %
   * - base shot
     - 0.2 %
     - 0.0 %
   * - MOS channel
     - 0.9 %
     - 0.0 %

cold, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - Rrf.thermal
     - 10.4 %
   * - XR3A.thermal
     - 6.6 %
   * - XR3B.thermal
     - 6.6 %
   * - XQ3A.rbp
     - 4.7 %
   * - XQ3B.rbp
     - 4.7 %
   * - XQ3B.rbi
     - 4.5 %

cold, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
   * - XQ5A.rbi
     - 6.5 %
   * - XQ6A.rbi
     - 6.5 %
   * - XQ8A.rbi
     - 6.5 %
   * - XQ7A.rbi
     - 6.5 %
   * - XQ6A.rbp
     - 6.3 %
   * - XQ5A.rbp
     - 6.3 %

cold, shares by kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - Peak
     - Zero differential LO
   * - rbi thermal
     - 15.3 %
     - 26.0 %
   * - rbp thermal across re
     - 15.8 %
     - 25.3 %
   * - collector shot
     - 7.8 %
     - 21.6 %
   * - re thermal
     - 8.7 %
     - 13.9 %
   * - rbx thermal
     - 5.3 %
     - 8.3 %
   * - resistor thermal
     - 45.5 %
     - 4.8 %
   * - base shot
     - 0.5 %
     - 0.0 %
   * - MOS channel
     - 0.9 %
     - 0.0 %

Known limits
------------

A table's straight lines between knots read the shot noise of a swinging device a little high. In `tests/test_noise_figure_hand.py` a hard-switched pair reads its shot density 0.17 dB over 2 q times its mean current over all bins, with knots about 21 mV apart, against 18 mV over the quad's swing in the mixer at tt. The error makes the figure pessimistic. The resistances' noise is sized at the operating point and does not follow the LO.

What limits the demanding figure
--------------------------------

The running mixer passes through both static states in each LO period. At zero differential LO, at slow, the npn13G2 collector shot noise gives 31 % of the output noise and the base and emitter resistances 60 %, nearly all of it in the quad. At the LO's peak the resistors give 45 %, mostly R3, R2, the loads and the source, and the npn13G2 generators the rest. The demanding figure is therefore set by the quad's own noise around each LO crossing and by the input stage and loads in between. The static shares do not say how the running figure splits between the two, since no transient here switches off one generator at a time.

Long form
---------

The long form ran at tt in the demanding mode, with `python3 doc/noise_long.py --corner tt --seeds 250` on 23 December 2026. It pooled 250 seeds, which give the 60 to 80 MHz reading at least the T B of the short form's first record.

.. list-table::
   :header-rows: 1

   * - Band
     - Noise figure
     - Spread
     - T B
   * - 20 to 440 MHz
     - 13.159 dB
     - 0.027 dB
     - 26250
   * - 60 to 80 MHz
     - 13.136 dB
     - 0.123 dB
     - 1250
   * - 20 to 440 MHz, first two seeds
     - 13.139 dB
     - 0.299 dB
     - 210
   * - 20 to 90 MHz
     - 13.191 dB
     - 0.066 dB
     - 4375
   * - 100 to 160 MHz
     - 13.202 dB
     - 0.071 dB
     - 3750
   * - 170 to 230 MHz
     - 13.092 dB
     - 0.071 dB
     - 3750
   * - 240 to 300 MHz
     - 13.154 dB
     - 0.071 dB
     - 3750
   * - 310 to 370 MHz
     - 13.074 dB
     - 0.071 dB
     - 3750
   * - 380 to 440 MHz
     - 13.236 dB
     - 0.071 dB
     - 3750

A straight line through the bins' figures changes by -0.017 dB over the band, with a standard error of 0.082 dB. The 60 to 80 MHz reading differs from the band's by -0.023 dB, against its own spread of 0.123 dB.

The six sub-bands scatter by 0.064 dB about their mean, against their own spread of about 0.07 dB. The band is therefore flat within 0.2 dB at two standard errors, 0.180 dB.

With rbp's thermal noise in the base lead, where the prototype put it, the first 8 seeds read 13.111 dB, against 13.254 dB for the same seeds with ngspice's placement across re. This figure is printed for information. No `.noise` run checks it, and the rows are read with ngspice's placement.
