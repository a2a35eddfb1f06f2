# Playback of sky130_fd_io__top_gpiov2 at the max corner

Made by `signoff run signoff/anvil.toml` at commit b1d0df36fda2.
The same source or input edge drove the transistor pad and the behavioral model on each load,
and the voltages were compared every 10 ps from the start of each edge.
A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) |
|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1118.7 | 1124.0 | 55.9 | 0.095 | 98.49 | 2.900 |
| r33 | falling | pad | 1103.6 | 1108.2 | 55.2 | 0.083 | 96.59 | 6.910 |
| line | rising | pad | 3624.3 | 3583.1 | 181.2 | 0.227 | 44.36 | 5.340 |
| line | rising | far | 3183.4 | 3181.4 | 159.2 | 0.013 | 49.49 | 7.370 |
| line | falling | pad | 3814.9 | 3660.4 | 190.7 | 0.810 | 124.72 | 6.180 |
| line | falling | far | 3429.4 | 3429.4 | 171.5 | 0.000 | 182.18 | 7.320 |

Worst over loads and edges: crossing ratio 0.81, voltage error 182.18 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3262 | 610 | 1024 | 762 | 1142 | 2845 | 1337 | 1024 |
