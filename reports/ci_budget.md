# CI time budget

CI must end within 60 minutes on two cores. We ran `.ci/run` on a clean clone of commit 4963f77
with an empty HOME and `ANVIL_JOBS=2`, pinned to two cores with `taskset -c 0,1`, so that
signoff's three corners and the run pool shared those two cores as they would on a two-core
machine. The other six cores of the machine ran a `make` of the same models at the same time.
The run ended with SIGNOFF PASS after 1366 s.

| part | wall time (s) |
|---|---|
| `make test`, 467 tests, two suites side by side | 51 |
| netlists of both pads | 1 |
| `anvil modes` on the gpiov2 pad: two drive-mode runs, the slew run, the roles run and two trip runs | 121 |
| xres4v2 extraction, 9 runs | 23 |
| gpiov2_output extraction: 9 I-V ramps, 3 C_comp ramps, 12 probes, 12 V-t tables, no extension | 200 |
| gpiov2_3state extraction, every run shared with gpiov2_output | 1 |
| gpiov2_io extraction: the same runs with the input buffer on, and 3 threshold ramps | 250 |
| assemble, `anvil check` and the tests of `tests/built/` | about 25 |
| signoff's spec check: the `playback_xres` and `playback_gpio` benches at three corners | 397 |
| signoff's fault check: the `finger_length_doubled` fault on a clean and a patched copy | 271 |
| `make plots`: the matplotlib venv and 70 plots | 25 |
| total | 1366 |

The stage times are read from the times at which each stage wrote its files, and add up to the
total within the few seconds between stages.

## Disabled playback

The `playback_gpio` bench plays gpiov2_3state and gpiov2_io disabled on the three receiver loads,
six transistor runs and six behavioral runs at each corner. The 18 disabled transistor runs took
309 s of run time and the 24 driver transistor runs 924 s, while up to six runs shared the two
cores, so the disabled playback is about a quarter of the spec check. The transistor runs of the
driver loads are shared by gpiov2_output and gpiov2_3state, whose decks agree.

## The finger fault

The fault runs in every signoff run. The patched typ tables outlast the shared 312 ns stop time,
so its build takes the one extension and runs the tables of every corner again to 762 ns. Before
commit 4963f77 the fault ran only with `--release`, because an earlier measurement had put its
build at 34 CPU minutes. That measurement was taken with the six other cores of the machine busy,
and while the run pool freed a slot only when its oldest run ended, which left cores idle.

## Against the architecture's budget

The architecture's table counts one minute of CPU for the drive-mode classification and two for
the input-buffer modes. Here the six runs of `anvil modes` took 212 s of run time in pairs, 121 s
of wall time. The slew run, 56 s, was not in the architecture's table.
