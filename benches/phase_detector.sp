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
+ 0.000p -0.999853 100.000p -1 1630.000p -0.5 3143.000p 0 4673.000p 0.5 6198.555p 1
+ 7728.555p 1.5 9254.111p 2 10784.111p 2.5 12314.666p 3 13844.666p 3.5 15375.222p 4
+ 16905.222p 4.5 18435.777p 5 19965.777p 5.5 21496.333p 6 23026.333p 6.5 24556.888p 7
+ 26086.888p 7.5 27617.444p 8 29147.444p 8.5 30678.000p 9 32208.000p 9.5 33738.555p 10
+ 35268.555p 10.5 36799.111p 11 38329.111p 11.5 39859.666p 12 41389.666p 12.5 42920.222p 13
+ 44450.222p 13.5 45980.777p 14 47510.777p 14.5 49041.333p 15 50571.333p 15.5 52101.888p 16
+ 53631.888p 16.5 55162.444p 17 56692.444p 17.5 58223.000p 18 59753.000p 18.5 61283.555p 19
+ 62813.555p 19.5 64344.111p 20 65874.111p 20.5 67404.666p 21 68934.666p 21.5 70465.222p 22
+ 71995.222p 22.5 73525.777p 23 75055.777p 23.5 76586.333p 24 78116.333p 24.5 79646.888p 25
+ 81176.888p 25.5 82707.444p 26 84237.444p 26.5 85768.000p 27 87298.000p 27.5 88824.111p 28
+ 90354.111p 28.5 91881.667p 29 93411.667p 29.5 94939.222p 30 96469.222p 30.5 97996.778p 31
+ 99526.778p 31.5 101054.333p 32 102584.333p 32.5 104111.889p 33 105641.889p 33.5 107169.444p 34
+ 108699.444p 34.5 110227.000p 35 111757.000p 35.5 113284.556p 36 114814.556p 36.5 116342.111p 37
+ 117872.111p 37.5 119399.667p 38 120929.667p 38.5 122457.222p 39 123987.222p 39.5 125514.778p 40
+ 127044.778p 40.5 128572.333p 41 130102.333p 41.5 131629.889p 42 133159.889p 42.5 134687.444p 43
+ 136217.444p 43.5 137745.000p 44 139275.000p 44.5 140802.556p 45 142332.556p 45.5 143860.111p 46
+ 145390.111p 46.5 146917.667p 47 148447.667p 47.5 149975.222p 48 151505.222p 48.5 153032.778p 49
+ 154562.778p 49.5 156090.333p 50 157620.333p 50.5 159147.889p 51 160677.889p 51.5 162205.444p 52
+ 163735.444p 52.5 165263.000p 53 166793.000p 53.5 168320.556p 54 169850.556p 54.5 171378.111p 55
+ 172908.111p 55.5 174435.667p 56 175965.667p 56.5 177493.222p 57 179023.222p 57.5 180550.778p 58
+ 182080.778p 58.5 183608.333p 59 185138.333p 59.5 186665.889p 60 188195.889p 60.5 189723.444p 61
+ 191253.444p 61.5 192781.000p 62 194311.000p 62.5 195838.556p 63 197368.556p 63.5 198896.111p 64
+ 200426.111p 64.5 201953.667p 65 203483.667p 65.5 205011.222p 66 206541.222p 66.5 208068.778p 67
+ 209598.778p 67.5 211126.333p 68 212656.333p 68.5 214183.889p 69 215713.889p 69.5 217241.444p 70
+ 218771.444p 70.5 220299.000p 71 221829.000p 71.5 223356.556p 72 224886.556p 72.5 226414.111p 73
+ 227944.111p 73.5 229471.667p 74 231001.667p 74.5 232529.222p 75 234059.222p 75.5 235586.778p 76
+ 237116.778p 76.5 238644.333p 77 240174.333p 77.5 241701.889p 78 243231.889p 78.5 244759.444p 79
+ 246289.444p 79.5 247817.000p 80 249347.000p 80.5 250874.556p 81 252404.556p 81.5 253932.111p 82
+ 255462.111p 82.5 256989.667p 83 258519.667p 83.5 260050.222p 84 261580.222p 84.5 263110.778p 85
+ 264640.778p 85.5 266171.333p 86 267701.333p 86.5 269231.889p 87 270761.889p 87.5 272292.444p 88
+ 273822.444p 88.5 275353.000p 89 276883.000p 89.5 278413.556p 90 279943.556p 90.5 281474.111p 91
+ 283004.111p 91.5 284534.667p 92 286064.667p 92.5 287595.222p 93 289125.222p 93.5 290655.778p 94
+ 292185.778p 94.5 293716.333p 95 295246.333p 95.5 296776.889p 96 298306.889p 96.5 299837.444p 97
+ 301367.444p 97.5 302898.000p 98 304428.000p 98.5 305958.556p 99 307488.556p 99.5 309019.111p 100
+ 310549.111p 100.5 312079.667p 101 313609.667p 101.5 315140.222p 102 316670.222p 102.5 318200.778p 103
+ 319730.778p 103.5 321261.333p 104 322791.333p 104.5 324321.889p 105 325851.889p 105.5 327382.444p 106
+ 328912.444p 106.5 330443.000p 107 331973.000p 107.5 333503.556p 108 335033.556p 108.5 336559.667p 109
+ 338089.667p 109.5 341759.667p 109.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1.00232 100.000p -1 1050.000p -0.5 1789.888p 0 2739.888p 0.5 3734.333p 1
+ 4684.333p 1.5 5678.777p 2 6628.777p 2.5 7628.222p 3 8578.222p 3.5 9577.666p 4
+ 10527.666p 4.5 11527.111p 5 12477.111p 5.5 13476.555p 6 14426.555p 6.5 15426.000p 7
+ 16376.000p 7.5 17375.444p 8 18325.444p 8.5 19324.888p 9 20274.888p 9.5 21274.333p 10
+ 22224.333p 10.5 23223.777p 11 24173.777p 11.5 25173.222p 12 26123.222p 12.5 27122.666p 13
+ 28072.666p 13.5 29072.111p 14 30022.111p 14.5 31021.555p 15 31971.555p 15.5 32971.000p 16
+ 33921.000p 16.5 34920.444p 17 35870.444p 17.5 36869.888p 18 37819.888p 18.5 38819.333p 19
+ 39769.333p 19.5 40768.777p 20 41718.777p 20.5 42718.222p 21 43668.222p 21.5 44667.666p 22
+ 45617.666p 22.5 46617.111p 23 47567.111p 23.5 48566.555p 24 49516.555p 24.5 50516.000p 25
+ 51466.000p 25.5 52465.444p 26 53415.444p 26.5 54414.888p 27 55364.888p 27.5 56359.889p 28
+ 57309.889p 28.5 58306.333p 29 59256.333p 29.5 60252.778p 30 61202.778p 30.5 62199.222p 31
+ 63149.222p 31.5 64145.667p 32 65095.667p 32.5 66092.111p 33 67042.111p 33.5 68038.556p 34
+ 68988.556p 34.5 69985.000p 35 70935.000p 35.5 71931.444p 36 72881.444p 36.5 73877.889p 37
+ 74827.889p 37.5 75824.333p 38 76774.333p 38.5 77770.778p 39 78720.778p 39.5 79717.222p 40
+ 80667.222p 40.5 81663.667p 41 82613.667p 41.5 83610.111p 42 84560.111p 42.5 85556.556p 43
+ 86506.556p 43.5 87503.000p 44 88453.000p 44.5 89449.444p 45 90399.444p 45.5 91395.889p 46
+ 92345.889p 46.5 93342.333p 47 94292.333p 47.5 95288.778p 48 96238.778p 48.5 97235.222p 49
+ 98185.222p 49.5 99181.667p 50 100131.667p 50.5 101128.111p 51 102078.111p 51.5 103074.556p 52
+ 104024.556p 52.5 105021.000p 53 105971.000p 53.5 106967.444p 54 107917.444p 54.5 108913.889p 55
+ 109863.889p 55.5 110860.333p 56 111810.333p 56.5 112806.778p 57 113756.778p 57.5 114753.222p 58
+ 115703.222p 58.5 116699.667p 59 117649.667p 59.5 118646.111p 60 119596.111p 60.5 120592.556p 61
+ 121542.556p 61.5 122539.000p 62 123489.000p 62.5 124485.444p 63 125435.444p 63.5 126431.889p 64
+ 127381.889p 64.5 128378.333p 65 129328.333p 65.5 130324.778p 66 131274.778p 66.5 132271.222p 67
+ 133221.222p 67.5 134217.667p 68 135167.667p 68.5 136164.111p 69 137114.111p 69.5 138110.556p 70
+ 139060.556p 70.5 140057.000p 71 141007.000p 71.5 142003.444p 72 142953.444p 72.5 143949.889p 73
+ 144899.889p 73.5 145896.333p 74 146846.333p 74.5 147842.778p 75 148792.778p 75.5 149789.222p 76
+ 150739.222p 76.5 151735.667p 77 152685.667p 77.5 153682.111p 78 154632.111p 78.5 155628.556p 79
+ 156578.556p 79.5 157575.000p 80 158525.000p 80.5 159521.444p 81 160471.444p 81.5 161467.889p 82
+ 162417.889p 82.5 163414.333p 83 164364.333p 83.5 165363.778p 84 166313.778p 84.5 167313.222p 85
+ 168263.222p 85.5 169262.667p 86 170212.667p 86.5 171212.111p 87 172162.111p 87.5 173161.556p 88
+ 174111.556p 88.5 175111.000p 89 176061.000p 89.5 177060.444p 90 178010.444p 90.5 179009.889p 91
+ 179959.889p 91.5 180959.333p 92 181909.333p 92.5 182908.778p 93 183858.778p 93.5 184858.222p 94
+ 185808.222p 94.5 186807.667p 95 187757.667p 95.5 188757.111p 96 189707.111p 96.5 190706.556p 97
+ 191656.556p 97.5 192656.000p 98 193606.000p 98.5 194605.444p 99 195555.444p 99.5 196554.889p 100
+ 197504.889p 100.5 198504.333p 101 199454.333p 101.5 200453.778p 102 201403.778p 102.5 202403.222p 103
+ 203353.222p 103.5 204352.667p 104 205302.667p 104.5 206302.111p 105 207252.111p 105.5 208251.556p 106
+ 209201.556p 106.5 210201.000p 107 211151.000p 107.5 212150.444p 108 213100.444p 108.5 214095.445p 109
+ 215045.445p 109.5 217895.445p 109.9)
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

.tran 20p {vdd < 1.17 ? 341.7597e-9 : (vdd > 1.23 ? 217.8954e-9 : 249.2390e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
