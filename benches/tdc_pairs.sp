* TDC step and range over one to two DCO periods
* Written by benches/tdc_pairs.py; edit the script and run it with --write.
* KLU solves this deck about a tenth faster than the default solver
.options method=trap klu

vdd vdd 0 {vdd}

* FREF, CKR and CKR2 pairs through kit inverters
vfref fref_src 0 pwl(
+ 0 0
+ 2000.0p 0 2025.0p {vdd} 3500.0p {vdd} 3525.0p 0
+ 5000.0p 0 5025.0p {vdd} 6500.0p {vdd} 6525.0p 0
+ 8000.0p 0 8025.0p {vdd} 9500.0p {vdd} 9525.0p 0
+ 11000.0p 0 11025.0p {vdd} 12500.0p {vdd} 12525.0p 0
+ 14000.0p 0 14025.0p {vdd} 15500.0p {vdd} 15525.0p 0
+ 17000.0p 0 17025.0p {vdd} 18500.0p {vdd} 18525.0p 0
+ 20000.0p 0 20025.0p {vdd} 21500.0p {vdd} 21525.0p 0
+ 23000.0p 0 23025.0p {vdd} 24500.0p {vdd} 24525.0p 0
+ 26000.0p 0 26025.0p {vdd} 27500.0p {vdd} 27525.0p 0
+ 29000.0p 0 29025.0p {vdd} 30500.0p {vdd} 30525.0p 0
+ 32000.0p 0 32025.0p {vdd} 33500.0p {vdd} 33525.0p 0
+ 35000.0p 0 35025.0p {vdd} 36500.0p {vdd} 36525.0p 0
+ 38000.0p 0 38025.0p {vdd} 39500.0p {vdd} 39525.0p 0
+ 41000.0p 0 41025.0p {vdd} 42500.0p {vdd} 42525.0p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 2250.0p 0 2275.0p {vdd} 3750.0p {vdd} 3775.0p 0
+ 5250.0p 0 5275.0p {vdd} 6750.0p {vdd} 6775.0p 0
+ 8300.0p 0 8325.0p {vdd} 9800.0p {vdd} 9825.0p 0
+ 11350.0p 0 11375.0p {vdd} 12850.0p {vdd} 12875.0p 0
+ 14400.0p 0 14425.0p {vdd} 15900.0p {vdd} 15925.0p 0
+ 17450.0p 0 17475.0p {vdd} 18950.0p {vdd} 18975.0p 0
+ 20500.0p 0 20525.0p {vdd} 22000.0p {vdd} 22025.0p 0
+ 23550.0p 0 23575.0p {vdd} 25050.0p {vdd} 25075.0p 0
+ 26600.0p 0 26625.0p {vdd} 28100.0p {vdd} 28125.0p 0
+ 29650.0p 0 29675.0p {vdd} 31150.0p {vdd} 31175.0p 0
+ 32700.0p 0 32725.0p {vdd} 34200.0p {vdd} 34225.0p 0
+ 35750.0p 0 35775.0p {vdd} 37250.0p {vdd} 37275.0p 0
+ 38800.0p 0 38825.0p {vdd} 40300.0p {vdd} 40325.0p 0
+ 41400.0p 0 41425.0p {vdd} 42900.0p {vdd} 42925.0p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 2528.0p 0 2553.0p {vdd} 4028.0p {vdd} 4053.0p 0
+ 5528.0p 0 5553.0p {vdd} 7028.0p {vdd} 7053.0p 0
+ 8578.0p 0 8603.0p {vdd} 10078.0p {vdd} 10103.0p 0
+ 11628.0p 0 11653.0p {vdd} 13128.0p {vdd} 13153.0p 0
+ 14678.0p 0 14703.0p {vdd} 16178.0p {vdd} 16203.0p 0
+ 17728.0p 0 17753.0p {vdd} 19228.0p {vdd} 19253.0p 0
+ 20778.0p 0 20803.0p {vdd} 22278.0p {vdd} 22303.0p 0
+ 23828.0p 0 23853.0p {vdd} 25328.0p {vdd} 25353.0p 0
+ 26878.0p 0 26903.0p {vdd} 28378.0p {vdd} 28403.0p 0
+ 29928.0p 0 29953.0p {vdd} 31428.0p {vdd} 31453.0p 0
+ 32978.0p 0 33003.0p {vdd} 34478.0p {vdd} 34503.0p 0
+ 36028.0p 0 36053.0p {vdd} 37528.0p {vdd} 37553.0p 0
+ 39078.0p 0 39103.0p {vdd} 40578.0p {vdd} 40603.0p 0
+ 41678.0p 0 41703.0p {vdd} 43178.0p {vdd} 43203.0p 0)
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2

* CAL = 1 for the last pair of the ramp only
vcal cal_src 0 pwl(0 0 40500.0p 0 40525.0p {vdd})
xcal cal cal_src vdd 0 sg13g2_buf_1

* start dither off, so that the bench measures the undithered TDC
xtdc vdd 0 fref ckr ckr2 cal
+ d65 d64 d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 0 tdc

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

.control
tran 100p 44.0n 0 13.8p
linearize
wrdata tdc_codes.txt v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
