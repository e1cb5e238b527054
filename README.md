# wesmi

wesmi is a Python library of SG13G2 layout primitives and the mixer blocks built from them. Its first block is the adaptive double-balanced micromixer of "A Multi-Standard Adaptive Image-Reject Downconverter" (Section III.B), redrawn for IHP SG13G2 at 2.5 V. You give the library a sizing file, and it draws each cell's layout with Magic, writes the cell's schematic netlist, and hands both to `signoff`, which judges the cells after RC extraction.

This release holds the six primitives of the plan, the layout check that holds their guard rings and LO shields, and the micromixer's schematic with its operating-point, start-up, safe-operating-area, DC region, conversion-gain, two-tone, IIP2 and leakage benches, the static noise check that accepts the mixer's transient noise sources, and the transient SSB noise-figure bench that reads both modes' noise figure from those sources. The conversion-gain bench also gives the RF input's return loss from its own window. The safe-operating-area bench applies the two-tone bench's stimulus at its upper level and reports the quad's collector-base forward bias, and the DC region bench counts every device that is out of its amplifying region at either mode's operating point. Each transient bench's step is held by a test that halves it, and every post that divides by an operating-point figure refuses a dead operating point. The mixer is not laid out yet, so its rows are held on the schematic only. The later blocks are not built yet, and `signoff/pending` lists every row of the specification that is still open.

## What you need

| Tool | Use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, DRC deck, Magic technology, ngspice models |
| KLayout with its Python module | PCell export, layout checks and pictures |
| Magic 8.3 | Drawing, GDS output and extraction |
| xschem 3.4 | The mixer schematic, its symbol and its testbenches, netlisted by the build |
| ngspice 45, Netgen | Simulation and LVS, both run by `signoff`, and ngspice for the `soa`, `region`, `noise_check` and `noise` benches and the node-voltage table |
| `signoff` | The project's sign-off command |
| Python 3.11 with pip | The library itself, with the klayout and numpy modules from PyPI, and pytest from PyPI for the tests |

`signoff` is a tool that the project needs and does not ship. It runs DRC, LVS, extraction, the benches and the fault entries of each configuration in `signoff/`, and its last line is its verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

Every tool and package that the plan names is on the machine image or is served by PyPI, so nothing stands in for a missing one. OpenVAF is not used yet.

## Quick start

From a fresh clone, two commands do all the set-up.

```
make          # build every layout and netlist, check the rings and shields, then run signoff on every configuration
make test     # install the test requirements and run the unit tests
```

`make layouts` alone builds the primitive cells into `build/gds/` and `build/netlist/`, `make netlists` writes the mixer's netlist and bench decks from its xschem schematics, and `make check-layout` runs `wesmi.layout_check` on every ringed cell. The CI script `.ci/run` runs the tests, the builds, the layout check and `signoff run` on every configuration, and prints `signoff/pending` last.

## Cells

The primitive cells are listed in `sizing/primitives.toml`, which drives both the layout and the netlist of each cell.

| Cell | Primitive | What it is |
|---|---|---|
| `hbt_quad` | `hbt_quad` | Common-centroid switching quad Q5 to Q8, two npn13G2 units of Nx = 2 for each device, with end dummies |
| `hbt_quad_nx1` | `hbt_quad` | The same quad with units of Nx = 1 |
| `hbt_quad_ring` | `hbt_quad` and `guard_ring` | The default quad inside its contacted guard ring |
| `guard_ring` | `hbt_unit` and `guard_ring` | A 0.5 um guard ring at 1 um from a single npn13G2 of Nx = 1 |
| `guard_ring_wide` | `hbt_unit` and `guard_ring` | A 1 um guard ring at 2 um from a single npn13G2 of Nx = 4 |
| `lo_route` | `hbt_quad`, `guard_ring` and `lo_route` | The ringed quad fed from its LO ports through a 50 um shielded route with 2 bends |
| `lo_route_long` | `hbt_quad`, `guard_ring` and `lo_route` | The same with a 150 um route and 4 bends |
| `hbt_mirror` | `hbt_mirror` and `guard_ring` | Mirror Q2 and Q3 of ratio 1 with 30 ohm of rppd degeneration, two npn13G2 units for each device, in a 0.5 um guard ring at 1 um |
| `hbt_mirror_ratio2` | `hbt_mirror` and `guard_ring` | The mirror at ratio 2 with 60 ohm for R2, one unit of Q2 and two of Q3, in the same ring |
| `rppd_array` | `rppd_array` | The 200 ohm IF load, two strings of two 2 by 1.275 um rppd units, with a dummy at each end |
| `rppd_array_30` | `rppd_array` | The 30 ohm emitter resistor, eight 2 by 1.58 um units in parallel |
| `cmim_array` | `cmim_array` | The coupling array, four 10 by 10 um cap_cmim units, about 0.61 pF |
| `cmim_array_decap` | `cmim_array` | The decoupling array, nine 20 by 20 um units, about 5.4 pF |

The mixer is the one cell of `signoff/mixer.toml`. Its schematic is `xschem/mixer.sch`, its symbol `xschem/mixer.sym`, and `sizing/default.toml` gives its sizes. `doc/mixer.rst` describes its design, ports, benches and figures, and `doc/node_voltages.rst` its node and device voltages at every corner, which `make node-voltages` writes again from the current netlist.

`doc/primitives.rst` describes the primitive cells, their ports and their signed-off figures, and `doc/layout_check.rst` the guard ring and shield check. `doc/design_review.rst` records the reviews of the mixer plan and what covers each finding, and `doc/budget.rst` records the CI run times.

## Sizing files

`sizing/primitives.toml` has one table for each primitive cell. The key `primitive` names the Python class that draws it, the other keys are that class's sizes, and an optional `guard_ring = { spacing = 1.0, ring = 0.5 }` encloses the group in a guard ring at that spacing from its Activ, in um. A ringed group with LO inputs also takes `lo_route = { length = 50.0, bends = 2 }`, which feeds `lo_p` and `lo_n` from ports at the end of a shielded route of that length in um, measured from the ring's outer edge.

```
python3 -m wesmi.build sizing/primitives.toml --only hbt_quad
```

The builder refuses a size it can't draw and exits with code 2. The message names the cell, the key and the reason, for example `build: [hbt_quad_ring] guard_ring.spacing = 0.245 is under 0.54 um, ...`. The least ring spacing and the range of each key are on the primitives page.

`sizing/default.toml` sizes the mixer by its parts, such as the input stage, the loads and the mirrors, and `python3 -m wesmi.mixer sizing/default.toml` netlists it. `doc/mixer.rst` lists its keys.

## Trying a mixer sizing

You can rerun the mixer on a sizing of your own and leave the signed-off one alone. Copy the default sizing, change the keys that you want to try, and netlist the copy.

```
cp sizing/default.toml sizing/trial.toml
make netlists MIXER_SIZING=sizing/trial.toml
```

`make netlists` writes the mixer's netlist to `build/netlist/mixer.spice` and its bench decks to `build/benches/`, which are the paths that `signoff/mixer.toml` names, so `signoff` simulates your copy from then on. If the mixer refuses the copy, make stops with an error and the previous sizing's netlist stays in `build/`, so check that make ended cleanly before you simulate. Run one bench at one corner first, and then the whole configuration.

```
signoff sim signoff/mixer.toml conv --schematic --corner tt
signoff run signoff/mixer.toml
```

`signoff sim` prints the bench's figures and the rows that they feed. The `conv` bench at tt runs at 27, -40 and 85 C and on 10 mismatch samples. For example, a copy with `load.w = 2.4` read a load of 166.6 ohm and a gain of 0.535 dB at tt, against 199.8 ohm and 1.320 dB for the default, which is the -0.79 dB that the ratio of the loads predicts (`signoff sim signoff/mixer.toml conv --schematic --corner tt`, 22 December 2026).

The whole run holds every row of the specification. Its fault entries build their own copy of the project with `make netlists`, so they plant each fault in `sizing/default.toml` and not in your copy. When you are done, run `make netlists` again to put the default sizing back in `build/`.

The times below were taken on 22 December 2026 on an unchanged copy of `sizing/default.toml`, on an 8-core machine that was running other work at the same time. Each command was pinned to two cores with `taskset -c 6,7`, so expect them to differ on your machine.

| Step | Wall time | CPU time | Result |
|---|---|---|---|
| `make netlists MIXER_SIZING=sizing/trial.toml` | 2.0 s | 1.7 s | The netlist and 12 bench decks |
| `signoff sim signoff/mixer.toml conv --schematic --corner tt` | 46 s | 86 s | 13 runs of the `conv` bench |
| `signoff run signoff/mixer.toml` | 725 s | 1117 s | SIGNOFF OPEN, with 575 s in the spec item and 150 s in the fault entries |

## Noise sources

ngspice has no periodic noise analysis, so the mixer's noise figure comes from a transient with explicit random sources. `wesmi.noise` writes a copy of the cell with a source for every generator, sized from the operating point in the bench that you give it.

```
python3 -m wesmi.noise --cell mixer --bench build/benches/noise_check.sp --netlist build/netlist/mixer.spice \
    --header HEADER --dir build/noise --lo vlop,vlon --lo-bases lo_base_p,lo_base_n
```

The copy goes to `build/noise/injected.spice`. `HEADER` is a corner header as `signoff` writes it, and `--lo-current` sets a DC current between the quad bases, zero by default.

| Generator | Source |
|---|---|
| npn13G2 collector and base shot noise | A terminal current with correlated voltages in the base and emitter leads, scaled by a 25-point table of the device's quasi-static current |
| npn13G2 rbx, rbi and re thermal noise | A voltage in the base or emitter lead |
| npn13G2 rbp thermal noise | A voltage in the emitter lead, across re, where ngspice 45 puts it |
| rppd and parasitic resistor thermal noise | A current across the resistor |
| lv MOS channel noise | A current from drain to source, from the model's own density |

Every source is an ngspice TRRANDOM Gaussian source, held for its sample time, and currents come from a random voltage driving a G element. ngspice 45 fills trnoise's random pool from its process number, which no seed reaches, so trnoise could not give fixed seeds. Other generators, such as MOS gate noise and flicker noise, get no source, and the `noise_check` bench refuses the copy when they add up to 0.05 dB or more at either static LO state.

The `noise_check` bench compares the copy with `.noise` at the running LO's peak and at zero differential LO, and `doc/noise_check.rst` gives its figures at the four corners.

## Noise figure

The `noise` bench reads the SSB noise figure of the running mixer in both modes, with the LO at 2.33 GHz and 0 dBm and the 50 ohm source held at 290 K. It is a command, `wesmi.noise_figure`, and `signoff` runs it at each corner. You can run it yourself on a corner header.

```
python3 -m wesmi.noise_figure --cell mixer --bench build/benches/noise.sp --netlist build/netlist/mixer.spice \
    --header HEADER --dir build/noise_figure --input vrf --source-resistor rrf --output if_p,if_n \
    --lo vlop,vlon --lo-bases lo_base_p,lo_base_n --mode-source vmode --limits signoff/mixer.limits.toml
```

For each mode it sizes the sources at the operating point, reads each bin's signal-sideband transfer from a noiseless multi-tone run, and pools seeded transients of 0.25 us. It refuses a bench whose source resistor is not held at 290 K.

| Printed figure | Meaning |
|---|---|
| `nf_ssb_demanding_db`, `nf_ssb_relaxed_db` | Mean noise factor over 20 to 440 MHz of IF, in dB |
| `nf_ssb_demanding_spread_db`, `nf_ssb_relaxed_spread_db` | The spread 4.34 / sqrt(T B) of each figure |
| `nf_ssb_demanding_tb`, `nf_ssb_relaxed_tb` | The record's T B |
| `cpu_s` | CPU time of the whole run |

Each record starts at a T B of 210. While a figure lies within four spreads of its limit, the bench doubles that record, up to 840 with `--form short`, the default that CI runs, and 3360 with `--form long`. It prints a note when a figure is still that close at the cap. Each mode's record is kept under `build/noise_record/`, keyed by the netlist's checksum, the corner and the seeds. `doc/noise.rst` gives the figures at the four corners, the largest static contributors and the long form's checks, which `doc/noise_long.py` runs outside CI.

## Repository

| Path | Contents |
|---|---|
| `wesmi/` | Kit paths, PCell export, the Magic Tcl writer, the primitives, the cell builder, the mixer build, the stimulus that the mixer's transient benches share, the netlist and raw-file readers that the bench commands share, the bench commands and measurements, and the layout check |
| `xschem/` | The mixer schematic, its symbol and its testbench schematics |
| `sizing/` | Sizing files |
| `benches/` | ngspice decks of the primitives that `signoff` runs. The mixer's decks are netlisted into `build/benches/` |
| `signoff/` | Configurations, the locked limits files and `pending` |
| `tests/` | Unit tests, with `tests/cases/` for inputs written here and `tests/faults/` for the fault patches |
| `doc/` | User guide pages and reports |
| `.ci/run` | The CI script |
