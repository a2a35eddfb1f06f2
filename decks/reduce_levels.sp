* @TITLE@: operating points with the input low and high, at the nets that the reduced netlist ties
@HEADER@
.include @NETLIST@
@DUT@
.dc V_@INPUT@ 0 @V_HIGH@ @V_HIGH@
.control
run
wrdata data.txt @SAVES@
echo "anvil: run complete"
.endc
.end
