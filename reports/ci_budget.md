# CI time budget

CI must end within 60 minutes on two cores. We ran `.ci/run` on a clean clone of commit b1d0df3
with an empty HOME and `ANVIL_JOBS=2`, pinned to two cores with `taskset -c 0,1`, so that
signoff's three corners and the run pool shared those two cores as they would on a two-core
machine. The other six cores of the machine ran other simulations at the same time. The run
ended with SIGNOFF PASS after 2352 s.

| part | wall time (s) |
|---|---|
| `make test`, 403 tests | 327 |
| netlists of both pads, and `anvil modes` on the gpiov2 pad (one drive-mode run, one slew run) | 294 |
| xres4v2 extraction, 9 runs | 72 |
| gpiov2_output extraction: 9 I-V ramps, 3 C_comp ramps, 12 probes, 12 V-t tables, no extension | 889 |
| assemble, `anvil check` and the tests of `tests/built/` | about 25 |
| signoff: the `playback_xres` and `playback_gpio` benches at three corners (its spec check took 732 s) | about 740 |
| `make plots`: the matplotlib venv and 25 plots | 47 |
| total | 2352 |

The stage times are read from the times at which each stage wrote its files, and add up to the
total within the few seconds between stages.

## The finger fault

The `finger_length_doubled` fault runs only with `signoff run --release`. With the doubled
pulldown fingers, the typ falling table into 50 ohm to Vcc still moves 3.27 mV over the last
10 percent of the shared 312 ns table, so the typ-only build takes its one extension, which
probes the min and max corners again and runs all twelve tables to 762 ns. On the other six
cores of this machine that build took 615 s and 34 CPU minutes, and the fault's command 93 s and
5.4 CPU minutes. On two cores that alone would be about 20 minutes, which would put CI at about
60 minutes, so CI leaves the fault to a release run. We ran it under signoff from a copy of
`signoff/anvil.toml` without `release = true` and `--only faults`, on six shared cores. It passed
(the fault was caught) after 2392 s.

## Against the architecture's budget

The architecture's table counts the drive-mode classification as one minute of CPU. Here it is
two runs, 68 s for the eight codes and 205 s for the slew control, which flips 13 controls with
a 221 ns transient each. The slew run was not in the architecture's table.
