* @TITLE@: small-signal admittance of the pad, @ARRANGEMENT@
@HEADER@
.include @NETLIST@
@DUT@
@SOURCE@
.control
op
let pad_bias = v(pad)
wrdata bias.txt pad_bias
ac dec @PER_DECADE@ @START@ @STOP@
let y = @ADMITTANCE@
let y_real = real(y)
let y_imag = imag(y)
wrdata data.txt y_real y_imag
echo "anvil: run complete"
.endc
.end
