* Pads of our own for the CharLib and admittance tests: 238 fF at the pad, and 100 fF at the
* pad with 138 fF behind 250 ohm or 2.5 kohm. The other ports only carry resistors.
.subckt small_c PAD VDDIO VCCD VSSIO EN OUT_H NC
C_pad PAD VSSIO 238f
R_en EN VSSIO 1e6
R_out OUT_H VSSIO 1e6
R_vccd VCCD VSSIO 1e6
R_vddio VDDIO VSSIO 1e6
.ends small_c

.subckt small_rc PAD VDDIO VCCD VSSIO EN OUT_H NC
C_pad PAD VSSIO 100f
R_esd PAD inner 250
C_inner inner VSSIO 138f
R_en EN VSSIO 1e6
R_out OUT_H VSSIO 1e6
R_vccd VCCD VSSIO 1e6
R_vddio VDDIO VSSIO 1e6
.ends small_rc

.subckt small_slow PAD VDDIO VCCD VSSIO EN OUT_H NC
C_pad PAD VSSIO 100f
R_esd PAD inner 2.5k
C_inner inner VSSIO 138f
R_en EN VSSIO 1e6
R_out OUT_H VSSIO 1e6
R_vccd VCCD VSSIO 1e6
R_vddio VDDIO VSSIO 1e6
.ends small_slow
