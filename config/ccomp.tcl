# C_comp against the PAD pin capacitance that CharLib measures, at typ.

set corner typ

# CharLib's input-capacitance test as charlib 1.0.0 fixes it: 1 uA AC into the pin beside 10 Gohm
# to ground, 100 points a decade from 10 Hz to 10 GHz, and a straight line fitted to |Y| / 2 pi
# against frequency, whose slope is the capacitance
set charlib {start 10 stop 10e9 per_decade 100 current 1e-6 resistance 10e9}

# CharLib needs a slew and a load for every cell, though the input-capacitance test uses neither
set charlib_cell {slews {0.1} loads {0.01}}

# Pad voltages, as shares of Vcc, at which the admittance is also taken: from where our C_comp
# ramp starts to the end of the span that it averages over, since the current at any time of a
# ramp remembers every voltage the ramp has passed
set ramp_shares {0 0.25 0.5 0.75}

# Band below the frequencies where the pad's series resistances matter, against which the report
# splits CharLib's value over ours into a part of CharLib's band and a part of its bias
set low_band {10 100e6}

# Bands of the admittance report, each fitted as CharLib fits its whole band
set bands {
    {10 10e9}
    {10 100e6}
    {10e6 100e6}
    {100e6 1e9}
    {1e9 10e9}
}

# Bound of the comparison. CharLib's value, over our C_comp, must equal the ratio that our own
# admittance run predicts, the line fit over CharLib's band at CharLib's bias over our C_comp,
# within this many percent. Both fit one method to one netlist, so the simulators' arithmetic and
# CharLib's temperature options are all that may part them.
set bound_percent 1.0

# Our C_comp must also lie inside the window that the admittance runs at the ramp's voltages give
# a step response of capacitors and resistors (doc/ccomp.md). The window has no tolerance of its own.
