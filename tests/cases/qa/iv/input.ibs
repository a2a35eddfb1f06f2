[IBIS Ver]           3.2
[File Name]          input.ibs
[File Rev]           1
[Notes]              An input pad with the shape of our own: diode clamps swept
                     over -3.6V to 3.6V of their own axes in every column.
|
[Model]              input_pad
Model_type           Input
C_comp               0.24pF          0.23pF          0.25pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.6V                -3.5A           -3.2A           -3.8A
-1.8V                -1.6A           -1.4A           -1.8A
-0.9V                -0.4A           -0.3A           -0.5A
-0.6V                -2mA            -1mA            -3mA
-0.3V                -0.1uA          -0.05uA         -0.2uA
0V                   0A              0A              0A
3.6V                 0A              0A              10nA
[POWER Clamp]
-3.6V                1.9A            1.7A            2.1A
-1.8V                0.9A            0.8A            1.0A
-0.9V                0.3A            0.25A           0.35A
-0.6V                1mA             0.8mA           1.2mA
-0.3V                50nA            30nA            80nA
0V                   0A              0A              0A
3.6V                 0A              0A              0A
[End]
