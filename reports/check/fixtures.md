# QA rule findings on the third-party fixtures

`anvil check` ran every QA rule, on the I-V tables, the corner order, the V-t tables and [Ramp], on
the twelve fixtures of `tests/fixtures/ibis/`, at the commit that last changed this report. The findings themselves are the
committed files of `tests/cases/check/`, which `tests/check.test` compares with every run. This
report gives them by file and rule, each with what the table at the named line shows and whether
the finding is true or a false alarm. A finding whose measured value says "not judged" tells that
the rule could not read a column, and claims no fault. Those are true when the column is as the finding
says, and they are counted apart.

| file | true | false alarm | not judged |
|---|---|---|---|
| bird57ex.ibs | 4 | 1 | 2 |
| bug74.ibs | 7 | 0 | 0 |
| bug81.ibs | 3 | 0 | 36 |
| bug82.ibs, bug86.ibs, bug87.ibs (each) | 23 | 1 | 5 |
| bushold.ibs, dclamptr.ibs (each) | 4 | 0 | 12 |
| diff_pecl_term.ibs | 0 | 0 | 43 |
| ideal_driver.ibs | 11 | 0 | 0 |
| sample1.ibs | 107 | 10 | 47 |
| sterm.ibs | 0 | 1 | 0 |

The V-t and [Ramp] rules find nothing on bug74, bushold, dclamptr, diff_pecl_term, ideal_driver
and sterm, which have no V-t tables, and the Vmeas-crossing rule finds nothing on any fixture but
the two all-NA columns of bug81.

## bird57ex.ibs

| line | rule | finding | reading |
|---|---|---|---|
| 60 | coverage | [Pulldown] Max spans -3.3 V to 6.6 V, and Vcc = 3.465 V needs -3.465 V to 6.93 V | true, the sweep was made for the Typ supply only |
| 165, 267 | coverage | [GND Clamp] and [POWER Clamp] Max, -3.3 V to 3.3 V | true, for the same reason |
| 60 | clamp_counted_twice | not judged, -3.465 V lies outside the Max column | true, the same short sweep |
| 371 | transition_points | 9 rows of the Typ [Falling Waveform] between 20 and 80 percent | true, a 100-row table with few rows in the edge |
| 366 | ramp_consistency | not judged, no [Rising Waveform] into 50 ohm to 0 V | false alarm, this open sink can only rise into a load to Vcc, where its table is taken; kept as the listed case `qa-vt-ramp-open-drain` |
| 480 | load_line_end_point | not judged, no [Pullup] for the enabled-high state | true, the rule does not model an open sink's high state |

The corner order holds: the pulldown carries 19.6, 27.7 and 39.0 mA at Vcc/2 for Min, Typ and Max.

## bug74.ibs

| line | rule | finding | reading |
|---|---|---|---|
| 56, 60 | coverage | [Pulldown] spans -1 V to 5 V in every column | true, a three-row table |
| 63, 67 | coverage | [Pullup] spans -1 V to 5 V in every column | true |
| 63 | corner_order | [Pullup] Max 0.01225 A below Typ 0.125 A at Vcc/2 | true, the Max value at 5 V is -4.6674e-02 where Typ and Min hold -0.5 A, which reads as a mistyped exponent |

## bug81.ibs

All 22 findings are "not judged". The model gives NA in every Min and Max row of [Pulldown]
(line 40), [Pullup] (line 48), [Ramp] (lines 57 and 58) and [Rising Waveform] (line 61), so
coverage, zero_at_reference, monotonic and corner_order each say that those columns could not be
read. The V-t and [Ramp] rules add 17 findings.

| line | rule | finding | reading |
|---|---|---|---|
| 61 | transition_points | no row of the Typ [Rising Waveform] between 20 and 80 percent | true, the table has two rows |
| 67 | flat_end_slope, settling | 0.25 V, 10 percent of the swing, over the last tenth, and settled 1 percent of the time before the end | true, a linear ramp of two rows |
| 61 | six V-t rules | not judged, Min and Max NA (12 findings) | true, the table is Typ only |
| 57, 58 | ramp_consistency | not judged, no table into 50 ohm to 0 V for the rising edge, none to Vcc for the falling one | true as a statement, the only table rises into 50 ohm to 5 V |

## bug82.ibs, bug86.ibs and bug87.ibs

The three files hold the same open-drain model, at lines 53, 52 and 53.

| rule | finding | reading |
|---|---|---|
| coverage | [Pulldown] spans 1.2 mV to 1.878 V in every column | true, the sweep covers only the swing |
| zero_at_reference | not judged, 0 V lies outside the table, which starts at 1.2 mV | true, no row reaches 0 V, though the first row carries 0 A |
| corner_order | [Pulldown] Min 0.02694 A above Typ 0.02674 A at Vcc/2 | true, the Min column lies above Typ in every row, for example 0.0277 against 0.0272 A at 1.88 V |
| transition_points | no row between 20 and 80 percent in either V-t table, every column (6) | true, each table has two rows |
| flat_end_slope, settling | 10 percent of the swing over the last tenth, settled 1 percent of the time before the end, both tables and every column (12) | true, linear ramps of two rows |
| ramp_consistency | the Typ falling edge, 4.944 V/ns against 0.06016 V/ns of the table, 98.78 percent apart | true, [Ramp] does not describe the two-row table |
| ramp_consistency | not judged, no falling table at 1.692 V and 1.908 V for Min and Max | true as a statement, the file gives V_fixture 1.8 V alone |
| ramp_consistency | not judged, no rising table into 50 ohm to 0 V | false alarm, as for bird57ex; the listed case `qa-vt-ramp-open-drain` |
| load_line_end_point | not judged, no [Pullup] | true, the open drain's high state is not modelled by the rule |

## bushold.ibs and dclamptr.ibs

Both files give the same findings at the same lines.

| line | rule | finding | reading |
|---|---|---|---|
| 53, 78 | coverage | [GND Clamp] and [POWER Clamp] Typ span -2 V to 5 V, and Vcc = 5 V needs -5 V to 5 V and -5 V to 0 V | true |
| 53, 78 | absurd_clamp | -6.158e+17 A and 6.158e+17 A at -2 V | true, the "1e18 Amps" of the validation method's common problems |
| 51, 76 | coverage, monotonic, absurd_clamp | not judged, Min and Max are NA throughout (12 findings) | true, the clamps are Typ only |

## diff_pecl_term.ibs

All 43 findings are "not judged". Min and Max are NA throughout (lines 89, 103, 137, 152, 176 and
177). The [POWER Clamp] at line 103 and the PECL [Pulldown] and [Pullup] at lines 137 and 152 are
written from high voltage to low, which the rules do not read (line 107, 141 and 156). The PECL
model's [Pulldown Reference] equals its [Voltage Range], so the supply span of its driver tables is
0 V and coverage cannot place -Vcc and 2Vcc. The falling voltages are a miss of the rules, kept as
the listed case `qa-iv-falling-voltages`. The zero supply span of an ECL model is a second miss,
which has no case yet.

## ideal_driver.ibs

| line | rule | finding | reading |
|---|---|---|---|
| 60, 71 | coverage | [Pulldown] and [Pullup] Max span -3.3 V to 6.6 V against -3.46 V to 6.92 V | true |
| 64 | zero_at_reference | [Pulldown] -0.1563, -0.1755 and -0.1470 A at 0 V | true for the text as written, whose comment says that lines were deleted, so that four rows remain and 0 V falls between -3.1 V and 3.6 V |
| 74 | zero_at_reference | [Pullup] 0.1455, 0.1740 and 0.1170 A at 0 V | true, for the same reason |
| 60 | corner_order | [Pulldown] Min 0.04705 A above Typ 0.0159 A, Max 0.005328 A below Typ, at Vcc/2 | true for the text as written, since a simulator interpolates across the same gap; at the rows that remain, the order is right |
| 71 | corner_order | [Pullup] Min 0.0549 A above Typ 0.01007 A at Vcc/2 | true, for the same reason |

## sample1.ibs

| lines | rule | findings | reading |
|---|---|---|---|
| 44 tables of the driver and clamp models, from 275 to 6466 | coverage | the Max column spans -3.3 V to 6.6 V, and Vcc = 3.6 V needs -3.6 V to 7.2 V, or its clamp half | true, the sweeps were made for the Typ supply |
| 2279 | coverage | [GND Clamp] of BPS2P10F_PU50K stops at 0 V in Typ and Min | true, of little effect in use |
| 4228, 4229, 4981, 4982 | monotonic | I_up of BT2Z50CX and BT2Z50CX_PU50K falls 3.67 mA (Typ), 3.99 mA (Max) and 21.8 mA (Min) near 5 V of the pad | true, the [Pullup] rises to 65.4 mA at -2.0 V of its axis and drops to 61.8 mA at -2.1 V, and no clamp offsets it |
| 5001 | zero_at_reference | 0.1075 mA (Typ) and 0.1606 mA (Max) at 0 V against 75.6 and 81.4 uA allowed | true, small |
| 886, 1542, 2199, 2851, 3507 | clamp_counted_twice | [Pullup] over [POWER Clamp] at -3.3 V of the axis, 5304 to 25080 in Typ and Min (10 findings) | false alarm, the POWER clamp carries 9.5 uA there and the 50 to 200 mA of the pullup is the pullup transistor itself conducting with the pad above Vcc, so no clamp current is counted twice; kept as the listed case `qa-iv-twice-reverse-pullup` |
| 17 tables, from 836 to 6288 | clamp_counted_twice | not judged, -3.6 V lies outside the Max column | true |
| 264, 824, 1480, 5612, 6170 | monotonic | not judged, the clamps cover only their halves and share no range of the pad voltage with each other (26 findings) | true as a statement, but a miss of the rule, which should sum each state where the tables do cover it; kept as the listed case `qa-iv-monotonic-half-clamps` |
| 1150, 2564 | transition_points | 5, 7 and 4 rows (Typ, Min, Max) at line 1150 and 9 rows (Max) at line 2564 | true, 25 ps steps across edges of about 100 ps |
| 22 tables from 1143 to 6721 | flat_end_slope, settling | 0.75 to 2.5 percent of the swing over the last tenth, settled only 5 to 9 percent of the time before the end, mostly in Min (49 findings) | true, the slow Min corner is still moving when the table ends, for example 0.4767 to 0.4847 V over the last 1.4 ns at line 1149 |
| 5946, 5947, 6503, 6504 | ramp_consistency | not judged, no table into 50 ohm | true as a statement, the BUSB6AU tables are taken into 45 ohm to 1.65 V |

The nine driver models of sample1.ibs are in corner order by every measure of the rule.

## sterm.ibs

| line | rule | finding | reading |
|---|---|---|---|
| 38 | coverage | [Model] TOP_MODEL_TERM has no I-V tables | false alarm, the Terminator's 50 ohm tables are in its Bus_hold submodel SWITCH-TERM, which the rules do not judge; kept as the listed case `qa-iv-coverage-submodel` |
