# C_comp against CharLib

## Design

Our C_comp is the step response of the disabled pad. The pad is driven by a 1 ns ramp from 0 V to
Vcc, the DC current of the disabled I-V sweep is subtracted, and C = I / (dV/dt) is averaged from a
quarter to three quarters of the ramp. CharLib measures the PAD pin capacitance in another way. It
drives PAD with 1 uA AC beside 10 Gohm to ground, sweeps 10 Hz to 10 GHz at 100 points a decade,
and fits a straight line to |Y| / 2 pi against frequency. The slope of that line is its
capacitance. Because the frequencies are spread evenly on a log scale but fitted on a linear one,
the points between 1 and 10 GHz decide the slope, and capacitance behind series resistance reads
low.

`anvil ccomp FILE MODEL...` makes the comparison at typ for `xres4v2_input`, `gpiov2_3state` and
`gpiov2_io`, which `make` runs after the check stage. The two gpiov2 models are the disabled pad
with the input buffer off and on, and `gpiov2_output` shares the runs of `gpiov2_3state`. For each
model it runs

- CharLib's input-capacitance test on the netlist that our extraction simulates;
- our own .ac run of the same netlist with CharLib's source, so that its operating point and band
  are CharLib's;
- four .ac runs with the pad held at 0, 0.25, 0.5 and 0.75 of Vcc, the voltages that our ramp
  passes up to the end of the span it averages over.

It writes `reports/ccomp.md` with both values, their ratio, the line fit by band and Im(Y) / 2 pi f
by decade at each bias, so that a reader sees which frequencies each value stands for.

## Running CharLib

`make test` and `make` install `charlib==1.0.0`, `PySpice==1.5` and `cffi==2.1.1` from PyPI into
`build/charlib-venv`. The stage writes three files into `build/ccomp/MODEL/` and runs
`charlib --debug run` there with `OMP_NUM_THREADS=1`.

| file | contents |
|---|---|
| `wrapper.spice` | a subcircuit with the ports PAD VDD VSS around the pad instance |
| `models.spice` | the typ model section of the kit, as our own decks include it |
| `charlib.yml` | one cell whose only input is PAD and which has no output |

The wrapper is written from the pin roles of `build/netlist/CELL.pins` and the pin settings of
`config/pads.tcl`. Supplies at Vcc's voltage are VDD and grounds are VSS, the other supplies and the
controls are sources to VSS inside the wrapper, and outputs and open ports see 1 Gohm to VSS as in
our own decks. The folder also holds our `.spiceinit`, which libngspice reads from the working
folder, so that CharLib's ngspice runs one thread. CharLib's shared-library backend loads the
`libngspice.so` of ngspice 45.

CharLib did not run the pad as PyPI serves it. These blockers were met, and each is worked round
in our own files only.

| blocker | seen as | our work-round |
|---|---|---|
| CharLib imports PySpice without declaring it, and its README asks for a fork that PyPI does not serve | `ModuleNotFoundError: No module named 'PySpice'` | the Makefile installs PySpice 1.5, which declares cffi |
| CharLib reads only the first line of a `.subckt` | the instance names three ports and no PAD | the wrapper's ports stand on one line |
| CharLib feeds one supply pair and leaves every other port floating | a wrapper is needed | the wrapper ties every other port |
| the kit netlist's w=5.4 ESD device lies outside every model bin | `could not find a valid modelname` | our netlist stage's model-bin substitution |
| a capacitance unit of fF has no PySpice prefix | `Prefixed unit not found for 1e-15 F`, then a unit of "1" and a capacitance of 0 | the configuration keeps CharLib's pF |

The stage uses CharLib's default shared-library backend. With `simulator: ngspice-subprocess`, the
raw-file reader of PySpice 1.5 stops on the output of ngspice 45, here with `NameError: Expected
label Circuit instead of Note`.

## The bound

A model passes when both parts hold. Each is in `config/ccomp.tcl`.

**CharLib against our own fit.** CharLib's value must lie within 1 percent of the line that our
own .ac run with CharLib's source gives over CharLib's band. Both apply one method to one netlist
with one simulator, so only arithmetic and CharLib's temperature options (it sets TNOM) may part
them. A wrapper that ties a port otherwise than our decks, or a CharLib that measures another
node, fails this part. The predicted ratio, our fit over our C_comp, then explains CharLib's value
over ours.

**C_comp in the step window.** For a network of capacitors and resistors, Im(Y) / 2 pi f falls with
frequency, and the capacitance that a ramp sees a time t after it starts lies between
Im(Y) / 2 pi f at 1 / 2 pi t and its low-frequency value. Our average starts 0.25 ns into the ramp,
so C_comp must lie between the least Im(Y) / 2 pi f of the four bias runs at 637 MHz and the
greatest at 10 Hz. The pad's devices are not linear, so the window takes every bias that the ramp
has passed. Four biases can only make the window narrower than the continuous one. A C_comp off by a
factor of 2, or in the wrong unit, fails this part. A C_comp 20 percent low can still lie inside.
The test `ccomp-step-response-in-window` runs our C_comp measurement on a pad of our own with
138 fF behind 2.5 kohm, whose time constant lies inside the span, and finds the hand value of
202.7 fF within 1 percent and inside the window.

A model that misses either part stands in `signoff/pending` under `ccomp:charlib` with its figures,
and `anvil ccomp` exits 1 when the row does not name a model that misses, or names one that passes.
When CharLib cannot run a pad, the model misses with the last line that CharLib printed.

## Results

The ccomp stage at commit b184423 gave these figures at typ. `reports/ccomp.md` of each build gives
them with the fits by band and by bias.

| model | C_comp (fF) | CharLib (fF) | ratio | own fit (fF) | CharLib from own fit | step window (fF) | verdict |
|---|---|---|---|---|---|---|---|
| `xres4v2_input` | 238.1 | 180.0 | 0.756 | 180.0 | -0.01 percent | 188.6 to 247.7 | pass |
| `gpiov2_3state` | 591.5 | 353.4 | 0.597 | 353.5 | -0.03 percent | 465.7 to 600.9 | pass |
| `gpiov2_io` | 591.5 | 352.5 | 0.596 | 352.6 | -0.03 percent | 476.4 to 606.7 | pass |

CharLib reads 25 to 40 percent below our C_comp, and it agrees with our own fit within 0.03
percent, so our .ac runs account for the difference. The ratio splits into two factors.

| model | band factor | bias and ramp factor |
|---|---|---|
| `xres4v2_input` | 0.807 | 0.937 |
| `gpiov2_3state` | 0.701 | 0.852 |
| `gpiov2_io` | 0.682 | 0.874 |

The band factor is CharLib's line over 10 Hz to 10 GHz over the line from 10 Hz to 100 MHz at its
own bias. Im(Y) / 2 pi f falls by 22 to 51 percent between 100 MHz and 10 GHz, as capacitance
behind the pad's series resistance does. The bias and ramp factor is the line from 10 Hz to
100 MHz over our C_comp. Under CharLib's source the pad rests at 0.134 V (xres4v2) and 0.079 V
(gpiov2), where Im(Y) / 2 pi f at 10 MHz is 224 fF and 504 fF, against 248 fF and 580 fF at Vcc/2.
On the Vcc/2 run, Im(Y) / 2 pi f of `xres4v2_input` falls to our C_comp at 322 MHz, and at its own
bias CharLib's value stands for 6.4 GHz. The C_comp of `gpiov2_3state` lies above Im(Y) / 2 pi f at
Vcc/2 at every frequency, because the ramp's average also takes in the 601 fF near 2.5 V.
