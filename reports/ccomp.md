# C_comp against CharLib

Written by `anvil ccomp build/ibis/work/sky130_fd_io.ibs xres4v2_input gpiov2_3state gpiov2_io` at commit 176e574d13d6.

| model | corner | C_comp (fF) | step window (fF) | CharLib (fF) | ratio | own fit (fF) | predicted ratio | CharLib from own fit | verdict |
|---|---|---|---|---|---|---|---|---|---|
| xres4v2_input | typ | 238.1 | 188.6 to 247.7 | 180.0 | 0.756 | 180.0 | 0.756 | -0.01 percent | pass |
| gpiov2_3state | typ | 591.5 | 465.7 to 600.9 | 353.4 | 0.597 | 353.5 | 0.598 | -0.03 percent | pass |
| gpiov2_io | typ | 591.5 | 476.4 to 606.7 | 352.5 | 0.596 | 352.6 | 0.596 | -0.03 percent | pass |

C_comp is the step response of the disabled pad to a 1 ns ramp from 0 V to Vcc, averaged from 0.25 to 0.75 of the ramp. Our .ac runs hold the pad at 0, 0.25, 0.5, 0.75 of Vcc. The step window runs from the least Im(Y) / 2 pi f of those runs at 637 MHz, the frequency 1 / 2 pi t of the span's start, to the greatest at 10 Hz, and a step response of capacitors and resistors lies inside it. CharLib drives PAD with 1 uA AC beside 10 Gohm to ground and fits a straight line to |Y| / 2 pi against frequency from 10 Hz to 10 GHz. The own fit is that line on our own .ac run of the same netlist with CharLib's source, and the predicted ratio is the own fit over C_comp. A model passes where C_comp lies in the step window and CharLib's value within 1.0 percent of the own fit.

## xres4v2_input

C_comp of the IBIS file is 238.1 fF at typ, 225.7 fF at min, 247.4 fF at max. Under CharLib's source the pad rests at 0.134 V.

| band | line fit at CharLib's bias (fF) | line fit at Vcc/2 (fF) |
|---|---|---|
| 10 Hz to 10 GHz | 180.0 | 178.3 |
| 10 Hz to 100 MHz | 223.0 | 247.5 |
| 10 MHz to 100 MHz | 222.5 | 247.2 |
| 100 MHz to 1 GHz | 191.2 | 214.2 |
| 1 GHz to 10 GHz | 175.2 | 166.5 |

| frequency | Im(Y) / 2 pi f at CharLib's bias (fF) | at 0.000 V | at 0.825 V | at 1.650 V | at 2.475 V |
|---|---|---|---|---|---|
| 10 Hz | 226.5 | 218.8 | 227.0 | 247.7 | 243.4 |
| 100 Hz | 226.4 | 218.6 | 227.0 | 248.0 | 243.1 |
| 1 kHz | 226.3 | 217.1 | 227.0 | 248.4 | 242.2 |
| 10 kHz | 224.7 | 216.0 | 227.0 | 248.1 | 241.9 |
| 100 kHz | 224.1 | 215.6 | 227.0 | 248.1 | 241.9 |
| 1 MHz | 224.0 | 215.5 | 227.0 | 248.1 | 241.9 |
| 10 MHz | 224.0 | 215.5 | 227.0 | 248.1 | 241.8 |
| 100 MHz | 222.1 | 213.4 | 224.6 | 246.9 | 240.4 |
| 1 GHz | 193.2 | 181.8 | 191.8 | 212.9 | 212.2 |
| 10 GHz | 174.1 | 161.4 | 169.2 | 167.2 | 172.1 |

At Vcc/2, Im(Y) / 2 pi f falls to our C_comp at 322 MHz. At CharLib's bias, Im(Y) / 2 pi f falls to CharLib's value at 6.42 GHz.

Our own fit over CharLib's band is 0.756 of our C_comp. CharLib's band accounts for 0.807 of it, the fit over its band over the fit from 10 Hz to 100 MHz at CharLib's bias. The bias and the ramp account for 0.937, the fit from 10 Hz to 100 MHz at CharLib's bias over our C_comp.

## gpiov2_3state

C_comp of the IBIS file is 591.5 fF at typ, 554.3 fF at min, 622.5 fF at max. Under CharLib's source the pad rests at 0.079 V.

| band | line fit at CharLib's bias (fF) | line fit at Vcc/2 (fF) |
|---|---|---|
| 10 Hz to 10 GHz | 353.5 | 337.8 |
| 10 Hz to 100 MHz | 503.9 | 579.6 |
| 10 MHz to 100 MHz | 503.8 | 579.4 |
| 100 MHz to 1 GHz | 480.0 | 534.4 |
| 1 GHz to 10 GHz | 302.6 | 274.8 |

| frequency | Im(Y) / 2 pi f at CharLib's bias (fF) | at 0.000 V | at 0.825 V | at 1.650 V | at 2.475 V |
|---|---|---|---|---|---|
| 10 Hz | 679.5 | 550.8 | 568.3 | 578.9 | 600.9 |
| 100 Hz | 571.8 | 512.1 | 568.4 | 578.9 | 600.7 |
| 1 kHz | 505.9 | 483.2 | 568.6 | 578.8 | 600.8 |
| 10 kHz | 504.2 | 482.7 | 570.4 | 579.9 | 601.5 |
| 100 kHz | 504.2 | 482.7 | 570.8 | 580.0 | 601.5 |
| 1 MHz | 504.2 | 482.7 | 570.8 | 580.0 | 601.5 |
| 10 MHz | 504.2 | 482.7 | 570.0 | 580.0 | 601.5 |
| 100 MHz | 503.6 | 482.1 | 531.7 | 579.1 | 600.6 |
| 1 GHz | 474.1 | 450.7 | 454.3 | 517.3 | 541.3 |
| 10 GHz | 297.8 | 280.2 | 288.1 | 283.0 | 287.4 |

At Vcc/2, Im(Y) / 2 pi f lies below our C_comp from the first frequency on. At CharLib's bias, Im(Y) / 2 pi f falls to CharLib's value at 5.37 GHz.

Our own fit over CharLib's band is 0.598 of our C_comp. CharLib's band accounts for 0.701 of it, the fit over its band over the fit from 10 Hz to 100 MHz at CharLib's bias. The bias and the ramp account for 0.852, the fit from 10 Hz to 100 MHz at CharLib's bias over our C_comp.

## gpiov2_io

C_comp of the IBIS file is 591.5 fF at typ, 570.5 fF at min, 614.0 fF at max. Under CharLib's source the pad rests at 0.079 V.

| band | line fit at CharLib's bias (fF) | line fit at Vcc/2 (fF) |
|---|---|---|
| 10 Hz to 10 GHz | 352.6 | 337.4 |
| 10 Hz to 100 MHz | 517.0 | 605.9 |
| 10 MHz to 100 MHz | 516.9 | 605.6 |
| 100 MHz to 1 GHz | 488.5 | 549.6 |
| 1 GHz to 10 GHz | 300.6 | 272.1 |

| frequency | Im(Y) / 2 pi f at CharLib's bias (fF) | at 0.000 V | at 0.825 V | at 1.650 V | at 2.475 V |
|---|---|---|---|---|---|
| 10 Hz | 599.2 | 530.8 | 556.3 | 606.7 | 606.3 |
| 100 Hz | 541.6 | 515.0 | 556.3 | 606.6 | 606.1 |
| 1 kHz | 528.9 | 505.7 | 556.5 | 606.4 | 605.8 |
| 10 kHz | 521.9 | 499.7 | 557.2 | 606.4 | 605.8 |
| 100 kHz | 517.4 | 496.5 | 557.2 | 606.4 | 605.8 |
| 1 MHz | 517.3 | 496.4 | 557.2 | 606.4 | 605.8 |
| 10 MHz | 517.3 | 496.4 | 557.0 | 606.4 | 605.8 |
| 100 MHz | 516.7 | 495.8 | 544.0 | 605.2 | 604.9 |
| 1 GHz | 481.0 | 458.2 | 474.2 | 528.2 | 543.9 |
| 10 GHz | 297.2 | 279.6 | 286.5 | 282.0 | 287.2 |

At Vcc/2, Im(Y) / 2 pi f falls to our C_comp at 368 MHz. At CharLib's bias, Im(Y) / 2 pi f falls to CharLib's value at 5.32 GHz.

Our own fit over CharLib's band is 0.596 of our C_comp. CharLib's band accounts for 0.682 of it, the fit over its band over the fit from 10 Hz to 100 MHz at CharLib's bias. The bias and the ramp account for 0.874, the fit from 10 Hz to 100 MHz at CharLib's bias over our C_comp.
