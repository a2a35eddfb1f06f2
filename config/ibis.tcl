# The IBIS files that assemble writes, and the text of their headers.

set files {
    sky130_fd_io.ibs {
        file_rev 0.2
        date "December 21, 2026"
        components {
            sky130_fd_io__top_xres4v2 {xres4v2_input}
            sky130_fd_io__top_gpiov2 {gpiov2_io gpiov2_3state gpiov2_output}
        }
        selectors {
            sky130_fd_io__top_gpiov2 gpiov2
        }
    }
}

set manufacturer "SkyWater sky130 open process kit"

set source {
    "Extracted by ANVIL with ngspice 45 and the sky130 kit's combined device models from the kit's"
    "schematic netlists (sky130_fd_io), which carry no layout parasitics and no transistor junction"
    "areas, so C_comp and the clamp tables leave out the pad's metal, wiring and drain junctions."
}

set notes {
    "The package is not modelled yet, so R_pkg, L_pkg and C_pkg are 0."
    "Typ is tt at 25 C, min is ss at 125 C, max is ff at -40 C."
    "Currents are positive into the component."
    "xres4v2_input is the pad with its weak pull-up off (DISABLE_PULLUP_H high) and its input buffer"
    "in VDDIO mode (EN_VDDIO_SIG_H high)."
}

# Where the Vinl and Vinh of a model fail away from the file's corners, for [Notes] and the report
set thresholds_elsewhere {
    xres4v2_input {at VDDIO 3.0 V the falling trip can lie below Vinl, and at 3.6 V and -40 C the\
        rising trip above Vinh}
}
