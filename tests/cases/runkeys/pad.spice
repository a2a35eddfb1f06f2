* written test input: stands in for the gpiov2 netlist in the run-key test of tests/driver.test
.SUBCKT sky130_fd_io__top_gpiov2 PAD
.ENDS sky130_fd_io__top_gpiov2
