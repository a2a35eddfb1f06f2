[IBIS Ver]           3.2
[File Name]          coverage.ibs
[File Rev]           1
[Notes]              Cases of the coverage rule. The Max column has the widest
                     supply, so its sweep is the one that falls short.
|
[Model]              inside
Model_type           I/O
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.5991V             -0.1A           -0.1A           -0.1A
7.1991V              0.1A            0.1A            0.1A
[Pullup]
-3.6V                0.1A            0.1A            0.1A
7.2V                 -0.1A           -0.1A           -0.1A
[GND Clamp]
-3.5991V             -1A             -1A             -1A
3.5991V              0A              0A              0A
[POWER Clamp]
-3.5991V             1A              1A              1A
-0.0009V             0A              0A              0A
|
[Model]              past
Model_type           I/O
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.5989V             -0.1A           -0.1A           -0.1A
7.2V                 0.1A            0.1A            0.1A
[Pullup]
-3.6V                0.1A            0.1A            0.1A
7.1989V              -0.1A           -0.1A           -0.1A
[GND Clamp]
-3.5989V             -1A             -1A             -1A
3.5989V              0A              0A              0A
[POWER Clamp]
-3.6V                1A              1A              1A
-0.0011V             0A              0A              0A
|
[Model]              no_pulldown
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pullup]
-3.6V                0.1A            0.1A            0.1A
7.2V                 -0.1A           -0.1A           -0.1A
|
[Model]              no_tables
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
|
[Model]              series
Model_type           Series
C_comp               0pF             0pF             0pF
[Voltage Range]      3.3V            3.0V            3.6V
[R Series]           10              9               11
[End]
