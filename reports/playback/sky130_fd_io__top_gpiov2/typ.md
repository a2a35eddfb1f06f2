# Playback of sky130_fd_io__top_gpiov2 at the typ corner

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
| r33 | rising | pad | 1494.8 | 1506.6 | 74.7 | 0.158 | 65.33 | 3.160 | only |
| r33 | falling | pad | 1477.1 | 1484.0 | 73.9 | 0.093 | 70.71 | 9.130 | only |
| line | rising | pad | 4685.1 | 4669.3 | 234.3 | 0.067 | 40.61 | 7.380 | only |
| line | rising | far | 4069.3 | 4067.8 | 203.5 | 0.008 | 53.20 | 8.460 | only |
| line | falling | pad | 4855.0 | 4781.3 | 242.7 | 0.304 | 165.58 | 7.280 | only |
| line | falling | far | 5126.8 | 5103.7 | 256.3 | 0.090 | 281.18 | 8.460 | only |

Worst over loads and edges: crossing ratio 0.304, voltage error 281.18 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3348 | 458 | 752 | 841 | 2078 | 2148 | 1483 | 898 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 20.9 | 19.5 | 2.0 | 0.683 | 24.89 | 2.040 | only |
| r33 | falling | pad | 19.5 | 19.5 | 2.0 | 0.009 | 20.34 | 12.050 | only |
| line | rising | pad | 1031.4 | 1029.6 | 51.6 | 0.035 | 33.38 | 3.060 | only |
| line | falling | pad | 1029.5 | 1029.6 | 51.5 | 0.001 | 26.25 | 13.070 | only |
| overdrive | rising | pad | 19.0 | 19.5 | 2.0 | 0.282 | 22.82 | 1.960 | only |
| overdrive | falling | pad | 19.5 | 19.5 | 2.0 | 0.005 | 18.92 | 11.940 | only |

Worst over loads and edges: crossing ratio 0.683, voltage error 33.38 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5653 | 89 | 163 | 124 | 211 | 66 | 0 | 0 |

Worst over both parts: crossing ratio 0.683, voltage error 281.18 mV.

## gpiov2_3state (left out of the release file)

### Driver, on the driver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1497.8 | 1505.4 | 74.9 | 0.102 | 65.38 | 3.160 | only |
| r33 | falling | pad | 1476.6 | 1479.7 | 73.8 | 0.042 | 70.45 | 9.150 | only |
| line | rising | pad | 4685.0 | 4669.8 | 234.2 | 0.065 | 34.39 | 9.290 | only |
| line | rising | far | 4068.5 | 4067.0 | 203.4 | 0.008 | 45.11 | 8.220 | only |
| line | falling | pad | 4854.4 | 4781.2 | 242.7 | 0.302 | 163.91 | 7.280 | only |
| line | falling | far | 5126.5 | 5103.7 | 256.3 | 0.089 | 278.24 | 8.460 | only |

Worst over loads and edges: crossing ratio 0.302, voltage error 278.24 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3335 | 479 | 758 | 824 | 2315 | 1961 | 1449 | 885 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 20.1 | 19.5 | 2.0 | 0.314 | 20.67 | 2.040 | only |
| r33 | falling | pad | 19.2 | 19.5 | 2.0 | 0.174 | 17.04 | 11.040 | only |
| line | rising | pad | 1030.2 | 1029.6 | 51.5 | 0.013 | 27.01 | 3.060 | only |
| line | falling | pad | 1029.1 | 1029.6 | 51.5 | 0.010 | 21.11 | 12.060 | only |
| overdrive | rising | pad | 18.1 | 19.5 | 2.0 | 0.692 | 19.62 | 1.960 | only |
| overdrive | falling | pad | 19.3 | 19.5 | 2.0 | 0.085 | 14.33 | 11.860 | only |

Worst over loads and edges: crossing ratio 0.692, voltage error 27.01 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5608 | 100 | 161 | 199 | 208 | 30 | 0 | 0 |

Worst over both parts: crossing ratio 0.692, voltage error 278.24 mV.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1497.8 | 1505.4 | 74.9 | 0.102 | 65.38 | 3.160 | only |
| r33 | falling | pad | 1476.6 | 1479.7 | 73.8 | 0.042 | 70.45 | 9.150 | only |
| line | rising | pad | 4685.0 | 4669.8 | 234.2 | 0.065 | 34.39 | 9.290 | only |
| line | rising | far | 4068.5 | 4067.0 | 203.4 | 0.008 | 45.11 | 8.220 | only |
| line | falling | pad | 4854.4 | 4781.2 | 242.7 | 0.302 | 163.91 | 7.280 | only |
| line | falling | far | 5126.5 | 5103.7 | 256.3 | 0.089 | 278.24 | 8.460 | only |

Worst over loads and edges: crossing ratio 0.302, voltage error 278.24 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3335 | 479 | 758 | 824 | 2315 | 1961 | 1449 | 885 |
