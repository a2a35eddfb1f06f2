# Playback of sky130_fd_io__top_gpiov2 at the max corner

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
| r33 | rising | pad | 1115.9 | 1126.0 | 55.8 | 0.180 | 98.44 | 2.900 | only |
| r33 | falling | pad | 1104.2 | 1114.7 | 55.2 | 0.191 | 96.87 | 6.920 | only |
| line | rising | pad | 3626.7 | 3584.0 | 181.3 | 0.236 | 43.43 | 5.340 | first |
| line | rising | far | 3184.3 | 3182.3 | 159.2 | 0.013 | 60.90 | 7.470 | only |
| line | falling | pad | 3815.5 | 3661.4 | 190.8 | 0.808 | 127.17 | 6.190 | only |
| line | falling | far | 3429.5 | 3429.6 | 171.5 | 0.000 | 186.09 | 7.320 | only |

Worst over loads and edges: crossing ratio 0.808, voltage error 186.09 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3211 | 641 | 1019 | 755 | 1128 | 2851 | 1357 | 1044 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 20.8 | 20.3 | 2.0 | 0.261 | 21.68 | 2.040 | only |
| r33 | falling | pad | 20.0 | 20.3 | 2.0 | 0.156 | 22.63 | 12.050 | only |
| line | rising | pad | 1031.4 | 1030.7 | 51.6 | 0.014 | 30.09 | 2.860 | only |
| line | falling | pad | 1030.2 | 1030.7 | 51.5 | 0.009 | 29.40 | 13.070 | only |
| overdrive | rising | pad | 20.8 | 20.3 | 2.0 | 0.260 | 23.77 | 1.790 | only |
| overdrive | falling | pad | 19.9 | 20.3 | 2.0 | 0.169 | 22.25 | 11.140 | only |

Worst over loads and edges: crossing ratio 0.261, voltage error 30.09 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5606 | 144 | 192 | 105 | 151 | 108 | 0 | 0 |

Worst over both parts: crossing ratio 0.808, voltage error 186.09 mV.

## gpiov2_3state (left out of the release file)

### Driver, on the driver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1118.7 | 1124.0 | 55.9 | 0.095 | 98.49 | 2.900 | only |
| r33 | falling | pad | 1103.6 | 1108.2 | 55.2 | 0.083 | 96.59 | 6.910 | only |
| line | rising | pad | 3624.3 | 3583.1 | 181.2 | 0.227 | 44.36 | 5.340 | first |
| line | rising | far | 3183.4 | 3181.4 | 159.2 | 0.013 | 49.49 | 7.370 | only |
| line | falling | pad | 3814.9 | 3660.4 | 190.7 | 0.810 | 124.72 | 6.180 | only |
| line | falling | far | 3429.4 | 3429.4 | 171.5 | 0.000 | 182.18 | 7.320 | only |

Worst over loads and edges: crossing ratio 0.81, voltage error 182.18 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3262 | 610 | 1024 | 762 | 1142 | 2845 | 1337 | 1024 |

### Driver disabled, on the receiver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 21.9 | 20.5 | 2.0 | 0.678 | 21.26 | 1.060 | only |
| r33 | falling | pad | 19.5 | 20.5 | 2.0 | 0.499 | 18.69 | 11.040 | only |
| line | rising | pad | 1032.9 | 1031.1 | 51.6 | 0.034 | 28.42 | 2.080 | only |
| line | falling | pad | 1029.6 | 1031.1 | 51.5 | 0.029 | 22.97 | 12.060 | only |
| overdrive | rising | pad | 20.0 | 20.5 | 2.0 | 0.272 | 25.21 | 1.310 | only |
| overdrive | falling | pad | 19.7 | 20.5 | 2.0 | 0.443 | 23.55 | 11.140 | only |

Worst over loads and edges: crossing ratio 0.678, voltage error 28.42 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5616 | 47 | 192 | 184 | 187 | 80 | 0 | 0 |

Worst over both parts: crossing ratio 0.81, voltage error 182.18 mV.

## gpiov2_output (left out of the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1118.7 | 1124.0 | 55.9 | 0.095 | 98.49 | 2.900 | only |
| r33 | falling | pad | 1103.6 | 1108.2 | 55.2 | 0.083 | 96.59 | 6.910 | only |
| line | rising | pad | 3624.3 | 3583.1 | 181.2 | 0.227 | 44.36 | 5.340 | first |
| line | rising | far | 3183.4 | 3181.4 | 159.2 | 0.013 | 49.49 | 7.370 | only |
| line | falling | pad | 3814.9 | 3660.4 | 190.7 | 0.810 | 124.72 | 6.180 | only |
| line | falling | far | 3429.4 | 3429.4 | 171.5 | 0.000 | 182.18 | 7.320 | only |

Worst over loads and edges: crossing ratio 0.81, voltage error 182.18 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 3262 | 610 | 1024 | 762 | 1142 | 2845 | 1337 | 1024 |
