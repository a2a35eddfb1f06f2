# Playback of sky130_fd_io__top_gpiov2 at the min corner

Made by `signoff run signoff/anvil.toml` at commit b1d0df36fda2.
The same source or input edge drove the transistor pad and the behavioral model on each load,
and the voltages were compared every 10 ps from the start of each edge.
A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) |
|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 2154.3 | 2166.3 | 107.7 | 0.111 | 40.36 | 3.390 |
| r33 | falling | pad | 1941.9 | 2122.4 | 97.1 | 1.859 | 43.41 | 13.210 |
| line | rising | pad | 6269.5 | 6252.6 | 313.5 | 0.054 | 45.10 | 10.700 |
| line | rising | far | 5897.0 | 5885.0 | 294.9 | 0.041 | 45.93 | 9.580 |
| line | falling | pad | 6961.1 | 6840.4 | 348.1 | 0.347 | 137.16 | 10.660 |
| line | falling | far | 7193.9 | 7096.3 | 359.7 | 0.271 | 218.98 | 11.030 |

Worst over loads and edges: crossing ratio 1.859, voltage error 218.98 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 2770 | 644 | 1114 | 977 | 2699 | 2575 | 419 | 808 |
