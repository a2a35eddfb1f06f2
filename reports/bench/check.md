This report is written by `tclsh tests/bench/check.tcl`.

# Benchmark of anvil check

We timed `tclsh bin/anvil check FILE` at commit e18b08507f7f on a machine with 8 cores. Each time is
the wall-clock median of five runs of the command as a separate process, and it includes starting
tclsh and loading the library. The last row is tclsh loading lib/anvil.tcl alone, so the checker's
own share of a file is its time less that row. Lines per second divide a file's lines by its whole
median time. A kB is 1000 bytes.

The benchmark writes build/bench/large.ibs with the project's writer from smooth made-up shapes, not
from data of any pad. It holds one [Component] with 42 pins and 40 Output models. Each model has
[Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] tables of 100 rows and a [Ramp]. The first two
models also carry four V-t tables of 1000 rows each, rising and falling into 50 ohm to 0 V and to
Vcc.

| file | size (kB) | lines | findings printed | median time (ms) | lines per second |
|---|---|---|---|---|---|
| build/bench/large.ibs | 1577.392 | 25226 | 0 | 1501.1 | 16805 |
| tests/fixtures/ibis/bird57ex.ibs | 71.758 | 1286 | 0 | 81.2 | 15832 |
| tests/fixtures/ibis/bug74.ibs | 2.242 | 71 | 0 | 28.6 | 2481 |
| tests/fixtures/ibis/bug81.ibs | 1.875 | 70 | 0 | 22.4 | 3131 |
| tests/fixtures/ibis/bug82.ibs | 4.391 | 104 | 0 | 42.1 | 2467 |
| tests/fixtures/ibis/bug86.ibs | 4.419 | 103 | 0 | 34.7 | 2964 |
| tests/fixtures/ibis/bug87.ibs | 4.391 | 104 | 0 | 41.7 | 2495 |
| tests/fixtures/ibis/bushold.ibs | 5.464 | 154 | 0 | 42.5 | 3624 |
| tests/fixtures/ibis/dclamptr.ibs | 8.330 | 202 | 0 | 35.3 | 5730 |
| tests/fixtures/ibis/diff_pecl_term.ibs | 6.084 | 181 | 0 | 36.8 | 4919 |
| tests/fixtures/ibis/ideal_driver.ibs | 2.968 | 91 | 0 | 34.7 | 2625 |
| tests/fixtures/ibis/sample1.ibs | 388.978 | 6723 | 0 | 422.9 | 15896 |
| tests/fixtures/ibis/sterm.ibs | 3.532 | 95 | 0 | 31.6 | 3002 |
| library load alone | | | | 21.5 | |
