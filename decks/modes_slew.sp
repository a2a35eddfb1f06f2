* @TITLE@: input edges into @LOAD_OHMS@ ohm to Vcc/2, with each control flipped in turn
@HEADER@
.include @NETLIST@
@DUT@
R_load pad mid @LOAD_OHMS@
V_mid mid 0 @V_MID@
.save v(pad)
.control
@RUNS@
echo "anvil: run complete"
.endc
.end
