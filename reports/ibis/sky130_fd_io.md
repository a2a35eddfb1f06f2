# sky130_fd_io.ibs

Written by `anvil assemble sky130_fd_io.ibs` at commit 69673afb6b7b.
Models left out of the release file: gpiov2_io, gpiov2_3state, gpiov2_output.

## xres4v2_input

| corner | C_comp (fF) | rising trip (V) | falling trip (V) |
|---|---|---|---|
| typ | 238.1 | 1.849 | 1.390 |
| min | 225.7 | 1.699 | 1.311 |
| max | 247.4 | 1.964 | 1.463 |

Vinl = 1.31 V and Vinh = 1.965 V hold at the three corners of the file. At other crossings of its voltage and temperature ranges they fail: at VDDIO 3.0 V the falling trip can lie below Vinl, and at 3.6 V and -40 C the rising trip above Vinh.

| table | rows | first | last |
|---|---|---|---|
| [GND Clamp] | 100 | -3.6 V | 3.6 V |
| [POWER Clamp] | 100 | -3.6 V | 3.6 V |

## gpiov2_io

| corner | C_comp (fF) | rising dV (V) | rising dt (ps) | falling dV (V) | falling dt (ps) |
|---|---|---|---|---|---|
| typ | 591.5 | 0.9113 | 1919.2 | 1.5439 | 5594.1 |
| min | 570.5 | 0.6461 | 4836.6 | 1.1859 | 20127.6 |
| max | 614.0 | 1.2135 | 5224.9 | 1.8174 | 3420.8 |

[Ramp] is the 20 to 80 percent swing into 50 ohm to the opposite rail. Pulldown plus both
clamps reproduce the enabled-low sweep, and pullup plus both clamps the enabled-high sweep,
within 1 percent or 1 uA at every row inside each corner's -Vcc to 2Vcc.

The receiver's trip points come from a ramp of the pad up to Vcc and back with the driver disabled.

| corner | rising trip (V) | falling trip (V) |
|---|---|---|
| typ | 1.914 | 1.313 |
| min | 1.781 | 1.236 |
| max | 2.017 | 1.382 |

Vinl = 1.236 V and Vinh = 2.017 V hold at the three corners of the file.

| table | rows | first | last |
|---|---|---|---|
| [Pulldown] | 100 | -3.6 V | 7.2 V |
| [Pullup] | 100 | -3.6 V | 7.2 V |
| [GND Clamp] | 100 | -3.6 V | 3.6 V |
| [POWER Clamp] | 100 | -3.6 V | 3.6 V |
| [Rising Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 320 ns |
| [Rising Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 320 ns |
| [Falling Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 320 ns |
| [Falling Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 320 ns |

## gpiov2_3state

| corner | C_comp (fF) | rising dV (V) | rising dt (ps) | falling dV (V) | falling dt (ps) |
|---|---|---|---|---|---|
| typ | 591.5 | 0.9113 | 1945.3 | 1.5439 | 5589.6 |
| min | 554.3 | 0.6461 | 4854.4 | 1.1858 | 20108.9 |
| max | 622.5 | 1.2135 | 5226.3 | 1.8174 | 3415.2 |

[Ramp] is the 20 to 80 percent swing into 50 ohm to the opposite rail. Pulldown plus both
clamps reproduce the enabled-low sweep, and pullup plus both clamps the enabled-high sweep,
within 1 percent or 1 uA at every row inside each corner's -Vcc to 2Vcc.

| table | rows | first | last |
|---|---|---|---|
| [Pulldown] | 100 | -3.6 V | 7.2 V |
| [Pullup] | 100 | -3.6 V | 7.2 V |
| [GND Clamp] | 100 | -3.6 V | 3.6 V |
| [POWER Clamp] | 100 | -3.6 V | 3.6 V |
| [Rising Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 310 ns |
| [Rising Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 310 ns |
| [Falling Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 310 ns |
| [Falling Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 310 ns |

## gpiov2_output

| corner | C_comp (fF) | rising dV (V) | rising dt (ps) | falling dV (V) | falling dt (ps) |
|---|---|---|---|---|---|
| typ | 591.5 | 0.9113 | 1945.3 | 1.5439 | 5589.6 |
| min | 554.3 | 0.6461 | 4854.4 | 1.1858 | 20108.9 |
| max | 622.5 | 1.2135 | 5226.3 | 1.8174 | 3415.2 |

[Ramp] is the 20 to 80 percent swing into 50 ohm to the opposite rail. Pulldown plus both
clamps reproduce the enabled-low sweep, and pullup plus both clamps the enabled-high sweep,
within 1 percent or 1 uA at every row inside each corner's -Vcc to 2Vcc.

| table | rows | first | last |
|---|---|---|---|
| [Pulldown] | 100 | -3.6 V | 7.2 V |
| [Pullup] | 100 | -3.6 V | 7.2 V |
| [GND Clamp] | 100 | -3.6 V | 3.6 V |
| [POWER Clamp] | 100 | -3.6 V | 3.6 V |
| [Rising Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 310 ns |
| [Rising Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 310 ns |
| [Falling Waveform] into 50.0 ohm to 0 V | 1000 | 0 ns | 310 ns |
| [Falling Waveform] into 50.0 ohm to 3.3 V | 1000 | 0 ns | 310 ns |
