# sky130_fd_io__top_gpiov2

Written by `anvil netlist sky130_fd_io__top_gpiov2` at commit 176e574d13d6 from the kit netlist
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` and the bin limits of
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`.
The closure holds 95 subcircuits and 1258 devices.

## Model-bin substitutions

Each device below lies outside every bin of its model and is moved to 5 nm inside the
nearest bin edge, with m scaled so that w times m is kept.

| subcircuit | device | model | l (um) | w (um) | m | new w (um) | new m | bin w (um) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_io__signal_5_sym_hv_local_5term | XI1 | sky130_fd_pr__esd_nfet_g5v0d10v5 | 0.6 | 5.4 | 1 | 17.5 | 0.308571 | 17.495 to 105 |

## Pin roles

A supply reaches a MOS bulk (power where a PMOS bulk is on it), the pad is the signal port with
the most transistor width on it, and a control input takes the supply on the source of the
first PMOS whose gate it reaches.

| port | role | detail |
|---|---|---|
| AMUXBUS_A | other |  |
| AMUXBUS_B | other |  |
| ANALOG_EN | control | level VCCD |
| ANALOG_POL | control | level VCCD |
| ANALOG_SEL | control | level VCCD |
| DM[2] | drive_mode | bus DM; level VCCD |
| DM[1] | drive_mode | bus DM; level VCCD |
| DM[0] | drive_mode | bus DM; level VCCD |
| ENABLE_H | control | level VDDIO_Q |
| ENABLE_INP_H | control | level VDDIO_Q |
| ENABLE_VDDA_H | control | level VDDA |
| ENABLE_VDDIO | control | level VCCHIB |
| ENABLE_VSWITCH_H | control | level VSWITCH |
| HLD_H_N | control | level VDDIO_Q |
| HLD_OVR | control | level VCCD |
| IB_MODE_SEL | control | level VCCD |
| IN | output |  |
| IN_H | output |  |
| INP_DIS | control | level VCCD |
| OE_N | control | level VCCHIB |
| OUT | control | level VCCD, VCCHIB |
| PAD | pad | width_um 560.00 |
| PAD_A_ESD_0_H | other |  |
| PAD_A_ESD_1_H | other |  |
| PAD_A_NOESD_H | other |  |
| SLOW | control | level VCCD |
| TIE_HI_ESD | output |  |
| TIE_LO_ESD | output |  |
| VCCD | supply | kind power |
| VCCHIB | supply | kind power |
| VDDA | supply | kind power |
| VDDIO | supply | kind power |
| VDDIO_Q | supply | kind power |
| VSSA | supply | kind ground |
| VSSD | supply | kind ground |
| VSSIO | supply | kind ground |
| VSSIO_Q | supply | kind ground |
| VSWITCH | supply | kind power |
| VTRIP_SEL | control | level VCCD |

## Drive modes

Written by `anvil modes sky130_fd_io__top_gpiov2` at commit 176e574d13d6. Transients at the typ
corner hold each code of DM[2:0] for 100 ns with OUT low and then for as long with OUT high, the pad
loaded by 1 kohm to Vcc/2, the codes split over 2 runs of deck kind `modes_drive`, in
`build/modes/sky130_fd_io__top_gpiov2/drive-0-9bdf15a85844a47d` and
`build/modes/sky130_fd_io__top_gpiov2/drive-1-ba003503d2a8effd`.

With I the load current at the end of each state, the pulldown has the equivalent resistance Vpad/I
and the pullup (Vcc - Vpad)/I. A driver below 400 ohm is strong, one above 1 Mohm is off, as is one
that carries no current its way (open), and one between is weak.

| DM[2:0] | pulldown | pad, OUT low (V) | R (ohm) | pullup | pad, OUT high (V) | R (ohm) |
|---|---|---|---|---|---|---|
| 000 | off | 1.6500 | 3.21e+08 | off | 1.6500 | open |
| 001 | off | 1.6500 | 1.06e+09 | off | 1.6500 | open |
| 010 | strong | 0.0171 | 10.5 | weak | 1.9343 | 4804.0 |
| 011 | weak | 1.3620 | 4729.8 | strong | 3.2463 | 33.6 |
| 100 | strong | 0.0169 | 10.3 | off | 1.6490 | open |
| 101 | off | 1.6499 | 2.15e+07 | strong | 3.2464 | 33.6 |
| 110 | strong | 0.0171 | 10.5 | strong | 3.2464 | 33.6 |
| 111 | weak | 1.3621 | 4730.3 | weak | 1.9353 | 4784.1 |

## Slew control

The slew control is SLOW, fast at 0, its probe setting, and slow at 1. Each control other than OUT
and DM[2:0] was flipped in turn from its probe setting, with DM[2:0] at 110, the code whose pullup
and pulldown are strong. Each setting was run once from OUT low and once from OUT high, the control
flipping after 1 ns and the input 20 ns later, and the pad loaded by 50 ohm to Vcc/2. The settings
are shared out over 4 runs of deck kind `modes_slew`, in
`build/modes/sky130_fd_io__top_gpiov2/slew-0-ff5c9fcd6fe9b33a`,
`build/modes/sky130_fd_io__top_gpiov2/slew-1-c2eb96f63ba311a3`,
`build/modes/sky130_fd_io__top_gpiov2/slew-2-0634e7436fed680e` and
`build/modes/sky130_fd_io__top_gpiov2/slew-3-d8f11093ccc6f90d`.

The levels are the pad voltages just before the input edge, and each edge is timed from 20 to 80
percent between the levels of its own setting. SLOW is the one control whose flip keeps both levels
within 3 percent of the probe swing of 2.242 V and makes both edges at least 1.5 times slower.

| setting | low (V) | high (V) | rise (ns) | fall (ns) | finding |
|---|---|---|---|---|---|
| probe settings | 0.3133 | 2.5555 | 1.620 | 4.264 | |
| ANALOG_EN 1 | 0.3133 | 2.5511 | 1.613 | 4.267 | the rising edge takes 1.00 times as long |
| ANALOG_POL 1 | 0.3133 | 2.5555 | 1.621 | 4.280 | the rising edge takes 1.00 times as long |
| ANALOG_SEL 1 | 0.3133 | 2.5555 | 1.623 | 4.264 | the rising edge takes 1.00 times as long |
| ENABLE_H 0 | 1.6504 | 1.6500 | none | none | the pad does not switch |
| ENABLE_INP_H 1 | 0.3133 | 2.5555 | 1.620 | 4.264 | the rising edge takes 1.00 times as long |
| ENABLE_VDDA_H 1 | 0.3133 | 2.5555 | 1.620 | 4.264 | the rising edge takes 1.00 times as long |
| ENABLE_VDDIO 0 | 0.3133 | 2.5555 | 1.620 | 4.270 | the rising edge takes 1.00 times as long |
| ENABLE_VSWITCH_H 1 | 0.3133 | 2.5555 | 1.620 | 4.264 | the rising edge takes 1.00 times as long |
| HLD_H_N 0 | 0.3133 | 2.5555 | none | none | the pad does not follow the input within 100 ns |
| HLD_OVR 1 | 0.3133 | 2.5555 | 1.620 | 4.264 | the rising edge takes 1.00 times as long |
| IB_MODE_SEL 1 | 0.3133 | 2.5555 | 1.607 | 4.267 | the rising edge takes 0.99 times as long |
| INP_DIS 1 | 0.3133 | 2.5555 | 1.624 | 4.267 | the rising edge takes 1.00 times as long |
| OE_N 1 | 1.6486 | 1.6504 | none | none | the pad does not switch |
| SLOW 1 | 0.3133 | 2.5555 | 28.899 | 45.700 | slew control |
| VTRIP_SEL 1 | 0.3133 | 2.5555 | 1.601 | 4.267 | the rising edge takes 0.99 times as long |

## Output enable and input buffer

The output enable is OE_N, which enables the driver at 0 and disables it at 1. The input disable is
INP_DIS, which turns the input buffer on at 0 and off at 1. IB_MODE_SEL and VTRIP_SEL select the
input-buffer mode, and the mode that follows VDDIO has IB_MODE_SEL at 0 and VTRIP_SEL at 0. A model
with `input_buffer follows_vddio` gets that mode.

Each control other than OUT and DM[2:0] was flipped in turn from its probe setting 1 ns into a
transient, with DM[2:0] at 110, while a source held the pad at 0 V and from 21 ns on ramped it to
Vcc and back in 10 us each way, with time steps of at most 100 mV of pad voltage. OUT is low on the
way up and high on the way down. The settings are shared out over 4 runs of deck kind `modes_input`,
in `build/modes/sky130_fd_io__top_gpiov2/roles-0-709fde3c2a09d18e`,
`build/modes/sky130_fd_io__top_gpiov2/roles-1-3c6ae3fb3632b5d9`,
`build/modes/sky130_fd_io__top_gpiov2/roles-2-be31f4a2fd5cfafd` and
`build/modes/sky130_fd_io__top_gpiov2/roles-3-c2ed276445ddba4d`.

The source current at the middle of each ramp shows the driver. It switches when both currents keep
the sign of those under the probe settings and at least half their size, is released when both fall
below 0.1 percent of them, and is held otherwise. An output follows the pad when it swings by at
least 25 percent of Vcc and crosses the middle of its swing once on the way up and once, the other
way, on the way down, and the trip points are the pad voltages of the two crossings of IN. Under the
probe settings IN and IN_H follow the pad.

The output enable is the one flip that releases the driver while IN follows with both trip points
within 0.25 V of those under the probe settings. The input disable is the one flip under which the
driver switches and none of IN and IN_H follows. A mode control is a flip under which the driver
switches and IN follows with a trip point moved by more than 0.25 V.

| setting | driver | IN | IN_H | rising (V) | falling (V) | finding |
|---|---|---|---|---|---|---|
| probe settings | switches | follows | follows | 1.9238 | 1.2882 | |
| ANALOG_EN 1 | switches | follows | follows | 1.9088 | 1.2797 | none |
| ANALOG_POL 1 | switches | follows | follows | 1.9474 | 1.2825 | none |
| ANALOG_SEL 1 | switches | follows | follows | 1.8775 | 1.2844 | none |
| ENABLE_H 0 | released | does not follow | does not follow | none | none | none |
| ENABLE_INP_H 1 | switches | follows | follows | 1.8780 | 1.2882 | none |
| ENABLE_VDDA_H 1 | switches | follows | follows | 1.9194 | 1.2882 | none |
| ENABLE_VDDIO 0 | switches | does not follow | follows | none | none | none |
| ENABLE_VSWITCH_H 1 | switches | follows | follows | 1.9178 | 1.2882 | none |
| HLD_H_N 0 | held | follows | follows | 1.8951 | 1.3224 | none |
| HLD_OVR 1 | switches | follows | follows | 1.8356 | 1.2892 | none |
| IB_MODE_SEL 1 | switches | follows | follows | 1.0451 | 0.8882 | input-buffer mode |
| INP_DIS 1 | switches | does not follow | does not follow | none | none | input disable |
| OE_N 1 | released | follows | follows | 1.8815 | 1.3406 | output enable |
| SLOW 1 | switches | follows | follows | 1.9111 | 1.3627 | none |
| VTRIP_SEL 1 | switches | follows | follows | 1.3521 | 1.1882 | input-buffer mode |

Every mode was then ramped with OE_N at 1, INP_DIS at 0 and DM[2:0] at 110, at tt and 25 C with
VDDIO, VDDIO_Q, VDDA and VSWITCH at 3.0 V and at 3.6 V. The pad ramps from 0 to VDDIO and back in 10
us each way, 0.30 V/us at 3.0 V and 0.36 V/us at 3.6 V, and each time step moves it by at most 5 mV,
which bounds the resolution of a trip point. The modes are shared out over 4 runs of deck kind
`modes_input` at each VDDIO, in `build/modes/sky130_fd_io__top_gpiov2/trips-3.0-0-d373aab4a9095dc1`,
`build/modes/sky130_fd_io__top_gpiov2/trips-3.0-1-3d715ebcdb82b07b`,
`build/modes/sky130_fd_io__top_gpiov2/trips-3.0-2-044a0b311e1e539c` and
`build/modes/sky130_fd_io__top_gpiov2/trips-3.0-3-ddcb0bc1583bacba` at 3.0 V and in
`build/modes/sky130_fd_io__top_gpiov2/trips-3.6-0-d70f1b9ad613ed53`,
`build/modes/sky130_fd_io__top_gpiov2/trips-3.6-1-7ca0363070643bf0`,
`build/modes/sky130_fd_io__top_gpiov2/trips-3.6-2-2605db70170cc431` and
`build/modes/sky130_fd_io__top_gpiov2/trips-3.6-3-27717ef395551097` at 3.6 V.

The slope of a trip point is its change over the change of VDDIO. A mode follows VDDIO when both of
its slopes are at least 0.25, is fixed when both lie within 0.1 of zero, and is in neither class
otherwise.

| IB_MODE_SEL | VTRIP_SEL | rising at 3.0 V (V) | rising at 3.6 V (V) | rising slope (V/V) | falling at 3.0 V (V) | falling at 3.6 V (V) | falling slope (V/V) | class |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.7823 | 2.0381 | 0.426 | 1.2250 | 1.3950 | 0.283 | follows VDDIO |
| 0 | 1 | 1.3154 | 1.4381 | 0.205 | 1.1200 | 1.2400 | 0.200 | neither |
| 1 | 0 | 1.0823 | 1.0850 | 0.004 | 0.8450 | 0.8438 | -0.002 | fixed |
| 1 | 1 | 1.0811 | 1.0838 | 0.005 | 0.8450 | 0.8450 | 0.000 | fixed |
