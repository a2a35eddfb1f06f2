* @TITLE@: V-t run of the pad into its fixture, timed from the input edge
@HEADER@
.include @NETLIST@
@DUT@
R_fixture pad fixture @R_FIXTURE@
V_fixture fixture 0 @V_FIXTURE@
V_window window 0 pwl(@WINDOW@)
.options method=gear
.save v(pad) v(@INPUT@)
.tran @STEP@ @T_END@ 0 @MAX_STEP@
.control
run
wrdata data.txt v(pad) v(@INPUT@)
echo "anvil: run complete"
.endc
.end
