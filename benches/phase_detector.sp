* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9
.param tank_run=1 tank_amplitude=0.4 tank_mean=0.55 coil_r=2.262 vline0={vdd}

vdd vdd 0 {vdd}

.if (tank_run == 1)
* DCO, bias and coil with the loop's tank loads, at a code near the sweep's frequency
xbias vdd 0 vdd vbp vbn bias
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xdiv vdd 0 vbn tp tn ip in qp qn divider
xlo vdd 0 vbn ip in lop lon lo_buffer
xcklo lop 0 cap_cmim w=11.5u l=11.5u
xcklon lon 0 cap_cmim w=11.5u l=11.5u
xl1 l1 ckv vdd 0 sg13g2_inv_4
xl2 l2 ckvb vdd 0 sg13g2_inv_4
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
.if (vdd < 1.17)
vcb4s cb4s 0 0
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 {vdd}
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 {vdd}
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 0
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.elseif (vdd > 1.23)
vcb4s cb4s 0 {vdd}
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 0
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 0
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 0
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.else
vcb4s cb4s 0 0
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 {vdd}
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 0
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 {vdd}
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.endif
.ic v(tp)=0.5 v(tn)=0.4
.tran {vdd < 1.17 ? 5.682e-12 : (vdd > 1.23 ? 5.435e-12 : 5.682e-12)} 16n
.save v(vdd) v(tp) v(tn) v(ckv)
.else
* tank sines at the short run's amplitude, through the coil's winding resistance
vtp tps 0 sin({tank_mean} {tank_amplitude} {vdd < 1.17 ? 3.52e+09 : (vdd > 1.23 ? 3.68e+09 : 3.52e+09)} 0 0 0)
vtn tns 0 sin({tank_mean} {tank_amplitude} {vdd < 1.17 ? 3.52e+09 : (vdd > 1.23 ? 3.68e+09 : 3.52e+09)} 0 0 180)
rtp tps tp {coil_r}
rtn tns tn {coil_r}

* Crystal every 21, 19 and 20 DCO periods at ss, tt and ff, each crossing moved
* against the tank by the sweep, which is centred on the corner's switch.
.if (vdd < 1.17)
vphase phase 0 pwl(
+ 0.000p -0.959353 100.000p -1 4266.667p -0.5 6095.250p 0 10261.917p 0.5 12061.159p 1
+ 16227.826p 1.5 18027.068p 2 22193.735p 2.5 23997.977p 3 28164.644p 3.5 29968.886p 4
+ 34135.553p 4.5 35939.796p 5 40106.462p 5.5 41910.705p 6 46077.371p 6.5 47881.614p 7
+ 52048.280p 7.5 53852.523p 8 58019.189p 8.5 59823.432p 9 63990.099p 9.5 65794.341p 10
+ 69961.008p 10.5 71765.250p 11 75931.917p 11.5 77736.159p 12 81902.826p 12.5 83707.068p 13
+ 87873.735p 13.5 89677.977p 14 93844.644p 14.5 95648.886p 15 99815.553p 15.5 101619.796p 16
+ 105786.462p 16.5 107590.705p 17 111757.371p 17.5 113561.614p 18 117728.280p 18.5 119532.523p 19
+ 123699.189p 19.5 125503.432p 20 129670.099p 20.5 131474.341p 21 135641.008p 21.5 137445.250p 22
+ 141611.917p 22.5 143416.159p 23 147582.826p 23.5 149387.068p 24 153553.735p 24.5 155357.977p 25
+ 159524.644p 25.5 161328.886p 26 165495.553p 26.5 167299.796p 27 171466.462p 27.5 173270.364p 28
+ 177437.030p 28.5 179238.273p 29 183404.939p 29.5 185206.182p 30 189372.848p 30.5 191174.091p 31
+ 195340.758p 31.5 197142.000p 32 201308.667p 32.5 203109.909p 33 207276.576p 33.5 209077.818p 34
+ 213244.485p 34.5 215045.727p 35 219212.394p 35.5 221013.636p 36 225180.303p 36.5 226981.545p 37
+ 231148.212p 37.5 232949.455p 38 237116.121p 38.5 238917.364p 39 243084.030p 39.5 244885.273p 40
+ 249051.939p 40.5 250853.182p 41 255019.848p 41.5 256821.091p 42 260987.758p 42.5 262789.000p 43
+ 266955.667p 43.5 268756.909p 44 272923.576p 44.5 274724.818p 45 278891.485p 45.5 280692.727p 46
+ 284859.394p 46.5 286660.636p 47 290827.303p 47.5 292628.545p 48 296795.212p 48.5 298596.455p 49
+ 302763.121p 49.5 304564.364p 50 308731.030p 50.5 310532.273p 51 314698.939p 51.5 316500.182p 52
+ 320666.848p 52.5 322468.091p 53 326634.758p 53.5 328436.000p 54 332602.667p 54.5 334403.909p 55
+ 338570.576p 55.5 340371.818p 56 344538.485p 56.5 346339.727p 57 350506.394p 57.5 352307.636p 58
+ 356474.303p 58.5 358275.545p 59 362442.212p 59.5 364243.455p 60 368410.121p 60.5 370211.364p 61
+ 374378.030p 61.5 376179.273p 62 380345.939p 62.5 382147.182p 63 386313.848p 63.5 388115.091p 64
+ 392281.758p 64.5 394083.000p 65 398249.667p 65.5 400050.909p 66 404217.576p 66.5 406018.818p 67
+ 410185.485p 67.5 411986.727p 68 416153.394p 68.5 417954.636p 69 422121.303p 69.5 423922.545p 70
+ 428089.212p 70.5 429890.455p 71 434057.121p 71.5 435858.364p 72 440025.030p 72.5 441826.273p 73
+ 445992.939p 73.5 447794.182p 74 451960.848p 74.5 453762.091p 75 457928.758p 75.5 459730.000p 76
+ 463896.667p 76.5 465697.909p 77 469864.576p 77.5 471665.818p 78 475832.485p 78.5 477633.727p 79
+ 481800.394p 79.5 483601.636p 80 487768.303p 80.5 489569.545p 81 493736.212p 81.5 495537.455p 82
+ 499704.121p 82.5 501505.364p 83 505672.030p 83.5 507476.273p 84 511642.939p 84.5 513447.182p 85
+ 517613.848p 85.5 519418.091p 86 523584.758p 86.5 525389.000p 87 529555.667p 87.5 531359.909p 88
+ 535526.576p 88.5 537330.818p 89 541497.485p 89.5 543301.727p 90 547468.394p 90.5 549272.636p 91
+ 553439.303p 91.5 555243.545p 92 559410.212p 92.5 561214.455p 93 565381.121p 93.5 567185.364p 94
+ 571352.030p 94.5 573156.273p 95 577322.939p 95.5 579127.182p 96 583293.848p 96.5 585098.091p 97
+ 589264.758p 97.5 591069.000p 98 595235.667p 98.5 597039.909p 99 601206.576p 99.5 603010.818p 100
+ 607177.485p 100.5 608981.727p 101 613148.394p 101.5 614952.636p 102 619119.303p 102.5 620923.545p 103
+ 625090.212p 103.5 626894.455p 104 631061.121p 104.5 632865.364p 105 637032.030p 105.5 638836.273p 106
+ 643002.939p 106.5 644807.182p 107 648973.848p 107.5 650778.091p 108 654944.758p 108.5 656748.659p 109
+ 660915.326p 109.5 661515.326p 109.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -0.944866 100.000p -1 4266.667p -0.5 5156.153p 0 9322.819p 0.5 10590.935p 1
+ 14757.602p 1.5 16025.718p 2 20192.384p 2.5 21465.500p 3 25632.167p 3.5 26905.283p 4
+ 31071.950p 4.5 32345.066p 5 36511.732p 5.5 37784.848p 6 41951.515p 6.5 43224.631p 7
+ 47391.298p 7.5 48664.413p 8 52831.080p 8.5 54104.196p 9 58270.863p 9.5 59543.979p 10
+ 63710.645p 10.5 64983.761p 11 69150.428p 11.5 70423.544p 12 74590.211p 12.5 75863.327p 13
+ 80029.993p 13.5 81303.109p 14 85469.776p 14.5 86742.892p 15 90909.558p 15.5 92182.674p 16
+ 96349.341p 16.5 97622.457p 17 101789.124p 17.5 103062.240p 18 107228.906p 18.5 108502.022p 19
+ 112668.689p 19.5 113941.805p 20 118108.471p 20.5 119381.587p 21 123548.254p 21.5 124821.370p 22
+ 128988.037p 22.5 130261.153p 23 134427.819p 23.5 135700.935p 24 139867.602p 24.5 141140.718p 25
+ 145307.384p 25.5 146580.500p 26 150747.167p 26.5 152016.913p 27 156183.580p 27.5 157453.696p 28
+ 161620.362p 28.5 162890.478p 29 167057.145p 29.5 168327.261p 30 172493.928p 30.5 173764.043p 31
+ 177930.710p 31.5 179200.826p 32 183367.493p 32.5 184637.609p 33 188804.275p 33.5 190074.391p 34
+ 194241.058p 34.5 195511.174p 35 199677.841p 35.5 200947.957p 36 205114.623p 36.5 206384.739p 37
+ 210551.406p 37.5 211821.522p 38 215988.188p 38.5 217258.304p 39 221424.971p 39.5 222695.087p 40
+ 226861.754p 40.5 228131.870p 41 232298.536p 41.5 233568.652p 42 237735.319p 42.5 239005.435p 43
+ 243172.101p 43.5 244442.217p 44 248608.884p 44.5 249879.000p 45 254045.667p 45.5 255315.783p 46
+ 259482.449p 46.5 260752.565p 47 264919.232p 47.5 266189.348p 48 270356.014p 48.5 271626.130p 49
+ 275792.797p 49.5 277062.913p 50 281229.580p 50.5 282499.696p 51 286666.362p 51.5 287936.478p 52
+ 292103.145p 52.5 293373.261p 53 297539.928p 53.5 298810.043p 54 302976.710p 54.5 304246.826p 55
+ 308413.493p 55.5 309683.609p 56 313850.275p 56.5 315120.391p 57 319287.058p 57.5 320557.174p 58
+ 324723.841p 58.5 325993.957p 59 330160.623p 59.5 331430.739p 60 335597.406p 60.5 336867.522p 61
+ 341034.188p 61.5 342304.304p 62 346470.971p 62.5 347741.087p 63 351907.754p 63.5 353177.870p 64
+ 357344.536p 64.5 358614.652p 65 362781.319p 65.5 364051.435p 66 368218.101p 66.5 369488.217p 67
+ 373654.884p 67.5 374925.000p 68 379091.667p 68.5 380361.783p 69 384528.449p 69.5 385798.565p 70
+ 389965.232p 70.5 391235.348p 71 395402.014p 71.5 396672.130p 72 400838.797p 72.5 402108.913p 73
+ 406275.580p 73.5 407545.696p 74 411712.362p 74.5 412982.478p 75 417149.145p 75.5 418419.261p 76
+ 422585.928p 76.5 423856.043p 77 428022.710p 77.5 429292.826p 78 433459.493p 78.5 434729.609p 79
+ 438896.275p 79.5 440166.391p 80 444333.058p 80.5 445603.174p 81 449769.841p 81.5 451039.957p 82
+ 455206.623p 82.5 456479.739p 83 460646.406p 83.5 461919.522p 84 466086.188p 84.5 467359.304p 85
+ 471525.971p 85.5 472799.087p 86 476965.754p 86.5 478238.870p 87 482405.536p 87.5 483678.652p 88
+ 487845.319p 88.5 489118.435p 89 493285.101p 89.5 494558.217p 90 498724.884p 90.5 499998.000p 91
+ 504164.667p 91.5 505437.783p 92 509604.449p 92.5 510877.565p 93 515044.232p 93.5 516317.348p 94
+ 520484.014p 94.5 521757.130p 95 525923.797p 95.5 527196.913p 96 531363.580p 96.5 532636.696p 97
+ 536803.362p 97.5 538076.478p 98 542243.145p 98.5 543516.261p 99 547682.928p 99.5 548956.043p 100
+ 553122.710p 100.5 554395.826p 101 558562.493p 101.5 559835.609p 102 564002.275p 102.5 565275.391p 103
+ 569442.058p 103.5 570715.174p 104 574881.841p 104.5 576154.957p 105 580321.623p 105.5 581594.739p 106
+ 585761.406p 106.5 587031.152p 107 591197.818p 107.5 591797.818p 107.9)
.else
vphase phase 0 pwl(
+ 0.000p -0.943731 100.000p -1 4266.667p -0.5 5130.068p 0 9296.735p 0.5 10527.796p 1
+ 14694.462p 1.5 15925.523p 2 20092.189p 2.5 21328.250p 3 25494.917p 3.5 26730.977p 4
+ 30897.644p 4.5 32133.705p 5 36300.371p 5.5 37536.432p 6 41703.099p 6.5 42939.159p 7
+ 47105.826p 7.5 48341.886p 8 52508.553p 8.5 53744.614p 9 57911.280p 9.5 59147.341p 10
+ 63314.008p 10.5 64550.068p 11 68716.735p 11.5 69952.796p 12 74119.462p 12.5 75355.523p 13
+ 79522.189p 13.5 80758.250p 14 84924.917p 14.5 86160.977p 15 90327.644p 15.5 91563.705p 16
+ 95730.371p 16.5 96966.432p 17 101133.099p 17.5 102369.159p 18 106535.826p 18.5 107771.886p 19
+ 111938.553p 19.5 113174.614p 20 117341.280p 20.5 118577.341p 21 122744.008p 21.5 123980.068p 22
+ 128146.735p 22.5 129382.796p 23 133549.462p 23.5 134785.523p 24 138952.189p 24.5 140188.250p 25
+ 144354.917p 25.5 145590.977p 26 149757.644p 26.5 150993.705p 27 155160.371p 27.5 156396.091p 28
+ 160562.758p 28.5 161795.818p 29 165962.485p 29.5 167195.545p 30 171362.212p 30.5 172595.273p 31
+ 176761.939p 31.5 177995.000p 32 182161.667p 32.5 183394.727p 33 187561.394p 33.5 188794.455p 34
+ 192961.121p 34.5 194194.182p 35 198360.848p 35.5 199593.909p 36 203760.576p 36.5 204993.636p 37
+ 209160.303p 37.5 210393.364p 38 214560.030p 38.5 215793.091p 39 219959.758p 39.5 221192.818p 40
+ 225359.485p 40.5 226592.545p 41 230759.212p 41.5 231992.273p 42 236158.939p 42.5 237392.000p 43
+ 241558.667p 43.5 242791.727p 44 246958.394p 44.5 248191.455p 45 252358.121p 45.5 253591.182p 46
+ 257757.848p 46.5 258990.909p 47 263157.576p 47.5 264390.636p 48 268557.303p 48.5 269790.364p 49
+ 273957.030p 49.5 275190.091p 50 279356.758p 50.5 280589.818p 51 284756.485p 51.5 285989.545p 52
+ 290156.212p 52.5 291389.273p 53 295555.939p 53.5 296789.000p 54 300955.667p 54.5 302188.727p 55
+ 306355.394p 55.5 307588.455p 56 311755.121p 56.5 312988.182p 57 317154.848p 57.5 318387.909p 58
+ 322554.576p 58.5 323787.636p 59 327954.303p 59.5 329187.364p 60 333354.030p 60.5 334587.091p 61
+ 338753.758p 61.5 339986.818p 62 344153.485p 62.5 345386.545p 63 349553.212p 63.5 350786.273p 64
+ 354952.939p 64.5 356186.000p 65 360352.667p 65.5 361585.727p 66 365752.394p 66.5 366985.455p 67
+ 371152.121p 67.5 372385.182p 68 376551.848p 68.5 377784.909p 69 381951.576p 69.5 383184.636p 70
+ 387351.303p 70.5 388584.364p 71 392751.030p 71.5 393984.091p 72 398150.758p 72.5 399383.818p 73
+ 403550.485p 73.5 404783.545p 74 408950.212p 74.5 410183.273p 75 414349.939p 75.5 415583.000p 76
+ 419749.667p 76.5 420982.727p 77 425149.394p 77.5 426382.455p 78 430549.121p 78.5 431782.182p 79
+ 435948.848p 79.5 437181.909p 80 441348.576p 80.5 442581.636p 81 446748.303p 81.5 447981.364p 82
+ 452148.030p 82.5 453381.091p 83 457547.758p 83.5 458783.818p 84 462950.485p 84.5 464186.545p 85
+ 468353.212p 85.5 469589.273p 86 473755.939p 86.5 474992.000p 87 479158.667p 87.5 480394.727p 88
+ 484561.394p 88.5 485797.455p 89 489964.121p 89.5 491200.182p 90 495366.848p 90.5 496602.909p 91
+ 500769.576p 91.5 502005.636p 92 506172.303p 92.5 507408.364p 93 511575.030p 93.5 512811.091p 94
+ 516977.758p 94.5 518213.818p 95 522380.485p 95.5 523616.545p 96 527783.212p 96.5 529019.273p 97
+ 533185.939p 97.5 534422.000p 98 538588.667p 98.5 539824.727p 99 543991.394p 99.5 545227.455p 100
+ 549394.121p 100.5 550630.182p 101 554796.848p 101.5 556032.909p 102 560199.576p 102.5 561435.636p 103
+ 565602.303p 103.5 566838.364p 104 571005.030p 104.5 572241.091p 105 576407.758p 105.5 577643.818p 106
+ 581810.485p 106.5 583046.545p 107 587213.212p 107.5 588449.273p 108 592615.939p 108.5 593851.659p 109
+ 598018.326p 109.5 598618.326p 109.9)
.endif
bxtal xs 0 v=0.6+0.4*sin(2*pi*v(phase))
xrx xs xtal 0 rppd w=1u l=3.7u

* counter reset and TDC select
vrsts rsts 0 pwl(0 0 1n 0 1.03n {vdd})
xrst rstb rsts vdd 0 sg13g2_buf_1
vcal cal 0 0

* phase detector, wired as in crevo_analog
xref vdd 0 xtal fref ref_buffer
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xret vdd 0 fref ckv ckvb ckr ckr2 retime
xcnt vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter
xtdc vdd 0 fref ckr ckr2 cal
+ d65 d64 d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 0 tdc
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
xwfref fref 0 cparasitic c=10f
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f

* logic register inputs and their wires
xwd65 d65 0 cparasitic c=3f
xwd64 d64 0 cparasitic c=3f
xwd63 d63 0 cparasitic c=3f
xwd62 d62 0 cparasitic c=3f
xwd61 d61 0 cparasitic c=3f
xwd60 d60 0 cparasitic c=3f
xwd59 d59 0 cparasitic c=3f
xwd58 d58 0 cparasitic c=3f
xwd57 d57 0 cparasitic c=3f
xwd56 d56 0 cparasitic c=3f
xwd55 d55 0 cparasitic c=3f
xwd54 d54 0 cparasitic c=3f
xwd53 d53 0 cparasitic c=3f
xwd52 d52 0 cparasitic c=3f
xwd51 d51 0 cparasitic c=3f
xwd50 d50 0 cparasitic c=3f
xwd49 d49 0 cparasitic c=3f
xwd48 d48 0 cparasitic c=3f
xwd47 d47 0 cparasitic c=3f
xwd46 d46 0 cparasitic c=3f
xwd45 d45 0 cparasitic c=3f
xwd44 d44 0 cparasitic c=3f
xwd43 d43 0 cparasitic c=3f
xwd42 d42 0 cparasitic c=3f
xwd41 d41 0 cparasitic c=3f
xwd40 d40 0 cparasitic c=3f
xwd39 d39 0 cparasitic c=3f
xwd38 d38 0 cparasitic c=3f
xwd37 d37 0 cparasitic c=3f
xwd36 d36 0 cparasitic c=3f
xwd35 d35 0 cparasitic c=3f
xwd34 d34 0 cparasitic c=3f
xwd33 d33 0 cparasitic c=3f
xwd32 d32 0 cparasitic c=3f
xwd31 d31 0 cparasitic c=3f
xwd30 d30 0 cparasitic c=3f
xwd29 d29 0 cparasitic c=3f
xwd28 d28 0 cparasitic c=3f
xwd27 d27 0 cparasitic c=3f
xwd26 d26 0 cparasitic c=3f
xwd25 d25 0 cparasitic c=3f
xwd24 d24 0 cparasitic c=3f
xwd23 d23 0 cparasitic c=3f
xwd22 d22 0 cparasitic c=3f
xwd21 d21 0 cparasitic c=3f
xwd20 d20 0 cparasitic c=3f
xwd19 d19 0 cparasitic c=3f
xwd18 d18 0 cparasitic c=3f
xwd17 d17 0 cparasitic c=3f
xwd16 d16 0 cparasitic c=3f
xwd15 d15 0 cparasitic c=3f
xwd14 d14 0 cparasitic c=3f
xwd13 d13 0 cparasitic c=3f
xwd12 d12 0 cparasitic c=3f
xwd11 d11 0 cparasitic c=3f
xwd10 d10 0 cparasitic c=3f
xwd9 d9 0 cparasitic c=3f
xwd8 d8 0 cparasitic c=3f
xwd7 d7 0 cparasitic c=3f
xwd6 d6 0 cparasitic c=3f
xwd5 d5 0 cparasitic c=3f
xwd4 d4 0 cparasitic c=3f
xwd3 d3 0 cparasitic c=3f
xwd2 d2 0 cparasitic c=3f
xwd1 d1 0 cparasitic c=3f
xwd0 d0 0 cparasitic c=3f
xwj4 j4 0 cparasitic c=3f
xwj3 j3 0 cparasitic c=3f
xwj2 j2 0 cparasitic c=3f
xwj1 j1 0 cparasitic c=3f
xwj0 j0 0 cparasitic c=3f

* TDC line rail at the level of the short run
.ic v(xtdc.vline)={vline0}
.tran 20p {vdd < 1.17 ? 661.5153e-9 : (vdd > 1.23 ? 591.7978e-9 : 598.6183e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xtdc.vline)
.endif

.control
* measure the tank and set the sweep's drive from it
run
let half = v(vdd)[0] / 2
meas tran dco_first when v(ckv)=$&half rise=25
meas tran dco_last when v(ckv)=$&half rise=45
meas tran tp_top max v(tp) from=12n to=16n
meas tran tp_bottom min v(tp) from=12n to=16n
meas tran tn_top max v(tn) from=12n to=16n
meas tran tn_bottom min v(tn) from=12n to=16n
meas tran tp_early_top max v(tp) from=8n to=12n
meas tran tp_early_bottom min v(tp) from=8n to=12n
let dco_f_ghz = 20 / (dco_last - dco_first) / 1e9
let tank_amplitude_v = (tp_top - tp_bottom + tn_top - tn_bottom) / 4
let tank_mean_v = (tp_top + tp_bottom + tn_top + tn_bottom) / 4
let tank_early_v = (tp_early_top - tp_early_bottom) / 2
print dco_f_ghz tank_amplitude_v tank_mean_v tank_early_v
alterparam tank_run=0
alterparam tank_amplitude=$&tank_amplitude_v
alterparam tank_mean=$&tank_mean_v
reset
let supply = v(vdd)[0]
if supply < 1.17
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 23.8980n 0 20p
meas tran rail_0 find v(xtdc.vline) at=11.8612n
meas tran rail_1 find v(xtdc.vline) at=17.8271n
meas tran rail_2 find v(xtdc.vline) at=23.7980n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
else
if supply > 1.23
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 21.3655n 0 20p
meas tran rail_0 find v(xtdc.vline) at=10.3909n
meas tran rail_1 find v(xtdc.vline) at=15.8257n
meas tran rail_2 find v(xtdc.vline) at=21.2655n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
else
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 21.2283n 0 20p
meas tran rail_0 find v(xtdc.vline) at=10.3278n
meas tran rail_1 find v(xtdc.vline) at=15.7255n
meas tran rail_2 find v(xtdc.vline) at=21.1283n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
end
end

* sweep
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
