# Playback of sky130_fd_io__top_xres4v2 at the typ corner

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
| r33 | rising | pad | 7.9 | 7.9 | 2.0 | 0.006 | 8.61 | 2.020 | only |
| r33 | falling | pad | 7.7 | 7.9 | 2.0 | 0.061 | 4.90 | 11.020 | only |
| line | rising | pad | 1011.9 | 1011.9 | 50.6 | 0.000 | 11.86 | 3.030 | only |
| line | falling | pad | 1011.7 | 1011.9 | 50.6 | 0.004 | 6.87 | 13.060 | only |
| overdrive | rising | pad | 7.7 | 7.9 | 2.0 | 0.059 | 12.81 | 1.960 | only |
| overdrive | falling | pad | 7.8 | 7.9 | 2.0 | 0.053 | 5.01 | 11.930 | only |

Worst over loads and edges: crossing ratio 0.061, voltage error 12.81 mV.

Error histogram, samples of |transistor - model| over all loads and edges:

| 0 to 1 mV | 1 to 2 mV | 2 to 5 mV | 5 to 10 mV | 10 to 20 mV | 20 to 40 mV | 40 to 60 mV | 60 mV or more |
|---|---|---|---|---|---|---|---|
| 5567 | 290 | 320 | 123 | 6 | 0 | 0 | 0 |
