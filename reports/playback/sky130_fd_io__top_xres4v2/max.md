# Playback of sky130_fd_io__top_xres4v2 at the max corner

Made by `signoff run signoff/anvil.toml` at commit 176e574d13d6.
The same source or input edge drove the transistor pad and the behavioral model on each load,
and the voltages were compared every 10 ps from the start of each edge.
A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.
A crossing counts only where the waveform passes from one side of the band of 1 mV around Vmeas to the other,
at the last time at Vmeas before it leaves the band. The first passages of the two waveforms are compared,
and so are the last, and the passage column names the pair with the larger ratio (only where each passes once).

## xres4v2_input (in the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |
|---|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 8.0 | 8.2 | 2.0 | 0.084 | 6.79 | 1.030 | only |
| r33 | falling | pad | 7.9 | 8.2 | 2.0 | 0.121 | 6.44 | 12.030 | only |
| line | rising | pad | 1012.1 | 1012.4 | 50.6 | 0.005 | 9.78 | 2.060 | only |
| line | falling | pad | 1012.0 | 1012.4 | 50.6 | 0.007 | 8.94 | 13.050 | only |
| overdrive | rising | pad | 8.0 | 8.2 | 2.0 | 0.081 | 8.71 | 1.180 | only |
| overdrive | falling | pad | 7.9 | 8.2 | 2.0 | 0.148 | 7.50 | 11.180 | only |

Worst over loads and edges: crossing ratio 0.148, voltage error 9.78 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5606 | 211 | 322 | 167 | 0 | 0 | 0 | 0 |
