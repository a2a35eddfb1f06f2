# QA rule findings on sky130_fd_io.ibs

`anvil check`, at the commit that adds this report, ran on the release file and the working file
that `make` built at commit b392b16 (the after run of `reports/ci_budget.md`), and the figures below
come from that build's working file and its runs. The release file, which holds xres4v2_input alone, gives no finding. The working file gives six, all of
the corner-order rule, and each stands in the `ibis:MODEL/max` row of its model in
`signoff/pending`.

| model | line | keyword | measured |
|---|---|---|---|
| gpiov2_io | 689 | dV/dt_r | Max 0.2323 V/ns below Typ 0.4749 V/ns |
| gpiov2_io | 693 | [Rising Waveform] | Max edge time 5.225 ns above Typ 1.919 ns |
| gpiov2_3state | 5138 | dV/dt_r | Max 0.2322 V/ns below Typ 0.4685 V/ns |
| gpiov2_3state | 5142 | [Rising Waveform] | Max edge time 5.226 ns above Typ 1.945 ns |
| gpiov2_output | 9587 | dV/dt_r | Max 0.2322 V/ns below Typ 0.4685 V/ns |
| gpiov2_output | 9591 | [Rising Waveform] | Max edge time 5.226 ns above Typ 1.945 ns |

All six concern the rising edge into 50 ohm to ground. The driver currents at Vcc/2, the other three
V-t tables and dV/dt_f are in corner order.

## Cause

The pad rises in two stages into 50 ohm to ground. A fast stage is followed by a slow creep to the
final value, which it reaches only after 100 to 300 ns. At max the fast stage ends lower in the
swing than at typ, so the 80 percent point falls in the creep.

| corner | pad at the end of the fast stage | final value | 80 percent point |
|---|---|---|---|
| typ | 1.23 V at 5 ns | 1.519 V | 1.215 V |
| max | 1.47 V at 2.5 ns | 2.023 V | 1.618 V |

The max pad is the fastest of the three through the first 2.5 ns, and [Ramp] is written as IBIS
defines it, from 20 to 80 percent of the swing to the final value into R_load. So the finding is
true of the written model. The operating point of the settled state (`run.log` of the max falling
run into 50 ohm to ground) has the fast discharge legs of the strong pullup predriver
(`gpiov2_pupredrvr_strong_nd2`, biased by NBIAS) off, with nbias_out at 0.7 uV and bias_g at 3.6 V,
and leaves only the long slow devices, W/L 0.42/4 in series, to hold the gates of the main pullup
units PU_H_N[2] and PU_H_N[3]. Our reading is that the predriver hands the gates over from the fast
to the slow path partway through the edge, and that at max the slow path is left the largest share
of the 3.6 V gate swing. The decks save only the pad and the input, so the gate voltages after the
hand-over were not recorded, and that reading is not measured. The extraction is unchanged, and the
finding stays listed with this cause.
