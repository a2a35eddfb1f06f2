* A small pad for the modes tests. The bus D2 D1 D0 (DM[2:0] in its pins file) selects a pullup and a pulldown conductance
* (strong 25 ohm, weak 5 kohm, off 10 Gohm), OUT reaches them through an RC gate, SLOW adds gate
* capacitance, OE_N turns both drivers off and SPARE reaches a resistor only. ENABLE at 0 turns the
* drivers and the receiver off, INP_DIS at 1 the receiver, and CORE_EN at 0 its core-side output IN
* only, leaving IN_H.
.subckt modes_cell VDDIO VCCD VSSIO PAD D2 D1 D0 OUT OE_N SLOW SPARE ENABLE INP_DIS MODE VTRIP CORE_EN IN IN_H
B_code code VSSIO V = 4*u(v(D2)-0.9) + 2*u(v(D1)-0.9) + u(v(D0)-0.9)
B_drivers drivers_on VSSIO V = (1 - u(v(OE_N)-0.9)) * u(v(ENABLE)-0.9)

* gate: 1 ns, and 3 ns with SLOW high
R_gate OUT gate 1k
C_gate gate VSSIO 1p
S_slow gate slow_cap SLOW VSSIO slow_switch
C_slow slow_cap VSSIO 2p
R_slow slow_cap VSSIO 1e9
.model slow_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12

* codes 000 to 111: pulldown off off strong weak strong off strong weak, pullup off off weak strong off strong strong weak
B_up VDDIO PAD I = (1e-10 + v(drivers_on) * v(gate) / 1.8 * pwl(v(code), 0,0, 1,0, 2,2e-4, 3,0.04, 4,0, 5,0.04, 6,0.04, 7,2e-4)) * v(VDDIO,PAD)
B_down PAD VSSIO I = (1e-10 + v(drivers_on) * (1 - v(gate) / 1.8) * pwl(v(code), 0,0, 1,0, 2,0.04, 3,2e-4, 4,0.04, 5,0, 6,0.04, 7,2e-4)) * v(PAD,VSSIO)

* receiver: the comparator switches 0.1 V either side of its level, VDDIO/2 with MODE and VTRIP at 0,
* 1.2 V with VTRIP at 1 and 0.9 V with MODE at 1
B_level level VSSIO V = (1 - u(v(MODE)-0.9)) * ((1 - u(v(VTRIP)-0.9)) * v(VDDIO) / 2 + u(v(VTRIP)-0.9) * 1.2) + u(v(MODE)-0.9) * 0.9
* the switch is driven through 100 ps of RC, as a switch driven from the pad node stalls the solver
B_sense sense_raw VSSIO V = v(PAD) - v(level)
R_sense sense_raw sense 1k
C_sense sense VSSIO 0.1p
S_compare VCCD compare sense VSSIO compare_switch
R_compare compare VSSIO 1k
.model compare_switch sw vt=0 vh=0.1 ron=1 roff=1e9
B_on on VSSIO V = (1 - u(v(INP_DIS)-0.9)) * u(v(ENABLE)-0.9)
B_in IN VSSIO V = v(compare) * v(on) * u(v(CORE_EN)-0.9)
B_in_h IN_H VSSIO V = u(v(compare)-0.9) * v(VDDIO) * v(on)

R_spare SPARE VSSIO 1meg
R_vccd VCCD VSSIO 1meg
.ends modes_cell
