# sky130_fd_io__top_gpiov2

Written by `anvil netlist sky130_fd_io__top_gpiov2` at commit b1d0df36fda2 from the kit netlist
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

Written by `anvil modes sky130_fd_io__top_gpiov2` at commit b1d0df36fda2. One transient at the typ
corner holds each code of DM[2:0] for 100 ns with OUT low and then for as long with OUT high, the
pad loaded by 1 kohm to Vcc/2. The run is of deck kind `modes_drive`, in
`build/modes/sky130_fd_io__top_gpiov2/drive-335b9a31a7a4d626`.

With I the load current at the end of each state, the pulldown has the equivalent resistance Vpad/I
and the pullup (Vcc - Vpad)/I. A driver below 400 ohm is strong, one above 1 Mohm is off, as is one
that carries no current its way (open), and one between is weak.

| DM[2:0] | pulldown | pad, OUT low (V) | R (ohm) | pullup | pad, OUT high (V) | R (ohm) |
|---|---|---|---|---|---|---|
| 000 | off | 1.6500 | 3.21e+08 | off | 1.6500 | open |
| 001 | off | 1.6500 | open | off | 1.6500 | open |
| 010 | strong | 0.0169 | 10.4 | weak | 1.9351 | 4786.7 |
| 011 | weak | 1.3620 | 4729.6 | strong | 3.2463 | 33.6 |
| 100 | strong | 0.0184 | 11.3 | off | 1.6496 | open |
| 101 | off | 1.6501 | open | strong | 3.2465 | 33.5 |
| 110 | strong | 0.0171 | 10.4 | strong | 3.2467 | 33.3 |
| 111 | weak | 1.3621 | 4732.1 | weak | 1.9353 | 4784.3 |

## Slew control

The slew control is SLOW, fast at 0, its probe setting, and slow at 1. Each control other than OUT
and DM[2:0] was flipped in turn from its probe setting, with DM[2:0] at 110, the code whose pullup
and pulldown are strong. Each setting was run once from OUT low and once from OUT high, the control
flipping after 1 ns and the input 20 ns later, and the pad loaded by 50 ohm to Vcc/2. The run is of
deck kind `modes_slew`, in `build/modes/sky130_fd_io__top_gpiov2/slew-089b6718f9980676`.

The levels are the pad voltages just before the input edge, and each edge is timed from 20 to 80
percent between the levels of its own setting. SLOW is the one control whose flip keeps both levels
within 3 percent of the probe swing of 2.242 V and makes both edges at least 1.5 times slower.

| setting | low (V) | high (V) | rise (ns) | fall (ns) | finding |
|---|---|---|---|---|---|
| probe settings | 0.3133 | 2.5555 | 1.626 | 4.267 | |
| ANALOG_EN 1 | 0.3133 | 2.5511 | 1.618 | 4.266 | the rising edge takes 1.00 times as long |
| ANALOG_POL 1 | 0.3133 | 2.5555 | 1.625 | 4.314 | the rising edge takes 1.00 times as long |
| ANALOG_SEL 1 | 0.3133 | 2.5555 | 1.627 | 4.267 | the rising edge takes 1.00 times as long |
| ENABLE_H 0 | 1.6490 | 1.6507 | none | none | the pad does not switch |
| ENABLE_INP_H 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| ENABLE_VDDA_H 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| ENABLE_VDDIO 0 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| ENABLE_VSWITCH_H 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| HLD_H_N 0 | 0.3133 | 2.5555 | none | none | the pad does not follow the input within 100 ns |
| HLD_OVR 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| IB_MODE_SEL 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
| INP_DIS 0 | 0.3133 | 2.5555 | 1.621 | 4.264 | the rising edge takes 1.00 times as long |
| OE_N 1 | 1.6525 | 1.6504 | none | none | the pad does not switch |
| SLOW 1 | 0.3133 | 2.5555 | 28.962 | 45.846 | slew control |
| VTRIP_SEL 1 | 0.3133 | 2.5555 | 1.626 | 4.267 | the rising edge takes 1.00 times as long |
