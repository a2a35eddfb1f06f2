# Reduced extraction netlist

## Design

A reduced extraction copy of `sky130_fd_io__top_gpiov2` leaves out two blocks of the analog mux's
control logic, the decoder `Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0` (134 devices) and the enable
level shifters `Xamux_q0.XBBM_logic.Xamux_ls_q0` (40 devices), 174 of the pad's 1258 devices. Every
model of the cell holds ANALOG_EN, ANALOG_POL, ANALOG_SEL, ENABLE_VDDA_H and ENABLE_VSWITCH_H at 0,
so neither block moves. A reduce entry in a cell's probe settings in config/pads.tcl names the
instances that `anvil extract` leaves out, and a cell without one gets the reference netlist
unchanged. The reference netlist that signoff plays back, and the netlist that `anvil modes`
simulates, stay whole.

The reduction is not taken. Its runs took 27 percent less CPU time, but four kinds of run moved by
more than 0.5 mV (Results), so config/pads.tcl gives the gpiov2 pad no reduce entry and the
extraction copy stays the reference netlist. The study takes the two instances above unless
`--reduce` names others.

A net that a left-out block drove, on a drain, a source or a resistor, and that a kept device still
sees is a boundary net. Each of the 17 boundary nets is tied by a 0 V source to a supply of the
cell. Operating points of the full netlist under the probe settings, with the strong drive-mode code
and with OUT low and then high, give the level of every boundary net at each of the three corners.
All of them lie within 1 uV of a supply, far inside the 10 mV tolerance, and the table below gives
the supply each is tied to. Where several supplies share the voltage, we take the one that the net's
name carries, else the first in the supply order of config/pads.tcl that reaches the subcircuit
holding the net. Nets that the blocks only saw on gates, such as OUT and the hold signals, stay as
the kept logic drives them. The extraction stops with a message on a boundary net that matches no
one supply at every corner and input level, on a model that sets a control feeding the blocks to
another value than the operating points had, on a reduce entry that is garbled or names no instance,
and on a left-out device with a terminal on the pad.

| boundary net (in `Xamux_q0.XBBM_logic` unless named) | tied to |
|---|---|
| amuxbusa_on, amuxbusb_on, nmida_on_n, nmidb_on_n, pd_on, pu_on | VSSD |
| amuxbusa_on_n, amuxbusb_on_n, pd_on_n, pu_on_n | VCCD |
| amux_en_vdda_h, amux_en_vddio_h, amux_en_vswitch_h | VSSD |
| amux_en_vdda_h_n, `Xamux_q0` net0127 (ENABLE_VDDA_H_N) | VDDA |
| amux_en_vddio_h_n | VDDIO_Q |
| amux_en_vswitch_h_n | VSWITCH |

The switch drivers `Xamux_q0.XBBM_logic.Xamux_sw_drvr_q0` (107 devices) stay, and so do the switches
and the CSD pull devices on the pad. The drivers' outputs are the gates of those devices, and the
pad pulls them through the gate-drain capacitance on every edge. Leaving out the whole control
logic, drivers included, tied those gates to their supplies and moved the V-t tables by up to 4.9 mV
and the I-V runs by up to 6.6 mV (Results, last table). The nets where the decoder and the level
shifters meet the drivers move far less on the same edges.

| boundary net | left out with | largest swing at typ (mV) |
|---|---|---|
| `Xamux_q0` nga_pad_vpmp_h, ngb_pad_vpmp_h | the whole control logic | 276.9 |
| `Xamux_q0` pga_pad_vddioq_h_n, pgb_pad_vddioq_h_n | the whole control logic | 202.0 |
| `Xamux_q0` pu_csd_vddioq_h_n | the whole control logic | 185.4 |
| `Xamux_q0` pd_csd_vswitch_h | the whole control logic | 156.4 |
| `Xamux_q0` nga_amx_vpmp_h, ngb_amx_vpmp_h | the whole control logic | 52.2 |
| `Xamux_q0` pga_amx_vdda_h_n, pgb_amx_vdda_h_n | the whole control logic | 17.8 |
| `Xamux_q0` nmida_vccd, nmidb_vccd | the whole control logic | 15.2 |
| amuxbusa_on_n, amuxbusb_on_n | decoder and level shifters | 37.6 |
| amux_en_vddio_h_n | decoder and level shifters | 9.0 |
| nmida_on_n, nmidb_on_n | decoder and level shifters | 6.5 |
| amux_en_vdda_h_n | decoder and level shifters | 3.9 |
| `Xamux_q0` net0127 | both | 3.5 |
| amux_en_vswitch_h | decoder and level shifters | 1.2 |
| the other seven | decoder and level shifters | 0.6 or less |

Every largest swing is on the rising edge into 50 ohm to Vcc, but that of pd_on_n, 0.1 mV on the
falling edge into 50 ohm to ground. The figures come from `ANVIL_JOBS=4 tclsh
studies/reduced_netlist/run.tcl --swing typ` and from the same command with `--reduce
Xamux_q0.XBBM_logic`, at commit d02f11b344ae.

## Running it

`ANVIL_JOBS=4 tclsh studies/reduced_netlist/run.tcl` renders every kind of extraction run of
gpiov2_output, and the threshold run of gpiov2_io, with the extraction's own job builders
(iv_job, ccomp_job, threshold_job, vt_job) at the typ and min corners, once on the reference
netlist and once on the reduced copy. The full and the reduced run of each kind go to the pool
one after the other, so that both run under the same load, and each run's CPU time is read from
its cost.txt. The table runs take a fixed edge window, breakpoints 25 ps apart to 6 ns after the
input edge, and the build's shared stop time of 312 ns, in place of a probe of their own. The
study's runs, its reduced copy and its tables go to `build/study/reduced_netlist/`.

For a V-t run the difference is the largest pad-voltage difference at every time point of either
run, the other run interpolated linearly. For an I-V and a C_comp run it is the largest pad-current
difference found the same way, times the 50 ohm of the V-t fixtures. For the threshold run it is the
larger of the two trip-point differences. Three options check what the differences come from.
`--null` compares the full netlist with a copy of itself whose statements stand in reverse order,
which changes only the order of the solver's equations. `--fine` runs every kind but the I-V sweeps
again with steps four to twenty times shorter than the build's. `--reduce PATH,...` takes other
instances in place of those two, and `--swing` reports how far each boundary net moves in the
full netlist's tables.

## Results

Made by `ANVIL_JOBS=4 tclsh studies/reduced_netlist/run.tcl` at commit d02f11b344ae, with ngspice 45
on the kit's sky130A models. Each difference is in mV, and each CPU time in seconds.

| corner | run | difference (mV) | figures | CPU s, full | CPU s, reduced | bound of 0.5 mV |
|---|---|---|---|---|---|---|
| typ | iv_high | 0.204 | largest pad current difference 4.08 uA | 70.5 | 49.8 | within |
| typ | iv_low | 0.190 | largest pad current difference 3.81 uA | 68.2 | 50.5 | within |
| typ | iv_disabled | 0.204 | largest pad current difference 4.09 uA | 67.4 | 46.4 | within |
| typ | ccomp | 0.564 | C_comp 0.5915 pF against 0.5917 pF, 0.202 fF apart, largest pad current difference 11.3 uA | 30.7 | 25.6 | exceeds |
| typ | threshold | 2.142 | trip points 1.9139 V and 1.3129 V against 1.9122 V and 1.3151 V | 59.3 | 43.1 | exceeds |
| typ | probe_rising_gnd | 5.393 | edge scale 630.9 ps against 646.3 ps, settled 156.0 ns against 154.5 ns, 103 and 103 time points | 11.7 | 8.8 | exceeds |
| typ | table_rising_gnd | 0.093 | 1628 and 1628 time points | 61.5 | 49.8 | within |
| typ | probe_rising_vcc | 13.831 | edge scale 170.9 ps against 169.9 ps, settled 28.0 ns against 28.0 ns, 100 and 100 time points | 12.2 | 8.3 | exceeds |
| typ | table_rising_vcc | 0.473 | 1628 and 1628 time points | 64.1 | 43.4 | within |
| typ | probe_falling_gnd | 17.125 | edge scale 150.1 ps against 151.2 ps, settled 28.0 ns against 28.0 ns, 98 and 99 time points | 9.9 | 7.8 | exceeds |
| typ | table_falling_gnd | 0.311 | 1623 and 1611 time points | 64.7 | 51.5 | within |
| typ | probe_falling_vcc | 13.598 | edge scale 1586.2 ps against 1579.3 ps, settled 101.6 ns against 100.4 ns, 99 and 99 time points | 11.7 | 7.5 | exceeds |
| typ | table_falling_vcc | 0.352 | 1629 and 1618 time points | 68.8 | 46.0 | within |
| min | iv_high | 0.005 | largest pad current difference 0.0934 uA | 66.5 | 47.8 | within |
| min | iv_low | 0.002 | largest pad current difference 0.0348 uA | 63.5 | 45.5 | within |
| min | iv_disabled | 0.002 | largest pad current difference 0.032 uA | 61.6 | 40.4 | within |
| min | ccomp | 0.567 | C_comp 0.5543 pF against 0.5546 pF, 0.224 fF apart, largest pad current difference 11.3 uA | 30.2 | 22.2 | exceeds |
| min | threshold | 1.427 | trip points 1.7808 V and 1.2364 V against 1.7796 V and 1.2378 V | 49.4 | 43.2 | exceeds |
| min | probe_rising_gnd | 1.026 | edge scale 896.8 ps against 896.9 ps, settled 275.6 ns against 275.8 ns, 95 and 94 time points | 13.0 | 8.5 | exceeds |
| min | table_rising_gnd | 0.072 | 1619 and 1625 time points | 60.0 | 49.8 | within |
| min | probe_rising_vcc | 24.284 | edge scale 262.5 ps against 265.1 ps, settled 28.0 ns against 28.0 ns, 95 and 94 time points | 13.1 | 9.2 | exceeds |
| min | table_rising_vcc | 0.519 | 1615 and 1620 time points | 52.1 | 42.0 | exceeds |
| min | probe_falling_gnd | 18.403 | edge scale 209.7 ps against 201.1 ps, settled 28.0 ns against 28.0 ns, 92 and 92 time points | 14.0 | 9.5 | exceeds |
| min | table_falling_gnd | 0.177 | 1627 and 1627 time points | 58.9 | 39.3 | within |
| min | probe_falling_vcc | 5.911 | edge scale 2201.2 ps against 2282.5 ps, settled 45.4 ns against 45.5 ns, 92 and 91 time points | 11.6 | 6.1 | exceeds |
| min | table_falling_vcc | 0.036 | 1627 and 1627 time points | 61.0 | 41.4 | within |
| all | | | | 1156 | 843 | |

Within 0.5 mV are the I-V runs at both corners and seven of the eight tables. The reduced runs took
27 percent less CPU time than the full ones (843 s against 1156 s), and the tables 26 percent less.
With the shorter steps below they took 27 percent less as well (2529 s against 3445 s). These kinds
exceed 0.5 mV:

- C_comp, 0.564 mV at typ and 0.567 mV at min,
- the receiver thresholds, 2.142 mV at typ and 1.427 mV at min,
- every probe, from 1.026 mV to 24.284 mV,
- the min table rising into 50 ohm to Vcc, 0.519 mV.

### What the differences come from

The table below sets each difference beside the same comparison with shorter steps (`--fine`) and
beside the full netlist compared with a copy of itself whose statements stand in reverse order
(`--null`). The reversed copy is the same circuit, so its differences show how far the solver alone
moves a figure. Both columns were made by the commands named, with `ANVIL_JOBS=4`, at commit
d02f11b344ae. The shorter steps are 2640 steps a threshold ramp, 1 ps for C_comp, at most 50 ps for
probes and tables, and table breakpoints 5 ps apart. They reran the C_comp runs against the I-V runs
of the build's step and did not rerun the I-V sweeps.

| corner | run | reduced, build steps | reduced, shorter steps | reordered full netlist, build steps |
|---|---|---|---|---|
| typ | iv_high | 0.204 | not run | 0.003 |
| typ | iv_low | 0.190 | not run | 0.160 |
| typ | iv_disabled | 0.204 | not run | 0.046 |
| typ | ccomp | 0.564 | 0.542 | 0.000 |
| typ | threshold | 2.142 | 1.161 | 1.170 |
| typ | probe_rising_gnd | 5.393 | 5.704 | 0.000 |
| typ | table_rising_gnd | 0.093 | 0.096 | 0.000 |
| typ | probe_rising_vcc | 13.831 | 14.164 | 0.000 |
| typ | table_rising_vcc | 0.473 | 0.469 | 0.000 |
| typ | probe_falling_gnd | 17.125 | 2.542 | 0.000 |
| typ | table_falling_gnd | 0.311 | 0.311 | 0.000 |
| typ | probe_falling_vcc | 13.598 | 1.341 | 0.000 |
| typ | table_falling_vcc | 0.352 | 0.053 | 0.391 |
| min | iv_high | 0.005 | not run | 0.000 |
| min | iv_low | 0.002 | not run | 0.000 |
| min | iv_disabled | 0.002 | not run | 0.000 |
| min | ccomp | 0.567 | 2.443 | 0.000 |
| min | threshold | 1.427 | 1.056 | 1.498 |
| min | probe_rising_gnd | 1.026 | 2.149 | 0.000 |
| min | table_rising_gnd | 0.072 | 0.061 | 0.000 |
| min | probe_rising_vcc | 24.284 | 12.118 | 0.000 |
| min | table_rising_vcc | 0.519 | 0.290 | 0.020 |
| min | probe_falling_gnd | 18.403 | 3.907 | 0.000 |
| min | table_falling_gnd | 0.177 | 0.177 | 0.000 |
| min | probe_falling_vcc | 5.911 | 1.378 | 0.000 |
| min | table_falling_vcc | 0.036 | 0.036 | 0.000 |

The threshold runs hold the pad with a source, and the left-out blocks reach the receiver only
through ideal supply sources and control nets that do not move, so the reduction cannot move a trip
point. The reversed copy of the full netlist moves the trip points by 1.170 mV at typ and 1.498 mV
at min, about as much as the reduced copy does. The trip points are interpolated between steps of about 5
mV of the pad, and we take these differences as the resolution of the run, not as an effect of the
reduction.

The probes take the solver's own step of up to 1 ns, which leaves a few time points on each edge.
The reduced circuit makes the solver place its steps differently after the input edge, and the
comparison then interpolates the few points of one run at the times of the other. The reversed copy
keeps every step and agrees to 0.000 mV, and the table runs of the same edges, whose breakpoints
give both runs nearly the same time points, agree within 0.52 mV. Of a probe the build takes the
edge scale, which sets the spacing and the end of the table's breakpoints, and the settling time,
which sets the shared stop time. The edge scales differ by up to 4.1 percent (209.7 ps against 201.1
ps at min, falling into 50 ohm to ground), and the table breakpoints move with them. The longest
settling time, 275.6 ns against 275.8 ns at min, gives the same stop time of 312 ns. The max corner,
whose probes also enter the stop time, was not run.

The C_comp value differs by 0.20 fF at typ and 0.22 fF at min, 0.04 percent, at either step. The
largest current difference, 11.3 uA at both corners, lies within 13 ps after the ramp's corners at 2
ns and 3 ns, outside the middle half of the ramp from which the C_comp value is taken. With 1 ps
steps it is 10.8 uA at typ, and at min a 48.9 uA difference lasting 17 ps appears in the middle of
the ramp. The reversed copy gives 0.000 mV, so these differences are the reduction's own. We think
they come from the decoder outputs amuxbusa_on_n and amuxbusb_on_n, which the pad moves by 37.6 mV
through the switch drivers and their level shifters and which the reduction holds still. Leaving out
only the decoder gives the same 0.58 mV, and we did not trace the 17 ps event at min.

The min table rising into 50 ohm to Vcc differs by 0.519 mV with the build's breakpoints and by
0.290 mV with the shorter ones. The reversed copy moves the typ table falling into 50 ohm to Vcc by
0.391 mV, so differences of this size come with the placement of the steps alone.

### Other reductions

The same comparison with other instances left out, by `ANVIL_JOBS=4 tclsh
studies/reduced_netlist/run.tcl --reduce PATH` at commit d02f11b344ae, gives these largest
differences in mV over typ and min. The full runs took 1156 CPU s. The CPU times of the first two
rows come from runs made without their full counterparts beside them, and the reversed copy of the
same circuit took 12 percent less than the full netlist, so a total from a separate run carries at
least that much scatter.

| left out | devices | I-V | C_comp | threshold | probes | tables | CPU s of the 26 runs |
|---|---|---|---|---|---|---|---|
| whole control logic `Xamux_q0.XBBM_logic` | 281 | 6.647 | 6.535 | 1.698 | 23.643 | 4.850 | 606 |
| decoder `Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0` | 134 | 0.207 | 0.583 | 2.122 | 24.283 | 0.518 | 757 |
| decoder and enable level shifters (the study's own) | 174 | 0.204 | 0.567 | 2.142 | 24.284 | 0.519 | 843 |
| nothing, statements reversed (`--null`) | 0 | 0.160 | 0.000 | 1.498 | 0.000 | 0.391 | 1023 |

Leaving out the drivers with the rest of the logic moves the tables by up to 4.850 mV and the I-V
runs by up to 6.647 mV, which is why they stay. Leaving out the decoder alone gives the same
differences as the study's own reduction, which also leaves out the 40 devices of the level shifters.

### What was not run

The max corner, the gpiov2_3state and gpiov2_io driver runs, the I-V sweeps at shorter steps, a
whole `anvil extract` of a gpiov2 model on the reduced copy, the playback and signoff were not
run for this study. The finger fault's patch was applied to a copy of the project, where the
extraction copy it wrote differed from the reduced copy only in the doubled lengths of the three
nfet lines of the pulldown subcircuits, but the fault's build and playback were not run.
