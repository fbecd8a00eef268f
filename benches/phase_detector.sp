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
+ 16227.826p 1.5 18027.068p 2 22193.735p 2.5 23998.977p 3 28165.644p 3.5 29970.886p 4
+ 34137.553p 4.5 35942.796p 5 40109.462p 5.5 41914.705p 6 46081.371p 6.5 47886.614p 7
+ 52053.280p 7.5 53858.523p 8 58025.189p 8.5 59830.432p 9 63997.099p 9.5 65802.341p 10
+ 69969.008p 10.5 71774.250p 11 75940.917p 11.5 77746.159p 12 81912.826p 12.5 83718.068p 13
+ 87884.735p 13.5 89689.977p 14 93856.644p 14.5 95661.886p 15 99828.553p 15.5 101633.796p 16
+ 105800.462p 16.5 107605.705p 17 111772.371p 17.5 113577.614p 18 117744.280p 18.5 119549.523p 19
+ 123716.189p 19.5 125521.432p 20 129688.099p 20.5 131493.341p 21 135660.008p 21.5 137465.250p 22
+ 141631.917p 22.5 143437.159p 23 147603.826p 23.5 149406.727p 24 153573.394p 24.5 155376.636p 25
+ 159543.303p 25.5 161346.545p 26 165513.212p 26.5 167316.455p 27 171483.121p 27.5 173286.364p 28
+ 177453.030p 28.5 179256.273p 29 183422.939p 29.5 185226.182p 30 189392.848p 30.5 191196.091p 31
+ 195362.758p 31.5 197166.000p 32 201332.667p 32.5 203135.909p 33 207302.576p 33.5 209105.818p 34
+ 213272.485p 34.5 215075.727p 35 219242.394p 35.5 221045.636p 36 225212.303p 36.5 227015.545p 37
+ 231182.212p 37.5 232985.455p 38 237152.121p 38.5 238955.364p 39 243122.030p 39.5 244925.273p 40
+ 249091.939p 40.5 250895.182p 41 255061.848p 41.5 256865.091p 42 261031.758p 42.5 262835.000p 43
+ 267001.667p 43.5 268804.909p 44 272971.576p 44.5 274774.818p 45 278941.485p 45.5 280744.727p 46
+ 284911.394p 46.5 286714.636p 47 290881.303p 47.5 292684.545p 48 296851.212p 48.5 298654.455p 49
+ 302821.121p 49.5 304624.364p 50 308791.030p 50.5 310594.273p 51 314760.939p 51.5 316564.182p 52
+ 320730.848p 52.5 322536.091p 53 326702.758p 53.5 328508.000p 54 332674.667p 54.5 334479.909p 55
+ 338646.576p 55.5 340451.818p 56 344618.485p 56.5 346423.727p 57 350590.394p 57.5 352395.636p 58
+ 356562.303p 58.5 358367.545p 59 362534.212p 59.5 364339.455p 60 368506.121p 60.5 370311.364p 61
+ 374478.030p 61.5 376283.273p 62 380449.939p 62.5 382255.182p 63 386421.848p 63.5 388227.091p 64
+ 392393.758p 64.5 394199.000p 65 398365.667p 65.5 400170.909p 66 404337.576p 66.5 406142.818p 67
+ 410309.485p 67.5 412114.727p 68 416281.394p 68.5 418086.636p 69 422253.303p 69.5 424058.545p 70
+ 428225.212p 70.5 430030.455p 71 434197.121p 71.5 436002.364p 72 440169.030p 72.5 441974.273p 73
+ 446140.939p 73.5 447941.841p 74 452108.507p 74.5 452708.507p 74.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -0.944866 100.000p -1 4266.667p -0.5 5156.153p 0 9322.819p 0.5 10590.935p 1
+ 14757.602p 1.5 16025.718p 2 20192.384p 2.5 21466.500p 3 25633.167p 3.5 26907.283p 4
+ 31073.950p 4.5 32348.066p 5 36514.732p 5.5 37788.848p 6 41955.515p 6.5 43229.631p 7
+ 47396.298p 7.5 48670.413p 8 52837.080p 8.5 54111.196p 9 58277.863p 9.5 59551.979p 10
+ 63718.645p 10.5 64992.761p 11 69159.428p 11.5 70433.544p 12 74600.211p 12.5 75874.327p 13
+ 80040.993p 13.5 81315.109p 14 85481.776p 14.5 86755.892p 15 90922.558p 15.5 92196.674p 16
+ 96363.341p 16.5 97637.457p 17 101804.124p 17.5 103078.240p 18 107244.906p 18.5 108519.022p 19
+ 112685.689p 19.5 113959.805p 20 118126.471p 20.5 119400.587p 21 123567.254p 21.5 124841.370p 22
+ 129008.037p 22.5 130277.783p 23 134444.449p 23.5 135716.565p 24 139883.232p 24.5 141155.348p 25
+ 145322.014p 25.5 146594.130p 26 150760.797p 26.5 152032.913p 27 156199.580p 27.5 157471.696p 28
+ 161638.362p 28.5 162910.478p 29 167077.145p 29.5 168349.261p 30 172515.928p 30.5 173788.043p 31
+ 177954.710p 31.5 179226.826p 32 183393.493p 32.5 184665.609p 33 188832.275p 33.5 190104.391p 34
+ 194271.058p 34.5 195543.174p 35 199709.841p 35.5 200981.957p 36 205148.623p 36.5 206420.739p 37
+ 210587.406p 37.5 211859.522p 38 216026.188p 38.5 217298.304p 39 221464.971p 39.5 222737.087p 40
+ 226903.754p 40.5 228175.870p 41 232342.536p 41.5 233614.652p 42 237781.319p 42.5 239053.435p 43
+ 243220.101p 43.5 244492.217p 44 248658.884p 44.5 249931.000p 45 254097.667p 45.5 255369.783p 46
+ 259536.449p 46.5 260808.565p 47 264975.232p 47.5 266247.348p 48 270414.014p 48.5 271686.130p 49
+ 275852.797p 49.5 277124.913p 50 281291.580p 50.5 282563.696p 51 286730.362p 51.5 288004.478p 52
+ 292171.145p 52.5 293445.261p 53 297611.928p 53.5 298886.043p 54 303052.710p 54.5 304326.826p 55
+ 308493.493p 55.5 309767.609p 56 313934.275p 56.5 315208.391p 57 319375.058p 57.5 320649.174p 58
+ 324815.841p 58.5 326089.957p 59 330256.623p 59.5 331530.739p 60 335697.406p 60.5 336971.522p 61
+ 341138.188p 61.5 342412.304p 62 346578.971p 62.5 347853.087p 63 352019.754p 63.5 353293.870p 64
+ 357460.536p 64.5 358734.652p 65 362901.319p 65.5 364175.435p 66 368342.101p 66.5 369616.217p 67
+ 373782.884p 67.5 375057.000p 68 379223.667p 68.5 380497.783p 69 384664.449p 69.5 385938.565p 70
+ 390105.232p 70.5 391378.978p 71 395545.644p 71.5 396145.644p 71.9)
.else
vphase phase 0 pwl(
+ 0.000p -0.943731 100.000p -1 4266.667p -0.5 5130.068p 0 9296.735p 0.5 10527.796p 1
+ 14694.462p 1.5 15925.523p 2 20092.189p 2.5 21329.250p 3 25495.917p 3.5 26732.977p 4
+ 30899.644p 4.5 32136.705p 5 36303.371p 5.5 37540.432p 6 41707.099p 6.5 42944.159p 7
+ 47110.826p 7.5 48347.886p 8 52514.553p 8.5 53751.614p 9 57918.280p 9.5 59155.341p 10
+ 63322.008p 10.5 64559.068p 11 68725.735p 11.5 69962.796p 12 74129.462p 12.5 75366.523p 13
+ 79533.189p 13.5 80770.250p 14 84936.917p 14.5 86173.977p 15 90340.644p 15.5 91577.705p 16
+ 95744.371p 16.5 96981.432p 17 101148.099p 17.5 102385.159p 18 106551.826p 18.5 107788.886p 19
+ 111955.553p 19.5 113192.614p 20 117359.280p 20.5 118596.341p 21 122763.008p 21.5 124000.068p 22
+ 128166.735p 22.5 129403.796p 23 133570.462p 23.5 134805.182p 24 138971.848p 24.5 140206.909p 25
+ 144373.576p 25.5 145608.636p 26 149775.303p 26.5 151010.364p 27 155177.030p 27.5 156412.091p 28
+ 160578.758p 28.5 161813.818p 29 165980.485p 29.5 167215.545p 30 171382.212p 30.5 172617.273p 31
+ 176783.939p 31.5 178019.000p 32 182185.667p 32.5 183420.727p 33 187587.394p 33.5 188822.455p 34
+ 192989.121p 34.5 194224.182p 35 198390.848p 35.5 199625.909p 36 203792.576p 36.5 205027.636p 37
+ 209194.303p 37.5 210429.364p 38 214596.030p 38.5 215831.091p 39 219997.758p 39.5 221232.818p 40
+ 225399.485p 40.5 226634.545p 41 230801.212p 41.5 232036.273p 42 236202.939p 42.5 237438.000p 43
+ 241604.667p 43.5 242839.727p 44 247006.394p 44.5 248241.455p 45 252408.121p 45.5 253643.182p 46
+ 257809.848p 46.5 259044.909p 47 263211.576p 47.5 264446.636p 48 268613.303p 48.5 269848.364p 49
+ 274015.030p 49.5 275250.091p 50 279416.758p 50.5 280651.818p 51 284818.485p 51.5 286053.545p 52
+ 290220.212p 52.5 291457.273p 53 295623.939p 53.5 296861.000p 54 301027.667p 54.5 302264.727p 55
+ 306431.394p 55.5 307668.455p 56 311835.121p 56.5 313072.182p 57 317238.848p 57.5 318475.909p 58
+ 322642.576p 58.5 323879.636p 59 328046.303p 59.5 329283.364p 60 333450.030p 60.5 334687.091p 61
+ 338853.758p 61.5 340090.818p 62 344257.485p 62.5 345494.545p 63 349661.212p 63.5 350898.273p 64
+ 355064.939p 64.5 356302.000p 65 360468.667p 65.5 361705.727p 66 365872.394p 66.5 367109.455p 67
+ 371276.121p 67.5 372513.182p 68 376679.848p 68.5 377916.909p 69 382083.576p 69.5 383320.636p 70
+ 387487.303p 70.5 388724.364p 71 392891.030p 71.5 394128.091p 72 398294.758p 72.5 399531.818p 73
+ 403698.485p 73.5 404931.204p 74 409097.871p 74.5 409697.871p 74.9)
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
.tran 20p {vdd < 1.17 ? 452.7085e-9 : (vdd > 1.23 ? 396.1456e-9 : 409.6979e-9)} 0 20p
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
tran 20p 23.8990n 0 20p
meas tran rail_0 find v(xtdc.vline) at=11.8612n
meas tran rail_1 find v(xtdc.vline) at=17.8271n
meas tran rail_2 find v(xtdc.vline) at=23.7990n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
else
if supply > 1.23
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 21.3665n 0 20p
meas tran rail_0 find v(xtdc.vline) at=10.3909n
meas tran rail_1 find v(xtdc.vline) at=15.8257n
meas tran rail_2 find v(xtdc.vline) at=21.2665n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
else
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 21.2293n 0 20p
meas tran rail_0 find v(xtdc.vline) at=10.3278n
meas tran rail_1 find v(xtdc.vline) at=15.7255n
meas tran rail_2 find v(xtdc.vline) at=21.1293n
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
