[IBIS Ver]           4.2
[File Name]          sky130_fd_io.ibs
[File Rev]           0.2
[Date]               December 21, 2026
[Source]             Extracted by ANVIL with ngspice 45 and the sky130 kit's combined device models from the kit's
                     schematic netlists (sky130_fd_io), which carry no layout parasitics and no transistor junction
                     areas, so C_comp and the clamp tables leave out the pad's metal, wiring and drain junctions.
[Notes]              The package is not modelled yet, so R_pkg, L_pkg and C_pkg are 0.
                     Typ is tt at 25 C, min is ss at 125 C, max is ff at -40 C.
                     Currents are positive into the component.
                     xres4v2_input is the pad with its weak pull-up off (DISABLE_PULLUP_H high) and its input buffer
                     in VDDIO mode (EN_VDDIO_SIG_H high).
                     The Vinl and Vinh of xres4v2_input hold at the three corners of the file. At other crossings of its
                     voltage and temperature ranges they fail: at VDDIO 3.0 V the falling trip can lie below Vinl, and
                     at 3.6 V and -40 C the rising trip above Vinh.
|
[Component]          sky130_fd_io__top_xres4v2
[Manufacturer]       SkyWater sky130 open process kit
[Package]
| variable           typ             min             max
R_pkg                0.000000ohm     NA              NA
L_pkg                0.000000H       NA              NA
C_pkg                0.000000F       NA              NA
[Pin]                signal_name     model_name
PAD                  PAD             xres4v2_input
VCCHIB               VCCHIB          POWER
VDDIO                VDDIO           POWER
VDDIO_Q              VDDIO_Q         POWER
VSSD                 VSSD            GND
VSSIO                VSSIO           GND
|
[Model]              xres4v2_input
Model_type           Input
Vinl = 1.310000V
Vinh = 1.965000V
| variable           typ             min             max
C_comp               238.1149fF      225.7087fF      247.3823fF
[Temperature Range]  25.00000        125.0000        -40.00000
[Voltage Range]      3.300000V       3.000000V       3.600000V
|
[GND Clamp]
| voltage            I(typ)          I(min)          I(max)
-3.600000V           -3.584383A      -3.230646A      -3.818231A
-3.450000V           -3.392819A      -3.040688A      -3.625640A
-3.300000V           -3.201398A      -2.850943A      -3.433153A
-3.150000V           -3.010136A      -2.661438A      -3.240783A
-3.000000V           -2.819051A      -2.472205A      -3.048541A
-2.770000V           -2.526451A      -2.182664A      -2.754056A
-2.660000V           -2.386707A      -2.044497A      -2.613355A
-2.550000V           -2.247109A      -1.906565A      -2.472757A
-2.450000V           -2.120341A      -1.781402A      -2.345039A
-2.350000V           -1.993721A      -1.656489A      -2.217425A
-2.260000V           -1.879905A      -1.544309A      -2.102671A
-2.170000V           -1.766239A      -1.432389A      -1.988020A
-2.080000V           -1.652740A      -1.320769A      -1.873483A
-2.000000V           -1.552010A      -1.221842A      -1.771779A
-1.920000V           -1.451447A      -1.123230A      -1.670187A
-1.850000V           -1.363610A      -1.037245A      -1.581395A
-1.780000V           -1.275933A      -951.5858mA     -1.492709A
-1.710000V           -1.188439A      -866.3078mA     -1.404140A
-1.650000V           -1.113607A      -793.5687mA     -1.328327A
-1.590000V           -1.038946A      -721.2179mA     -1.252620A
-1.530000V           -964.4782mA     -649.3281mA     -1.177030A
-1.480000V           -902.5896mA     -589.8400mA     -1.114139A
-1.430000V           -840.8739mA     -530.8090mA     -1.051348A
-1.390000V           -791.6414mA     -483.9750mA     -1.001196A
-1.340000V           -730.2994mA     -426.0216mA     -938.6155mA
-1.300000V           -681.4058mA     -380.2288mA     -888.6486mA
-1.260000V           -632.6949mA     -335.0585mA     -838.7775mA
-1.230000V           -596.2970mA     -301.6749mA     -801.4430mA
-1.200000V           -560.0292mA     -268.8022mA     -764.1725mA
-1.170000V           -523.9069mA     -236.5428mA     -726.9710mA
-1.140000V           -487.9480mA     -205.0305mA     -689.8441mA
-1.120000V           -464.0768mA     -184.5226mA     -665.1369mA
-1.110000V           -452.1744mA     -174.4425mA     -652.7972mA
-1.090000V           -428.4409mA     -154.6783mA     -628.1466mA
-1.080000V           -416.6122mA     -145.0169mA     -615.8360mA
-1.060000V           -393.0372mA     -126.2012mA     -591.2457mA
-1.040000V           -369.5817mA     -108.1674mA     -566.6979mA
-1.030000V           -357.9028mA     -99.48988mA     -554.4407mA
-1.020000V           -346.2589mA     -91.06696mA     -542.1951mA
-1.010000V           -334.6521mA     -82.92248mA     -529.9616mA
-1.000000V           -323.0844mA     -75.08224mA     -517.7408mA
-990.0000mV          -311.5582mA     -67.57381mA     -505.5334mA
-980.0000mV          -300.0762mA     -60.42614mA     -493.3401mA
-970.0000mV          -288.6412mA     -53.66892mA     -481.1619mA
-960.0000mV          -277.2562mA     -47.33156mA     -468.9996mA
-950.0000mV          -265.9246mA     -41.44181mA     -456.8544mA
-940.0000mV          -254.6502mA     -36.02396mA     -444.7274mA
-930.0000mV          -243.4370mA     -31.09676mA     -432.6198mA
-920.0000mV          -232.2897mA     -26.67126mA     -420.5330mA
-910.0000mV          -221.2132mA     -22.74881mA     -408.4684mA
-900.0000mV          -210.2132mA     -19.31977mA     -396.4275mA
-890.0000mV          -199.2958mA     -16.36322mA     -384.4117mA
-880.0000mV          -188.4682mA     -13.84783mA     -372.4228mA
-870.0000mV          -177.7383mA     -11.73395mA     -360.4625mA
-860.0000mV          -167.1150mA     -9.976443mA     -348.5327mA
-850.0000mV          -156.6085mA     -8.527823mA     -336.6355mA
-840.0000mV          -146.2305mA     -7.341129mA     -324.7729mA
-830.0000mV          -135.9944mA     -6.372170mA     -312.9474mA
-810.0000mV          -116.0112mA     -4.932539mA     -289.4179mA
-800.0000mV          -106.3023mA     -4.396866mA     -277.7196mA
-790.0000mV          -96.81190mA     -3.948845mA     -266.0699mA
-780.0000mV          -87.56710mA     -3.567902mA     -254.4725mA
-770.0000mV          -78.59878mA     -3.237721mA     -242.9312mA
-760.0000mV          -69.94225mA     -2.945937mA     -231.4505mA
-750.0000mV          -61.63756mA     -2.683627mA     -220.0353mA
-740.0000mV          -53.72952mA     -2.444609mA     -208.6908mA
-730.0000mV          -46.26736mA     -2.224681mA     -197.4233mA
-720.0000mV          -39.30351mA     -2.020977mA     -186.2395mA
-710.0000mV          -32.89129mA     -1.831513mA     -175.1472mA
-700.0000mV          -27.08106mA     -1.654896mA     -164.1549mA
-690.0000mV          -21.91478mA     -1.490134mA     -153.2728mA
-680.0000mV          -17.41937mA     -1.336514mA     -142.5124mA
-670.0000mV          -13.60030mA     -1.193525mA     -131.8871mA
-660.0000mV          -10.43723mA     -1.060786mA     -121.4124mA
-650.0000mV          -7.883940mA     -938.0073uA     -111.1068mA
-640.0000mV          -5.872982mA     -824.9479uA     -100.9920mA
-630.0000mV          -4.324146mA     -721.3852uA     -91.09392mA
-620.0000mV          -3.153947mA     -627.0896uA     -81.44349mA
-610.0000mV          -2.283662mA     -541.8039uA     -72.07778mA
-600.0000mV          -1.644430mA     -465.2272uA     -63.04123mA
-590.0000mV          -1.179360mA     -397.0046uA     -54.38684mA
-580.0000mV          -843.4068uA     -336.7217uA     -46.17729mA
-570.0000mV          -602.0030uA     -283.9052uA     -38.48529mA
-560.0000mV          -429.2071uA     -238.0282uA     -31.39241mA
-550.0000mV          -305.8613uA     -198.5209uA     -24.98499mA
-540.0000mV          -217.9788uA     -164.7843uA     -19.34554mA
-530.0000mV          -155.4334uA     -136.2071uA     -14.53871mA
-520.0000mV          -110.9408uA     -112.1818uA     -10.59380mA
-510.0000mV          -79.28680uA     -92.12151uA     -7.489906mA
-500.0000mV          -56.75302uA     -75.47266uA     -5.151153mA
-490.0000mV          -40.69543uA     -61.72594uA     -3.460499mA
-480.0000mV          -29.23742uA     -50.42295uA     -2.281696mA
-470.0000mV          -21.04855uA     -41.15943uA     -1.483456mA
-460.0000mV          -15.18575uA     -33.58532uA     -954.7427uA
-430.0000mV          -5.778257uA     -18.24865uA     -245.9909uA
-390.0000mV          -1.642803uA     -8.117065uA     -39.14203uA
0.000000V            -4.697996nA     -9.704507nA     -4.696393nA
3.000000V            3.237191nA      21.55676nA      3.134297nA
3.300000V            7.178488nA      0.000000A       3.464141nA
3.600000V            0.000000A       0.000000A       7.407922nA
|
[POWER Clamp]
| voltage            I(typ)          I(min)          I(max)
-3.600000V           1.942201A       1.694247A       2.105303A
-3.450000V           1.831044A       1.583906A       1.993679A
-3.300000V           1.720003A       1.473751A       1.882139A
-3.150000V           1.609089A       1.363807A       1.770692A
-3.000000V           1.498316A       1.254103A       1.659345A
-2.790000V           1.343504A       1.100999A       1.503649A
-2.600000V           1.203758A       963.0684mA      1.362998A
-2.510000V           1.137688A       897.9735mA      1.296457A
-2.420000V           1.071710A       833.0625mA      1.229975A
-2.340000V           1.013150A       775.5404mA      1.170935A
-2.260000V           954.6804mA      718.2070mA      1.111952A
-2.180000V           896.3118mA      661.0926mA      1.053032A
-2.110000V           845.3319mA      611.3245mA      1.001534A
-2.040000V           794.4493mA      561.7808mA      950.0939mA
-1.980000V           750.9225mA      519.5211mA      906.0539mA
-1.920000V           707.4864mA      477.4826mA      862.0664mA
-1.860000V           664.1479mA      435.7027mA      818.1366mA
-1.810000V           628.1183mA      401.1118mA      781.5776mA
-1.750000V           584.9973mA      359.9278mA      737.7706mA
-1.700000V           549.1708mA      325.9270mA      701.3236mA
-1.650000V           513.4563mA      292.2736mA      664.9362mA
-1.610000V           484.9717mA      265.6476mA      635.8736mA
-1.570000V           456.5781mA      239.3345mA      606.8559mA
-1.530000V           428.2790mA      213.3926mA      577.8875mA
-1.500000V           407.1285mA      194.2239mA      556.1957mA
-1.460000V           379.0368mA      169.1447mA      527.3255mA
-1.430000V           358.0550mA      150.7345mA      505.7143mA
-1.400000V           337.1598mA      132.7488mA      484.1422mA
-1.370000V           316.3574mA      115.2710mA      462.6104mA
-1.340000V           295.6654mA      98.40730mA      441.1248mA
-1.320000V           281.9347mA      87.57155mA      426.8278mA
-1.300000V           268.2616mA      77.11740mA      412.5535mA
-1.290000V           261.4453mA      72.05105mA      405.4251mA
-1.270000V           247.8750mA      62.28003mA      391.1880mA
-1.250000V           234.3615mA      53.05163mA      376.9805mA
-1.240000V           227.6427mA      48.66560mA      369.8872mA
-1.230000V           220.9352mA      44.44568mA      362.8004mA
-1.220000V           214.2586mA      40.40282mA      355.7209mA
-1.210000V           207.5948mA      36.54791mA      348.6486mA
-1.200000V           200.9606mA      32.89160mA      341.5858mA
-1.190000V           194.3562mA      29.44395mA      334.5290mA
-1.180000V           187.7753mA      26.21398mA      327.4858mA
-1.170000V           181.2170mA      23.20923mA      320.4492mA
-1.160000V           174.6963mA      20.43519mA      313.4225mA
-1.150000V           168.2135mA      17.89488mA      306.4035mA
-1.140000V           161.7579mA      15.58839mA      299.3986mA
-1.130000V           155.3366mA      13.51262mA      292.4035mA
-1.120000V           148.9538mA      11.66115mA      285.4174mA
-1.110000V           142.6120mA      10.02441mA      278.4435mA
-1.100000V           136.3139mA      8.589954mA      271.4807mA
-1.090000V           130.0629mA      7.343127mA      264.5368mA
-1.080000V           123.8622mA      6.267610mA      257.6037mA
-1.070000V           117.7157mA      5.346216mA      250.6811mA
-1.050000V           105.6022mA      3.896773mA      236.8798mA
-1.040000V           99.64513mA      3.335773mA      230.0077mA
-1.020000V           87.96103mA      2.467599mA      216.3097mA
-1.000000V           76.62504mA      1.856740mA      202.6901mA
-990.0000mV          71.10873mA      1.623007mA      195.9039mA
-970.0000mV          60.42894mA      1.261242mA      182.4110mA
-960.0000mV          55.28877mA      1.121582mA      175.7054mA
-940.0000mV          45.47587mA      902.5533uA      162.3678mA
-930.0000mV          40.83460mA      816.5384uA      155.7506mA
-920.0000mV          36.39325mA      742.7258uA      149.1600mA
-910.0000mV          32.17061mA      679.1007uA      142.6044mA
-900.0000mV          28.18638mA      624.0215uA      136.0865mA
-890.0000mV          24.45992mA      576.1563uA      129.6093mA
-880.0000mV          21.01008mA      534.4303uA      123.1761mA
-870.0000mV          17.85313mA      497.9838uA      116.7905mA
-860.0000mV          15.00213mA      466.1370uA      110.4567mA
-850.0000mV          12.46439mA      438.2580uA      104.1793mA
-840.0000mV          10.24070mA      414.2088uA      97.96367mA
-830.0000mV          8.324088mA      393.5587uA      91.81569mA
-820.0000mV          6.699694mA      375.9947uA      85.74216mA
-810.0000mV          5.345623mA      361.4006uA      79.75073mA
-800.0000mV          4.234460mA      349.4627uA      73.85025mA
-790.0000mV          3.335466mA      339.9697uA      68.05085mA
-770.0000mV          2.048336mA      325.1273uA      56.80332mA
-750.0000mV          1.251929mA      309.2875uA      46.12364mA
-730.0000mV          766.4641uA      286.5689uA      36.16420mA
-720.0000mV          600.5486uA      272.2923uA      31.51421mA
-710.0000mV          470.9764uA      256.4389uA      27.12129mA
-700.0000mV          369.6311uA      239.4343uA      23.01678mA
-690.0000mV          290.2316uA      221.7235uA      19.23259mA
-680.0000mV          227.9278uA      203.7254uA      15.79920mA
-670.0000mV          178.9743uA      185.8089uA      12.74314mA
-660.0000mV          140.2368uA      168.2839uA      10.08284mA
-650.0000mV          109.9924uA      151.3994uA      7.823448mA
-640.0000mV          86.18999uA      135.3471uA      5.955671mA
-630.0000mV          67.46350uA      120.2664uA      4.436816mA
-620.0000mV          52.68436uA      106.2501uA      3.276459mA
-610.0000mV          41.21748uA      93.35097uA      2.378317mA
-600.0000mV          32.13201uA      81.58800uA      1.707122mA
-590.0000mV          25.01100uA      70.95192uA      1.214536mA
-570.0000mV          15.07923uA      52.91586uA      600.1539uA
-540.0000mV          6.980240uA      33.04430uA      205.0938uA
-490.0000mV          1.843061uA      14.11090uA      33.33502uA
0.000000V            0.000000A       0.000000A       0.000000A
3.000000V            0.000000A       0.000000A       0.000000A
3.300000V            0.000000A       0.000000A       0.000000A
3.600000V            0.000000A       0.000000A       0.000000A
|
[End]
