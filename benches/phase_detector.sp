* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {vdd}

* tank at 3.6 GHz, 0.4 V a side
vtp tp 0 sin(0.55 0.4 3.6e+09 0 0 0)
vtn tn 0 sin(0.55 0.4 3.6e+09 0 0 180)

* Crystal every 11, 8 and 7 DCO periods at ss, tt and ff, each crossing moved
* against the tank by the sweep, which is centred on the corner's switch.
.if (vdd < 1.17)
vphase phase 0 pwl(
+ 0.000p -0.999853 100.000p -1 1630.000p -0.5 3097.000p 0 4627.000p 0.5 6152.555p 1
+ 7682.555p 1.5 9208.111p 2 10738.111p 2.5 12268.666p 3 13798.666p 3.5 15329.222p 4
+ 16859.222p 4.5 18389.777p 5 19919.777p 5.5 21450.333p 6 22980.333p 6.5 24510.888p 7
+ 26040.888p 7.5 27571.444p 8 29101.444p 8.5 30632.000p 9 32162.000p 9.5 33692.555p 10
+ 35222.555p 10.5 36753.111p 11 38283.111p 11.5 39813.666p 12 41343.666p 12.5 42874.222p 13
+ 44404.222p 13.5 45934.777p 14 47464.777p 14.5 48995.333p 15 50525.333p 15.5 52055.888p 16
+ 53585.888p 16.5 55116.444p 17 56646.444p 17.5 58177.000p 18 59707.000p 18.5 61237.555p 19
+ 62767.555p 19.5 64298.111p 20 65828.111p 20.5 67358.666p 21 68888.666p 21.5 70419.222p 22
+ 71949.222p 22.5 73479.777p 23 75009.777p 23.5 76540.333p 24 78070.333p 24.5 79600.888p 25
+ 81130.888p 25.5 82661.444p 26 84191.444p 26.5 85722.000p 27 87252.000p 27.5 88778.111p 28
+ 90308.111p 28.5 91835.667p 29 93365.667p 29.5 94893.222p 30 96423.222p 30.5 97950.778p 31
+ 99480.778p 31.5 101008.333p 32 102538.333p 32.5 104065.889p 33 105595.889p 33.5 107123.444p 34
+ 108653.444p 34.5 110181.000p 35 111711.000p 35.5 113238.556p 36 114768.556p 36.5 116296.111p 37
+ 117826.111p 37.5 119353.667p 38 120883.667p 38.5 122411.222p 39 123941.222p 39.5 125468.778p 40
+ 126998.778p 40.5 128526.333p 41 130056.333p 41.5 131583.889p 42 133113.889p 42.5 134641.444p 43
+ 136171.444p 43.5 137699.000p 44 139229.000p 44.5 140756.556p 45 142286.556p 45.5 143814.111p 46
+ 145344.111p 46.5 146871.667p 47 148401.667p 47.5 149929.222p 48 151459.222p 48.5 152986.778p 49
+ 154516.778p 49.5 156044.333p 50 157574.333p 50.5 159101.889p 51 160631.889p 51.5 162159.444p 52
+ 163689.444p 52.5 165217.000p 53 166747.000p 53.5 168274.556p 54 169804.556p 54.5 171332.111p 55
+ 172862.111p 55.5 174389.667p 56 175919.667p 56.5 177447.222p 57 178977.222p 57.5 180504.778p 58
+ 182034.778p 58.5 183562.333p 59 185092.333p 59.5 186619.889p 60 188149.889p 60.5 189677.444p 61
+ 191207.444p 61.5 192735.000p 62 194265.000p 62.5 195792.556p 63 197322.556p 63.5 198850.111p 64
+ 200380.111p 64.5 201907.667p 65 203437.667p 65.5 204965.222p 66 206495.222p 66.5 208022.778p 67
+ 209552.778p 67.5 211080.333p 68 212610.333p 68.5 214137.889p 69 215667.889p 69.5 217195.444p 70
+ 218725.444p 70.5 220253.000p 71 221783.000p 71.5 223310.556p 72 224840.556p 72.5 226368.111p 73
+ 227898.111p 73.5 229425.667p 74 230955.667p 74.5 232483.222p 75 234013.222p 75.5 235540.778p 76
+ 237070.778p 76.5 238598.333p 77 240128.333p 77.5 241655.889p 78 243185.889p 78.5 244713.444p 79
+ 246243.444p 79.5 247771.000p 80 249301.000p 80.5 250828.556p 81 252358.556p 81.5 253886.111p 82
+ 255416.111p 82.5 256943.667p 83 258473.667p 83.5 260004.222p 84 261534.222p 84.5 263064.778p 85
+ 264594.778p 85.5 266125.333p 86 267655.333p 86.5 269185.889p 87 270715.889p 87.5 272246.444p 88
+ 273776.444p 88.5 275307.000p 89 276837.000p 89.5 278367.556p 90 279897.556p 90.5 281428.111p 91
+ 282958.111p 91.5 284488.667p 92 286018.667p 92.5 287549.222p 93 289079.222p 93.5 290609.778p 94
+ 292139.778p 94.5 293670.333p 95 295200.333p 95.5 296730.889p 96 298260.889p 96.5 299791.444p 97
+ 301321.444p 97.5 302852.000p 98 304382.000p 98.5 305912.556p 99 307442.556p 99.5 308973.111p 100
+ 310503.111p 100.5 312033.667p 101 313563.667p 101.5 315094.222p 102 316624.222p 102.5 318154.778p 103
+ 319684.778p 103.5 321215.333p 104 322745.333p 104.5 324275.889p 105 325805.889p 105.5 327336.444p 106
+ 328866.444p 106.5 330397.000p 107 331927.000p 107.5 333457.556p 108 334987.556p 108.5 336513.667p 109
+ 338043.667p 109.5 341713.667p 109.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1.00232 100.000p -1 1050.000p -0.5 1801.888p 0 2751.888p 0.5 3746.333p 1
+ 4696.333p 1.5 5690.777p 2 6640.777p 2.5 7640.222p 3 8590.222p 3.5 9589.666p 4
+ 10539.666p 4.5 11539.111p 5 12489.111p 5.5 13488.555p 6 14438.555p 6.5 15438.000p 7
+ 16388.000p 7.5 17387.444p 8 18337.444p 8.5 19336.888p 9 20286.888p 9.5 21286.333p 10
+ 22236.333p 10.5 23235.777p 11 24185.777p 11.5 25185.222p 12 26135.222p 12.5 27134.666p 13
+ 28084.666p 13.5 29084.111p 14 30034.111p 14.5 31033.555p 15 31983.555p 15.5 32983.000p 16
+ 33933.000p 16.5 34932.444p 17 35882.444p 17.5 36881.888p 18 37831.888p 18.5 38831.333p 19
+ 39781.333p 19.5 40780.777p 20 41730.777p 20.5 42730.222p 21 43680.222p 21.5 44679.666p 22
+ 45629.666p 22.5 46629.111p 23 47579.111p 23.5 48578.555p 24 49528.555p 24.5 50528.000p 25
+ 51478.000p 25.5 52477.444p 26 53427.444p 26.5 54426.888p 27 55376.888p 27.5 56371.889p 28
+ 57321.889p 28.5 58318.333p 29 59268.333p 29.5 60264.778p 30 61214.778p 30.5 62211.222p 31
+ 63161.222p 31.5 64157.667p 32 65107.667p 32.5 66104.111p 33 67054.111p 33.5 68050.556p 34
+ 69000.556p 34.5 69997.000p 35 70947.000p 35.5 71943.444p 36 72893.444p 36.5 73889.889p 37
+ 74839.889p 37.5 75836.333p 38 76786.333p 38.5 77782.778p 39 78732.778p 39.5 79729.222p 40
+ 80679.222p 40.5 81675.667p 41 82625.667p 41.5 83622.111p 42 84572.111p 42.5 85568.556p 43
+ 86518.556p 43.5 87515.000p 44 88465.000p 44.5 89461.444p 45 90411.444p 45.5 91407.889p 46
+ 92357.889p 46.5 93354.333p 47 94304.333p 47.5 95300.778p 48 96250.778p 48.5 97247.222p 49
+ 98197.222p 49.5 99193.667p 50 100143.667p 50.5 101140.111p 51 102090.111p 51.5 103086.556p 52
+ 104036.556p 52.5 105033.000p 53 105983.000p 53.5 106979.444p 54 107929.444p 54.5 108925.889p 55
+ 109875.889p 55.5 110872.333p 56 111822.333p 56.5 112818.778p 57 113768.778p 57.5 114765.222p 58
+ 115715.222p 58.5 116711.667p 59 117661.667p 59.5 118658.111p 60 119608.111p 60.5 120604.556p 61
+ 121554.556p 61.5 122551.000p 62 123501.000p 62.5 124497.444p 63 125447.444p 63.5 126443.889p 64
+ 127393.889p 64.5 128390.333p 65 129340.333p 65.5 130336.778p 66 131286.778p 66.5 132283.222p 67
+ 133233.222p 67.5 134229.667p 68 135179.667p 68.5 136176.111p 69 137126.111p 69.5 138122.556p 70
+ 139072.556p 70.5 140069.000p 71 141019.000p 71.5 142015.444p 72 142965.444p 72.5 143961.889p 73
+ 144911.889p 73.5 145908.333p 74 146858.333p 74.5 147854.778p 75 148804.778p 75.5 149801.222p 76
+ 150751.222p 76.5 151747.667p 77 152697.667p 77.5 153694.111p 78 154644.111p 78.5 155640.556p 79
+ 156590.556p 79.5 157587.000p 80 158537.000p 80.5 159533.444p 81 160483.444p 81.5 161479.889p 82
+ 162429.889p 82.5 163426.333p 83 164376.333p 83.5 165375.778p 84 166325.778p 84.5 167325.222p 85
+ 168275.222p 85.5 169274.667p 86 170224.667p 86.5 171224.111p 87 172174.111p 87.5 173173.556p 88
+ 174123.556p 88.5 175123.000p 89 176073.000p 89.5 177072.444p 90 178022.444p 90.5 179021.889p 91
+ 179971.889p 91.5 180971.333p 92 181921.333p 92.5 182920.778p 93 183870.778p 93.5 184870.222p 94
+ 185820.222p 94.5 186819.667p 95 187769.667p 95.5 188769.111p 96 189719.111p 96.5 190718.556p 97
+ 191668.556p 97.5 192668.000p 98 193618.000p 98.5 194617.444p 99 195567.444p 99.5 196566.889p 100
+ 197516.889p 100.5 198516.333p 101 199466.333p 101.5 200465.778p 102 201415.778p 102.5 202415.222p 103
+ 203365.222p 103.5 204364.667p 104 205314.667p 104.5 206314.111p 105 207264.111p 105.5 208263.556p 106
+ 209213.556p 106.5 210213.000p 107 211163.000p 107.5 212162.444p 108 213112.444p 108.5 214107.445p 109
+ 215057.445p 109.5 217907.445p 109.9)
.else
vphase phase 0 pwl(
+ 0.000p -1.01014 100.000p -1 1100.000p -0.5 2055.666p 0 3055.666p 0.5 4277.888p 1
+ 5277.888p 1.5 6500.111p 2 7500.111p 2.5 8727.333p 3 9727.333p 3.5 10954.555p 4
+ 11954.555p 4.5 13181.777p 5 14181.777p 5.5 15409.000p 6 16409.000p 6.5 17636.222p 7
+ 18636.222p 7.5 19863.444p 8 20863.444p 8.5 22090.666p 9 23090.666p 9.5 24317.888p 10
+ 25317.888p 10.5 26545.111p 11 27545.111p 11.5 28772.333p 12 29772.333p 12.5 30999.555p 13
+ 31999.555p 13.5 33226.777p 14 34226.777p 14.5 35454.000p 15 36454.000p 15.5 37681.222p 16
+ 38681.222p 16.5 39908.444p 17 40908.444p 17.5 42135.666p 18 43135.666p 18.5 44362.888p 19
+ 45362.888p 19.5 46590.111p 20 47590.111p 20.5 48817.333p 21 49817.333p 21.5 51044.555p 22
+ 52044.555p 22.5 53271.777p 23 54271.777p 23.5 55499.000p 24 56499.000p 24.5 57726.222p 25
+ 58726.222p 25.5 59953.444p 26 60953.444p 26.5 62180.666p 27 63180.666p 27.5 64403.444p 28
+ 65403.444p 28.5 66627.667p 29 67627.667p 29.5 68851.889p 30 69851.889p 30.5 71076.111p 31
+ 72076.111p 31.5 73300.333p 32 74300.333p 32.5 75524.556p 33 76524.556p 33.5 77748.778p 34
+ 78748.778p 34.5 79973.000p 35 80973.000p 35.5 82197.222p 36 83197.222p 36.5 84421.444p 37
+ 85421.444p 37.5 86645.667p 38 87645.667p 38.5 88869.889p 39 89869.889p 39.5 91094.111p 40
+ 92094.111p 40.5 93318.333p 41 94318.333p 41.5 95542.556p 42 96542.556p 42.5 97766.778p 43
+ 98766.778p 43.5 99991.000p 44 100991.000p 44.5 102215.222p 45 103215.222p 45.5 104439.444p 46
+ 105439.444p 46.5 106663.667p 47 107663.667p 47.5 108887.889p 48 109887.889p 48.5 111112.111p 49
+ 112112.111p 49.5 113336.333p 50 114336.333p 50.5 115560.556p 51 116560.556p 51.5 117784.778p 52
+ 118784.778p 52.5 120009.000p 53 121009.000p 53.5 122233.222p 54 123233.222p 54.5 124457.444p 55
+ 125457.444p 55.5 126681.667p 56 127681.667p 56.5 128905.889p 57 129905.889p 57.5 131130.111p 58
+ 132130.111p 58.5 133354.333p 59 134354.333p 59.5 135578.556p 60 136578.556p 60.5 137802.778p 61
+ 138802.778p 61.5 140027.000p 62 141027.000p 62.5 142251.222p 63 143251.222p 63.5 144475.444p 64
+ 145475.444p 64.5 146699.667p 65 147699.667p 65.5 148923.889p 66 149923.889p 66.5 151148.111p 67
+ 152148.111p 67.5 153372.333p 68 154372.333p 68.5 155596.556p 69 156596.556p 69.5 157820.778p 70
+ 158820.778p 70.5 160045.000p 71 161045.000p 71.5 162269.222p 72 163269.222p 72.5 164493.444p 73
+ 165493.444p 73.5 166717.667p 74 167717.667p 74.5 168941.889p 75 169941.889p 75.5 171166.111p 76
+ 172166.111p 76.5 173390.333p 77 174390.333p 77.5 175614.556p 78 176614.556p 78.5 177838.778p 79
+ 178838.778p 79.5 180063.000p 80 181063.000p 80.5 182287.222p 81 183287.222p 81.5 184511.444p 82
+ 185511.444p 82.5 186735.667p 83 187735.667p 83.5 188962.889p 84 189962.889p 84.5 191190.111p 85
+ 192190.111p 85.5 193417.333p 86 194417.333p 86.5 195644.556p 87 196644.556p 87.5 197871.778p 88
+ 198871.778p 88.5 200099.000p 89 201099.000p 89.5 202326.222p 90 203326.222p 90.5 204553.444p 91
+ 205553.444p 91.5 206780.667p 92 207780.667p 92.5 209007.889p 93 210007.889p 93.5 211235.111p 94
+ 212235.111p 94.5 213462.333p 95 214462.333p 95.5 215689.556p 96 216689.556p 96.5 217916.778p 97
+ 218916.778p 97.5 220144.000p 98 221144.000p 98.5 222371.222p 99 223371.222p 99.5 224598.444p 100
+ 225598.444p 100.5 226825.667p 101 227825.667p 101.5 229052.889p 102 230052.889p 102.5 231280.111p 103
+ 232280.111p 103.5 233507.333p 104 234507.333p 104.5 235734.556p 105 236734.556p 105.5 237961.778p 106
+ 238961.778p 106.5 240189.000p 107 241189.000p 107.5 242416.222p 108 243416.222p 108.5 244639.000p 109
+ 245639.000p 109.5 249239.000p 109.9)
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

.tran 20p {vdd < 1.17 ? 341.7137e-9 : (vdd > 1.23 ? 217.9074e-9 : 249.2390e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
