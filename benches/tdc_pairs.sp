* TDC step and range over one to two DCO periods
* Written by benches/tdc_pairs.py; edit the script and run it with --write.
* KLU solves this deck about a tenth faster than the default solver
.options method=trap klu

vdd vdd 0 {vdd}

* FREF, CKR and CKR2 pairs through kit inverters
vfref fref_src 0 pwl(
+ 0 0
+ 2000.0p 0 2025.0p {vdd} 6166.7p {vdd} 6191.7p 0
+ 10333.3p 0 10358.3p {vdd} 14500.0p {vdd} 14525.0p 0
+ 18666.7p 0 18691.7p {vdd} 22833.3p {vdd} 22858.3p 0
+ 27000.0p 0 27025.0p {vdd} 31166.7p {vdd} 31191.7p 0
+ 35333.3p 0 35358.3p {vdd} 39500.0p {vdd} 39525.0p 0
+ 43666.7p 0 43691.7p {vdd} 47833.3p {vdd} 47858.3p 0
+ 52000.0p 0 52025.0p {vdd} 56166.7p {vdd} 56191.7p 0
+ 60333.3p 0 60358.3p {vdd} 64500.0p {vdd} 64525.0p 0
+ 68666.7p 0 68691.7p {vdd} 72833.3p {vdd} 72858.3p 0
+ 77000.0p 0 77025.0p {vdd} 81166.7p {vdd} 81191.7p 0
+ 85333.3p 0 85358.3p {vdd} 89500.0p {vdd} 89525.0p 0
+ 93666.7p 0 93691.7p {vdd} 97833.3p {vdd} 97858.3p 0
+ 102000.0p 0 102025.0p {vdd} 106166.7p {vdd} 106191.7p 0
+ 110333.3p 0 110358.3p {vdd} 114500.0p {vdd} 114525.0p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 2250.0p 0 2275.0p {vdd} 6416.7p {vdd} 6441.7p 0
+ 10583.3p 0 10608.3p {vdd} 14750.0p {vdd} 14775.0p 0
+ 18966.7p 0 18991.7p {vdd} 23133.3p {vdd} 23158.3p 0
+ 27350.0p 0 27375.0p {vdd} 31516.7p {vdd} 31541.7p 0
+ 35733.3p 0 35758.3p {vdd} 39900.0p {vdd} 39925.0p 0
+ 44116.7p 0 44141.7p {vdd} 48283.3p {vdd} 48308.3p 0
+ 52500.0p 0 52525.0p {vdd} 56666.7p {vdd} 56691.7p 0
+ 60883.3p 0 60908.3p {vdd} 65050.0p {vdd} 65075.0p 0
+ 69266.7p 0 69291.7p {vdd} 73433.3p {vdd} 73458.3p 0
+ 77650.0p 0 77675.0p {vdd} 81816.7p {vdd} 81841.7p 0
+ 86033.3p 0 86058.3p {vdd} 90200.0p {vdd} 90225.0p 0
+ 94416.7p 0 94441.7p {vdd} 98583.3p {vdd} 98608.3p 0
+ 102800.0p 0 102825.0p {vdd} 106966.7p {vdd} 106991.7p 0
+ 110733.3p 0 110758.3p {vdd} 114900.0p {vdd} 114925.0p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 2528.0p 0 2553.0p {vdd} 6694.7p {vdd} 6719.7p 0
+ 10861.3p 0 10886.3p {vdd} 15028.0p {vdd} 15053.0p 0
+ 19244.7p 0 19269.7p {vdd} 23411.3p {vdd} 23436.3p 0
+ 27628.0p 0 27653.0p {vdd} 31794.7p {vdd} 31819.7p 0
+ 36011.3p 0 36036.3p {vdd} 40178.0p {vdd} 40203.0p 0
+ 44394.7p 0 44419.7p {vdd} 48561.3p {vdd} 48586.3p 0
+ 52778.0p 0 52803.0p {vdd} 56944.7p {vdd} 56969.7p 0
+ 61161.3p 0 61186.3p {vdd} 65328.0p {vdd} 65353.0p 0
+ 69544.7p 0 69569.7p {vdd} 73711.3p {vdd} 73736.3p 0
+ 77928.0p 0 77953.0p {vdd} 82094.7p {vdd} 82119.7p 0
+ 86311.3p 0 86336.3p {vdd} 90478.0p {vdd} 90503.0p 0
+ 94694.7p 0 94719.7p {vdd} 98861.3p {vdd} 98886.3p 0
+ 103078.0p 0 103103.0p {vdd} 107244.7p {vdd} 107269.7p 0
+ 111011.3p 0 111036.3p {vdd} 115178.0p {vdd} 115203.0p 0)
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2

* CAL = 1 for the last pair of the ramp only
vcal cal_src 0 pwl(0 0 109833.3p 0 109858.3p {vdd})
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

.param vline0={vdd}
.ic v(xtdc.vline)={vline0}

.control
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 100p 26.9000n 0 40p
meas tran rail_0 find v(xtdc.vline) at=10.1333n
meas tran rail_1 find v(xtdc.vline) at=18.4667n
meas tran rail_2 find v(xtdc.vline) at=26.8000n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
tran 100p 118.7n 0 13.8p
linearize
wrdata tdc_codes.txt v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
