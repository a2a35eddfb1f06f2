# CI time budget

CI must end within 60 minutes on two cores, and we aim for 45 so that a quarter is left to spare.
Hosts of the same machine kind differ in speed, so the budget is the wall time of `.ci/run` on a
clean clone with an empty HOME, pinned to two cores by `taskset -c 0,1`, with the default pool
(`ANVIL_JOBS` unset) and nothing else running, projected to the slowest host measured. The
projection multiplies by 925 s, the CPU time of the six runs of `anvil modes` on that host, over
the CPU time of the same six runs on the measuring host. The CPU minutes of each stage stand beside
the wall time, because CPU alone cannot see idle cores.

## How the figures are recorded

Every ngspice run keeps its CPU and wall seconds in `cost.txt` in its folder, and the pool lists each
run it simulated in `build/cost/runs.txt`. A run's CPU time is that of ngspice, as the times builtin
of the shell between the pool and ngspice gives it. `make` runs each stage through
`scripts/stage.sh`, which appends the stage's wall time and the CPU time of all its processes to
`build/cost/stages.txt`. Each `anvil extract`, `modes` and `playback` command ends with a cost line
on stderr: its run count, the CPU time of its runs, and its own CPU time with that of its children.
The cost lines in signoff's logs count the runs of the fault check, which happen in signoff's
throw-away copies of the project. `tclsh scripts/ci_budget.tcl` prints the stage table from these
records and from the check times of signoff's `report.json`.

The CPU time of the same run moves with what else the machine does. In a run of commit 4195095 with
four other ngspice runs on the host's other cores, the gpiov2_output extraction took 1518 CPU s,
where it took 1175 s in the before run below on a quiet host. So every figure below comes from a
run with nothing else running.

## Runs

Both runs were made on one host, an `Intel(R) Xeon(R) Processor @ 2.00GHz` with 8 cores, by
`time .ci/run` under `taskset -c 0,1` on a clean clone with an empty HOME, and ended with SIGNOFF
PASS.

| run | commit | wall time | user and system CPU | `anvil modes` runs, CPU in ngspice | projected wall time |
|---|---|---|---|---|---|
| before | e233fbd | 81.9 min (4916 s) | 141.0 min | 710.9 s | 106.6 min |
| after | b392b16 | 69.2 min (4151 s) | 134.9 min | 820.9 s | 78.0 min |

The wall time and CPU are those that `time` gave for the whole `.ci/run`. Signoff's rebuilt check
passed in both runs, so the committed IBIS files equal the ones that each run wrote afresh.

## Per stage on two cores

| stage | runs before | CPU min before | wall min before | runs after | CPU min after | wall min after |
|---|---|---|---|---|---|---|
| `make test` | 42 | 3.9 | 2.0 | 106 | 5.3 | 2.8 |
| netlists | 0 | 0.1 | 0.1 | 0 | 0.1 | 0.1 |
| `anvil modes` | 6 | 11.9 | 6.7 | 18 | 13.7 | 7.0 |
| extraction of the four models | 84 | 45.1 | 23.0 | 82 | 39.4 | 19.9 |
| assemble | 0 | 0.3 | 0.3 | 0 | 0.3 | 0.3 |
| tests of `tests/built/` | 21 | 1.6 | 0.9 | 15 | 0.2 | 0.2 |
| signoff spec check and its other checks | 114 | 41.2 | 28.7 | 114 | 43.8 | 21.8 |
| signoff fault check | 48 | 35.9 | 19.2 | 48 | 31.1 | 16.1 |
| `make plots` | 0 | 0.7 | 0.7 | 0 | 0.6 | 0.6 |
| total | 315 | 140.6 | 81.5 | 383 | 134.5 | 68.7 |

A run is one ngspice simulation. CPU is that of every process of the stage. The after column is
what `tclsh scripts/ci_budget.tcl` printed for the after run. The before commit wrote no cost
line for playback, so its spec and fault rows come from the cost of each run folder that signoff
kept, with signoff's own time counted in the spec row.

The before run is commit e233fbd, the code of a897f5c with the cost records and the core count of
this issue. The after run is commit b392b16. Its figures are those of the before run to the
last digit of every playback report row and every table of the working IBIS file
(`tclsh studies/ci_cuts/compare.tcl BEFORE AFTER`).

## On eight cores

The same commit b392b16, run by `time .ci/run` on a clean clone with an empty HOME and all eight
cores of the same host, took 30.2 minutes (1814 s), of which `make` took 26.8 minutes (1608 s),
and 160.6 minutes of user and system CPU. The runs of each stage took more CPU time than on two
cores, the extraction 60.1 CPU minutes in ngspice against 40.0, so CPU minutes measured on a busy
host overstate the work.

## Projection to the slowest host

The projected wall time is the wall time of the run times 925 s over the CPU time of the
`anvil modes` runs in ngspice. In the after run these are 18 runs, the slew, roles and trip runs in
parts, which together simulate what the six runs simulated. The after run projects to 78.0
minutes, past the 60 minutes allowed and the 45 aimed for, so the budget stands in `signoff/pending` as
`ci:budget`. To reach 45 minutes at the same use of the cores, the work must shrink from 134.5 to
about 78 CPU minutes on this host, by a factor of 1.7.

The reference itself moves between runs on one host. The same 18 runs took 687.6 CPU s in an
earlier run of commit b392b16 that did not finish, and 820.9 s in the after run, a fifth more,
with nothing else running in either. The `anvil modes` runs of the before run took 710.9 s. The
stages of the two runs differ by as much, so the table above cannot show a saving smaller than
about 15 percent in one stage.

## What was cut

| cut | what it saves | figures |
|---|---|---|
| cores counted from the affinity mask, not from `nproc` (in both runs) | under signoff each corner runs a third of the cores at once and the fault's build all of them, where `OMP_NUM_THREADS=1` left one run at a time; on two cores the fault's build runs two at once | unchanged |
| signoff run with `-j` of at least 3 | the three corners of the spec check run side by side on two cores, where the third waited for the first two; the spec check took 21.8 wall minutes after and 28.7 before | unchanged |
| the four models extracted by one `anvil extract` | the runs of every model go to the pool at once, and no model waits for the last run of another; 19.9 wall minutes after and 23.0 before | unchanged |
| `anvil modes` in parts | the slew, roles and trip runs each go in four shorter parts, so eight cores take all 18 runs at once; on two cores it saves nothing | the `.modes` file is the same |
| C_comp ramp from 0.1 ns, run ended 0.1 ns after the top | 31.4 to 15.9 CPU s a run at typ, 31.1 to 15.0 s at min, on copies of the gpiov2 decks | 591.5287 fF at typ and 554.3427 fF at min both before and after, 1.8e-10 of the value |
| the xres4v2 typ runs of `make test` kept in `build/runs` | `make` takes the I-V, C_comp and threshold runs that the test simulated | unchanged |
| the disabled playback test after signoff | it reads signoff's typ transistor runs, where it ran its own; 0.2 CPU minutes after and 1.6 before | unchanged |

The figures of the after run equal those of the before run in every playback report row and every
table of the working IBIS file, as `tclsh studies/ci_cuts/compare.tcl` printed for the two builds.
The CPU that these cuts save is smaller than the difference between runs (Projection), and most of
the cuts save wall time, by keeping both cores busy.

The following cuts were measured and not taken, because a figure moved by 0.5 mV or more. Each
edited deck was a copy of a deck of the before build with one edit, run with `ngspice -b` in a
scratch folder outside the project next to an unedited copy. The edited decks are not committed.

| candidate | CPU saved in the compared runs | largest change of a figure |
|---|---|---|
| V-t tables, longest step 2 ns after the edge window (24 runs) | 5 percent | 10.0 mV in the tail of the gpiov2_io max rising table into 50 ohm to ground |
| V-t tables, longest step 5 ns (16 runs) | 8 percent | 1.17 mV at 29.2 ns in the gpiov2_output typ falling table into 50 ohm to Vcc |
| V-t tables, breakpoints 500 ps apart after the edge (16 runs) | 3 percent | 0.80 mV 2.2 ns after the input edge, gpiov2_output typ rising into 50 ohm to Vcc |
| I-V ramps, first descent five times faster (12 runs) | 4 percent | 0.59 mA (29.4 mV at 50 ohm) at -4.2 V, where the pad carries 4.1 A |
| I-V ramps, 40 mV a step (12 runs) | 32 percent | 1.12 mA (55.8 mV at 50 ohm) at -0.69 V in the clamp knee |
| transistor playback, longest step 40 ps (16 runs) | 20 percent | 7.38 mV at the pad on the line, crossing moved by up to 0.014 of its bound |
| reduced extraction netlist without the analog mux decoder and enable level shifters | 27 percent | 2.14 mV on a threshold, 0.57 mV on C_comp, up to 24 mV on a probe, 0.519 mV on a min table |

The reduced netlist is a study of its own, `studies/reduced_netlist/`, whose report gives every
run. Its rendering of the netlist alone, with no device left out, already moves the thresholds by
1.2 to 1.5 mV, so the devices' order in the netlist matters at that level. The finger fault's build
was looked at for a shorter extension. The patched typ probes estimate a stop time of 232 ns, but
the patched tables need 762 ns to settle within 1 mV, so an extension sized from the probes would
run a second time, and nothing was built.

## Where the CPU goes now

The after run's ngspice runs, grouped by the model they serve, from `build/cost/runs.txt`, each
model's index of runs and the playback's lists of runs.

| part | runs | CPU min in ngspice |
|---|---|---|
| gpiov2_output and gpiov2_3state, extraction | 36 | 17.1 |
| gpiov2_output and gpiov2_3state, transistor playback as a driver and disabled | 21 | 19.4 |
| gpiov2_io, extraction | 39 | 21.7 |
| gpiov2_io, transistor playback as a driver and disabled | 21 | 22.3 |
| xres4v2_input, extraction and playback | 27 | 2.5 |
| behavioral playback of the gpiov2 models | 54 | 0.1 |
| the finger fault, its typ re-extraction and its command on a clean and a patched copy | 48 | 31.0 |
| `anvil modes` | 18 | 13.7 |
| tests, besides the three xres4v2 typ runs that the extraction takes over | 118 | 1.0 |

The gpiov2_io model costs 44 CPU minutes, a third of the whole, because its receiver is on and
none of its driver runs can be shared with the Output model. The 14 transistor playback runs of a
gpiov2 corner took 13.7 to 14.3 CPU minutes, 15.4 to 16.1 projected to the slowest host. The
disabled playback is about a quarter of them.

The finger fault runs in every signoff run. Its patched typ tables outlast the shared 312 ns stop
time, so its build takes the one extension and runs the tables of every corner again to 762 ns,
and its command plays the rebuilt model on a clean and on a patched copy. It took 16.1 wall
minutes on two cores.
