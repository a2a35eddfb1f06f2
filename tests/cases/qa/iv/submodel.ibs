[IBIS Ver]           4.2
[File Name]          submodel.ibs
[File Rev]           1
[Notes]              A switched terminator whose I-V tables are those of its
                     bus hold submodel. The supply is 3.3V in every column.
|
[Model]              terminator
Model_type           Terminator
C_comp               1pF             0.9pF           1.1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Add Submodel]
| Submodel           Submodel_mode
bus_hold             All
|
[Submodel]           bus_hold
Submodel_type        Bus_hold
[Submodel Spec]
| Subparameter       typ             min             max
V_trigger_r          2.0             1.8             2.2
V_trigger_f          1.3             1.1             1.5
[Pulldown]
-3.3V                -66mA           -60mA           -72mA
0V                   0A              0A              0A
6.6V                 132mA           120mA           144mA
[Pullup]
-3.3V                66mA            60mA            72mA
0V                   0A              0A              0A
6.6V                 -132mA          -120mA          -144mA
[Ramp]
| variable           typ             min             max
dV/dt_r              1.6/0.5n        1.5/0.7n        1.7/0.4n
dV/dt_f              1.6/0.5n        1.5/0.7n        1.7/0.4n
R_load = 50
[End]
