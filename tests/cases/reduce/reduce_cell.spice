* written test input: a small pad for the reduction tests, in level-1 devices. OUT drives the pad
* through 1 kohm, and each block below reaches the gate of a device on the pad. With EN at 0 the
* logic holds pg_pad_vddioq_n and pg_hold at 3.3 V and ng_pad at 0, the divider holds bias at
* half of VDDIO, the buffer follows OUT, and the clamp sits on the pad itself.
.model nch nmos level=1 vto=0.7 kp=100u
.model pch pmos level=1 vto=-0.7 kp=40u

.subckt reduce_cell VDDIO VDDIO_Q VCCD VSSIO PAD OUT EN
R_drive OUT PAD 1k
Xlogic EN pg_pad_vddioq_n ng_pad pg_hold VDDIO VDDIO_Q VSSIO reduce_logic
M_pullup PAD pg_pad_vddioq_n VDDIO_Q VDDIO_Q pch w=10u l=1u
M_pulldown PAD ng_pad VSSIO VSSIO nch w=10u l=1u
M_keeper PAD pg_hold VDDIO VDDIO pch w=1u l=1u
Xdivider bias VDDIO VSSIO reduce_divider
M_bias PAD bias VSSIO VSSIO nch w=1u l=10u
Xfollow OUT ng_follow VCCD VSSIO reduce_buffer
M_follow PAD ng_follow VSSIO VSSIO nch w=1u l=10u
Xclamp PAD VSSIO reduce_clamp
.ends reduce_cell

.subckt reduce_logic EN PG_VDDIOQ_N NG PG_HOLD VDDIO VDDIO_Q VSSIO
MP1 PG_VDDIOQ_N EN VDDIO_Q VDDIO_Q pch w=2u l=1u
MN1 PG_VDDIOQ_N EN VSSIO VSSIO nch w=1u l=1u
MP2 NG PG_VDDIOQ_N VDDIO VDDIO pch w=2u l=1u
MN2 NG PG_VDDIOQ_N VSSIO VSSIO nch w=1u l=1u
MP3 PG_HOLD NG VDDIO_Q VDDIO_Q pch w=2u l=1u
MN3 PG_HOLD NG VSSIO VSSIO nch w=1u l=1u
.ends reduce_logic

.subckt reduce_divider BIAS VDDIO VSSIO
R_top VDDIO BIAS 100k
R_bottom BIAS VSSIO 100k
.ends reduce_divider

.subckt reduce_buffer A Y VDD VSS
MP1 mid A VDD VDD pch w=2u l=1u
MN1 mid A VSS VSS nch w=1u l=1u
MP2 Y mid VDD VDD pch w=2u l=1u
MN2 Y mid VSS VSS nch w=1u l=1u
.ends reduce_buffer

.subckt reduce_clamp PAD VSS
R_leak PAD VSS 1meg
.ends reduce_clamp
