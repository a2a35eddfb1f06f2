# Playback of sky130_fd_io__top_gpiov2 at the min corner

Made by `signoff run signoff/anvil.toml` at commit 176e574d13d6.
The same source or input edge drove the transistor pad and the behavioral model on each load,
and the voltages were compared every 10 ps from the start of each edge.
A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.
A crossing counts only where the waveform passes from one side of the band of 1 mV around Vmeas to the other,
at the last time at Vmeas before it leaves the band. The first passages of the two waveforms are compared,
and so are the last, and the passage column names the pair with the larger ratio (only where each passes once).

## gpiov2_io (left out of the release file)

### Driver, on the driver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 2151.7 | 2167.0 | 107.6 | 0.143 | 40.98 | 3.390 | only |
| r33 | falling | pad | 2109.7 | 2122.0 | 105.5 | 0.116 | 43.44 | 13.210 | only |
| line | rising | pad | 6268.3 | 6254.0 | 313.4 | 0.046 | 43.91 | 9.450 | only |
| line | rising | far | 5898.8 | 5886.5 | 294.9 | 0.042 | 48.47 | 10.580 | only |
| line | falling | pad | 6961.9 | 6841.9 | 348.1 | 0.345 | 141.09 | 10.680 | only |
| line | falling | far | 7194.5 | 7097.2 | 359.7 | 0.270 | 219.98 | 11.030 | only |

Worst over loads and edges: crossing ratio 0.345, voltage error 219.98 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 2810 | 623 | 1104 | 1033 | 2620 | 2529 | 473 | 814 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 19.2 | 18.8 | 2.0 | 0.177 | 30.44 | 2.040 | only |
| r33 | falling | pad | 19.0 | 18.8 | 2.0 | 0.099 | 18.05 | 12.050 | only |
| line | rising | pad | 1028.8 | 1028.5 | 51.4 | 0.006 | 41.79 | 3.060 | only |
| line | falling | pad | 1028.8 | 1028.5 | 51.4 | 0.005 | 23.86 | 13.080 | only |
| overdrive | rising | pad | 17.7 | 18.8 | 2.0 | 0.569 | 39.57 | 1.990 | only |
| overdrive | falling | pad | 19.2 | 18.8 | 2.0 | 0.197 | 24.27 | 11.040 | only |

Worst over loads and edges: crossing ratio 0.569, voltage error 41.79 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5334 | 210 | 246 | 230 | 224 | 59 | 3 | 0 |

Worst over both parts: crossing ratio 0.569, voltage error 219.98 mV.

## gpiov2_3state (left out of the release file)

### Driver, on the driver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 2154.3 | 2166.3 | 107.7 | 0.111 | 40.36 | 3.390 | only |
| r33 | falling | pad | 2109.2 | 2122.4 | 105.5 | 0.125 | 43.41 | 13.210 | only |
| line | rising | pad | 6269.5 | 6252.6 | 313.5 | 0.054 | 45.10 | 10.700 | only |
| line | rising | far | 5897.0 | 5885.0 | 294.9 | 0.041 | 45.93 | 9.580 | only |
| line | falling | pad | 6961.1 | 6840.4 | 348.1 | 0.347 | 137.16 | 10.660 | only |
| line | falling | far | 7193.9 | 7096.3 | 359.7 | 0.271 | 218.98 | 11.030 | only |

Worst over loads and edges: crossing ratio 0.347, voltage error 218.98 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 2770 | 644 | 1114 | 977 | 2699 | 2575 | 419 | 808 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 18.3 | 18.3 | 2.0 | 0.020 | 23.03 | 2.040 | only |
| r33 | falling | pad | 18.7 | 18.3 | 2.0 | 0.200 | 14.81 | 11.040 | only |
| line | rising | pad | 1027.6 | 1027.7 | 51.4 | 0.003 | 31.08 | 3.060 | only |
| line | falling | pad | 1028.3 | 1027.7 | 51.4 | 0.012 | 18.70 | 12.060 | only |
| overdrive | rising | pad | 17.3 | 18.3 | 2.0 | 0.473 | 41.17 | 1.990 | only |
| overdrive | falling | pad | 19.1 | 18.3 | 2.0 | 0.394 | 23.02 | 11.040 | only |

Worst over loads and edges: crossing ratio 0.473, voltage error 41.17 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5324 | 230 | 261 | 262 | 189 | 38 | 2 | 0 |

Worst over both parts: crossing ratio 0.473, voltage error 218.98 mV.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 2154.3 | 2166.3 | 107.7 | 0.111 | 40.36 | 3.390 | only |
| r33 | falling | pad | 2109.2 | 2122.4 | 105.5 | 0.125 | 43.41 | 13.210 | only |
| line | rising | pad | 6269.5 | 6252.6 | 313.5 | 0.054 | 45.10 | 10.700 | only |
| line | rising | far | 5897.0 | 5885.0 | 294.9 | 0.041 | 45.93 | 9.580 | only |
| line | falling | pad | 6961.1 | 6840.4 | 348.1 | 0.347 | 137.16 | 10.660 | only |
| line | falling | far | 7193.9 | 7096.3 | 359.7 | 0.271 | 218.98 | 11.030 | only |

Worst over loads and edges: crossing ratio 0.347, voltage error 218.98 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 2770 | 644 | 1114 | 977 | 2699 | 2575 | 419 | 808 |
