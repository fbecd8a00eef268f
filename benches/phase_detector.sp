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
+ 0.000p -1 1040.000p -0.5 2777.778p 0 3817.778p 0.5 5555.556p 1 6595.556p 1.5
+ 8333.333p 2 9373.333p 2.5 11111.111p 3 12151.111p 3.5 13893.889p 4 14933.889p 4.5
+ 16676.667p 5 17716.667p 5.5 19459.444p 6 20499.444p 6.5 22242.222p 7 23282.222p 7.5
+ 25025.000p 8 26065.000p 8.5 27807.778p 9 28847.778p 9.5 30590.556p 10 31630.556p 10.5
+ 33373.333p 11 34413.333p 11.5 36156.111p 12 37196.111p 12.5 38938.889p 13 39978.889p 13.5
+ 41721.667p 14 42761.667p 14.5 44504.444p 15 45544.444p 15.5 47287.222p 16 48327.222p 16.5
+ 50070.000p 17 51110.000p 17.5 52852.778p 18 53892.778p 18.5 55635.556p 19 56675.556p 19.5
+ 58418.333p 20 59458.333p 20.5 61201.111p 21 62241.111p 21.5 63983.889p 22 65023.889p 22.5
+ 66766.667p 23 67806.667p 23.5 69549.444p 24 70589.444p 24.5 72332.222p 25 73372.222p 25.5
+ 75115.000p 26 76155.000p 26.5 77897.778p 27 78937.778p 27.5 80676.112p 28 81716.112p 28.5
+ 83455.889p 29 84495.889p 29.5 86235.667p 30 87275.667p 30.5 89015.445p 31 90055.445p 31.5
+ 91795.223p 32 92835.223p 32.5 94575.000p 33 95615.000p 33.5 97354.778p 34 98394.778p 34.5
+ 100134.556p 35 101174.556p 35.5 102914.334p 36 103954.334p 36.5 105694.112p 37 106734.112p 37.5
+ 108473.889p 38 109513.889p 38.5 111253.667p 39 112293.667p 39.5 114033.445p 40 115073.445p 40.5
+ 116813.223p 41 117853.223p 41.5 119593.000p 42 120633.000p 42.5 122372.778p 43 123412.778p 43.5
+ 125152.556p 44 126192.556p 44.5 127932.334p 45 128972.334p 45.5 130712.112p 46 131752.112p 46.5
+ 133491.889p 47 134531.889p 47.5 136271.667p 48 137311.667p 48.5 139051.445p 49 140091.445p 49.5
+ 141831.223p 50 142871.223p 50.5 144611.000p 51 145651.000p 51.5 147390.778p 52 148430.778p 52.5
+ 150170.556p 53 151210.556p 53.5 152950.334p 54 153990.334p 54.5 155730.112p 55 156770.112p 55.5
+ 158509.889p 56 159549.889p 56.5 161289.667p 57 162329.667p 57.5 164069.445p 58 165109.445p 58.5
+ 166849.223p 59 167889.223p 59.5 169629.000p 60 170669.000p 60.5 172408.778p 61 173448.778p 61.5
+ 175188.556p 62 176228.556p 62.5 177968.334p 63 179008.334p 63.5 180748.112p 64 181788.112p 64.5
+ 183527.889p 65 184567.889p 65.5 186307.667p 66 187347.667p 66.5 189087.445p 67 190127.445p 67.5
+ 191867.223p 68 192907.223p 68.5 194647.000p 69 195687.000p 69.5 197426.778p 70 198466.778p 70.5
+ 200206.556p 71 201246.556p 71.5 202986.334p 72 204026.334p 72.5 205766.112p 73 206806.112p 73.5
+ 208545.889p 74 209585.889p 74.5 211325.667p 75 212365.667p 75.5 214105.445p 76 215145.445p 76.5
+ 216885.223p 77 217925.223p 77.5 219665.000p 78 220705.000p 78.5 222444.778p 79 223484.778p 79.5
+ 225224.556p 80 226264.556p 80.5 228004.334p 81 229044.334p 81.5 230784.112p 82 231824.112p 82.5
+ 233563.889p 83 234603.889p 83.5 236343.667p 84 237383.667p 84.5 239123.445p 85 240163.445p 85.5
+ 241903.223p 86 242943.223p 86.5 244683.000p 87 245723.000p 87.5 247462.778p 88 248502.778p 88.5
+ 250245.556p 89 251285.556p 89.5 253028.334p 90 254068.334p 90.5 255811.112p 91 256851.112p 91.5
+ 258593.889p 92 259633.889p 92.5 261376.667p 93 262416.667p 93.5 264159.445p 94 265199.445p 94.5
+ 266942.223p 95 267982.223p 95.5 269725.000p 96 270765.000p 96.5 272507.778p 97 273547.778p 97.5
+ 275290.556p 98 276330.556p 98.5 278073.334p 99 279113.334p 99.5 280856.112p 100 281896.112p 100.5
+ 283638.889p 101 284678.889p 101.5 286421.667p 102 287461.667p 102.5 289204.445p 103 290244.445p 103.5
+ 291987.223p 104 293027.223p 104.5 294770.000p 105 295810.000p 105.5 297552.778p 106 298592.778p 106.5
+ 300335.556p 107 301375.556p 107.5 303118.334p 108 304158.334p 108.5 305901.112p 109 306941.112p 109.5
+ 308683.889p 110 309723.889p 110.5 311466.667p 111 312506.667p 111.5 314249.445p 112 315289.445p 112.5
+ 317027.779p 113 318067.779p 113.5 322227.779p 113.9)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1 950.000p -0.5 1944.444p 0 2894.444p 0.5 3888.889p 1 4838.889p 1.5
+ 5833.333p 2 6783.333p 2.5 7777.778p 3 8727.778p 3.5 9727.222p 4 10677.222p 4.5
+ 11676.667p 5 12626.667p 5.5 13626.111p 6 14576.111p 6.5 15575.556p 7 16525.556p 7.5
+ 17525.000p 8 18475.000p 8.5 19474.444p 9 20424.444p 9.5 21423.889p 10 22373.889p 10.5
+ 23373.333p 11 24323.333p 11.5 25322.778p 12 26272.778p 12.5 27272.222p 13 28222.222p 13.5
+ 29221.667p 14 30171.667p 14.5 31171.111p 15 32121.111p 15.5 33120.556p 16 34070.556p 16.5
+ 35070.000p 17 36020.000p 17.5 37019.444p 18 37969.444p 18.5 38968.889p 19 39918.889p 19.5
+ 40918.333p 20 41868.333p 20.5 42867.778p 21 43817.778p 21.5 44817.222p 22 45767.222p 22.5
+ 46766.667p 23 47716.667p 23.5 48716.111p 24 49666.111p 24.5 50665.556p 25 51615.556p 25.5
+ 52615.000p 26 53565.000p 26.5 54564.444p 27 55514.444p 27.5 56509.445p 28 57459.445p 28.5
+ 58455.889p 29 59405.889p 29.5 60402.334p 30 61352.334p 30.5 62348.778p 31 63298.778p 31.5
+ 64295.223p 32 65245.223p 32.5 66241.667p 33 67191.667p 33.5 68188.112p 34 69138.112p 34.5
+ 70134.556p 35 71084.556p 35.5 72081.000p 36 73031.000p 36.5 74027.445p 37 74977.445p 37.5
+ 75973.889p 38 76923.889p 38.5 77920.334p 39 78870.334p 39.5 79866.778p 40 80816.778p 40.5
+ 81813.223p 41 82763.223p 41.5 83759.667p 42 84709.667p 42.5 85706.112p 43 86656.112p 43.5
+ 87652.556p 44 88602.556p 44.5 89599.000p 45 90549.000p 45.5 91545.445p 46 92495.445p 46.5
+ 93491.889p 47 94441.889p 47.5 95438.334p 48 96388.334p 48.5 97384.778p 49 98334.778p 49.5
+ 99331.223p 50 100281.223p 50.5 101277.667p 51 102227.667p 51.5 103224.112p 52 104174.112p 52.5
+ 105170.556p 53 106120.556p 53.5 107117.000p 54 108067.000p 54.5 109063.445p 55 110013.445p 55.5
+ 111009.889p 56 111959.889p 56.5 112956.334p 57 113906.334p 57.5 114902.778p 58 115852.778p 58.5
+ 116849.223p 59 117799.223p 59.5 118795.667p 60 119745.667p 60.5 120742.112p 61 121692.112p 61.5
+ 122688.556p 62 123638.556p 62.5 124635.000p 63 125585.000p 63.5 126581.445p 64 127531.445p 64.5
+ 128527.889p 65 129477.889p 65.5 130474.334p 66 131424.334p 66.5 132420.778p 67 133370.778p 67.5
+ 134367.223p 68 135317.223p 68.5 136313.667p 69 137263.667p 69.5 138260.112p 70 139210.112p 70.5
+ 140206.556p 71 141156.556p 71.5 142153.000p 72 143103.000p 72.5 144099.445p 73 145049.445p 73.5
+ 146045.889p 74 146995.889p 74.5 147992.334p 75 148942.334p 75.5 149938.778p 76 150888.778p 76.5
+ 151885.223p 77 152835.223p 77.5 153831.667p 78 154781.667p 78.5 155778.112p 79 156728.112p 79.5
+ 157724.556p 80 158674.556p 80.5 159671.000p 81 160621.000p 81.5 161617.445p 82 162567.445p 82.5
+ 163563.889p 83 164513.889p 83.5 165510.334p 84 166460.334p 84.5 167456.778p 85 168406.778p 85.5
+ 169403.223p 86 170353.223p 86.5 171349.667p 87 172299.667p 87.5 173296.112p 88 174246.112p 88.5
+ 175245.556p 89 176195.556p 89.5 177195.000p 90 178145.000p 90.5 179144.445p 91 180094.445p 91.5
+ 181093.889p 92 182043.889p 92.5 183043.334p 93 183993.334p 93.5 184992.778p 94 185942.778p 94.5
+ 186942.223p 95 187892.223p 95.5 188891.667p 96 189841.667p 96.5 190841.112p 97 191791.112p 97.5
+ 192790.556p 98 193740.556p 98.5 194740.000p 99 195690.000p 99.5 196689.445p 100 197639.445p 100.5
+ 198638.889p 101 199588.889p 101.5 200588.334p 102 201538.334p 102.5 202537.778p 103 203487.778p 103.5
+ 204487.223p 104 205437.223p 104.5 206436.667p 105 207386.667p 105.5 208386.112p 106 209336.112p 106.5
+ 210335.556p 107 211285.556p 107.5 212285.000p 108 213235.000p 108.5 214234.445p 109 215184.445p 109.5
+ 216183.889p 110 217133.889p 110.5 218133.334p 111 219083.334p 111.5 220082.778p 112 221032.778p 112.5
+ 222027.779p 113 222977.779p 113.5 225027.779p 113.9)
.else
vphase phase 0 pwl(
+ 0.000p -1 1000.000p -0.5 2222.222p 0 3222.222p 0.5 4444.444p 1 5444.444p 1.5
+ 6666.667p 2 7666.667p 2.5 8888.889p 3 9888.889p 3.5 11116.111p 4 12116.111p 4.5
+ 13343.333p 5 14343.333p 5.5 15570.556p 6 16570.556p 6.5 17797.778p 7 18797.778p 7.5
+ 20025.000p 8 21025.000p 8.5 22252.222p 9 23252.222p 9.5 24479.444p 10 25479.444p 10.5
+ 26706.667p 11 27706.667p 11.5 28933.889p 12 29933.889p 12.5 31161.111p 13 32161.111p 13.5
+ 33388.333p 14 34388.333p 14.5 35615.556p 15 36615.556p 15.5 37842.778p 16 38842.778p 16.5
+ 40070.000p 17 41070.000p 17.5 42297.222p 18 43297.222p 18.5 44524.444p 19 45524.444p 19.5
+ 46751.667p 20 47751.667p 20.5 48978.889p 21 49978.889p 21.5 51206.111p 22 52206.111p 22.5
+ 53433.333p 23 54433.333p 23.5 55660.556p 24 56660.556p 24.5 57887.778p 25 58887.778p 25.5
+ 60115.000p 26 61115.000p 26.5 62342.222p 27 63342.222p 27.5 64565.000p 28 65565.000p 28.5
+ 66789.223p 29 67789.223p 29.5 69013.445p 30 70013.445p 30.5 71237.667p 31 72237.667p 31.5
+ 73461.889p 32 74461.889p 32.5 75686.112p 33 76686.112p 33.5 77910.334p 34 78910.334p 34.5
+ 80134.556p 35 81134.556p 35.5 82358.778p 36 83358.778p 36.5 84583.000p 37 85583.000p 37.5
+ 86807.223p 38 87807.223p 38.5 89031.445p 39 90031.445p 39.5 91255.667p 40 92255.667p 40.5
+ 93479.889p 41 94479.889p 41.5 95704.112p 42 96704.112p 42.5 97928.334p 43 98928.334p 43.5
+ 100152.556p 44 101152.556p 44.5 102376.778p 45 103376.778p 45.5 104601.000p 46 105601.000p 46.5
+ 106825.223p 47 107825.223p 47.5 109049.445p 48 110049.445p 48.5 111273.667p 49 112273.667p 49.5
+ 113497.889p 50 114497.889p 50.5 115722.112p 51 116722.112p 51.5 117946.334p 52 118946.334p 52.5
+ 120170.556p 53 121170.556p 53.5 122394.778p 54 123394.778p 54.5 124619.000p 55 125619.000p 55.5
+ 126843.223p 56 127843.223p 56.5 129067.445p 57 130067.445p 57.5 131291.667p 58 132291.667p 58.5
+ 133515.889p 59 134515.889p 59.5 135740.112p 60 136740.112p 60.5 137964.334p 61 138964.334p 61.5
+ 140188.556p 62 141188.556p 62.5 142412.778p 63 143412.778p 63.5 144637.000p 64 145637.000p 64.5
+ 146861.223p 65 147861.223p 65.5 149085.445p 66 150085.445p 66.5 151309.667p 67 152309.667p 67.5
+ 153533.889p 68 154533.889p 68.5 155758.112p 69 156758.112p 69.5 157982.334p 70 158982.334p 70.5
+ 160206.556p 71 161206.556p 71.5 162430.778p 72 163430.778p 72.5 164655.000p 73 165655.000p 73.5
+ 166879.223p 74 167879.223p 74.5 169103.445p 75 170103.445p 75.5 171327.667p 76 172327.667p 76.5
+ 173551.889p 77 174551.889p 77.5 175776.112p 78 176776.112p 78.5 178000.334p 79 179000.334p 79.5
+ 180224.556p 80 181224.556p 80.5 182448.778p 81 183448.778p 81.5 184673.000p 82 185673.000p 82.5
+ 186897.223p 83 187897.223p 83.5 189121.445p 84 190121.445p 84.5 191345.667p 85 192345.667p 85.5
+ 193569.889p 86 194569.889p 86.5 195794.112p 87 196794.112p 87.5 198018.334p 88 199018.334p 88.5
+ 200245.556p 89 201245.556p 89.5 202472.778p 90 203472.778p 90.5 204700.000p 91 205700.000p 91.5
+ 206927.223p 92 207927.223p 92.5 209154.445p 93 210154.445p 93.5 211381.667p 94 212381.667p 94.5
+ 213608.889p 95 214608.889p 95.5 215836.112p 96 216836.112p 96.5 218063.334p 97 219063.334p 97.5
+ 220290.556p 98 221290.556p 98.5 222517.778p 99 223517.778p 99.5 224745.000p 100 225745.000p 100.5
+ 226972.223p 101 227972.223p 101.5 229199.445p 102 230199.445p 102.5 231426.667p 103 232426.667p 103.5
+ 233653.889p 104 234653.889p 104.5 235881.112p 105 236881.112p 105.5 238108.334p 106 239108.334p 106.5
+ 240335.556p 107 241335.556p 107.5 242562.778p 108 243562.778p 108.5 244790.000p 109 245790.000p 109.5
+ 247017.223p 110 248017.223p 110.5 249244.445p 111 250244.445p 111.5 251471.667p 112 252471.667p 112.5
+ 253694.445p 113 254694.445p 113.5 257494.445p 113.9)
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

.tran 20p {vdd < 1.17 ? 322.2278e-9 : (vdd > 1.23 ? 225.0278e-9 : 257.4944e-9)} 0 20p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
