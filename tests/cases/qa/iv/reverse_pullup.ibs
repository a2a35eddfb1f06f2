[IBIS Ver]           4.2
[File Name]          reverse_pullup.ibs
[File Rev]           1
[Notes]              A 3-state pad whose pullup transistor conducts with the pad
                     above its supply, where the power clamp carries only its
                     leakage. The supply is 3.3V in every column.
|
[Model]              reverse_pullup
Model_type           3-state
C_comp               1pF             0.9pF           1.1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-3.3V                -60mA           -40mA           -80mA
0V                   0A              0A              0A
3.3V                 40mA            25mA            55mA
6.6V                 45mA            28mA            62mA
[Pullup]
-3.3V                50mA            30mA            65mA
0V                   0A              0A              0A
3.3V                 -40mA           -25mA           -55mA
6.6V                 -45mA           -28mA           -62mA
[GND Clamp]
-3.3V                -2A             -1.8A           -2.2A
-0.6V                -1mA            -0.8mA          -1.2mA
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[POWER Clamp]
-3.3V                10uA            5uA             15uA
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[Ramp]
| variable           typ             min             max
dV/dt_r              1.0/0.6n        0.9/0.8n        1.1/0.5n
dV/dt_f              1.0/0.6n        0.9/0.8n        1.1/0.5n
R_load = 50
[End]
