# Forced-gate study of the gpiov2 Output model

## Design

The gpiov2_output model (DM = 110, strong pullup and pulldown, SLOW = 0) reproduces its own 50 ohm fixtures but misses the 60 mV playback bound on the driver loads. The design document explains the miss by gate feedback (architecture, "Playback proof", "What a table model can follow"): the pad pulls the gates of the driver stages through their gate-drain capacitance, so on a load a gate departs from the trajectory it had in the fixture run from which Kd(t) and Ku(t) were solved. This study measures how much of the model's voltage error that feedback explains, stage by stage.

For each edge we rerun the fixture run that [Ramp] uses, rising into 50 ohm to ground and falling into 50 ohm to Vcc, with the gate nets of every pullup and pulldown stage saved. The deck is the extraction's own deck with two changes. It includes a copy of the reference netlist in which the gate inputs of `sky130_fd_io__gpiov2_odrvr` (the nets PD_H[4:0] and PU_H_N[3:0] of `sky130_fd_io__gpiov2_opath`) are brought out as ports of copied cells, and it saves those ports. A stage moves on an edge when its gate swings by at least half of Vcc between the input edge and the end of the playback run. We then take the bench's transistor deck of each driver load and edge, switch it to the copy, and hold the gate net of one moving stage to its fixture trajectory with a PWL source, then every moving stage together. Each run is compared with the bench's behavioral run by the bench's voltage error, the largest difference over samples every 10 ps from the input edge at 2 ns to the end at 22 ns, at the pad and at the far end of the line. The share of a forced stage is (unforced - forced) / unforced. A share of 1 would mean that the stage's feedback explains the whole error, and a negative share means that forcing moved the pad further from the model.

The PWL source holds the whole gate net, the predriver's output included, because the pulldown predriver reads PD_H[2] and PD_H[4] back. Splitting the net at the driver would leave the predriver unloaded and change the other stages through that feedback. The saved gate waveform is resampled onto a 10 ps grid from 0 to 22 ns, and of those points only the ones that linear interpolation needs to stay within 1 mV of every grid value are written as corners (45 to 75 a gate). Every corner thus lies on the grid. A corner at every grid point made a forced run six times as long as the bench's run, because ngspice cuts its step after each breakpoint.

Two checks guard the method. The copy only adds ports, so its fixture rerun must give the extraction's pad voltage within 1 mV over the whole table, or the script stops. And forcing every moving gate in its own fixture, over the 22 ns of the playback, must leave that pad where it was; the difference is reported below.

## Running it

`ANVIL_JOBS=2 tclsh studies/forced_gate/run.tcl CORNER` (typ, min or max) runs the study at one corner. Its runs go to `build/study/forced_gate/CORNER/` (fixture reruns, the bench's runs, forced runs), the netlist copy to `build/study/forced_gate/netlist/`, and its figures to `build/study/forced_gate/CORNER.tcl` (a dict), `CORNER.csv` (one line per load, edge, point and forced stage, with the run folder) and `CORNER.md` (the tables below). The script defaults to two ngspice processes at once. At typ the study ran 44 runs in 28 minutes on two processes.

## Results at typ

Made by `ANVIL_JOBS=2 tclsh studies/forced_gate/run.tcl typ` at commit b1d0df36fda2 with local
changes (the study's own files, not yet committed), on the model and netlists of that commit.
Each cell gives the model's voltage error in mV against the pad with that gate forced, and in
brackets the share of the unforced error that forcing removed. The first table gives the
method's two checks.

| edge | fixture | moving stages | copy against extraction, mV | all forced in the fixture, mV |
|---|---|---|---|---|
| rising | vt_rising_gnd | PD_H[3], PD_H[2], PD_H[1], PD_H[4], PU_H_N[3], PU_H_N[2], PU_H_N[1] | 0.0 | 0.6 |
| falling | vt_falling_vcc | PD_H[3], PD_H[2], PD_H[1], PD_H[4], PU_H_N[3], PU_H_N[2], PU_H_N[1] | 0.0 | 1.3 |

### typ, rising edge

| load | point | unforced | PD_H[3] forced | PD_H[2] forced | PD_H[1] forced | PD_H[4] forced | PU_H_N[3] forced | PU_H_N[2] forced | PU_H_N[1] forced | all forced |
|---|---|---|---|---|---|---|---|---|---|---|
| r33 | pad | 65.4 | 113.8 (-0.74) | 65.3 (0.00) | 65.3 (0.00) | 65.3 (0.00) | 65.4 (-0.00) | 65.4 (-0.00) | 65.4 (0.00) | 113.7 (-0.74) |
| line | pad | 34.4 | 34.2 (0.01) | 34.5 (-0.00) | 34.3 (0.00) | 34.3 (0.00) | 21.5 (0.37) | 20.6 (0.40) | 34.2 (0.01) | 32.6 (0.05) |
| line | far | 45.1 | 45.1 (0.00) | 45.2 (-0.00) | 45.0 (0.00) | 45.1 (-0.00) | 18.0 (0.60) | 22.1 (0.51) | 44.8 (0.01) | 44.4 (0.02) |

### typ, falling edge

| load | point | unforced | PD_H[3] forced | PD_H[2] forced | PD_H[1] forced | PD_H[4] forced | PU_H_N[3] forced | PU_H_N[2] forced | PU_H_N[1] forced | all forced |
|---|---|---|---|---|---|---|---|---|---|---|
| r33 | pad | 70.5 | 57.7 (0.18) | 70.4 (0.00) | 70.5 (-0.00) | 70.5 (-0.00) | 70.5 (-0.00) | 70.5 (-0.00) | 70.4 (0.00) | 61.8 (0.12) |
| line | pad | 163.9 | 60.1 (0.63) | 152.5 (0.07) | 163.6 (0.00) | 160.9 (0.02) | 163.6 (0.00) | 163.6 (0.00) | 164.0 (-0.00) | 63.2 (0.61) |
| line | far | 278.2 | 129.3 (0.54) | 262.3 (0.06) | 277.9 (0.00) | 273.1 (0.02) | 278.1 (0.00) | 278.0 (0.00) | 278.3 (-0.00) | 131.7 (0.53) |

On the falling edge the main pulldown group PD_H[3] explains 63 percent of the error at the
line's pad (163.9 to 60.1 mV) and 54 percent at its far end (278.2 to 129.3 mV), and 18 percent
on 33 ohm. PD_H[2] explains 6 to 7 percent on the line, and the other stages nothing. On the
rising edge the pullup stages PU_H_N[3] and PU_H_N[2] each explain 37 to 60 percent on the line.
Forcing PD_H[3] to its trajectory in the rising fixture run raises the error on 33 ohm from
65.4 to 113.8 mV. The study measured this and did not look for its cause.

The min and max corners were not finished when this report was written, so they have no
figures here.

