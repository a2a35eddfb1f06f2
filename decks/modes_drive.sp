* @TITLE@: every drive-mode code with the input low and high, the pad into @LOAD_OHMS@ ohm to Vcc/2
@HEADER@
.include @NETLIST@
@DUT@
R_load pad mid @LOAD_OHMS@
V_mid mid 0 @V_MID@
.save v(pad)
.tran @STEP@ @T_END@ 0 @MAX_STEP@
.control
run
wrdata data.txt v(pad)
echo "anvil: run complete"
.endc
.end
