[IBIS Ver]           3.2
[File Name]          columns.ibs
[File Rev]           1
[Notes]              Columns that the rules cannot judge.
|
[Model]              missing_column
Model_type           I/O
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.6V                -0.1A           NA              -0.1A
0V                   0A              NA              0A
7.2V                 0.1A            NA              0.1A
[Pullup]
-3.6V                0.1A            0.1A            0.1A
0V                   0A              0A              0A
7.2V                 -0.1A           -0.1A           -0.1A
[GND Clamp]
-3.6V                -1A             -1A             NA
0V                   0A              0A              NA
3.6V                 0A              0A              NA
[POWER Clamp]
-3.6V                1A              1A              1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              na_at_end
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.6V                -0.1A           -0.1A           NA
-3.3V                -0.1A           -0.1A           -0.1A
0V                   0A              0A              0A
7.2V                 0.1A            0.1A            0.1A
[GND Clamp]
-3.6V                -1A             -1A             -1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              no_vcc
Model_type           Output
C_comp               1pF             1pF             1pF
[Pulldown]
-3.6V                -0.1A           -0.1A           -0.1A
7.2V                 0.1A            0.1A            0.1A
|
[Model]              no_span
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown Reference] 3.3V            3.0V            3.6V
[Pulldown]
-3.6V                -0.1A           -0.1A           -0.1A
7.2V                 0.1A            0.1A            0.1A
[End]
