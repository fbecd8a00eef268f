* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {vdd}

* tank at 3.6 GHz, 0.4 V a side
vtp tp 0 sin(0.55 0.4 3.6e+09 0 0 0)
vtn tn 0 sin(0.55 0.4 3.6e+09 0 0 180)

* Crystal every 10, 8 and 7 DCO periods at ss, tt and ff, each crossing moved
* against the tank by the sweep, which is centred on the corner's switch.
.if (vdd < 1.17)
vphase phase 0 pwl(
+ 0.000p -1 1040.000p -0.5 2867.222p 0 3907.222p 0.5 5645.000p 1 6685.000p 1.5
+ 8422.777p 2 9462.777p 2.5 11205.555p 3 12245.555p 3.5 13988.333p 4 15028.333p 4.5
+ 16771.111p 5 17811.111p 5.5 19553.888p 6 20593.888p 6.5 22336.666p 7 23376.666p 7.5
+ 25119.444p 8 26159.444p 8.5 27902.222p 9 28942.222p 9.5 30685.000p 10 31725.000p 10.5
+ 33467.777p 11 34507.777p 11.5 36250.555p 12 37290.555p 12.5 39033.333p 13 40073.333p 13.5
+ 41816.111p 14 42856.111p 14.5 44598.888p 15 45638.888p 15.5 47381.666p 16 48421.666p 16.5
+ 50164.444p 17 51204.444p 17.5 52947.222p 18 53987.222p 18.5 55730.000p 19 56770.000p 19.5
+ 58512.777p 20 59552.777p 20.5 61295.555p 21 62335.555p 21.5 64078.333p 22 65118.333p 22.5
+ 66861.111p 23 67901.111p 23.5 69643.888p 24 70683.888p 24.5 72426.666p 25 73466.666p 25.5
+ 75209.444p 26 76249.444p 26.5 77992.222p 27 79032.222p 27.5 80770.556p 28 81810.556p 28.5
+ 83550.333p 29 84590.333p 29.5 86330.111p 30 87370.111p 30.5 89109.889p 31 90149.889p 31.5
+ 91889.667p 32 92929.667p 32.5 94669.444p 33 95709.444p 33.5 97449.222p 34 98489.222p 34.5
+ 100229.000p 35 101269.000p 35.5 103008.778p 36 104048.778p 36.5 105788.556p 37 106828.556p 37.5
+ 108568.333p 38 109608.333p 38.5 111348.111p 39 112388.111p 39.5 114127.889p 40 115167.889p 40.5
+ 116907.667p 41 117947.667p 41.5 119687.444p 42 120727.444p 42.5 122467.222p 43 123507.222p 43.5
+ 125247.000p 44 126287.000p 44.5 128026.778p 45 129066.778p 45.5 130806.556p 46 131846.556p 46.5
+ 133586.333p 47 134626.333p 47.5 136366.111p 48 137406.111p 48.5 139145.889p 49 140185.889p 49.5
+ 141925.667p 50 142965.667p 50.5 144705.444p 51 145745.444p 51.5 147485.222p 52 148525.222p 52.5
+ 150265.000p 53 151305.000p 53.5 153044.778p 54 154084.778p 54.5 155824.556p 55 156864.556p 55.5
+ 158604.333p 56 159644.333p 56.5 161384.111p 57 162424.111p 57.5 164163.889p 58 165203.889p 58.5
+ 166943.667p 59 167983.667p 59.5 169723.444p 60 170763.444p 60.5 172503.222p 61 173543.222p 61.5
+ 175283.000p 62 176323.000p 62.5 178062.778p 63 179102.778p 63.5 180842.556p 64 181882.556p 64.5
+ 183622.333p 65 184662.333p 65.5 186402.111p 66 187442.111p 66.5 189181.889p 67 190221.889p 67.5
+ 191961.667p 68 193001.667p 68.5 194741.444p 69 195781.444p 69.5 197521.222p 70 198561.222p 70.5
+ 200301.000p 71 201341.000p 71.5 203080.778p 72 204120.778p 72.5 205860.556p 73 206900.556p 73.5
+ 208640.333p 74 209680.333p 74.5 211420.111p 75 212460.111p 75.5 214199.889p 76 215239.889p 76.5
+ 216979.667p 77 218019.667p 77.5 219759.444p 78 220799.444p 78.5 222539.222p 79 223579.222p 79.5
+ 225319.000p 80 226359.000p 80.5 228098.778p 81 229138.778p 81.5 230878.556p 82 231918.556p 82.5
+ 233658.333p 83 234698.333p 83.5 236441.111p 84 237481.111p 84.5 239223.889p 85 240263.889p 85.5
+ 242006.667p 86 243046.667p 86.5 244789.444p 87 245829.444p 87.5 247572.222p 88 248612.222p 88.5
+ 250355.000p 89 251395.000p 89.5 253137.778p 90 254177.778p 90.5 255920.556p 91 256960.556p 91.5
+ 258703.333p 92 259743.333p 92.5 261486.111p 93 262526.111p 93.5 264268.889p 94 265308.889p 94.5
+ 267051.667p 95 268091.667p 95.5 269834.444p 96 270874.444p 96.5 272617.222p 97 273657.222p 97.5
+ 275400.000p 98 276440.000p 98.5 278182.778p 99 279222.778p 99.5 280965.556p 100 282005.556p 100.5
+ 283748.333p 101 284788.333p 101.5 286531.111p 102 287571.111p 102.5 289313.889p 103 290353.889p 103.5
+ 292096.667p 104 293136.667p 104.5 294879.444p 105 295919.444p 105.5 297662.222p 106 298702.222p 106.5
+ 300445.000p 107 301485.000p 107.5 303227.778p 108 304267.778p 108.5 306006.112p 109 307046.112p 109.5
+ 311206.112p 109.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1 950.000p -0.5 1801.888p 0 2751.888p 0.5 3746.333p 1 4696.333p 1.5
+ 5690.777p 2 6640.777p 2.5 7640.222p 3 8590.222p 3.5 9589.666p 4 10539.666p 4.5
+ 11539.111p 5 12489.111p 5.5 13488.555p 6 14438.555p 6.5 15438.000p 7 16388.000p 7.5
+ 17387.444p 8 18337.444p 8.5 19336.888p 9 20286.888p 9.5 21286.333p 10 22236.333p 10.5
+ 23235.777p 11 24185.777p 11.5 25185.222p 12 26135.222p 12.5 27134.666p 13 28084.666p 13.5
+ 29084.111p 14 30034.111p 14.5 31033.555p 15 31983.555p 15.5 32983.000p 16 33933.000p 16.5
+ 34932.444p 17 35882.444p 17.5 36881.888p 18 37831.888p 18.5 38831.333p 19 39781.333p 19.5
+ 40780.777p 20 41730.777p 20.5 42730.222p 21 43680.222p 21.5 44679.666p 22 45629.666p 22.5
+ 46629.111p 23 47579.111p 23.5 48578.555p 24 49528.555p 24.5 50528.000p 25 51478.000p 25.5
+ 52477.444p 26 53427.444p 26.5 54426.888p 27 55376.888p 27.5 56371.889p 28 57321.889p 28.5
+ 58318.333p 29 59268.333p 29.5 60264.778p 30 61214.778p 30.5 62211.222p 31 63161.222p 31.5
+ 64157.667p 32 65107.667p 32.5 66104.111p 33 67054.111p 33.5 68050.556p 34 69000.556p 34.5
+ 69997.000p 35 70947.000p 35.5 71943.444p 36 72893.444p 36.5 73889.889p 37 74839.889p 37.5
+ 75836.333p 38 76786.333p 38.5 77782.778p 39 78732.778p 39.5 79729.222p 40 80679.222p 40.5
+ 81675.667p 41 82625.667p 41.5 83622.111p 42 84572.111p 42.5 85568.556p 43 86518.556p 43.5
+ 87515.000p 44 88465.000p 44.5 89461.444p 45 90411.444p 45.5 91407.889p 46 92357.889p 46.5
+ 93354.333p 47 94304.333p 47.5 95300.778p 48 96250.778p 48.5 97247.222p 49 98197.222p 49.5
+ 99193.667p 50 100143.667p 50.5 101140.111p 51 102090.111p 51.5 103086.556p 52 104036.556p 52.5
+ 105033.000p 53 105983.000p 53.5 106979.444p 54 107929.444p 54.5 108925.889p 55 109875.889p 55.5
+ 110872.333p 56 111822.333p 56.5 112818.778p 57 113768.778p 57.5 114765.222p 58 115715.222p 58.5
+ 116711.667p 59 117661.667p 59.5 118658.111p 60 119608.111p 60.5 120604.556p 61 121554.556p 61.5
+ 122551.000p 62 123501.000p 62.5 124497.444p 63 125447.444p 63.5 126443.889p 64 127393.889p 64.5
+ 128390.333p 65 129340.333p 65.5 130336.778p 66 131286.778p 66.5 132283.222p 67 133233.222p 67.5
+ 134229.667p 68 135179.667p 68.5 136176.111p 69 137126.111p 69.5 138122.556p 70 139072.556p 70.5
+ 140069.000p 71 141019.000p 71.5 142015.444p 72 142965.444p 72.5 143961.889p 73 144911.889p 73.5
+ 145908.333p 74 146858.333p 74.5 147854.778p 75 148804.778p 75.5 149801.222p 76 150751.222p 76.5
+ 151747.667p 77 152697.667p 77.5 153694.111p 78 154644.111p 78.5 155640.556p 79 156590.556p 79.5
+ 157587.000p 80 158537.000p 80.5 159533.444p 81 160483.444p 81.5 161479.889p 82 162429.889p 82.5
+ 163426.333p 83 164376.333p 83.5 165375.778p 84 166325.778p 84.5 167325.222p 85 168275.222p 85.5
+ 169274.667p 86 170224.667p 86.5 171224.111p 87 172174.111p 87.5 173173.556p 88 174123.556p 88.5
+ 175123.000p 89 176073.000p 89.5 177072.444p 90 178022.444p 90.5 179021.889p 91 179971.889p 91.5
+ 180971.333p 92 181921.333p 92.5 182920.778p 93 183870.778p 93.5 184870.222p 94 185820.222p 94.5
+ 186819.667p 95 187769.667p 95.5 188769.111p 96 189719.111p 96.5 190718.556p 97 191668.556p 97.5
+ 192668.000p 98 193618.000p 98.5 194617.444p 99 195567.444p 99.5 196566.889p 100 197516.889p 100.5
+ 198516.333p 101 199466.333p 101.5 200465.778p 102 201415.778p 102.5 202415.222p 103 203365.222p 103.5
+ 204364.667p 104 205314.667p 104.5 206314.111p 105 207264.111p 105.5 208263.556p 106 209213.556p 106.5
+ 210213.000p 107 211163.000p 107.5 212162.444p 108 213112.444p 108.5 214107.445p 109 215057.445p 109.5
+ 217107.445p 109.9)
.else
vphase phase 0 pwl(
+ 0.000p -1 1000.000p -0.5 2053.666p 0 3053.666p 0.5 4275.888p 1 5275.888p 1.5
+ 6498.111p 2 7498.111p 2.5 8725.333p 3 9725.333p 3.5 10952.555p 4 11952.555p 4.5
+ 13179.777p 5 14179.777p 5.5 15407.000p 6 16407.000p 6.5 17634.222p 7 18634.222p 7.5
+ 19861.444p 8 20861.444p 8.5 22088.666p 9 23088.666p 9.5 24315.888p 10 25315.888p 10.5
+ 26543.111p 11 27543.111p 11.5 28770.333p 12 29770.333p 12.5 30997.555p 13 31997.555p 13.5
+ 33224.777p 14 34224.777p 14.5 35452.000p 15 36452.000p 15.5 37679.222p 16 38679.222p 16.5
+ 39906.444p 17 40906.444p 17.5 42133.666p 18 43133.666p 18.5 44360.888p 19 45360.888p 19.5
+ 46588.111p 20 47588.111p 20.5 48815.333p 21 49815.333p 21.5 51042.555p 22 52042.555p 22.5
+ 53269.777p 23 54269.777p 23.5 55497.000p 24 56497.000p 24.5 57724.222p 25 58724.222p 25.5
+ 59951.444p 26 60951.444p 26.5 62178.666p 27 63178.666p 27.5 64401.444p 28 65401.444p 28.5
+ 66625.667p 29 67625.667p 29.5 68849.889p 30 69849.889p 30.5 71074.111p 31 72074.111p 31.5
+ 73298.333p 32 74298.333p 32.5 75522.556p 33 76522.556p 33.5 77746.778p 34 78746.778p 34.5
+ 79971.000p 35 80971.000p 35.5 82195.222p 36 83195.222p 36.5 84419.444p 37 85419.444p 37.5
+ 86643.667p 38 87643.667p 38.5 88867.889p 39 89867.889p 39.5 91092.111p 40 92092.111p 40.5
+ 93316.333p 41 94316.333p 41.5 95540.556p 42 96540.556p 42.5 97764.778p 43 98764.778p 43.5
+ 99989.000p 44 100989.000p 44.5 102213.222p 45 103213.222p 45.5 104437.444p 46 105437.444p 46.5
+ 106661.667p 47 107661.667p 47.5 108885.889p 48 109885.889p 48.5 111110.111p 49 112110.111p 49.5
+ 113334.333p 50 114334.333p 50.5 115558.556p 51 116558.556p 51.5 117782.778p 52 118782.778p 52.5
+ 120007.000p 53 121007.000p 53.5 122231.222p 54 123231.222p 54.5 124455.444p 55 125455.444p 55.5
+ 126679.667p 56 127679.667p 56.5 128903.889p 57 129903.889p 57.5 131128.111p 58 132128.111p 58.5
+ 133352.333p 59 134352.333p 59.5 135576.556p 60 136576.556p 60.5 137800.778p 61 138800.778p 61.5
+ 140025.000p 62 141025.000p 62.5 142249.222p 63 143249.222p 63.5 144473.444p 64 145473.444p 64.5
+ 146697.667p 65 147697.667p 65.5 148921.889p 66 149921.889p 66.5 151146.111p 67 152146.111p 67.5
+ 153370.333p 68 154370.333p 68.5 155594.556p 69 156594.556p 69.5 157818.778p 70 158818.778p 70.5
+ 160043.000p 71 161043.000p 71.5 162267.222p 72 163267.222p 72.5 164491.444p 73 165491.444p 73.5
+ 166715.667p 74 167715.667p 74.5 168939.889p 75 169939.889p 75.5 171164.111p 76 172164.111p 76.5
+ 173388.333p 77 174388.333p 77.5 175612.556p 78 176612.556p 78.5 177836.778p 79 178836.778p 79.5
+ 180061.000p 80 181061.000p 80.5 182285.222p 81 183285.222p 81.5 184509.444p 82 185509.444p 82.5
+ 186733.667p 83 187733.667p 83.5 188960.889p 84 189960.889p 84.5 191188.111p 85 192188.111p 85.5
+ 193415.333p 86 194415.333p 86.5 195642.556p 87 196642.556p 87.5 197869.778p 88 198869.778p 88.5
+ 200097.000p 89 201097.000p 89.5 202324.222p 90 203324.222p 90.5 204551.444p 91 205551.444p 91.5
+ 206778.667p 92 207778.667p 92.5 209005.889p 93 210005.889p 93.5 211233.111p 94 212233.111p 94.5
+ 213460.333p 95 214460.333p 95.5 215687.556p 96 216687.556p 96.5 217914.778p 97 218914.778p 97.5
+ 220142.000p 98 221142.000p 98.5 222369.222p 99 223369.222p 99.5 224596.444p 100 225596.444p 100.5
+ 226823.667p 101 227823.667p 101.5 229050.889p 102 230050.889p 102.5 231278.111p 103 232278.111p 103.5
+ 233505.333p 104 234505.333p 104.5 235732.556p 105 236732.556p 105.5 237959.778p 106 238959.778p 106.5
+ 240187.000p 107 241187.000p 107.5 242414.222p 108 243414.222p 108.5 244637.000p 109 245637.000p 109.5
+ 248437.000p 109.9)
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
+ d65 d64 d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tdc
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

.tran 20p {vdd < 1.17 ? 311.2061e-9 : (vdd > 1.23 ? 217.1074e-9 : 248.4370e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
