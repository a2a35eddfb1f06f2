* @TITLE@: the pad held by a source and ramped from 0 to Vcc and back, the outputs watched
@HEADER@
.include @NETLIST@
@DUT@
V_pad pad 0 pwl(@PAD_PWL@)
.save @SAVES@
.control
@RUNS@
echo "anvil: run complete"
.endc
.end
