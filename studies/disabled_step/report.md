# Time step of the disabled playback

Made by `tclsh studies/disabled_step/run.tcl gpiov2_3state typ` at commit c07863816521.
The disabled runs of gpiov2_3state on the receiver loads at the typ corner were played with
the bench's longest step of 25 ps and again with
5 ps. The last column compares the two transistor runs.

| load | edge | ratio, 25 ps | ratio, 5 ps | error (mV), 25 ps | error (mV), 5 ps | transistor runs apart (mV) |
|---|---|---|---|---|---|---|
| r33 | rising | 0.314 | 0.333 | 20.67 | 20.36 | 0.53 |
| r33 | falling | 0.174 | 0.174 | 17.04 | 16.73 | 0.54 |
| line | rising | 0.013 | 0.014 | 27.01 | 26.22 | 8.45 |
| line | falling | 0.010 | 0.010 | 21.11 | 20.79 | 8.66 |
| overdrive | rising | 0.692 | 0.694 | 19.62 | 22.08 | 5.98 |
| overdrive | falling | 0.085 | 0.087 | 14.33 | 15.17 | 10.25 |

At 5 ps each figure moves by at most 2.5 mV and each crossing ratio by at most 0.02, while a
transistor run costs about four times as long (4420 time points against about 900). The bench
therefore keeps its 25 ps step outside the source's corners. The two transistor runs differ by up
to 10 mV on the line and overdrive loads, but the behavioral runs move with them, so that the
figures, which compare the two at one step, hold.
