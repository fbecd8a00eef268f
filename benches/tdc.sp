* TDC step and range from one input ramp

.param pairs=64 period=1.45n inc=16.3p first=-110p
.param t0=0.6n
.csparam pairs={pairs} period={period} inc={inc} first={first} t0={t0}
.options method=trap

.subckt tdc_bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tdc_bench_inv

vdd vdd 0 {vdd}

* FREF leads each pair by 100 ps, about the retime clock-to-output that the TDC delays it by, so
* the interval below is CKR - FREF - 100 ps. It grows by 16.3 ps a pair from -110 ps. Each start
* pulse ends 150 ps after its stop edge, so that the next pair can follow 1.45 ns later without
* overtaking it on the lines.
vfref fref_src 0 pwl(
+ 0 0 500.0p 0 525.0p {vdd} 750.0p {vdd} 775.0p 0 1950.0p 0
+ 1975.0p {vdd} 2200.0p {vdd} 2225.0p 0 3400.0p 0 3425.0p {vdd} 3650.0p {vdd}
+ 3675.0p 0 4850.0p 0 4875.0p {vdd} 5100.0p {vdd} 5125.0p 0 6300.0p 0
+ 6325.0p {vdd} 6550.0p {vdd} 6575.0p 0 7750.0p 0 7775.0p {vdd} 8000.0p {vdd}
+ 8025.0p 0 9200.0p 0 9225.0p {vdd} 9450.0p {vdd} 9475.0p 0 10650.0p 0
+ 10675.0p {vdd} 10904.1p {vdd} 10929.1p 0 12100.0p 0 12125.0p {vdd} 12370.4p {vdd}
+ 12395.4p 0 13550.0p 0 13575.0p {vdd} 13836.7p {vdd} 13861.7p 0 15000.0p 0
+ 15025.0p {vdd} 15303.0p {vdd} 15328.0p 0 16450.0p 0 16475.0p {vdd} 16769.3p {vdd}
+ 16794.3p 0 17900.0p 0 17925.0p {vdd} 18235.6p {vdd} 18260.6p 0 19350.0p 0
+ 19375.0p {vdd} 19701.9p {vdd} 19726.9p 0 20800.0p 0 20825.0p {vdd} 21168.2p {vdd}
+ 21193.2p 0 22250.0p 0 22275.0p {vdd} 22634.5p {vdd} 22659.5p 0 23700.0p 0
+ 23725.0p {vdd} 24100.8p {vdd} 24125.8p 0 25150.0p 0 25175.0p {vdd} 25567.1p {vdd}
+ 25592.1p 0 26600.0p 0 26625.0p {vdd} 27033.4p {vdd} 27058.4p 0 28050.0p 0
+ 28075.0p {vdd} 28499.7p {vdd} 28524.7p 0 29500.0p 0 29525.0p {vdd} 29966.0p {vdd}
+ 29991.0p 0 30950.0p 0 30975.0p {vdd} 31432.3p {vdd} 31457.3p 0 32400.0p 0
+ 32425.0p {vdd} 32898.6p {vdd} 32923.6p 0 33850.0p 0 33875.0p {vdd} 34364.9p {vdd}
+ 34389.9p 0 35300.0p 0 35325.0p {vdd} 35831.2p {vdd} 35856.2p 0 36750.0p 0
+ 36775.0p {vdd} 37297.5p {vdd} 37322.5p 0 38200.0p 0 38225.0p {vdd} 38763.8p {vdd}
+ 38788.8p 0 39650.0p 0 39675.0p {vdd} 40230.1p {vdd} 40255.1p 0 41100.0p 0
+ 41125.0p {vdd} 41696.4p {vdd} 41721.4p 0 42550.0p 0 42575.0p {vdd} 43162.7p {vdd}
+ 43187.7p 0 44000.0p 0 44025.0p {vdd} 44629.0p {vdd} 44654.0p 0 45450.0p 0
+ 45475.0p {vdd} 46095.3p {vdd} 46120.3p 0 46900.0p 0 46925.0p {vdd} 47561.6p {vdd}
+ 47586.6p 0 48350.0p 0 48375.0p {vdd} 49027.9p {vdd} 49052.9p 0 49800.0p 0
+ 49825.0p {vdd} 50494.2p {vdd} 50519.2p 0 51250.0p 0 51275.0p {vdd} 51960.5p {vdd}
+ 51985.5p 0 52700.0p 0 52725.0p {vdd} 53426.8p {vdd} 53451.8p 0 54150.0p 0
+ 54175.0p {vdd} 54893.1p {vdd} 54918.1p 0 55600.0p 0 55625.0p {vdd} 56359.4p {vdd}
+ 56384.4p 0 57050.0p 0 57075.0p {vdd} 57825.7p {vdd} 57850.7p 0 58500.0p 0
+ 58525.0p {vdd} 59292.0p {vdd} 59317.0p 0 59950.0p 0 59975.0p {vdd} 60758.3p {vdd}
+ 60783.3p 0 61400.0p 0 61425.0p {vdd} 62224.6p {vdd} 62249.6p 0 62850.0p 0
+ 62875.0p {vdd} 63690.9p {vdd} 63715.9p 0 64300.0p 0 64325.0p {vdd} 65157.2p {vdd}
+ 65182.2p 0 65750.0p 0 65775.0p {vdd} 66623.5p {vdd} 66648.5p 0 67200.0p 0
+ 67225.0p {vdd} 68089.8p {vdd} 68114.8p 0 68650.0p 0 68675.0p {vdd} 69556.1p {vdd}
+ 69581.1p 0 70100.0p 0 70125.0p {vdd} 71022.4p {vdd} 71047.4p 0 71550.0p 0
+ 71575.0p {vdd} 72488.7p {vdd} 72513.7p 0 73000.0p 0 73025.0p {vdd} 73955.0p {vdd}
+ 73980.0p 0 74450.0p 0 74475.0p {vdd} 75421.3p {vdd} 75446.3p 0 75900.0p 0
+ 75925.0p {vdd} 76887.6p {vdd} 76912.6p 0 77350.0p 0 77375.0p {vdd} 78353.9p {vdd}
+ 78378.9p 0 78800.0p 0 78825.0p {vdd} 79820.2p {vdd} 79845.2p 0 80250.0p 0
+ 80275.0p {vdd} 81286.5p {vdd} 81311.5p 0 81700.0p 0 81725.0p {vdd} 82752.8p {vdd}
+ 82777.8p 0 83150.0p 0 83175.0p {vdd} 84219.1p {vdd} 84244.1p 0 84600.0p 0
+ 84625.0p {vdd} 85685.4p {vdd} 85710.4p 0 86050.0p 0 86075.0p {vdd} 87151.7p {vdd}
+ 87176.7p 0 87500.0p 0 87525.0p {vdd} 88618.0p {vdd} 88643.0p 0 88950.0p 0
+ 88975.0p {vdd} 90084.3p {vdd} 90109.3p 0 90400.0p 0 90425.0p {vdd} 91550.6p {vdd}
+ 91575.6p 0 91850.0p 0 91875.0p {vdd} 93016.9p {vdd} 93041.9p 0)
vckr ckr_src 0 pwl(
+ 0 0 490.0p 0 515.0p {vdd} 790.0p {vdd} 815.0p 0 1956.3p 0
+ 1981.3p {vdd} 2256.3p {vdd} 2281.3p 0 3422.6p 0 3447.6p {vdd} 3722.6p {vdd}
+ 3747.6p 0 4888.9p 0 4913.9p {vdd} 5188.9p {vdd} 5213.9p 0 6355.2p 0
+ 6380.2p {vdd} 6655.2p {vdd} 6680.2p 0 7821.5p 0 7846.5p {vdd} 8121.5p {vdd}
+ 8146.5p 0 9287.8p 0 9312.8p {vdd} 9587.8p {vdd} 9612.8p 0 10754.1p 0
+ 10779.1p {vdd} 11054.1p {vdd} 11079.1p 0 12220.4p 0 12245.4p {vdd} 12520.4p {vdd}
+ 12545.4p 0 13686.7p 0 13711.7p {vdd} 13986.7p {vdd} 14011.7p 0 15153.0p 0
+ 15178.0p {vdd} 15453.0p {vdd} 15478.0p 0 16619.3p 0 16644.3p {vdd} 16919.3p {vdd}
+ 16944.3p 0 18085.6p 0 18110.6p {vdd} 18385.6p {vdd} 18410.6p 0 19551.9p 0
+ 19576.9p {vdd} 19851.9p {vdd} 19876.9p 0 21018.2p 0 21043.2p {vdd} 21318.2p {vdd}
+ 21343.2p 0 22484.5p 0 22509.5p {vdd} 22784.5p {vdd} 22809.5p 0 23950.8p 0
+ 23975.8p {vdd} 24250.8p {vdd} 24275.8p 0 25417.1p 0 25442.1p {vdd} 25717.1p {vdd}
+ 25742.1p 0 26883.4p 0 26908.4p {vdd} 27183.4p {vdd} 27208.4p 0 28349.7p 0
+ 28374.7p {vdd} 28649.7p {vdd} 28674.7p 0 29816.0p 0 29841.0p {vdd} 30116.0p {vdd}
+ 30141.0p 0 31282.3p 0 31307.3p {vdd} 31582.3p {vdd} 31607.3p 0 32748.6p 0
+ 32773.6p {vdd} 33048.6p {vdd} 33073.6p 0 34214.9p 0 34239.9p {vdd} 34514.9p {vdd}
+ 34539.9p 0 35681.2p 0 35706.2p {vdd} 35981.2p {vdd} 36006.2p 0 37147.5p 0
+ 37172.5p {vdd} 37447.5p {vdd} 37472.5p 0 38613.8p 0 38638.8p {vdd} 38913.8p {vdd}
+ 38938.8p 0 40080.1p 0 40105.1p {vdd} 40380.1p {vdd} 40405.1p 0 41546.4p 0
+ 41571.4p {vdd} 41846.4p {vdd} 41871.4p 0 43012.7p 0 43037.7p {vdd} 43312.7p {vdd}
+ 43337.7p 0 44479.0p 0 44504.0p {vdd} 44779.0p {vdd} 44804.0p 0 45945.3p 0
+ 45970.3p {vdd} 46245.3p {vdd} 46270.3p 0 47411.6p 0 47436.6p {vdd} 47711.6p {vdd}
+ 47736.6p 0 48877.9p 0 48902.9p {vdd} 49177.9p {vdd} 49202.9p 0 50344.2p 0
+ 50369.2p {vdd} 50644.2p {vdd} 50669.2p 0 51810.5p 0 51835.5p {vdd} 52110.5p {vdd}
+ 52135.5p 0 53276.8p 0 53301.8p {vdd} 53576.8p {vdd} 53601.8p 0 54743.1p 0
+ 54768.1p {vdd} 55043.1p {vdd} 55068.1p 0 56209.4p 0 56234.4p {vdd} 56509.4p {vdd}
+ 56534.4p 0 57675.7p 0 57700.7p {vdd} 57975.7p {vdd} 58000.7p 0 59142.0p 0
+ 59167.0p {vdd} 59442.0p {vdd} 59467.0p 0 60608.3p 0 60633.3p {vdd} 60908.3p {vdd}
+ 60933.3p 0 62074.6p 0 62099.6p {vdd} 62374.6p {vdd} 62399.6p 0 63540.9p 0
+ 63565.9p {vdd} 63840.9p {vdd} 63865.9p 0 65007.2p 0 65032.2p {vdd} 65307.2p {vdd}
+ 65332.2p 0 66473.5p 0 66498.5p {vdd} 66773.5p {vdd} 66798.5p 0 67939.8p 0
+ 67964.8p {vdd} 68239.8p {vdd} 68264.8p 0 69406.1p 0 69431.1p {vdd} 69706.1p {vdd}
+ 69731.1p 0 70872.4p 0 70897.4p {vdd} 71172.4p {vdd} 71197.4p 0 72338.7p 0
+ 72363.7p {vdd} 72638.7p {vdd} 72663.7p 0 73805.0p 0 73830.0p {vdd} 74105.0p {vdd}
+ 74130.0p 0 75271.3p 0 75296.3p {vdd} 75571.3p {vdd} 75596.3p 0 76737.6p 0
+ 76762.6p {vdd} 77037.6p {vdd} 77062.6p 0 78203.9p 0 78228.9p {vdd} 78503.9p {vdd}
+ 78528.9p 0 79670.2p 0 79695.2p {vdd} 79970.2p {vdd} 79995.2p 0 81136.5p 0
+ 81161.5p {vdd} 81436.5p {vdd} 81461.5p 0 82602.8p 0 82627.8p {vdd} 82902.8p {vdd}
+ 82927.8p 0 84069.1p 0 84094.1p {vdd} 84369.1p {vdd} 84394.1p 0 85535.4p 0
+ 85560.4p {vdd} 85835.4p {vdd} 85860.4p 0 87001.7p 0 87026.7p {vdd} 87301.7p {vdd}
+ 87326.7p 0 88468.0p 0 88493.0p {vdd} 88768.0p {vdd} 88793.0p 0 89934.3p 0
+ 89959.3p {vdd} 90234.3p {vdd} 90259.3p 0 91400.6p 0 91425.6p {vdd} 91700.6p {vdd}
+ 91725.6p 0 92866.9p 0 92891.9p {vdd} 93166.9p {vdd} 93191.9p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0 600.0p 0 625.0p {vdd} 900.0p {vdd} 925.0p 0 2050.0p 0
+ 2075.0p {vdd} 2350.0p {vdd} 2375.0p 0 3500.0p 0 3525.0p {vdd} 3800.0p {vdd}
+ 3825.0p 0 4950.0p 0 4975.0p {vdd} 5250.0p {vdd} 5275.0p 0 6400.0p 0
+ 6425.0p {vdd} 6700.0p {vdd} 6725.0p 0 7850.0p 0 7875.0p {vdd} 8150.0p {vdd}
+ 8175.0p 0 9300.0p 0 9325.0p {vdd} 9600.0p {vdd} 9625.0p 0 10750.0p 0
+ 10775.0p {vdd} 11050.0p {vdd} 11075.0p 0 12200.0p 0 12225.0p {vdd} 12500.0p {vdd}
+ 12525.0p 0 13650.0p 0 13675.0p {vdd} 13950.0p {vdd} 13975.0p 0 15100.0p 0
+ 15125.0p {vdd} 15400.0p {vdd} 15425.0p 0 16550.0p 0 16575.0p {vdd} 16850.0p {vdd}
+ 16875.0p 0 18000.0p 0 18025.0p {vdd} 18300.0p {vdd} 18325.0p 0 19450.0p 0
+ 19475.0p {vdd} 19750.0p {vdd} 19775.0p 0 20900.0p 0 20925.0p {vdd} 21200.0p {vdd}
+ 21225.0p 0 22350.0p 0 22375.0p {vdd} 22650.0p {vdd} 22675.0p 0 23800.0p 0
+ 23825.0p {vdd} 24100.0p {vdd} 24125.0p 0 25250.0p 0 25275.0p {vdd} 25550.0p {vdd}
+ 25575.0p 0 26700.0p 0 26725.0p {vdd} 27000.0p {vdd} 27025.0p 0 28150.0p 0
+ 28175.0p {vdd} 28450.0p {vdd} 28475.0p 0 29600.0p 0 29625.0p {vdd} 29900.0p {vdd}
+ 29925.0p 0 31050.0p 0 31075.0p {vdd} 31350.0p {vdd} 31375.0p 0 32500.0p 0
+ 32525.0p {vdd} 32800.0p {vdd} 32825.0p 0 33950.0p 0 33975.0p {vdd} 34250.0p {vdd}
+ 34275.0p 0 35400.0p 0 35425.0p {vdd} 35700.0p {vdd} 35725.0p 0 36850.0p 0
+ 36875.0p {vdd} 37150.0p {vdd} 37175.0p 0 38300.0p 0 38325.0p {vdd} 38600.0p {vdd}
+ 38625.0p 0 39750.0p 0 39775.0p {vdd} 40050.0p {vdd} 40075.0p 0 41200.0p 0
+ 41225.0p {vdd} 41500.0p {vdd} 41525.0p 0 42650.0p 0 42675.0p {vdd} 42950.0p {vdd}
+ 42975.0p 0 44100.0p 0 44125.0p {vdd} 44400.0p {vdd} 44425.0p 0 45550.0p 0
+ 45575.0p {vdd} 45850.0p {vdd} 45875.0p 0 47000.0p 0 47025.0p {vdd} 47300.0p {vdd}
+ 47325.0p 0 48450.0p 0 48475.0p {vdd} 48750.0p {vdd} 48775.0p 0 49900.0p 0
+ 49925.0p {vdd} 50200.0p {vdd} 50225.0p 0 51350.0p 0 51375.0p {vdd} 51650.0p {vdd}
+ 51675.0p 0 52800.0p 0 52825.0p {vdd} 53100.0p {vdd} 53125.0p 0 54250.0p 0
+ 54275.0p {vdd} 54550.0p {vdd} 54575.0p 0 55700.0p 0 55725.0p {vdd} 56000.0p {vdd}
+ 56025.0p 0 57150.0p 0 57175.0p {vdd} 57450.0p {vdd} 57475.0p 0 58600.0p 0
+ 58625.0p {vdd} 58900.0p {vdd} 58925.0p 0 60050.0p 0 60075.0p {vdd} 60350.0p {vdd}
+ 60375.0p 0 61500.0p 0 61525.0p {vdd} 61800.0p {vdd} 61825.0p 0 62950.0p 0
+ 62975.0p {vdd} 63250.0p {vdd} 63275.0p 0 64400.0p 0 64425.0p {vdd} 64700.0p {vdd}
+ 64725.0p 0 65850.0p 0 65875.0p {vdd} 66150.0p {vdd} 66175.0p 0 67300.0p 0
+ 67325.0p {vdd} 67600.0p {vdd} 67625.0p 0 68750.0p 0 68775.0p {vdd} 69050.0p {vdd}
+ 69075.0p 0 70200.0p 0 70225.0p {vdd} 70500.0p {vdd} 70525.0p 0 71650.0p 0
+ 71675.0p {vdd} 71950.0p {vdd} 71975.0p 0 73100.0p 0 73125.0p {vdd} 73400.0p {vdd}
+ 73425.0p 0 74550.0p 0 74575.0p {vdd} 74850.0p {vdd} 74875.0p 0 76000.0p 0
+ 76025.0p {vdd} 76300.0p {vdd} 76325.0p 0 77450.0p 0 77475.0p {vdd} 77750.0p {vdd}
+ 77775.0p 0 78900.0p 0 78925.0p {vdd} 79200.0p {vdd} 79225.0p 0 80350.0p 0
+ 80375.0p {vdd} 80650.0p {vdd} 80675.0p 0 81800.0p 0 81825.0p {vdd} 82100.0p {vdd}
+ 82125.0p 0 83250.0p 0 83275.0p {vdd} 83550.0p {vdd} 83575.0p 0 84700.0p 0
+ 84725.0p {vdd} 85000.0p {vdd} 85025.0p 0 86150.0p 0 86175.0p {vdd} 86450.0p {vdd}
+ 86475.0p 0 87600.0p 0 87625.0p {vdd} 87900.0p {vdd} 87925.0p 0 89050.0p 0
+ 89075.0p {vdd} 89350.0p {vdd} 89375.0p 0 90500.0p 0 90525.0p {vdd} 90800.0p {vdd}
+ 90825.0p 0 91950.0p 0 91975.0p {vdd} 92250.0p {vdd} 92275.0p 0)
vcal cal_src 0 {vdd}

* drive every input through kit inverters
xfrefa fref_src fref_b vdd 0 tdc_bench_inv
xfrefb fref_b fref vdd 0 tdc_bench_inv
xckra ckr_src ckr_b vdd 0 tdc_bench_inv
xckrb ckr_b ckr vdd 0 tdc_bench_inv
xckr2a ckr2_src ckr2_b vdd 0 tdc_bench_inv
xckr2b ckr2_b ckr2 vdd 0 tdc_bench_inv
xcal cal_src cal vdd 0 tdc_bench_inv

* retime flop and counter inputs on FREF and CKR
xload1 fref load1 vdd 0 tdc_bench_inv
xload2 ckr load2 vdd 0 tdc_bench_inv
xload3 ckr2 load3 vdd 0 tdc_bench_inv

xtdc vdd 0 fref ckr ckr2 cal d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tdc

* logic register inputs and routing
xc0 d0 0 cparasitic c=3f
xc1 d1 0 cparasitic c=3f
xc2 d2 0 cparasitic c=3f
xc3 d3 0 cparasitic c=3f
xc4 d4 0 cparasitic c=3f
xc5 d5 0 cparasitic c=3f
xc6 d6 0 cparasitic c=3f
xc7 d7 0 cparasitic c=3f
xc8 d8 0 cparasitic c=3f
xc9 d9 0 cparasitic c=3f
xc10 d10 0 cparasitic c=3f
xc11 d11 0 cparasitic c=3f
xc12 d12 0 cparasitic c=3f
xc13 d13 0 cparasitic c=3f
xc14 d14 0 cparasitic c=3f
xc15 d15 0 cparasitic c=3f
xc16 d16 0 cparasitic c=3f
xc17 d17 0 cparasitic c=3f
xc18 d18 0 cparasitic c=3f
xc19 d19 0 cparasitic c=3f
xc20 d20 0 cparasitic c=3f
xc21 d21 0 cparasitic c=3f
xc22 d22 0 cparasitic c=3f
xc23 d23 0 cparasitic c=3f
xc24 d24 0 cparasitic c=3f
xc25 d25 0 cparasitic c=3f
xc26 d26 0 cparasitic c=3f
xc27 d27 0 cparasitic c=3f
xc28 d28 0 cparasitic c=3f
xc29 d29 0 cparasitic c=3f
xc30 d30 0 cparasitic c=3f
xc31 d31 0 cparasitic c=3f
xc32 d32 0 cparasitic c=3f
xc33 d33 0 cparasitic c=3f
xc34 d34 0 cparasitic c=3f
xc35 d35 0 cparasitic c=3f
xc36 d36 0 cparasitic c=3f
xc37 d37 0 cparasitic c=3f
xc38 d38 0 cparasitic c=3f
xc39 d39 0 cparasitic c=3f

.save v(vdd) v(xtdc.p0) v(xtdc.p39) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39)
.tran 1p 97.367n 0 10p

.control
run
linearize
let h = 0.5*v(vdd)[0]

* time the stop line on the first pair
meas tran first_stop when v(xtdc.p0)=$&h rise=1
meas tran last_stop when v(xtdc.p39)=$&h fall=1
let line_fast = (last_stop - first_stop)/39
let stop_delay = t0 + first
let stop_period = period + inc
let head = first_stop - stop_delay

* Read each flop midway between two stop edges and count the ones, which tolerates bubbles.
let dt = time[1] - time[0]
let code = vector(pairs)
let interval = vector(pairs)
let n = 0
while n < pairs
  let c = 0
  let read0 = stop_delay + n*stop_period + head + 0.5*stop_period
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let index = floor((read0 + $k*line_fast - time[0])/dt + 0.5)
    let c = c + (v(d$k)[index] gt h)
  end
  let code[n] = c
  let interval[n] = first + n*inc
  let interval_ps = 1e12*interval[n]
  echo pair $&n interval_ps $&interval_ps code $&c
  let n = n + 1
end

* fit the step over the codes off both rails
let inside = (code gt 0.5)*(code lt 39.5)
let count = mean(inside)*pairs
let mean_x = mean(inside*interval)*pairs/count
let mean_c = mean(inside*code)*pairs/count
let sxy = mean(inside*(interval - mean_x)*(code - mean_c))
let sxx = mean(inside*(interval - mean_x)*(interval - mean_x))
let step_ps = 1e12*sxx/sxy

* find the longest run of codes that never falls
let best = 0
let low = code[0]
let n = 1
while n < pairs
  if code[n] < code[n-1]
    let low = code[n]
  end
  let span = code[n] - low - 1
  if span > best
    let best = span
  end
  let n = n + 1
end
let range_ps = best*step_ps
print step_ps
print range_ps
.endc
.end
