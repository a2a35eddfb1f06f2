# sky130_fd_io__top_xres4v2

Written by `anvil netlist sky130_fd_io__top_xres4v2` at commit 176e574d13d6 from the kit netlist
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` and the bin limits of
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`.
The closure holds 30 subcircuits and 503 devices.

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
| DISABLE_PULLUP_H | control | level VDDIO |
| EN_VDDIO_SIG_H | control | level VDDIO_Q |
| ENABLE_H | control | level VDDIO_Q |
| ENABLE_VDDIO | control | level VCCHIB |
| FILT_IN_H | other |  |
| INP_SEL_H | control | level VDDIO_Q |
| PAD | pad | width_um 560.00 |
| PAD_A_ESD_H | other |  |
| PULLUP_H | other |  |
| TIE_HI_ESD | output |  |
| TIE_LO_ESD | output |  |
| TIE_WEAK_HI_H | other |  |
| VCCD | other |  |
| VCCHIB | supply | kind power |
| VDDA | other |  |
| VDDIO | supply | kind power |
| VDDIO_Q | supply | kind power |
| VSSA | other |  |
| VSSD | supply | kind ground |
| VSSIO | supply | kind ground |
| VSSIO_Q | other |  |
| VSWITCH | other |  |
| XRES_H_N | output |  |
