# The IBIS files that assemble writes, and the text of their headers.

set files {
    sky130_fd_io.ibs {
        file_rev 0.1
        date "December 19, 2026"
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
    "Extracted by ANVIL from the transistor netlists of the sky130 kit (sky130_fd_io)"
    "with ngspice 45 and the kit's combined device models."
}

set notes {
    "Die-level models. The package is not modelled yet, so R_pkg, L_pkg and C_pkg are 0."
    "Typ is tt at 25 C, min is ss at 125 C, max is ff at -40 C."
    "Currents are positive into the component."
}
