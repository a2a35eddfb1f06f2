* @TITLE@: driver playback on the @CASE@ load
@HEADER@
@DEVICE@
@LOAD@
V_window window 0 pwl(@WINDOW@)
.options method=gear
.save v(pad) @SAVES@
.tran @STEP@ @T_END@ 0 @MAX_STEP@
.control
run
wrdata data.txt v(pad) @SAVES@
echo "anvil: run complete"
.endc
.end
