* @TITLE@: receiver playback on the @CASE@ load
@HEADER@
@DEVICE@
V_source source 0 pwl(@SOURCE@)
@LOAD@
.save v(pad) v(source)
.tran @STEP@ @T_END@ 0 @MAX_STEP@
.control
run
wrdata data.txt v(pad) v(source)
echo "anvil: run complete"
.endc
.end
