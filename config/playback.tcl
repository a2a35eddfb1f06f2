# Receiver playback: loads that the extraction never used, and the source that drives them.
# The overdrive load drives the pad 1 V beyond both rails through 33 ohm, so that the
# clamp tables carry the pad voltage; the other two stay between the rails.

set receiver_loads {
    r33       {low 0  high vcc    series 33 line 0}
    line      {low 0  high vcc    series 50 line 1}
    overdrive {low -1 high vcc+1  series 33 line 0}
}

# source edges: rise at 1 ns and fall at 11 ns, each 1 ns long, 22 ns in all
set source_edges {rise 1e-9 fall 11e-9 edge 1e-9 end 22e-9}

# line of the line load: lossless, 50 ohm, 1 ns
set line {z0 50 delay 1e-9}

# time step of every playback run, and the spacing of the samples that are compared
set step 5e-12
set sample 10e-12

# Longest time step of a disabled driver's receiver runs. At 5 ps the gpiov2 pad takes four
# times as long, and the figures move by at most 2.5 mV (studies/disabled_step/report.md).
set disabled_step 25e-12

# |transistor - model| bins of the error histograms, in mV
set histogram_bins {1 2 5 10 20 40 60}

# Driver playback: one edge a run, the input edge starting at 2 ns and the run ending 20 ns
# later. r33 ends the pad in 33 ohm to Vcc/2, and line drives a lossless 50 ohm, 1 ns line
# ended in 5 pF to ground, compared at the pad and at the far end.
set driver_loads {
    r33  {kind resistor r 33 v vcc/2}
    line {kind line c 5e-12}
}
set driver_edges {start 2e-9 ramp 100e-12 end 22e-9}

# The two 50 ohm fixtures of the V-t tables, on which the finger fault's command judges a
# model by its voltage error alone: the strong pullup into 50 ohm to ground ends below Vmeas,
# so that table has no crossing to compare.
set fixture_loads {
    fixture_gnd {kind resistor r 50 v 0 crossing 0}
    fixture_vcc {kind resistor r 50 v vcc crossing 0}
}

# longest time step of a driver playback run outside its edge window
set driver_step 20e-12
