* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {vdd}

* tank at 3.6 GHz, 0.4 V a side
vtp tp 0 sin(0.55 0.4 3.6e+09 0 0 0)
vtn tn 0 sin(0.55 0.4 3.6e+09 0 0 180)

* Crystal every 9 DCO periods, each crossing moved against the tank by the sweep.
* The sweep is centred on each supply corner's switch.
.if (vdd < 1.17)
vphase phase 0 pwl(
+ 0.000p -1.2 3000.000p 0 5500.000p 1 8000.000p 2 10500.000p 3 13005.000p 4
+ 15510.000p 5 18015.000p 6 20520.000p 7 23025.000p 8 25530.000p 9 28035.000p 10
+ 30540.000p 11 33045.000p 12 35550.000p 13 38055.000p 14 40560.000p 15 43065.000p 16
+ 45570.000p 17 48075.000p 18 50580.000p 19 53085.000p 20 55590.000p 21 58095.000p 22
+ 60600.000p 23 63105.000p 24 65610.000p 25 68115.000p 26 70620.000p 27 73120.556p 28
+ 75622.556p 29 78124.556p 30 80626.556p 31 83128.556p 32 85630.556p 33 88132.556p 34
+ 90634.556p 35 93136.556p 36 95638.556p 37 98140.556p 38 100642.556p 39 103144.556p 40
+ 105646.556p 41 108148.556p 42 110650.556p 43 113152.556p 44 115654.556p 45 118156.556p 46
+ 120658.556p 47 123160.556p 48 125662.556p 49 128164.556p 50 130666.556p 51 133168.556p 52
+ 135670.556p 53 138172.556p 54 140674.556p 55 143176.556p 56 145678.556p 57 148180.556p 58
+ 150682.556p 59 153184.556p 60 155686.556p 61 158188.556p 62 160690.556p 63 163192.556p 64
+ 165694.556p 65 168196.556p 66 170698.556p 67 173200.556p 68 175702.556p 69 178204.556p 70
+ 180706.556p 71 183208.556p 72 185710.556p 73 188212.556p 74 190714.556p 75 193216.556p 76
+ 195718.556p 77 198220.556p 78 200722.556p 79 203224.556p 80 205726.556p 81 208228.556p 82
+ 210730.556p 83 213232.556p 84 215734.556p 85 218236.556p 86 220738.556p 87 223240.556p 88
+ 225745.556p 89 228250.556p 90 230755.556p 91 233260.556p 92 235765.556p 93 238270.556p 94
+ 240775.556p 95 243280.556p 96 245785.556p 97 248290.556p 98 250795.556p 99 253300.556p 100
+ 255805.556p 101 258310.556p 102 260815.556p 103 263320.556p 104 265825.556p 105 268330.556p 106
+ 270835.556p 107 273340.556p 108 275845.556p 109 278350.556p 110 280855.556p 111 283360.556p 112
+ 285861.112p 113 288361.112p 114)
.elseif (vdd > 1.23)
vphase phase 0 pwl(
+ 0.000p -1.2 3000.000p 0 5500.000p 1 8000.000p 2 10500.000p 3 13005.000p 4
+ 15510.000p 5 18015.000p 6 20520.000p 7 23025.000p 8 25530.000p 9 28035.000p 10
+ 30540.000p 11 33045.000p 12 35550.000p 13 38055.000p 14 40560.000p 15 43065.000p 16
+ 45570.000p 17 48075.000p 18 50580.000p 19 53085.000p 20 55590.000p 21 58095.000p 22
+ 60600.000p 23 63105.000p 24 65610.000p 25 68115.000p 26 70620.000p 27 73120.556p 28
+ 75622.556p 29 78124.556p 30 80626.556p 31 83128.556p 32 85630.556p 33 88132.556p 34
+ 90634.556p 35 93136.556p 36 95638.556p 37 98140.556p 38 100642.556p 39 103144.556p 40
+ 105646.556p 41 108148.556p 42 110650.556p 43 113152.556p 44 115654.556p 45 118156.556p 46
+ 120658.556p 47 123160.556p 48 125662.556p 49 128164.556p 50 130666.556p 51 133168.556p 52
+ 135670.556p 53 138172.556p 54 140674.556p 55 143176.556p 56 145678.556p 57 148180.556p 58
+ 150682.556p 59 153184.556p 60 155686.556p 61 158188.556p 62 160690.556p 63 163192.556p 64
+ 165694.556p 65 168196.556p 66 170698.556p 67 173200.556p 68 175702.556p 69 178204.556p 70
+ 180706.556p 71 183208.556p 72 185710.556p 73 188212.556p 74 190714.556p 75 193216.556p 76
+ 195718.556p 77 198220.556p 78 200722.556p 79 203224.556p 80 205726.556p 81 208228.556p 82
+ 210730.556p 83 213232.556p 84 215734.556p 85 218236.556p 86 220738.556p 87 223240.556p 88
+ 225745.556p 89 228250.556p 90 230755.556p 91 233260.556p 92 235765.556p 93 238270.556p 94
+ 240775.556p 95 243280.556p 96 245785.556p 97 248290.556p 98 250795.556p 99 253300.556p 100
+ 255805.556p 101 258310.556p 102 260815.556p 103 263320.556p 104 265825.556p 105 268330.556p 106
+ 270835.556p 107 273340.556p 108 275845.556p 109 278350.556p 110 280855.556p 111 283360.556p 112
+ 285861.112p 113 288361.112p 114)
.else
vphase phase 0 pwl(
+ 0.000p -1.2 3000.000p 0 5500.000p 1 8000.000p 2 10500.000p 3 13005.000p 4
+ 15510.000p 5 18015.000p 6 20520.000p 7 23025.000p 8 25530.000p 9 28035.000p 10
+ 30540.000p 11 33045.000p 12 35550.000p 13 38055.000p 14 40560.000p 15 43065.000p 16
+ 45570.000p 17 48075.000p 18 50580.000p 19 53085.000p 20 55590.000p 21 58095.000p 22
+ 60600.000p 23 63105.000p 24 65610.000p 25 68115.000p 26 70620.000p 27 73120.556p 28
+ 75622.556p 29 78124.556p 30 80626.556p 31 83128.556p 32 85630.556p 33 88132.556p 34
+ 90634.556p 35 93136.556p 36 95638.556p 37 98140.556p 38 100642.556p 39 103144.556p 40
+ 105646.556p 41 108148.556p 42 110650.556p 43 113152.556p 44 115654.556p 45 118156.556p 46
+ 120658.556p 47 123160.556p 48 125662.556p 49 128164.556p 50 130666.556p 51 133168.556p 52
+ 135670.556p 53 138172.556p 54 140674.556p 55 143176.556p 56 145678.556p 57 148180.556p 58
+ 150682.556p 59 153184.556p 60 155686.556p 61 158188.556p 62 160690.556p 63 163192.556p 64
+ 165694.556p 65 168196.556p 66 170698.556p 67 173200.556p 68 175702.556p 69 178204.556p 70
+ 180706.556p 71 183208.556p 72 185710.556p 73 188212.556p 74 190714.556p 75 193216.556p 76
+ 195718.556p 77 198220.556p 78 200722.556p 79 203224.556p 80 205726.556p 81 208228.556p 82
+ 210730.556p 83 213232.556p 84 215734.556p 85 218236.556p 86 220738.556p 87 223240.556p 88
+ 225745.556p 89 228250.556p 90 230755.556p 91 233260.556p 92 235765.556p 93 238270.556p 94
+ 240775.556p 95 243280.556p 96 245785.556p 97 248290.556p 98 250795.556p 99 253300.556p 100
+ 255805.556p 101 258310.556p 102 260815.556p 103 263320.556p 104 265825.556p 105 268330.556p 106
+ 270835.556p 107 273340.556p 108 275845.556p 109 278350.556p 110 280855.556p 111 283360.556p 112
+ 285861.112p 113 288361.112p 114)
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

.tran 20p {vdd < 1.17 ? 288.3611e-9 : (vdd > 1.23 ? 288.3611e-9 : 288.3611e-9)} 0 10p
.save v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
wrdata phase_detector.txt v(xtal) v(fref) v(ckv) v(ckvb) v(ckr) v(xtdc.p0) v(xtdc.p65) v(j4) v(j3) v(j2) v(j1) v(j0) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage totcputime
.endc
.end
