# Playback of cell at the typ corner

Written test input: a playback report of a made-up model for tests/compare.test.

## model_a (in the release file)

### Driver, on the driver loads

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) |
|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 1000.0 | 1010.0 | 50.0 | 0.200 | 40.00 | 3.000 |
| r33 | falling | pad | 1000.0 | 1005.0 | 50.0 | 0.100 | 30.00 | 9.000 |
| line | rising | far |  |  |  |  | 20.00 | 8.000 |

## model_b (in the release file)

| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) |
|---|---|---|---|---|---|---|---|---|
| r33 | rising | pad | 10.0 | 10.0 | 2.0 | 0.000 | 5.00 | 2.000 |
