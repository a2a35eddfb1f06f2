# Pad configurations: supply values, and the pin settings of each model.
# A control at 1 is driven to the supply that the netlist stage found for it, at 0 to ground.

# supplies by corner quantity, 0 for ground
set supplies {
    VDDIO vddio  VDDIO_Q vddio  VDDA vddio  VSWITCH vddio
    VCCD vdd  VCCHIB vdd
    VSSIO 0  VSSIO_Q 0  VSSD 0  VSSA 0
}

# Probe settings of each cell, under which the output follows its input and the receiver follows
# the pad. anvil modes measures the drive-mode codes and finds the slew control, the output enable
# and the input-buffer controls from these settings.
# A reduce entry would name instances that anvil extract leaves out of its netlist copy. The
# gpiov2 pad has none: leaving out the analog mux's decoder and enable level shifters, which never
# move while every model holds the analog controls at 0, moved its threshold, C_comp, probe and
# one table run by more than 0.5 mV (study "Reduced extraction netlist", Results).
set cells {
    sky130_fd_io__top_gpiov2 {
        vcc VDDIO
        input OUT
        receiver IN
        controls {
            OE_N 0 ENABLE_H 1 HLD_H_N 1 ENABLE_INP_H 0 ENABLE_VDDA_H 0 ENABLE_VSWITCH_H 0
            ENABLE_VDDIO 1 HLD_OVR 0 INP_DIS 0 IB_MODE_SEL 0 VTRIP_SEL 0
            ANALOG_EN 0 ANALOG_POL 0 ANALOG_SEL 0 SLOW 0
        }
    }
}

# Pin settings of each model. A driver model names its drive mode, slew and input buffer by the
# class that anvil modes measured, never by a code or a pin, and model_config turns the classes
# into pin settings from build/netlist/CELL.modes. A model with a drive also gets the output
# enable and its disabled state from there, and input_buffer, off or follows_vddio, sets the input
# disable and the input-buffer mode.
# A model like another takes the other's entry and changes what it names.
# EN_VDDIO_SIG_H high puts the xres4v2 input buffer in its VDDIO mode, the mode of a 3.3 V board
set models {
    xres4v2_input {
        cell sky130_fd_io__top_xres4v2
        model_type Input
        vcc VDDIO
        receiver XRES_H_N
        controls {ENABLE_H 1 ENABLE_VDDIO 1 EN_VDDIO_SIG_H 1 INP_SEL_H 0 DISABLE_PULLUP_H 1 FILT_IN_H 0}
    }
    gpiov2_output {
        cell sky130_fd_io__top_gpiov2
        model_type Output
        vcc VDDIO
        input OUT
        drive {pullup strong pulldown strong}
        slew fast
        input_buffer off
        controls {
            ENABLE_H 1 HLD_H_N 1 ENABLE_INP_H 0 ENABLE_VDDA_H 0 ENABLE_VSWITCH_H 0
            ENABLE_VDDIO 1 HLD_OVR 0 ANALOG_EN 0 ANALOG_POL 0 ANALOG_SEL 0
        }
    }
    gpiov2_3state {
        like gpiov2_output
        model_type 3-state
    }
    gpiov2_io {
        like gpiov2_output
        model_type I/O
        receiver IN
        input_buffer follows_vddio
    }
}
