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
+ 0.000p -0.999853 100.000p -1 1630.000p -0.5 3165.000p 0 4695.000p 0.5 6220.555p 1
+ 7750.555p 1.5 9276.111p 2 10806.111p 2.5 12336.666p 3 13866.666p 3.5 15397.222p 4
+ 16927.222p 4.5 18457.777p 5 19987.777p 5.5 21518.333p 6 23048.333p 6.5 24578.888p 7
+ 26108.888p 7.5 27639.444p 8 29169.444p 8.5 30700.000p 9 32230.000p 9.5 33760.555p 10
+ 35290.555p 10.5 36821.111p 11 38351.111p 11.5 39881.666p 12 41411.666p 12.5 42942.222p 13
+ 44472.222p 13.5 46002.777p 14 47532.777p 14.5 49063.333p 15 50593.333p 15.5 52123.888p 16
+ 53653.888p 16.5 55184.444p 17 56714.444p 17.5 58245.000p 18 59775.000p 18.5 61305.555p 19
+ 62835.555p 19.5 64366.111p 20 65896.111p 20.5 67426.666p 21 68956.666p 21.5 70487.222p 22
+ 72017.222p 22.5 73547.777p 23 75077.777p 23.5 76608.333p 24 78138.333p 24.5 79668.888p 25
+ 81198.888p 25.5 82729.444p 26 84259.444p 26.5 85790.000p 27 87320.000p 27.5 88846.111p 28
+ 90376.111p 28.5 91903.667p 29 93433.667p 29.5 94961.222p 30 96491.222p 30.5 98018.778p 31
+ 99548.778p 31.5 101076.333p 32 102606.333p 32.5 104133.889p 33 105663.889p 33.5 107191.444p 34
+ 108721.444p 34.5 110249.000p 35 111779.000p 35.5 113306.556p 36 114836.556p 36.5 116364.111p 37
+ 117894.111p 37.5 119421.667p 38 120951.667p 38.5 122479.222p 39 124009.222p 39.5 125536.778p 40
+ 127066.778p 40.5 128594.333p 41 130124.333p 41.5 131651.889p 42 133181.889p 42.5 134709.444p 43
+ 136239.444p 43.5 137767.000p 44 139297.000p 44.5 140824.556p 45 142354.556p 45.5 143882.111p 46
+ 145412.111p 46.5 146939.667p 47 148469.667p 47.5 149997.222p 48 151527.222p 48.5 153054.778p 49
+ 154584.778p 49.5 156112.333p 50 157642.333p 50.5 159169.889p 51 160699.889p 51.5 162227.444p 52
+ 163757.444p 52.5 165285.000p 53 166815.000p 53.5 168342.556p 54 169872.556p 54.5 171400.111p 55
+ 172930.111p 55.5 174457.667p 56 175987.667p 56.5 177515.222p 57 179045.222p 57.5 180572.778p 58
+ 182102.778p 58.5 183630.333p 59 185160.333p 59.5 186687.889p 60 188217.889p 60.5 189745.444p 61
+ 191275.444p 61.5 192803.000p 62 194333.000p 62.5 195860.556p 63 197390.556p 63.5 198918.111p 64
+ 200448.111p 64.5 201975.667p 65 203505.667p 65.5 205033.222p 66 206563.222p 66.5 208090.778p 67
+ 209620.778p 67.5 211148.333p 68 212678.333p 68.5 214205.889p 69 215735.889p 69.5 217263.444p 70
+ 218793.444p 70.5 220321.000p 71 221851.000p 71.5 223378.556p 72 224908.556p 72.5 226436.111p 73
+ 227966.111p 73.5 229493.667p 74 231023.667p 74.5 232551.222p 75 234081.222p 75.5 235608.778p 76
+ 237138.778p 76.5 238666.333p 77 240196.333p 77.5 241723.889p 78 243253.889p 78.5 244781.444p 79
+ 246311.444p 79.5 247839.000p 80 249369.000p 80.5 250896.556p 81 252426.556p 81.5 253954.111p 82
+ 255484.111p 82.5 257011.667p 83 258541.667p 83.5 260072.222p 84 261602.222p 84.5 263132.778p 85
+ 264662.778p 85.5 266193.333p 86 267723.333p 86.5 269253.889p 87 270783.889p 87.5 272314.444p 88
+ 273844.444p 88.5 275375.000p 89 276905.000p 89.5 278435.556p 90 279965.556p 90.5 281496.111p 91
+ 283026.111p 91.5 284556.667p 92 286086.667p 92.5 287617.222p 93 289147.222p 93.5 290677.778p 94
+ 292207.778p 94.5 293738.333p 95 295268.333p 95.5 296798.889p 96 298328.889p 96.5 299859.444p 97
+ 301389.444p 97.5 302920.000p 98 304450.000p 98.5 305980.556p 99 307510.556p 99.5 309041.111p 100
+ 310571.111p 100.5 312101.667p 101 313631.667p 101.5 315162.222p 102 316692.222p 102.5 318222.778p 103
+ 319752.778p 103.5 321283.333p 104 322813.333p 104.5 324343.889p 105 325873.889p 105.5 327404.444p 106
+ 328934.444p 106.5 330465.000p 107 331995.000p 107.5 333525.556p 108 335055.556p 108.5 336581.667p 109
+ 338111.667p 109.5 341781.667p 109.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1.00232 100.000p -1 1050.000p -0.5 1805.888p 0 2755.888p 0.5 3750.333p 1
+ 4700.333p 1.5 5694.777p 2 6644.777p 2.5 7644.222p 3 8594.222p 3.5 9593.666p 4
+ 10543.666p 4.5 11543.111p 5 12493.111p 5.5 13492.555p 6 14442.555p 6.5 15442.000p 7
+ 16392.000p 7.5 17391.444p 8 18341.444p 8.5 19340.888p 9 20290.888p 9.5 21290.333p 10
+ 22240.333p 10.5 23239.777p 11 24189.777p 11.5 25189.222p 12 26139.222p 12.5 27138.666p 13
+ 28088.666p 13.5 29088.111p 14 30038.111p 14.5 31037.555p 15 31987.555p 15.5 32987.000p 16
+ 33937.000p 16.5 34936.444p 17 35886.444p 17.5 36885.888p 18 37835.888p 18.5 38835.333p 19
+ 39785.333p 19.5 40784.777p 20 41734.777p 20.5 42734.222p 21 43684.222p 21.5 44683.666p 22
+ 45633.666p 22.5 46633.111p 23 47583.111p 23.5 48582.555p 24 49532.555p 24.5 50532.000p 25
+ 51482.000p 25.5 52481.444p 26 53431.444p 26.5 54430.888p 27 55380.888p 27.5 56375.889p 28
+ 57325.889p 28.5 58322.333p 29 59272.333p 29.5 60268.778p 30 61218.778p 30.5 62215.222p 31
+ 63165.222p 31.5 64161.667p 32 65111.667p 32.5 66108.111p 33 67058.111p 33.5 68054.556p 34
+ 69004.556p 34.5 70001.000p 35 70951.000p 35.5 71947.444p 36 72897.444p 36.5 73893.889p 37
+ 74843.889p 37.5 75840.333p 38 76790.333p 38.5 77786.778p 39 78736.778p 39.5 79733.222p 40
+ 80683.222p 40.5 81679.667p 41 82629.667p 41.5 83626.111p 42 84576.111p 42.5 85572.556p 43
+ 86522.556p 43.5 87519.000p 44 88469.000p 44.5 89465.444p 45 90415.444p 45.5 91411.889p 46
+ 92361.889p 46.5 93358.333p 47 94308.333p 47.5 95304.778p 48 96254.778p 48.5 97251.222p 49
+ 98201.222p 49.5 99197.667p 50 100147.667p 50.5 101144.111p 51 102094.111p 51.5 103090.556p 52
+ 104040.556p 52.5 105037.000p 53 105987.000p 53.5 106983.444p 54 107933.444p 54.5 108929.889p 55
+ 109879.889p 55.5 110876.333p 56 111826.333p 56.5 112822.778p 57 113772.778p 57.5 114769.222p 58
+ 115719.222p 58.5 116715.667p 59 117665.667p 59.5 118662.111p 60 119612.111p 60.5 120608.556p 61
+ 121558.556p 61.5 122555.000p 62 123505.000p 62.5 124501.444p 63 125451.444p 63.5 126447.889p 64
+ 127397.889p 64.5 128394.333p 65 129344.333p 65.5 130340.778p 66 131290.778p 66.5 132287.222p 67
+ 133237.222p 67.5 134233.667p 68 135183.667p 68.5 136180.111p 69 137130.111p 69.5 138126.556p 70
+ 139076.556p 70.5 140073.000p 71 141023.000p 71.5 142019.444p 72 142969.444p 72.5 143965.889p 73
+ 144915.889p 73.5 145912.333p 74 146862.333p 74.5 147858.778p 75 148808.778p 75.5 149805.222p 76
+ 150755.222p 76.5 151751.667p 77 152701.667p 77.5 153698.111p 78 154648.111p 78.5 155644.556p 79
+ 156594.556p 79.5 157591.000p 80 158541.000p 80.5 159537.444p 81 160487.444p 81.5 161483.889p 82
+ 162433.889p 82.5 163430.333p 83 164380.333p 83.5 165379.778p 84 166329.778p 84.5 167329.222p 85
+ 168279.222p 85.5 169278.667p 86 170228.667p 86.5 171228.111p 87 172178.111p 87.5 173177.556p 88
+ 174127.556p 88.5 175127.000p 89 176077.000p 89.5 177076.444p 90 178026.444p 90.5 179025.889p 91
+ 179975.889p 91.5 180975.333p 92 181925.333p 92.5 182924.778p 93 183874.778p 93.5 184874.222p 94
+ 185824.222p 94.5 186823.667p 95 187773.667p 95.5 188773.111p 96 189723.111p 96.5 190722.556p 97
+ 191672.556p 97.5 192672.000p 98 193622.000p 98.5 194621.444p 99 195571.444p 99.5 196570.889p 100
+ 197520.889p 100.5 198520.333p 101 199470.333p 101.5 200469.778p 102 201419.778p 102.5 202419.222p 103
+ 203369.222p 103.5 204368.667p 104 205318.667p 104.5 206318.111p 105 207268.111p 105.5 208267.556p 106
+ 209217.556p 106.5 210217.000p 107 211167.000p 107.5 212166.444p 108 213116.444p 108.5 214111.445p 109
+ 215061.445p 109.5 217911.445p 109.9)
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

.tran 20p {vdd < 1.17 ? 341.7817e-9 : (vdd > 1.23 ? 217.9114e-9 : 249.2390e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
