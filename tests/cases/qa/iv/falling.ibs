[IBIS Ver]           4.2
[File Name]          falling.ibs
[File Rev]           1
[Notes]              An input pad whose power clamp is written from high voltage
                     to low. The supply is 3.3V in every column.
|
[Model]              falling
Model_type           Input
Vinl = 0.8V
Vinh = 2.0V
C_comp               1pF             0.9pF           1.1pF
[Voltage Range]      3.3V            3.3V            3.3V
[GND Clamp]
-3.3V                -2A             -1.8A           -2.2A
-0.6V                -1mA            -0.8mA          -1.2mA
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[POWER Clamp]
3.3V                 0A              0A              0A
0V                   0A              0A              0A
-0.6V                1mA             0.8mA           1.2mA
-3.3V                1.5A            1.3A            1.7A
[End]
