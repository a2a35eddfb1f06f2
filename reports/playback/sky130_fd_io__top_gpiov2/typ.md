# Playback of sky130_fd_io__top_gpiov2 at the typ corner

Made by `signoff run signoff/anvil.toml` at commit b1d0df36fda2.
The same source or input edge drove the transistor pad and the behavioral model on each load,
and the voltages were compared every 10 ps from the start of each edge.
A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) |
|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1497.8 | 1505.4 | 74.9 | 0.102 | 65.38 | 3.160 |
| r33 | falling | pad | 1476.6 | 1479.7 | 73.8 | 0.042 | 70.45 | 9.150 |
| line | rising | pad | 4685.0 | 4669.8 | 234.2 | 0.065 | 34.39 | 9.290 |
| line | rising | far | 4068.5 | 4067.0 | 203.4 | 0.008 | 45.11 | 8.220 |
| line | falling | pad | 4854.4 | 4781.2 | 242.7 | 0.302 | 163.91 | 7.280 |
| line | falling | far | 5126.5 | 5103.7 | 256.3 | 0.089 | 278.24 | 8.460 |

Worst over loads and edges: crossing ratio 0.302, voltage error 278.24 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3335 | 479 | 758 | 824 | 2315 | 1961 | 1449 | 885 |
