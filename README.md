# ANVIL

ANVIL extracts IBIS models of the sky130 I/O pads from the kit's schematic netlists, which carry no
layout parasitics and no transistor junction areas, so C_comp and the clamp tables leave out the
pad's metal, wiring and drain junctions. It checks IBIS files against the rules of the IBIS
validation method, and proves its own models by playing them back as ngspice behavioral netlists
against the transistor pad on loads that the extraction never used. It is written in Tcl 8.6 and
runs ngspice 45 in batch mode.

## Set-up and use

A fresh machine needs two commands in a clone of this repository:

    make          # netlists, extraction, IBIS files, then signoff run signoff/anvil.toml
    make test     # the tests; the last line is "N passed, N failed"

`make` writes the release IBIS files to `build/ibis/` and every built model to
`build/ibis/work/`. It requires `anvil check` to find nothing in the release files, and each finding
in the working files to stand in the pending row of its model. It then compares the C_comp of the
xres4v2 and disabled gpiov2 models with the PAD pin capacitance that CharLib measures. The
committed copies are under `ibis/`, and signoff holds them equal to the files just built.
`.ci/run` installs what is missing, runs `make test`, `make` and `make plots`, and prints
`signoff/pending`.

The project needs these tools on the machine:

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | every stage and the tests |
| ngspice 45 | every simulation, one thread a run |
| `signoff` | the project's sign-off; `make` ends with `signoff run signoff/anvil.toml` |
| the sky130A kit in `$PDK_ROOT` | the pad netlists and device models |
| python3 with venv | `make test` and `make`, which install CharLib 1.0.0 and PySpice 1.5 from PyPI into `build/charlib-venv`, and `make plots`, which installs matplotlib into `build/plots-venv` |

Only a last line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that everything
that failed stands on the pending list, and no release is cut while `signoff/pending` holds a row.

`ANVIL_JOBS` sets how many ngspice runs go at once. It defaults to the number of cores in the
process's affinity mask, and to a third of it inside signoff, which runs the three corners side by
side. The OpenMP variables do not change it, although signoff sets `OMP_NUM_THREADS=1` for the
commands it runs. `make test` runs as many test suites side by side and prints the output of each
whole, in name order.

## What CI costs

On a clean clone of commit b392b16, on an Intel Xeon at 2.00 GHz, `.ci/run` took 69 minutes on
two cores (`taskset -c 0,1`), of which `make` took 65, and 134.9 CPU minutes. On all eight cores
it took 30 minutes, of which `make` took 27, and 160.6 CPU minutes, because the same runs take
more CPU time with every core busy. Projected to the slowest host measured, CI on two cores takes
78 minutes, past the 60 that the specification allows, so the budget stands in `signoff/pending`
as `ci:budget`. `reports/ci_budget.md` gives the figures per stage and how they are measured, and
`tclsh scripts/ci_budget.tcl` prints them for the last build.

The comparison of C_comp with CharLib came later. In the CI run of commit 3f7f68d on all eight
cores, its stage took 60 seconds and 176 CPU seconds, and installing CharLib before the tests took
about 60 seconds more. The whole run took 34 minutes. It has not been measured on two cores.

## Stages

| command | writes |
|---|---|
| `bin/anvil netlist CELL` | `build/netlist/CELL.spice`, `CELL.pins`, `reports/netlist/CELL.md` |
| `bin/anvil modes CELL` | `build/netlist/CELL.modes`, the functions of the found ports in `build/netlist/CELL.pins`, and the drive-mode, slew-control and input-buffer sections of `reports/netlist/CELL.md` |
| `bin/anvil extract MODEL... ?--corner NAME?` | runs in `build/runs/KIND-KEY/` and each model's index of them in `build/index/MODEL.tcl`; the models' runs go to the pool together; `--corner` re-extracts one corner of a driver model and keeps the others and the shared V-t stop time from the index |
| `bin/anvil assemble FILE` | `build/ibis/work/FILE`, `build/ibis/FILE` and `reports/ibis/FILE.md` |
| `bin/anvil check ?--json \| --listed? FILE...` | the syntax and QA rule findings on any IBIS file, one a line (`doc/check.md`); `--listed` passes the findings that `signoff/pending` names; `make` keeps them in `build/check/` |
| `bin/anvil playback FILE MODEL ?--corner NAME? ?--fixtures? ?--judge?` | the playback figures, `build/playback/CELL/CORNER.md` and `.runs`; `--fixtures` plays a driver on its own two 50 ohm fixtures, and `--judge` exits 1 with a line for each model and corner past a bound |
| `bin/anvil ccomp FILE MODEL...` | the typ C_comp of each model against CharLib's PAD pin capacitance and our own .ac runs (`doc/ccomp.md`), in `reports/ccomp.md`; CharLib's inputs and output go to `build/ccomp/MODEL/`; it exits 1 where a model misses and the row `ccomp:charlib` of `signoff/pending` does not name it, or where the row names a model that passes |
| `bin/anvil signoff-check build/signoff/anvil` | nothing; fails when the pending list disagrees with signoff's run |

Inside signoff the benches write `reports/playback/CELL/CORNER.md`. `make` runs the tests of
`tests/built/` on the files it has just built, the fixture test before signoff and the disabled
playback's test after it, since that test takes up signoff's typ runs. `make plots` draws the I-V
tables, the V-t tables and every playback pair into `build/plots/` with matplotlib, which it
installs from PyPI into `build/plots-venv`.

Each playback report gives the crossing ratio and the voltage error of every load and edge. The
crossing ratio is the difference of the times at which the transistor pad and the model cross
Vmeas, over the larger of 5 percent of the transistor's time and 2 ps. A crossing counts only where
the waveform passes from beyond one side of a band of 1 mV on either side of Vmeas to beyond the
other, and its time is the last time at Vmeas before the waveform leaves the band. The first
passages of the two waveforms are compared, and so are the last, and the larger ratio is the
figure. The report's passage column names that pair, or says "only" where each waveform passes
once. The Vmeas-crossing rule of `anvil check` counts the same band passages.

The design is described in `doc/design_review.rst` together with the findings of its review.

## Models

Each model is reached from the [Pin] row of its cell's pad. A cell with one model names it
there, and a cell with several names its [Model Selector], whose rows list the models.

| model | cell | reached by | pin settings | status |
|---|---|---|---|---|
| `xres4v2_input` | `sky130_fd_io__top_xres4v2` | the PAD pin | the pad with its weak pull-up off (DISABLE_PULLUP_H high) and its input buffer in VDDIO mode (EN_VDDIO_SIG_H high) | written, played back by the bench `playback_xres` |
| `gpiov2_io` | `sky130_fd_io__top_gpiov2` | the PAD pin's [Model Selector] `gpiov2` | strong drive, fast slew, input buffer in the mode that follows VDDIO | built and played by `playback_gpio` as a driver and disabled on the receiver loads; listed in `signoff/pending` |
| `gpiov2_3state` | `sky130_fd_io__top_gpiov2` | the PAD pin's [Model Selector] `gpiov2` | strong drive, fast slew, input buffer off | as `gpiov2_io` |
| `gpiov2_output` | `sky130_fd_io__top_gpiov2` | the PAD pin's [Model Selector] `gpiov2` | strong drive, fast slew, input buffer off | built and played by `playback_gpio` as a driver; listed in `signoff/pending` |

A listed model misses the playback bounds at some corner. It is left out of the release file and
stands in `signoff/pending` with its figures, and `build/ibis/work/` keeps it with its selector
row. The 3-state and Output models share every run, because their pin settings agree.
Every QA rule of the architecture and every planted fault is built, and so is the comparison of
C_comp with CharLib. What is not built yet stands in `signoff/pending`.
