* TDC quarter-step ramp
* Written by benches/tdc_ramp.py; edit the script and run it with --write.
* The looser vntol and abstol cut the Newton iterations by a tenth and left every code of a 40-pair
* ramp at tt unchanged. A 20 ps maximum time step moved 7 of those 40 codes, so it stays at 10 ps.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {vdd}

* The ramp's increment and pair spacing follow the step, so each supply corner has its own sources.
.if (vdd < 1.17)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1598.0p {vdd} 1623.0p 0
+ 2288.0p 0 2313.0p {vdd} 3254.1p {vdd} 3279.1p 0
+ 3384.1p 0 3409.1p {vdd} 4350.2p {vdd} 4375.2p 0
+ 4480.3p 0 4505.3p {vdd} 5450.7p {vdd} 5475.7p 0
+ 5580.7p 0 5605.7p {vdd} 6555.4p {vdd} 6580.4p 0
+ 6685.5p 0 6710.5p {vdd} 7664.5p {vdd} 7689.5p 0
+ 7794.5p 0 7819.5p {vdd} 8777.8p {vdd} 8802.8p 0
+ 8907.8p 0 8932.8p {vdd} 9895.4p {vdd} 9920.4p 0
+ 10025.5p 0 10050.5p {vdd} 11017.4p {vdd} 11042.4p 0
+ 11147.4p 0 11172.4p {vdd} 12143.6p {vdd} 12168.6p 0
+ 12273.7p 0 12298.7p {vdd} 13274.2p {vdd} 13299.2p 0
+ 13404.2p 0 13429.2p {vdd} 14409.0p {vdd} 14434.0p 0
+ 14539.0p 0 14564.0p {vdd} 15548.1p {vdd} 15573.1p 0
+ 15678.2p 0 15703.2p {vdd} 16691.6p {vdd} 16716.6p 0
+ 16821.6p 0 16846.6p {vdd} 17839.3p {vdd} 17864.3p 0
+ 17969.3p 0 17994.3p {vdd} 18991.3p {vdd} 19016.3p 0
+ 19121.4p 0 19146.4p {vdd} 20147.7p {vdd} 20172.7p 0
+ 20277.7p 0 20302.7p {vdd} 21308.3p {vdd} 21333.3p 0
+ 21438.4p 0 21463.4p {vdd} 22473.3p {vdd} 22498.3p 0
+ 22603.3p 0 22628.3p {vdd} 23642.5p {vdd} 23667.5p 0
+ 23772.5p 0 23797.5p {vdd} 24816.0p {vdd} 24841.0p 0
+ 24946.1p 0 24971.1p {vdd} 25993.9p {vdd} 26018.9p 0
+ 26123.9p 0 26148.9p {vdd} 27176.0p {vdd} 27201.0p 0
+ 27306.1p 0 27331.1p {vdd} 28362.5p {vdd} 28387.5p 0
+ 28492.5p 0 28517.5p {vdd} 29553.2p {vdd} 29578.2p 0
+ 29683.2p 0 29708.2p {vdd} 30748.2p {vdd} 30773.2p 0
+ 30878.3p 0 30903.3p {vdd} 31947.6p {vdd} 31972.6p 0
+ 32077.6p 0 32102.6p {vdd} 33151.2p {vdd} 33176.2p 0
+ 33281.3p 0 33306.3p {vdd} 34359.2p {vdd} 34384.2p 0
+ 34489.2p 0 34514.2p {vdd} 35571.4p {vdd} 35596.4p 0
+ 35701.4p 0 35726.4p {vdd} 36787.9p {vdd} 36812.9p 0
+ 36918.0p 0 36943.0p {vdd} 38008.8p {vdd} 38033.8p 0
+ 38138.8p 0 38163.8p {vdd} 39233.9p {vdd} 39258.9p 0
+ 39364.0p 0 39389.0p {vdd} 40463.4p {vdd} 40488.4p 0
+ 40593.4p 0 40618.4p {vdd} 41697.1p {vdd} 41722.1p 0
+ 41827.1p 0 41852.1p {vdd} 42935.1p {vdd} 42960.1p 0
+ 43065.2p 0 43090.2p {vdd} 44177.5p {vdd} 44202.5p 0
+ 44307.5p 0 44332.5p {vdd} 45424.1p {vdd} 45449.1p 0
+ 45554.1p 0 45579.1p {vdd} 46675.0p {vdd} 46700.0p 0
+ 46805.1p 0 46830.1p {vdd} 47930.3p {vdd} 47955.3p 0
+ 48060.3p 0 48085.3p {vdd} 49189.8p {vdd} 49214.8p 0
+ 49319.9p 0 49344.9p {vdd} 50453.7p {vdd} 50478.7p 0
+ 50583.7p 0 50608.7p {vdd} 51721.8p {vdd} 51746.8p 0
+ 51851.8p 0 51876.8p {vdd} 52994.2p {vdd} 53019.2p 0
+ 53124.3p 0 53149.3p {vdd} 54271.0p {vdd} 54296.0p 0
+ 54401.0p 0 54426.0p {vdd} 55552.0p {vdd} 55577.0p 0
+ 55682.1p 0 55707.1p {vdd} 56837.4p {vdd} 56862.4p 0
+ 56967.4p 0 56992.4p {vdd} 58127.0p {vdd} 58152.0p 0
+ 58257.0p 0 58282.0p {vdd} 59420.9p {vdd} 59445.9p 0
+ 59551.0p 0 59576.0p {vdd} 60719.2p {vdd} 60744.2p 0
+ 60849.2p 0 60874.2p {vdd} 62021.7p {vdd} 62046.7p 0
+ 62151.8p 0 62176.8p {vdd} 63328.6p {vdd} 63353.6p 0
+ 63458.6p 0 63483.6p {vdd} 64639.7p {vdd} 64664.7p 0
+ 64769.7p 0 64794.7p {vdd} 65955.1p {vdd} 65980.1p 0
+ 66085.2p 0 66110.2p {vdd} 67274.9p {vdd} 67299.9p 0
+ 67404.9p 0 67429.9p {vdd} 68598.9p {vdd} 68623.9p 0
+ 68729.0p 0 68754.0p {vdd} 69927.3p {vdd} 69952.3p 0
+ 70057.3p 0 70082.3p {vdd} 71259.9p {vdd} 71284.9p 0
+ 71389.9p 0 71414.9p {vdd} 72596.8p {vdd} 72621.8p 0
+ 72726.9p 0 72751.9p {vdd} 73938.1p {vdd} 73963.1p 0
+ 74068.1p 0 74093.1p {vdd} 75283.6p {vdd} 75308.6p 0
+ 75413.6p 0 75438.6p {vdd} 76633.4p {vdd} 76658.4p 0
+ 76763.5p 0 76788.5p {vdd} 77987.6p {vdd} 78012.6p 0
+ 78117.6p 0 78142.6p {vdd} 79346.0p {vdd} 79371.0p 0
+ 79476.1p 0 79501.1p {vdd} 80708.8p {vdd} 80733.8p 0
+ 80838.8p 0 80863.8p {vdd} 82075.8p {vdd} 82100.8p 0
+ 82205.8p 0 82230.8p {vdd} 83447.1p {vdd} 83472.1p 0
+ 83577.2p 0 83602.2p {vdd} 84822.8p {vdd} 84847.8p 0
+ 84952.8p 0 84977.8p {vdd} 86202.7p {vdd} 86227.7p 0
+ 86332.8p 0 86357.8p {vdd} 87587.0p {vdd} 87612.0p 0
+ 87717.0p 0 87742.0p {vdd} 88975.5p {vdd} 89000.5p 0
+ 89105.5p 0 89130.5p {vdd} 90368.3p {vdd} 90393.3p 0
+ 90498.4p 0 90523.4p {vdd} 91765.5p {vdd} 91790.5p 0
+ 91895.5p 0 91920.5p {vdd} 93166.9p {vdd} 93191.9p 0
+ 93297.0p 0 93322.0p {vdd} 94572.7p {vdd} 94597.7p 0
+ 94702.7p 0 94727.7p {vdd} 95982.7p {vdd} 96007.7p 0
+ 96112.7p 0 96137.7p {vdd} 97397.0p {vdd} 97422.0p 0
+ 97527.1p 0 97552.1p {vdd} 98815.7p {vdd} 98840.7p 0
+ 98945.7p 0 98970.7p {vdd} 100238.6p {vdd} 100263.6p 0
+ 100368.7p 0 100393.7p {vdd} 101665.9p {vdd} 101690.9p 0
+ 101795.9p 0 101820.9p {vdd} 103097.4p {vdd} 103122.4p 0
+ 103227.4p 0 103252.4p {vdd} 104533.2p {vdd} 104558.2p 0
+ 104663.3p 0 104688.3p {vdd} 105973.4p {vdd} 105998.4p 0
+ 106103.4p 0 106128.4p {vdd} 107417.8p {vdd} 107442.8p 0
+ 107547.8p 0 107572.8p {vdd} 108866.5p {vdd} 108891.5p 0
+ 108996.6p 0 109021.6p {vdd} 110319.6p {vdd} 110344.6p 0
+ 110449.6p 0 110474.6p {vdd} 111776.9p {vdd} 111801.9p 0
+ 111907.0p 0 111932.0p {vdd} 113238.6p {vdd} 113263.6p 0
+ 113368.6p 0 113393.6p {vdd} 114704.5p {vdd} 114729.5p 0
+ 114834.5p 0 114859.5p {vdd} 116174.7p {vdd} 116199.7p 0
+ 116304.8p 0 116329.8p {vdd} 117649.3p {vdd} 117674.3p 0
+ 117779.3p 0 117804.3p {vdd} 119128.1p {vdd} 119153.1p 0
+ 119258.2p 0 119283.2p {vdd} 120611.3p {vdd} 120636.3p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1638.0p {vdd} 1663.0p 0
+ 2734.1p 0 2759.1p {vdd} 3294.1p {vdd} 3319.1p 0
+ 3830.2p 0 3855.2p {vdd} 4390.2p {vdd} 4415.2p 0
+ 4930.7p 0 4955.7p {vdd} 5490.7p {vdd} 5515.7p 0
+ 6035.4p 0 6060.4p {vdd} 6595.4p {vdd} 6620.4p 0
+ 7144.5p 0 7169.5p {vdd} 7704.5p {vdd} 7729.5p 0
+ 8257.8p 0 8282.8p {vdd} 8817.8p {vdd} 8842.8p 0
+ 9375.4p 0 9400.4p {vdd} 9935.4p {vdd} 9960.4p 0
+ 10497.4p 0 10522.4p {vdd} 11057.4p {vdd} 11082.4p 0
+ 11623.6p 0 11648.6p {vdd} 12183.6p {vdd} 12208.6p 0
+ 12754.2p 0 12779.2p {vdd} 13314.2p {vdd} 13339.2p 0
+ 13889.0p 0 13914.0p {vdd} 14449.0p {vdd} 14474.0p 0
+ 15028.1p 0 15053.1p {vdd} 15588.1p {vdd} 15613.1p 0
+ 16171.6p 0 16196.6p {vdd} 16731.6p {vdd} 16756.6p 0
+ 17319.3p 0 17344.3p {vdd} 17879.3p {vdd} 17904.3p 0
+ 18471.3p 0 18496.3p {vdd} 19031.3p {vdd} 19056.3p 0
+ 19627.7p 0 19652.7p {vdd} 20187.7p {vdd} 20212.7p 0
+ 20788.3p 0 20813.3p {vdd} 21348.3p {vdd} 21373.3p 0
+ 21953.3p 0 21978.3p {vdd} 22513.3p {vdd} 22538.3p 0
+ 23122.5p 0 23147.5p {vdd} 23682.5p {vdd} 23707.5p 0
+ 24296.0p 0 24321.0p {vdd} 24856.0p {vdd} 24881.0p 0
+ 25473.9p 0 25498.9p {vdd} 26033.9p {vdd} 26058.9p 0
+ 26656.0p 0 26681.0p {vdd} 27216.0p {vdd} 27241.0p 0
+ 27842.5p 0 27867.5p {vdd} 28402.5p {vdd} 28427.5p 0
+ 29033.2p 0 29058.2p {vdd} 29593.2p {vdd} 29618.2p 0
+ 30228.2p 0 30253.2p {vdd} 30788.2p {vdd} 30813.2p 0
+ 31427.6p 0 31452.6p {vdd} 31987.6p {vdd} 32012.6p 0
+ 32631.2p 0 32656.2p {vdd} 33191.2p {vdd} 33216.2p 0
+ 33839.2p 0 33864.2p {vdd} 34399.2p {vdd} 34424.2p 0
+ 35051.4p 0 35076.4p {vdd} 35611.4p {vdd} 35636.4p 0
+ 36267.9p 0 36292.9p {vdd} 36827.9p {vdd} 36852.9p 0
+ 37488.8p 0 37513.8p {vdd} 38048.8p {vdd} 38073.8p 0
+ 38713.9p 0 38738.9p {vdd} 39273.9p {vdd} 39298.9p 0
+ 39943.4p 0 39968.4p {vdd} 40503.4p {vdd} 40528.4p 0
+ 41177.1p 0 41202.1p {vdd} 41737.1p {vdd} 41762.1p 0
+ 42415.1p 0 42440.1p {vdd} 42975.1p {vdd} 43000.1p 0
+ 43657.5p 0 43682.5p {vdd} 44217.5p {vdd} 44242.5p 0
+ 44904.1p 0 44929.1p {vdd} 45464.1p {vdd} 45489.1p 0
+ 46155.0p 0 46180.0p {vdd} 46715.0p {vdd} 46740.0p 0
+ 47410.3p 0 47435.3p {vdd} 47970.3p {vdd} 47995.3p 0
+ 48669.8p 0 48694.8p {vdd} 49229.8p {vdd} 49254.8p 0
+ 49933.7p 0 49958.7p {vdd} 50493.7p {vdd} 50518.7p 0
+ 51201.8p 0 51226.8p {vdd} 51761.8p {vdd} 51786.8p 0
+ 52474.2p 0 52499.2p {vdd} 53034.2p {vdd} 53059.2p 0
+ 53751.0p 0 53776.0p {vdd} 54311.0p {vdd} 54336.0p 0
+ 55032.0p 0 55057.0p {vdd} 55592.0p {vdd} 55617.0p 0
+ 56317.4p 0 56342.4p {vdd} 56877.4p {vdd} 56902.4p 0
+ 57607.0p 0 57632.0p {vdd} 58167.0p {vdd} 58192.0p 0
+ 58900.9p 0 58925.9p {vdd} 59460.9p {vdd} 59485.9p 0
+ 60199.2p 0 60224.2p {vdd} 60759.2p {vdd} 60784.2p 0
+ 61501.7p 0 61526.7p {vdd} 62061.7p {vdd} 62086.7p 0
+ 62808.6p 0 62833.6p {vdd} 63368.6p {vdd} 63393.6p 0
+ 64119.7p 0 64144.7p {vdd} 64679.7p {vdd} 64704.7p 0
+ 65435.1p 0 65460.1p {vdd} 65995.1p {vdd} 66020.1p 0
+ 66754.9p 0 66779.9p {vdd} 67314.9p {vdd} 67339.9p 0
+ 68078.9p 0 68103.9p {vdd} 68638.9p {vdd} 68663.9p 0
+ 69407.3p 0 69432.3p {vdd} 69967.3p {vdd} 69992.3p 0
+ 70739.9p 0 70764.9p {vdd} 71299.9p {vdd} 71324.9p 0
+ 72076.8p 0 72101.8p {vdd} 72636.8p {vdd} 72661.8p 0
+ 73418.1p 0 73443.1p {vdd} 73978.1p {vdd} 74003.1p 0
+ 74763.6p 0 74788.6p {vdd} 75323.6p {vdd} 75348.6p 0
+ 76113.4p 0 76138.4p {vdd} 76673.4p {vdd} 76698.4p 0
+ 77467.6p 0 77492.6p {vdd} 78027.6p {vdd} 78052.6p 0
+ 78826.0p 0 78851.0p {vdd} 79386.0p {vdd} 79411.0p 0
+ 80188.8p 0 80213.8p {vdd} 80748.8p {vdd} 80773.8p 0
+ 81555.8p 0 81580.8p {vdd} 82115.8p {vdd} 82140.8p 0
+ 82927.1p 0 82952.1p {vdd} 83487.1p {vdd} 83512.1p 0
+ 84302.8p 0 84327.8p {vdd} 84862.8p {vdd} 84887.8p 0
+ 85682.7p 0 85707.7p {vdd} 86242.7p {vdd} 86267.7p 0
+ 87067.0p 0 87092.0p {vdd} 87627.0p {vdd} 87652.0p 0
+ 88455.5p 0 88480.5p {vdd} 89015.5p {vdd} 89040.5p 0
+ 89848.3p 0 89873.3p {vdd} 90408.3p {vdd} 90433.3p 0
+ 91245.5p 0 91270.5p {vdd} 91805.5p {vdd} 91830.5p 0
+ 92646.9p 0 92671.9p {vdd} 93206.9p {vdd} 93231.9p 0
+ 94052.7p 0 94077.7p {vdd} 94612.7p {vdd} 94637.7p 0
+ 95462.7p 0 95487.7p {vdd} 96022.7p {vdd} 96047.7p 0
+ 96877.0p 0 96902.0p {vdd} 97437.0p {vdd} 97462.0p 0
+ 98295.7p 0 98320.7p {vdd} 98855.7p {vdd} 98880.7p 0
+ 99718.6p 0 99743.6p {vdd} 100278.6p {vdd} 100303.6p 0
+ 101145.9p 0 101170.9p {vdd} 101705.9p {vdd} 101730.9p 0
+ 102577.4p 0 102602.4p {vdd} 103137.4p {vdd} 103162.4p 0
+ 104013.2p 0 104038.2p {vdd} 104573.2p {vdd} 104598.2p 0
+ 105453.4p 0 105478.4p {vdd} 106013.4p {vdd} 106038.4p 0
+ 106897.8p 0 106922.8p {vdd} 107457.8p {vdd} 107482.8p 0
+ 108346.5p 0 108371.5p {vdd} 108906.5p {vdd} 108931.5p 0
+ 109799.6p 0 109824.6p {vdd} 110359.6p {vdd} 110384.6p 0
+ 111256.9p 0 111281.9p {vdd} 111816.9p {vdd} 111841.9p 0
+ 112718.6p 0 112743.6p {vdd} 113278.6p {vdd} 113303.6p 0
+ 114184.5p 0 114209.5p {vdd} 114744.5p {vdd} 114769.5p 0
+ 115654.7p 0 115679.7p {vdd} 116214.7p {vdd} 116239.7p 0
+ 117129.3p 0 117154.3p {vdd} 117689.3p {vdd} 117714.3p 0
+ 118608.1p 0 118633.1p {vdd} 119168.1p {vdd} 119193.1p 0
+ 120091.3p 0 120116.3p {vdd} 120651.3p {vdd} 120676.3p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1638.0p {vdd} 1663.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1738.0p {vdd} 1763.0p 0)

.elseif (vdd > 1.23)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1368.0p {vdd} 1393.0p 0
+ 1798.0p 0 1823.0p {vdd} 2448.5p {vdd} 2473.5p 0
+ 2548.5p 0 2573.5p {vdd} 3199.0p {vdd} 3224.0p 0
+ 3299.1p 0 3324.1p {vdd} 3951.6p {vdd} 3976.6p 0
+ 4051.6p 0 4076.6p {vdd} 4706.0p {vdd} 4731.0p 0
+ 4806.0p 0 4831.0p {vdd} 5462.4p {vdd} 5487.4p 0
+ 5562.4p 0 5587.4p {vdd} 6220.7p {vdd} 6245.7p 0
+ 6320.7p 0 6345.7p {vdd} 6981.0p {vdd} 7006.0p 0
+ 7081.0p 0 7106.0p {vdd} 7743.2p {vdd} 7768.2p 0
+ 7843.3p 0 7868.3p {vdd} 8507.5p {vdd} 8532.5p 0
+ 8607.5p 0 8632.5p {vdd} 9273.6p {vdd} 9298.6p 0
+ 9373.6p 0 9398.6p {vdd} 10041.7p {vdd} 10066.7p 0
+ 10141.7p 0 10166.7p {vdd} 10811.7p {vdd} 10836.7p 0
+ 10911.7p 0 10936.7p {vdd} 11583.7p {vdd} 11608.7p 0
+ 11683.7p 0 11708.7p {vdd} 12357.6p {vdd} 12382.6p 0
+ 12457.6p 0 12482.6p {vdd} 13133.5p {vdd} 13158.5p 0
+ 13233.5p 0 13258.5p {vdd} 13911.3p {vdd} 13936.3p 0
+ 14011.4p 0 14036.4p {vdd} 14691.2p {vdd} 14716.2p 0
+ 14791.2p 0 14816.2p {vdd} 15472.9p {vdd} 15497.9p 0
+ 15572.9p 0 15597.9p {vdd} 16256.6p {vdd} 16281.6p 0
+ 16356.6p 0 16381.6p {vdd} 17042.2p {vdd} 17067.2p 0
+ 17142.2p 0 17167.2p {vdd} 17829.8p {vdd} 17854.8p 0
+ 17929.8p 0 17954.8p {vdd} 18619.3p {vdd} 18644.3p 0
+ 18719.4p 0 18744.4p {vdd} 19410.9p {vdd} 19435.9p 0
+ 19510.8p 0 19535.8p {vdd} 20204.2p {vdd} 20229.2p 0
+ 20304.3p 0 20329.3p {vdd} 20999.7p {vdd} 21024.7p 0
+ 21099.7p 0 21124.7p {vdd} 21797.0p {vdd} 21822.0p 0
+ 21897.0p 0 21922.0p {vdd} 22596.3p {vdd} 22621.3p 0
+ 22696.3p 0 22721.3p {vdd} 23397.5p {vdd} 23422.5p 0
+ 23497.5p 0 23522.5p {vdd} 24200.7p {vdd} 24225.7p 0
+ 24300.7p 0 24325.7p {vdd} 25005.8p {vdd} 25030.8p 0
+ 25105.9p 0 25130.9p {vdd} 25813.0p {vdd} 25838.0p 0
+ 25913.0p 0 25938.0p {vdd} 26622.0p {vdd} 26647.0p 0
+ 26722.0p 0 26747.0p {vdd} 27433.0p {vdd} 27458.0p 0
+ 27533.0p 0 27558.0p {vdd} 28245.9p {vdd} 28270.9p 0
+ 28345.9p 0 28370.9p {vdd} 29060.8p {vdd} 29085.8p 0
+ 29160.8p 0 29185.8p {vdd} 29877.6p {vdd} 29902.6p 0
+ 29977.7p 0 30002.7p {vdd} 30696.5p {vdd} 30721.5p 0
+ 30796.4p 0 30821.4p {vdd} 31517.1p {vdd} 31542.1p 0
+ 31617.2p 0 31642.2p {vdd} 32339.9p {vdd} 32364.9p 0
+ 32439.9p 0 32464.9p {vdd} 33164.5p {vdd} 33189.5p 0
+ 33264.5p 0 33289.5p {vdd} 33991.1p {vdd} 34016.1p 0
+ 34091.1p 0 34116.1p {vdd} 34819.6p {vdd} 34844.6p 0
+ 34919.6p 0 34944.6p {vdd} 35650.1p {vdd} 35675.1p 0
+ 35750.1p 0 35775.1p {vdd} 36482.5p {vdd} 36507.5p 0
+ 36582.6p 0 36607.6p {vdd} 37317.0p {vdd} 37342.0p 0
+ 37417.0p 0 37442.0p {vdd} 38153.3p {vdd} 38178.3p 0
+ 38253.3p 0 38278.3p {vdd} 38991.6p {vdd} 39016.6p 0
+ 39091.6p 0 39116.6p {vdd} 39831.8p {vdd} 39856.8p 0
+ 39931.8p 0 39956.8p {vdd} 40674.0p {vdd} 40699.0p 0
+ 40774.0p 0 40799.0p {vdd} 41518.1p {vdd} 41543.1p 0
+ 41618.2p 0 41643.2p {vdd} 42364.3p {vdd} 42389.3p 0
+ 42464.2p 0 42489.2p {vdd} 43212.2p {vdd} 43237.2p 0
+ 43312.3p 0 43337.3p {vdd} 44062.3p {vdd} 44087.3p 0
+ 44162.3p 0 44187.3p {vdd} 44914.2p {vdd} 44939.2p 0
+ 45014.2p 0 45039.2p {vdd} 45768.1p {vdd} 45793.1p 0
+ 45868.1p 0 45893.1p {vdd} 46623.9p {vdd} 46648.9p 0
+ 46723.9p 0 46748.9p {vdd} 47481.7p {vdd} 47506.7p 0
+ 47581.7p 0 47606.7p {vdd} 48341.4p {vdd} 48366.4p 0
+ 48441.5p 0 48466.5p {vdd} 49203.2p {vdd} 49228.2p 0
+ 49303.2p 0 49328.2p {vdd} 50066.8p {vdd} 50091.8p 0
+ 50166.8p 0 50191.8p {vdd} 50932.4p {vdd} 50957.4p 0
+ 51032.4p 0 51057.4p {vdd} 51799.9p {vdd} 51824.9p 0
+ 51899.9p 0 51924.9p {vdd} 52669.4p {vdd} 52694.4p 0
+ 52769.4p 0 52794.4p {vdd} 53540.8p {vdd} 53565.8p 0
+ 53640.9p 0 53665.9p {vdd} 54414.3p {vdd} 54439.3p 0
+ 54514.2p 0 54539.2p {vdd} 55289.5p {vdd} 55314.5p 0
+ 55389.6p 0 55414.6p {vdd} 56166.9p {vdd} 56191.9p 0
+ 56266.9p 0 56291.9p {vdd} 57046.1p {vdd} 57071.1p 0
+ 57146.1p 0 57171.1p {vdd} 57927.3p {vdd} 57952.3p 0
+ 58027.3p 0 58052.3p {vdd} 58810.4p {vdd} 58835.4p 0
+ 58910.4p 0 58935.4p {vdd} 59695.5p {vdd} 59720.5p 0
+ 59795.5p 0 59820.5p {vdd} 60582.5p {vdd} 60607.5p 0
+ 60682.6p 0 60707.6p {vdd} 61471.6p {vdd} 61496.6p 0
+ 61571.6p 0 61596.6p {vdd} 62362.5p {vdd} 62387.5p 0
+ 62462.5p 0 62487.5p {vdd} 63255.4p {vdd} 63280.4p 0
+ 63355.4p 0 63380.4p {vdd} 64150.2p {vdd} 64175.2p 0
+ 64250.2p 0 64275.2p {vdd} 65047.0p {vdd} 65072.0p 0
+ 65147.0p 0 65172.0p {vdd} 65945.7p {vdd} 65970.7p 0
+ 66045.8p 0 66070.8p {vdd} 66846.5p {vdd} 66871.5p 0
+ 66946.4p 0 66971.4p {vdd} 67749.0p {vdd} 67774.0p 0
+ 67849.1p 0 67874.1p {vdd} 68653.7p {vdd} 68678.7p 0
+ 68753.7p 0 68778.7p {vdd} 69560.2p {vdd} 69585.2p 0
+ 69660.2p 0 69685.2p {vdd} 70468.7p {vdd} 70493.7p 0
+ 70568.7p 0 70593.7p {vdd} 71379.1p {vdd} 71404.1p 0
+ 71479.1p 0 71504.1p {vdd} 72291.5p {vdd} 72316.5p 0
+ 72391.5p 0 72416.5p {vdd} 73205.8p {vdd} 73230.8p 0
+ 73305.9p 0 73330.9p {vdd} 74122.2p {vdd} 74147.2p 0
+ 74222.2p 0 74247.2p {vdd} 75040.4p {vdd} 75065.4p 0
+ 75140.4p 0 75165.4p {vdd} 75960.6p {vdd} 75985.6p 0
+ 76060.6p 0 76085.6p {vdd} 76882.7p {vdd} 76907.7p 0
+ 76982.7p 0 77007.7p {vdd} 77806.8p {vdd} 77831.8p 0
+ 77906.8p 0 77931.8p {vdd} 78732.8p {vdd} 78757.8p 0
+ 78832.8p 0 78857.8p {vdd} 79660.8p {vdd} 79685.8p 0
+ 79760.8p 0 79785.8p {vdd} 80590.7p {vdd} 80615.7p 0
+ 80690.8p 0 80715.8p {vdd} 81522.7p {vdd} 81547.7p 0
+ 81622.7p 0 81647.7p {vdd} 82456.5p {vdd} 82481.5p 0
+ 82556.5p 0 82581.5p {vdd} 83392.3p {vdd} 83417.3p 0
+ 83492.3p 0 83517.3p {vdd} 84330.0p {vdd} 84355.0p 0
+ 84430.0p 0 84455.0p {vdd} 85269.7p {vdd} 85294.7p 0
+ 85369.7p 0 85394.7p {vdd} 86211.3p {vdd} 86236.3p 0
+ 86311.4p 0 86336.4p {vdd} 87155.0p {vdd} 87180.0p 0
+ 87255.0p 0 87280.0p {vdd} 88100.5p {vdd} 88125.5p 0
+ 88200.5p 0 88225.5p {vdd} 89048.0p {vdd} 89073.0p 0
+ 89148.0p 0 89173.0p {vdd} 89997.4p {vdd} 90022.4p 0
+ 90097.4p 0 90122.4p {vdd} 90948.8p {vdd} 90973.8p 0
+ 91048.8p 0 91073.8p {vdd} 91902.1p {vdd} 91927.1p 0
+ 92002.1p 0 92027.1p {vdd} 92857.4p {vdd} 92882.4p 0
+ 92957.4p 0 92982.4p {vdd} 93814.6p {vdd} 93839.6p 0
+ 93914.7p 0 93939.7p {vdd} 94773.9p {vdd} 94798.9p 0
+ 94873.9p 0 94898.9p {vdd} 95735.0p {vdd} 95760.0p 0
+ 95835.0p 0 95860.0p {vdd} 96698.1p {vdd} 96723.1p 0
+ 96798.1p 0 96823.1p {vdd} 97663.1p {vdd} 97688.1p 0
+ 97763.1p 0 97788.1p {vdd} 98630.1p {vdd} 98655.1p 0
+ 98730.1p 0 98755.1p {vdd} 99599.0p {vdd} 99624.0p 0
+ 99699.1p 0 99724.1p {vdd} 100570.0p {vdd} 100595.0p 0
+ 100669.9p 0 100694.9p {vdd} 101542.7p {vdd} 101567.7p 0
+ 101642.8p 0 101667.8p {vdd} 102517.6p {vdd} 102542.6p 0
+ 102617.6p 0 102642.6p {vdd} 103494.3p {vdd} 103519.3p 0
+ 103594.3p 0 103619.3p {vdd} 104473.0p {vdd} 104498.0p 0
+ 104573.0p 0 104598.0p {vdd} 105453.6p {vdd} 105478.6p 0
+ 105553.6p 0 105578.6p {vdd} 106436.2p {vdd} 106461.2p 0
+ 106536.2p 0 106561.2p {vdd} 107420.7p {vdd} 107445.7p 0
+ 107520.8p 0 107545.8p {vdd} 108407.3p {vdd} 108432.3p 0
+ 108507.3p 0 108532.3p {vdd} 109395.7p {vdd} 109420.7p 0
+ 109495.7p 0 109520.7p {vdd} 110386.1p {vdd} 110411.1p 0
+ 110486.1p 0 110511.1p {vdd} 111378.4p {vdd} 111403.4p 0
+ 111478.4p 0 111503.4p {vdd} 112372.7p {vdd} 112397.7p 0
+ 112472.7p 0 112497.7p {vdd} 113368.9p {vdd} 113393.9p 0
+ 113469.0p 0 113494.0p {vdd} 114367.2p {vdd} 114392.2p 0
+ 114467.1p 0 114492.1p {vdd} 115367.2p {vdd} 115392.2p 0
+ 115467.3p 0 115492.3p {vdd} 116369.4p {vdd} 116394.4p 0
+ 116469.4p 0 116494.4p {vdd} 117373.4p {vdd} 117398.4p 0
+ 117473.4p 0 117498.4p {vdd} 118379.4p {vdd} 118404.4p 0
+ 118479.4p 0 118504.4p {vdd} 119387.3p {vdd} 119412.3p 0
+ 119487.3p 0 119512.3p {vdd} 120397.2p {vdd} 120422.2p 0
+ 120497.2p 0 120522.2p {vdd} 121409.0p {vdd} 121434.0p 0
+ 121509.1p 0 121534.1p {vdd} 122422.9p {vdd} 122447.9p 0
+ 122522.9p 0 122547.9p {vdd} 123438.6p {vdd} 123463.6p 0
+ 123538.6p 0 123563.6p {vdd} 124456.3p {vdd} 124481.3p 0
+ 124556.3p 0 124581.3p {vdd} 125475.9p {vdd} 125500.9p 0
+ 125575.9p 0 125600.9p {vdd} 126497.5p {vdd} 126522.5p 0
+ 126597.5p 0 126622.5p {vdd} 127521.0p {vdd} 127546.0p 0
+ 127621.1p 0 127646.1p {vdd} 128546.6p {vdd} 128571.6p 0
+ 128646.5p 0 128671.5p {vdd} 129573.9p {vdd} 129598.9p 0
+ 129674.0p 0 129699.0p {vdd} 130603.4p {vdd} 130628.4p 0
+ 130703.4p 0 130728.4p {vdd} 131634.7p {vdd} 131659.7p 0
+ 131734.7p 0 131759.7p {vdd} 132668.0p {vdd} 132693.0p 0
+ 132768.0p 0 132793.0p {vdd} 133703.2p {vdd} 133728.2p 0
+ 133803.2p 0 133828.2p {vdd} 134740.4p {vdd} 134765.4p 0
+ 134840.4p 0 134865.4p {vdd} 135779.5p {vdd} 135804.5p 0
+ 135879.6p 0 135904.6p {vdd} 136820.7p {vdd} 136845.7p 0
+ 136920.7p 0 136945.7p {vdd} 137863.7p {vdd} 137888.7p 0
+ 137963.7p 0 137988.7p {vdd} 138908.7p {vdd} 138933.7p 0
+ 139008.7p 0 139033.7p {vdd} 139955.6p {vdd} 139980.6p 0
+ 140055.6p 0 140080.6p {vdd} 141004.5p {vdd} 141029.5p 0
+ 141104.5p 0 141129.5p {vdd} 142055.3p {vdd} 142080.3p 0
+ 142155.4p 0 142180.4p {vdd} 143108.2p {vdd} 143133.2p 0
+ 143208.1p 0 143233.1p {vdd} 144162.8p {vdd} 144187.8p 0
+ 144262.9p 0 144287.9p {vdd} 145219.6p {vdd} 145244.6p 0
+ 145319.6p 0 145344.6p {vdd} 146278.2p {vdd} 146303.2p 0
+ 146378.2p 0 146403.2p {vdd} 147338.8p {vdd} 147363.8p 0
+ 147438.8p 0 147463.8p {vdd} 148401.3p {vdd} 148426.3p 0
+ 148501.3p 0 148526.3p {vdd} 149465.8p {vdd} 149490.8p 0
+ 149565.8p 0 149590.8p {vdd} 150532.2p {vdd} 150557.2p 0
+ 150632.3p 0 150657.3p {vdd} 151600.7p {vdd} 151625.7p 0
+ 151700.7p 0 151725.7p {vdd} 152671.0p {vdd} 152696.0p 0
+ 152771.0p 0 152796.0p {vdd} 153743.3p {vdd} 153768.3p 0
+ 153843.3p 0 153868.3p {vdd} 154817.5p {vdd} 154842.5p 0
+ 154917.5p 0 154942.5p {vdd} 155893.7p {vdd} 155918.7p 0
+ 155993.7p 0 156018.7p {vdd} 156971.8p {vdd} 156996.8p 0
+ 157071.9p 0 157096.9p {vdd} 158052.0p {vdd} 158077.0p 0
+ 158151.9p 0 158176.9p {vdd} 159133.9p {vdd} 159158.9p 0
+ 159234.0p 0 159259.0p {vdd} 160218.0p {vdd} 160243.0p 0
+ 160318.0p 0 160343.0p {vdd} 161303.9p {vdd} 161328.9p 0
+ 161403.9p 0 161428.9p {vdd} 162391.8p {vdd} 162416.8p 0
+ 162491.8p 0 162516.8p {vdd} 163481.6p {vdd} 163506.6p 0
+ 163581.6p 0 163606.6p {vdd} 164573.4p {vdd} 164598.4p 0
+ 164673.4p 0 164698.4p {vdd} 165667.1p {vdd} 165692.1p 0
+ 165767.2p 0 165792.2p {vdd} 166762.9p {vdd} 166787.9p 0
+ 166862.9p 0 166887.9p {vdd} 167860.5p {vdd} 167885.5p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1408.0p {vdd} 1433.0p 0
+ 2158.5p 0 2183.5p {vdd} 2488.5p {vdd} 2513.5p 0
+ 2909.0p 0 2934.0p {vdd} 3239.0p {vdd} 3264.0p 0
+ 3661.6p 0 3686.6p {vdd} 3991.6p {vdd} 4016.6p 0
+ 4416.0p 0 4441.0p {vdd} 4746.0p {vdd} 4771.0p 0
+ 5172.4p 0 5197.4p {vdd} 5502.4p {vdd} 5527.4p 0
+ 5930.7p 0 5955.7p {vdd} 6260.7p {vdd} 6285.7p 0
+ 6691.0p 0 6716.0p {vdd} 7021.0p {vdd} 7046.0p 0
+ 7453.2p 0 7478.2p {vdd} 7783.2p {vdd} 7808.2p 0
+ 8217.5p 0 8242.5p {vdd} 8547.5p {vdd} 8572.5p 0
+ 8983.6p 0 9008.6p {vdd} 9313.6p {vdd} 9338.6p 0
+ 9751.7p 0 9776.7p {vdd} 10081.7p {vdd} 10106.7p 0
+ 10521.7p 0 10546.7p {vdd} 10851.7p {vdd} 10876.7p 0
+ 11293.7p 0 11318.7p {vdd} 11623.7p {vdd} 11648.7p 0
+ 12067.6p 0 12092.6p {vdd} 12397.6p {vdd} 12422.6p 0
+ 12843.5p 0 12868.5p {vdd} 13173.5p {vdd} 13198.5p 0
+ 13621.3p 0 13646.3p {vdd} 13951.3p {vdd} 13976.3p 0
+ 14401.2p 0 14426.2p {vdd} 14731.2p {vdd} 14756.2p 0
+ 15182.9p 0 15207.9p {vdd} 15512.9p {vdd} 15537.9p 0
+ 15966.6p 0 15991.6p {vdd} 16296.6p {vdd} 16321.6p 0
+ 16752.2p 0 16777.2p {vdd} 17082.2p {vdd} 17107.2p 0
+ 17539.8p 0 17564.8p {vdd} 17869.8p {vdd} 17894.8p 0
+ 18329.3p 0 18354.3p {vdd} 18659.3p {vdd} 18684.3p 0
+ 19120.9p 0 19145.9p {vdd} 19450.9p {vdd} 19475.9p 0
+ 19914.2p 0 19939.2p {vdd} 20244.2p {vdd} 20269.2p 0
+ 20709.7p 0 20734.7p {vdd} 21039.7p {vdd} 21064.7p 0
+ 21507.0p 0 21532.0p {vdd} 21837.0p {vdd} 21862.0p 0
+ 22306.3p 0 22331.3p {vdd} 22636.3p {vdd} 22661.3p 0
+ 23107.5p 0 23132.5p {vdd} 23437.5p {vdd} 23462.5p 0
+ 23910.7p 0 23935.7p {vdd} 24240.7p {vdd} 24265.7p 0
+ 24715.8p 0 24740.8p {vdd} 25045.8p {vdd} 25070.8p 0
+ 25523.0p 0 25548.0p {vdd} 25853.0p {vdd} 25878.0p 0
+ 26332.0p 0 26357.0p {vdd} 26662.0p {vdd} 26687.0p 0
+ 27143.0p 0 27168.0p {vdd} 27473.0p {vdd} 27498.0p 0
+ 27955.9p 0 27980.9p {vdd} 28285.9p {vdd} 28310.9p 0
+ 28770.8p 0 28795.8p {vdd} 29100.8p {vdd} 29125.8p 0
+ 29587.6p 0 29612.6p {vdd} 29917.6p {vdd} 29942.6p 0
+ 30406.5p 0 30431.5p {vdd} 30736.5p {vdd} 30761.5p 0
+ 31227.1p 0 31252.1p {vdd} 31557.1p {vdd} 31582.1p 0
+ 32049.9p 0 32074.9p {vdd} 32379.9p {vdd} 32404.9p 0
+ 32874.5p 0 32899.5p {vdd} 33204.5p {vdd} 33229.5p 0
+ 33701.1p 0 33726.1p {vdd} 34031.1p {vdd} 34056.1p 0
+ 34529.6p 0 34554.6p {vdd} 34859.6p {vdd} 34884.6p 0
+ 35360.1p 0 35385.1p {vdd} 35690.1p {vdd} 35715.1p 0
+ 36192.5p 0 36217.5p {vdd} 36522.5p {vdd} 36547.5p 0
+ 37027.0p 0 37052.0p {vdd} 37357.0p {vdd} 37382.0p 0
+ 37863.3p 0 37888.3p {vdd} 38193.3p {vdd} 38218.3p 0
+ 38701.6p 0 38726.6p {vdd} 39031.6p {vdd} 39056.6p 0
+ 39541.8p 0 39566.8p {vdd} 39871.8p {vdd} 39896.8p 0
+ 40384.0p 0 40409.0p {vdd} 40714.0p {vdd} 40739.0p 0
+ 41228.1p 0 41253.1p {vdd} 41558.1p {vdd} 41583.1p 0
+ 42074.3p 0 42099.3p {vdd} 42404.3p {vdd} 42429.3p 0
+ 42922.2p 0 42947.2p {vdd} 43252.2p {vdd} 43277.2p 0
+ 43772.3p 0 43797.3p {vdd} 44102.3p {vdd} 44127.3p 0
+ 44624.2p 0 44649.2p {vdd} 44954.2p {vdd} 44979.2p 0
+ 45478.1p 0 45503.1p {vdd} 45808.1p {vdd} 45833.1p 0
+ 46333.9p 0 46358.9p {vdd} 46663.9p {vdd} 46688.9p 0
+ 47191.7p 0 47216.7p {vdd} 47521.7p {vdd} 47546.7p 0
+ 48051.4p 0 48076.4p {vdd} 48381.4p {vdd} 48406.4p 0
+ 48913.2p 0 48938.2p {vdd} 49243.2p {vdd} 49268.2p 0
+ 49776.8p 0 49801.8p {vdd} 50106.8p {vdd} 50131.8p 0
+ 50642.4p 0 50667.4p {vdd} 50972.4p {vdd} 50997.4p 0
+ 51509.9p 0 51534.9p {vdd} 51839.9p {vdd} 51864.9p 0
+ 52379.4p 0 52404.4p {vdd} 52709.4p {vdd} 52734.4p 0
+ 53250.8p 0 53275.8p {vdd} 53580.8p {vdd} 53605.8p 0
+ 54124.3p 0 54149.3p {vdd} 54454.3p {vdd} 54479.3p 0
+ 54999.5p 0 55024.5p {vdd} 55329.5p {vdd} 55354.5p 0
+ 55876.9p 0 55901.9p {vdd} 56206.9p {vdd} 56231.9p 0
+ 56756.1p 0 56781.1p {vdd} 57086.1p {vdd} 57111.1p 0
+ 57637.3p 0 57662.3p {vdd} 57967.3p {vdd} 57992.3p 0
+ 58520.4p 0 58545.4p {vdd} 58850.4p {vdd} 58875.4p 0
+ 59405.5p 0 59430.5p {vdd} 59735.5p {vdd} 59760.5p 0
+ 60292.5p 0 60317.5p {vdd} 60622.5p {vdd} 60647.5p 0
+ 61181.6p 0 61206.6p {vdd} 61511.6p {vdd} 61536.6p 0
+ 62072.5p 0 62097.5p {vdd} 62402.5p {vdd} 62427.5p 0
+ 62965.4p 0 62990.4p {vdd} 63295.4p {vdd} 63320.4p 0
+ 63860.2p 0 63885.2p {vdd} 64190.2p {vdd} 64215.2p 0
+ 64757.0p 0 64782.0p {vdd} 65087.0p {vdd} 65112.0p 0
+ 65655.7p 0 65680.7p {vdd} 65985.7p {vdd} 66010.7p 0
+ 66556.5p 0 66581.5p {vdd} 66886.5p {vdd} 66911.5p 0
+ 67459.0p 0 67484.0p {vdd} 67789.0p {vdd} 67814.0p 0
+ 68363.7p 0 68388.7p {vdd} 68693.7p {vdd} 68718.7p 0
+ 69270.2p 0 69295.2p {vdd} 69600.2p {vdd} 69625.2p 0
+ 70178.7p 0 70203.7p {vdd} 70508.7p {vdd} 70533.7p 0
+ 71089.1p 0 71114.1p {vdd} 71419.1p {vdd} 71444.1p 0
+ 72001.5p 0 72026.5p {vdd} 72331.5p {vdd} 72356.5p 0
+ 72915.8p 0 72940.8p {vdd} 73245.8p {vdd} 73270.8p 0
+ 73832.2p 0 73857.2p {vdd} 74162.2p {vdd} 74187.2p 0
+ 74750.4p 0 74775.4p {vdd} 75080.4p {vdd} 75105.4p 0
+ 75670.6p 0 75695.6p {vdd} 76000.6p {vdd} 76025.6p 0
+ 76592.7p 0 76617.7p {vdd} 76922.7p {vdd} 76947.7p 0
+ 77516.8p 0 77541.8p {vdd} 77846.8p {vdd} 77871.8p 0
+ 78442.8p 0 78467.8p {vdd} 78772.8p {vdd} 78797.8p 0
+ 79370.8p 0 79395.8p {vdd} 79700.8p {vdd} 79725.8p 0
+ 80300.7p 0 80325.7p {vdd} 80630.7p {vdd} 80655.7p 0
+ 81232.7p 0 81257.7p {vdd} 81562.7p {vdd} 81587.7p 0
+ 82166.5p 0 82191.5p {vdd} 82496.5p {vdd} 82521.5p 0
+ 83102.3p 0 83127.3p {vdd} 83432.3p {vdd} 83457.3p 0
+ 84040.0p 0 84065.0p {vdd} 84370.0p {vdd} 84395.0p 0
+ 84979.7p 0 85004.7p {vdd} 85309.7p {vdd} 85334.7p 0
+ 85921.3p 0 85946.3p {vdd} 86251.3p {vdd} 86276.3p 0
+ 86865.0p 0 86890.0p {vdd} 87195.0p {vdd} 87220.0p 0
+ 87810.5p 0 87835.5p {vdd} 88140.5p {vdd} 88165.5p 0
+ 88758.0p 0 88783.0p {vdd} 89088.0p {vdd} 89113.0p 0
+ 89707.4p 0 89732.4p {vdd} 90037.4p {vdd} 90062.4p 0
+ 90658.8p 0 90683.8p {vdd} 90988.8p {vdd} 91013.8p 0
+ 91612.1p 0 91637.1p {vdd} 91942.1p {vdd} 91967.1p 0
+ 92567.4p 0 92592.4p {vdd} 92897.4p {vdd} 92922.4p 0
+ 93524.6p 0 93549.6p {vdd} 93854.6p {vdd} 93879.6p 0
+ 94483.9p 0 94508.9p {vdd} 94813.9p {vdd} 94838.9p 0
+ 95445.0p 0 95470.0p {vdd} 95775.0p {vdd} 95800.0p 0
+ 96408.1p 0 96433.1p {vdd} 96738.1p {vdd} 96763.1p 0
+ 97373.1p 0 97398.1p {vdd} 97703.1p {vdd} 97728.1p 0
+ 98340.1p 0 98365.1p {vdd} 98670.1p {vdd} 98695.1p 0
+ 99309.0p 0 99334.0p {vdd} 99639.0p {vdd} 99664.0p 0
+ 100280.0p 0 100305.0p {vdd} 100610.0p {vdd} 100635.0p 0
+ 101252.7p 0 101277.7p {vdd} 101582.7p {vdd} 101607.7p 0
+ 102227.6p 0 102252.6p {vdd} 102557.6p {vdd} 102582.6p 0
+ 103204.3p 0 103229.3p {vdd} 103534.3p {vdd} 103559.3p 0
+ 104183.0p 0 104208.0p {vdd} 104513.0p {vdd} 104538.0p 0
+ 105163.6p 0 105188.6p {vdd} 105493.6p {vdd} 105518.6p 0
+ 106146.2p 0 106171.2p {vdd} 106476.2p {vdd} 106501.2p 0
+ 107130.7p 0 107155.7p {vdd} 107460.7p {vdd} 107485.7p 0
+ 108117.3p 0 108142.3p {vdd} 108447.3p {vdd} 108472.3p 0
+ 109105.7p 0 109130.7p {vdd} 109435.7p {vdd} 109460.7p 0
+ 110096.1p 0 110121.1p {vdd} 110426.1p {vdd} 110451.1p 0
+ 111088.4p 0 111113.4p {vdd} 111418.4p {vdd} 111443.4p 0
+ 112082.7p 0 112107.7p {vdd} 112412.7p {vdd} 112437.7p 0
+ 113078.9p 0 113103.9p {vdd} 113408.9p {vdd} 113433.9p 0
+ 114077.2p 0 114102.2p {vdd} 114407.2p {vdd} 114432.2p 0
+ 115077.2p 0 115102.2p {vdd} 115407.2p {vdd} 115432.2p 0
+ 116079.4p 0 116104.4p {vdd} 116409.4p {vdd} 116434.4p 0
+ 117083.4p 0 117108.4p {vdd} 117413.4p {vdd} 117438.4p 0
+ 118089.4p 0 118114.4p {vdd} 118419.4p {vdd} 118444.4p 0
+ 119097.3p 0 119122.3p {vdd} 119427.3p {vdd} 119452.3p 0
+ 120107.2p 0 120132.2p {vdd} 120437.2p {vdd} 120462.2p 0
+ 121119.0p 0 121144.0p {vdd} 121449.0p {vdd} 121474.0p 0
+ 122132.9p 0 122157.9p {vdd} 122462.9p {vdd} 122487.9p 0
+ 123148.6p 0 123173.6p {vdd} 123478.6p {vdd} 123503.6p 0
+ 124166.3p 0 124191.3p {vdd} 124496.3p {vdd} 124521.3p 0
+ 125185.9p 0 125210.9p {vdd} 125515.9p {vdd} 125540.9p 0
+ 126207.5p 0 126232.5p {vdd} 126537.5p {vdd} 126562.5p 0
+ 127231.0p 0 127256.0p {vdd} 127561.0p {vdd} 127586.0p 0
+ 128256.6p 0 128281.6p {vdd} 128586.6p {vdd} 128611.6p 0
+ 129283.9p 0 129308.9p {vdd} 129613.9p {vdd} 129638.9p 0
+ 130313.4p 0 130338.4p {vdd} 130643.4p {vdd} 130668.4p 0
+ 131344.7p 0 131369.7p {vdd} 131674.7p {vdd} 131699.7p 0
+ 132378.0p 0 132403.0p {vdd} 132708.0p {vdd} 132733.0p 0
+ 133413.2p 0 133438.2p {vdd} 133743.2p {vdd} 133768.2p 0
+ 134450.4p 0 134475.4p {vdd} 134780.4p {vdd} 134805.4p 0
+ 135489.5p 0 135514.5p {vdd} 135819.5p {vdd} 135844.5p 0
+ 136530.7p 0 136555.7p {vdd} 136860.7p {vdd} 136885.7p 0
+ 137573.7p 0 137598.7p {vdd} 137903.7p {vdd} 137928.7p 0
+ 138618.7p 0 138643.7p {vdd} 138948.7p {vdd} 138973.7p 0
+ 139665.6p 0 139690.6p {vdd} 139995.6p {vdd} 140020.6p 0
+ 140714.5p 0 140739.5p {vdd} 141044.5p {vdd} 141069.5p 0
+ 141765.3p 0 141790.3p {vdd} 142095.3p {vdd} 142120.3p 0
+ 142818.2p 0 142843.2p {vdd} 143148.2p {vdd} 143173.2p 0
+ 143872.8p 0 143897.8p {vdd} 144202.8p {vdd} 144227.8p 0
+ 144929.6p 0 144954.6p {vdd} 145259.6p {vdd} 145284.6p 0
+ 145988.2p 0 146013.2p {vdd} 146318.2p {vdd} 146343.2p 0
+ 147048.8p 0 147073.8p {vdd} 147378.8p {vdd} 147403.8p 0
+ 148111.3p 0 148136.3p {vdd} 148441.3p {vdd} 148466.3p 0
+ 149175.8p 0 149200.8p {vdd} 149505.8p {vdd} 149530.8p 0
+ 150242.2p 0 150267.2p {vdd} 150572.2p {vdd} 150597.2p 0
+ 151310.7p 0 151335.7p {vdd} 151640.7p {vdd} 151665.7p 0
+ 152381.0p 0 152406.0p {vdd} 152711.0p {vdd} 152736.0p 0
+ 153453.3p 0 153478.3p {vdd} 153783.3p {vdd} 153808.3p 0
+ 154527.5p 0 154552.5p {vdd} 154857.5p {vdd} 154882.5p 0
+ 155603.7p 0 155628.7p {vdd} 155933.7p {vdd} 155958.7p 0
+ 156681.8p 0 156706.8p {vdd} 157011.8p {vdd} 157036.8p 0
+ 157762.0p 0 157787.0p {vdd} 158092.0p {vdd} 158117.0p 0
+ 158843.9p 0 158868.9p {vdd} 159173.9p {vdd} 159198.9p 0
+ 159928.0p 0 159953.0p {vdd} 160258.0p {vdd} 160283.0p 0
+ 161013.9p 0 161038.9p {vdd} 161343.9p {vdd} 161368.9p 0
+ 162101.8p 0 162126.8p {vdd} 162431.8p {vdd} 162456.8p 0
+ 163191.6p 0 163216.6p {vdd} 163521.6p {vdd} 163546.6p 0
+ 164283.4p 0 164308.4p {vdd} 164613.4p {vdd} 164638.4p 0
+ 165377.1p 0 165402.1p {vdd} 165707.1p {vdd} 165732.1p 0
+ 166472.9p 0 166497.9p {vdd} 166802.9p {vdd} 166827.9p 0
+ 167570.5p 0 167595.5p {vdd} 167900.5p {vdd} 167925.5p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1408.0p {vdd} 1433.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1508.0p {vdd} 1533.0p 0)

.else
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1458.0p {vdd} 1483.0p 0
+ 1988.0p 0 2013.0p {vdd} 2762.9p {vdd} 2787.9p 0
+ 2872.9p 0 2897.9p {vdd} 3647.8p {vdd} 3672.8p 0
+ 3757.9p 0 3782.9p {vdd} 4535.7p {vdd} 4560.7p 0
+ 4645.7p 0 4670.7p {vdd} 5426.4p {vdd} 5451.4p 0
+ 5536.5p 0 5561.5p {vdd} 6320.1p {vdd} 6345.1p 0
+ 6430.1p 0 6455.1p {vdd} 7216.6p {vdd} 7241.6p 0
+ 7326.6p 0 7351.6p {vdd} 8116.0p {vdd} 8141.0p 0
+ 8226.1p 0 8251.1p {vdd} 9018.4p {vdd} 9043.4p 0
+ 9128.4p 0 9153.4p {vdd} 9923.6p {vdd} 9948.6p 0
+ 10033.7p 0 10058.7p {vdd} 10831.8p {vdd} 10856.8p 0
+ 10941.8p 0 10966.8p {vdd} 11742.8p {vdd} 11767.8p 0
+ 11852.8p 0 11877.8p {vdd} 12656.7p {vdd} 12681.7p 0
+ 12766.8p 0 12791.8p {vdd} 13573.6p {vdd} 13598.6p 0
+ 13683.6p 0 13708.6p {vdd} 14493.3p {vdd} 14518.3p 0
+ 14603.3p 0 14628.3p {vdd} 15415.9p {vdd} 15440.9p 0
+ 15526.0p 0 15551.0p {vdd} 16341.5p {vdd} 16366.5p 0
+ 16451.5p 0 16476.5p {vdd} 17269.9p {vdd} 17294.9p 0
+ 17380.0p 0 17405.0p {vdd} 18201.3p {vdd} 18226.3p 0
+ 18311.3p 0 18336.3p {vdd} 19135.5p {vdd} 19160.5p 0
+ 19245.5p 0 19270.5p {vdd} 20072.6p {vdd} 20097.6p 0
+ 20182.7p 0 20207.7p {vdd} 21012.7p {vdd} 21037.7p 0
+ 21122.7p 0 21147.7p {vdd} 21955.6p {vdd} 21980.6p 0
+ 22065.7p 0 22090.7p {vdd} 22901.5p {vdd} 22926.5p 0
+ 23011.5p 0 23036.5p {vdd} 23850.2p {vdd} 23875.2p 0
+ 23960.2p 0 23985.2p {vdd} 24801.8p {vdd} 24826.8p 0
+ 24911.9p 0 24936.9p {vdd} 25756.4p {vdd} 25781.4p 0
+ 25866.4p 0 25891.4p {vdd} 26713.8p {vdd} 26738.8p 0
+ 26823.9p 0 26848.9p {vdd} 27674.2p {vdd} 27699.2p 0
+ 27784.2p 0 27809.2p {vdd} 28637.4p {vdd} 28662.4p 0
+ 28747.4p 0 28772.4p {vdd} 29603.5p {vdd} 29628.5p 0
+ 29713.6p 0 29738.6p {vdd} 30572.6p {vdd} 30597.6p 0
+ 30682.6p 0 30707.6p {vdd} 31544.5p {vdd} 31569.5p 0
+ 31654.6p 0 31679.6p {vdd} 32519.4p {vdd} 32544.4p 0
+ 32629.4p 0 32654.4p {vdd} 33497.1p {vdd} 33522.1p 0
+ 33607.1p 0 33632.1p {vdd} 34477.7p {vdd} 34502.7p 0
+ 34587.8p 0 34612.8p {vdd} 35461.3p {vdd} 35486.3p 0
+ 35571.3p 0 35596.3p {vdd} 36447.7p {vdd} 36472.7p 0
+ 36557.7p 0 36582.7p {vdd} 37437.0p {vdd} 37462.0p 0
+ 37547.1p 0 37572.1p {vdd} 38429.3p {vdd} 38454.3p 0
+ 38539.3p 0 38564.3p {vdd} 39424.4p {vdd} 39449.4p 0
+ 39534.5p 0 39559.5p {vdd} 40422.5p {vdd} 40447.5p 0
+ 40532.5p 0 40557.5p {vdd} 41423.4p {vdd} 41448.4p 0
+ 41533.4p 0 41558.4p {vdd} 42427.2p {vdd} 42452.2p 0
+ 42537.3p 0 42562.3p {vdd} 43434.0p {vdd} 43459.0p 0
+ 43544.0p 0 43569.0p {vdd} 44443.6p {vdd} 44468.6p 0
+ 44553.7p 0 44578.7p {vdd} 45456.2p {vdd} 45481.2p 0
+ 45566.2p 0 45591.2p {vdd} 46471.6p {vdd} 46496.6p 0
+ 46581.6p 0 46606.6p {vdd} 47489.9p {vdd} 47514.9p 0
+ 47600.0p 0 47625.0p {vdd} 48511.2p {vdd} 48536.2p 0
+ 48621.2p 0 48646.2p {vdd} 49535.3p {vdd} 49560.3p 0
+ 49645.4p 0 49670.4p {vdd} 50562.4p {vdd} 50587.4p 0
+ 50672.4p 0 50697.4p {vdd} 51592.3p {vdd} 51617.3p 0
+ 51702.3p 0 51727.3p {vdd} 52625.1p {vdd} 52650.1p 0
+ 52735.2p 0 52760.2p {vdd} 53660.9p {vdd} 53685.9p 0
+ 53770.9p 0 53795.9p {vdd} 54699.5p {vdd} 54724.5p 0
+ 54809.6p 0 54834.6p {vdd} 55741.1p {vdd} 55766.1p 0
+ 55851.1p 0 55876.1p {vdd} 56785.5p {vdd} 56810.5p 0
+ 56895.5p 0 56920.5p {vdd} 57832.8p {vdd} 57857.8p 0
+ 57942.9p 0 57967.9p {vdd} 58883.1p {vdd} 58908.1p 0
+ 58993.1p 0 59018.1p {vdd} 59936.2p {vdd} 59961.2p 0
+ 60046.2p 0 60071.2p {vdd} 60992.2p {vdd} 61017.2p 0
+ 61102.3p 0 61127.3p {vdd} 62051.2p {vdd} 62076.2p 0
+ 62161.2p 0 62186.2p {vdd} 63113.0p {vdd} 63138.0p 0
+ 63223.1p 0 63248.1p {vdd} 64177.8p {vdd} 64202.8p 0
+ 64287.8p 0 64312.8p {vdd} 65245.4p {vdd} 65270.4p 0
+ 65355.4p 0 65380.4p {vdd} 66315.9p {vdd} 66340.9p 0
+ 66426.0p 0 66451.0p {vdd} 67389.4p {vdd} 67414.4p 0
+ 67499.4p 0 67524.4p {vdd} 68465.7p {vdd} 68490.7p 0
+ 68575.8p 0 68600.8p {vdd} 69545.0p {vdd} 69570.0p 0
+ 69655.0p 0 69680.0p {vdd} 70627.1p {vdd} 70652.1p 0
+ 70737.1p 0 70762.1p {vdd} 71712.1p {vdd} 71737.1p 0
+ 71822.2p 0 71847.2p {vdd} 72800.1p {vdd} 72825.1p 0
+ 72910.1p 0 72935.1p {vdd} 73890.9p {vdd} 73915.9p 0
+ 74001.0p 0 74026.0p {vdd} 74984.7p {vdd} 75009.7p 0
+ 75094.7p 0 75119.7p {vdd} 76081.3p {vdd} 76106.3p 0
+ 76191.3p 0 76216.3p {vdd} 77180.8p {vdd} 77205.8p 0
+ 77290.9p 0 77315.9p {vdd} 78283.3p {vdd} 78308.3p 0
+ 78393.3p 0 78418.3p {vdd} 79388.6p {vdd} 79413.6p 0
+ 79498.7p 0 79523.7p {vdd} 80496.9p {vdd} 80521.9p 0
+ 80606.9p 0 80631.9p {vdd} 81608.0p {vdd} 81633.0p 0
+ 81718.0p 0 81743.0p {vdd} 82722.0p {vdd} 82747.0p 0
+ 82832.1p 0 82857.1p {vdd} 83839.0p {vdd} 83864.0p 0
+ 83949.0p 0 83974.0p {vdd} 84958.8p {vdd} 84983.8p 0
+ 85068.8p 0 85093.8p {vdd} 86081.5p {vdd} 86106.5p 0
+ 86191.6p 0 86216.6p {vdd} 87207.2p {vdd} 87232.2p 0
+ 87317.2p 0 87342.2p {vdd} 88335.7p {vdd} 88360.7p 0
+ 88445.8p 0 88470.8p {vdd} 89467.2p {vdd} 89492.2p 0
+ 89577.2p 0 89602.2p {vdd} 90601.5p {vdd} 90626.5p 0
+ 90711.5p 0 90736.5p {vdd} 91738.7p {vdd} 91763.7p 0
+ 91848.8p 0 91873.8p {vdd} 92878.9p {vdd} 92903.9p 0
+ 92988.9p 0 93013.9p {vdd} 94021.9p {vdd} 94046.9p 0
+ 94132.0p 0 94157.0p {vdd} 95167.9p {vdd} 95192.9p 0
+ 95277.9p 0 95302.9p {vdd} 96316.7p {vdd} 96341.7p 0
+ 96426.7p 0 96451.7p {vdd} 97468.4p {vdd} 97493.4p 0
+ 97578.5p 0 97603.5p {vdd} 98623.1p {vdd} 98648.1p 0
+ 98733.1p 0 98758.1p {vdd} 99780.6p {vdd} 99805.6p 0
+ 99890.7p 0 99915.7p {vdd} 100941.1p {vdd} 100966.1p 0
+ 101051.1p 0 101076.1p {vdd} 102104.4p {vdd} 102129.4p 0
+ 102214.4p 0 102239.4p {vdd} 103270.6p {vdd} 103295.6p 0
+ 103380.7p 0 103405.7p {vdd} 104439.8p {vdd} 104464.8p 0
+ 104549.8p 0 104574.8p {vdd} 105611.8p {vdd} 105636.8p 0
+ 105721.9p 0 105746.9p {vdd} 106786.8p {vdd} 106811.8p 0
+ 106896.8p 0 106921.8p {vdd} 107964.6p {vdd} 107989.6p 0
+ 108074.6p 0 108099.6p {vdd} 109145.3p {vdd} 109170.3p 0
+ 109255.4p 0 109280.4p {vdd} 110329.0p {vdd} 110354.0p 0
+ 110439.0p 0 110464.0p {vdd} 111515.5p {vdd} 111540.5p 0
+ 111625.5p 0 111650.5p {vdd} 112704.9p {vdd} 112729.9p 0
+ 112815.0p 0 112840.0p {vdd} 113897.3p {vdd} 113922.3p 0
+ 114007.3p 0 114032.3p {vdd} 115092.5p {vdd} 115117.5p 0
+ 115202.6p 0 115227.6p {vdd} 116290.7p {vdd} 116315.7p 0
+ 116400.7p 0 116425.7p {vdd} 117491.7p {vdd} 117516.7p 0
+ 117601.7p 0 117626.7p {vdd} 118695.6p {vdd} 118720.6p 0
+ 118805.7p 0 118830.7p {vdd} 119902.5p {vdd} 119927.5p 0
+ 120012.5p 0 120037.5p {vdd} 121112.2p {vdd} 121137.2p 0
+ 121222.3p 0 121247.3p {vdd} 122324.9p {vdd} 122349.9p 0
+ 122434.9p 0 122459.9p {vdd} 123540.4p {vdd} 123565.4p 0
+ 123650.4p 0 123675.4p {vdd} 124758.8p {vdd} 124783.8p 0
+ 124868.9p 0 124893.9p {vdd} 125980.2p {vdd} 126005.2p 0
+ 126090.2p 0 126115.2p {vdd} 127204.4p {vdd} 127229.4p 0
+ 127314.5p 0 127339.5p {vdd} 128431.6p {vdd} 128456.6p 0
+ 128541.6p 0 128566.6p {vdd} 129661.6p {vdd} 129686.6p 0
+ 129771.6p 0 129796.6p {vdd} 130894.5p {vdd} 130919.5p 0
+ 131004.6p 0 131029.6p {vdd} 132130.4p {vdd} 132155.4p 0
+ 132240.4p 0 132265.4p {vdd} 133369.1p {vdd} 133394.1p 0
+ 133479.2p 0 133504.2p {vdd} 134610.8p {vdd} 134635.8p 0
+ 134720.8p 0 134745.8p {vdd} 135855.3p {vdd} 135880.3p 0
+ 135965.3p 0 135990.3p {vdd} 137102.7p {vdd} 137127.7p 0
+ 137212.8p 0 137237.8p {vdd} 138353.1p {vdd} 138378.1p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1498.0p {vdd} 1523.0p 0
+ 2382.9p 0 2407.9p {vdd} 2802.9p {vdd} 2827.9p 0
+ 3267.8p 0 3292.8p {vdd} 3687.8p {vdd} 3712.8p 0
+ 4155.7p 0 4180.7p {vdd} 4575.7p {vdd} 4600.7p 0
+ 5046.4p 0 5071.4p {vdd} 5466.4p {vdd} 5491.4p 0
+ 5940.1p 0 5965.1p {vdd} 6360.1p {vdd} 6385.1p 0
+ 6836.6p 0 6861.6p {vdd} 7256.6p {vdd} 7281.6p 0
+ 7736.0p 0 7761.0p {vdd} 8156.0p {vdd} 8181.0p 0
+ 8638.4p 0 8663.4p {vdd} 9058.4p {vdd} 9083.4p 0
+ 9543.6p 0 9568.6p {vdd} 9963.6p {vdd} 9988.6p 0
+ 10451.8p 0 10476.8p {vdd} 10871.8p {vdd} 10896.8p 0
+ 11362.8p 0 11387.8p {vdd} 11782.8p {vdd} 11807.8p 0
+ 12276.7p 0 12301.7p {vdd} 12696.7p {vdd} 12721.7p 0
+ 13193.6p 0 13218.6p {vdd} 13613.6p {vdd} 13638.6p 0
+ 14113.3p 0 14138.3p {vdd} 14533.3p {vdd} 14558.3p 0
+ 15035.9p 0 15060.9p {vdd} 15455.9p {vdd} 15480.9p 0
+ 15961.5p 0 15986.5p {vdd} 16381.5p {vdd} 16406.5p 0
+ 16889.9p 0 16914.9p {vdd} 17309.9p {vdd} 17334.9p 0
+ 17821.3p 0 17846.3p {vdd} 18241.3p {vdd} 18266.3p 0
+ 18755.5p 0 18780.5p {vdd} 19175.5p {vdd} 19200.5p 0
+ 19692.6p 0 19717.6p {vdd} 20112.6p {vdd} 20137.6p 0
+ 20632.7p 0 20657.7p {vdd} 21052.7p {vdd} 21077.7p 0
+ 21575.6p 0 21600.6p {vdd} 21995.6p {vdd} 22020.6p 0
+ 22521.5p 0 22546.5p {vdd} 22941.5p {vdd} 22966.5p 0
+ 23470.2p 0 23495.2p {vdd} 23890.2p {vdd} 23915.2p 0
+ 24421.8p 0 24446.8p {vdd} 24841.8p {vdd} 24866.8p 0
+ 25376.4p 0 25401.4p {vdd} 25796.4p {vdd} 25821.4p 0
+ 26333.8p 0 26358.8p {vdd} 26753.8p {vdd} 26778.8p 0
+ 27294.2p 0 27319.2p {vdd} 27714.2p {vdd} 27739.2p 0
+ 28257.4p 0 28282.4p {vdd} 28677.4p {vdd} 28702.4p 0
+ 29223.5p 0 29248.5p {vdd} 29643.5p {vdd} 29668.5p 0
+ 30192.6p 0 30217.6p {vdd} 30612.6p {vdd} 30637.6p 0
+ 31164.5p 0 31189.5p {vdd} 31584.5p {vdd} 31609.5p 0
+ 32139.4p 0 32164.4p {vdd} 32559.4p {vdd} 32584.4p 0
+ 33117.1p 0 33142.1p {vdd} 33537.1p {vdd} 33562.1p 0
+ 34097.7p 0 34122.7p {vdd} 34517.7p {vdd} 34542.7p 0
+ 35081.3p 0 35106.3p {vdd} 35501.3p {vdd} 35526.3p 0
+ 36067.7p 0 36092.7p {vdd} 36487.7p {vdd} 36512.7p 0
+ 37057.0p 0 37082.0p {vdd} 37477.0p {vdd} 37502.0p 0
+ 38049.3p 0 38074.3p {vdd} 38469.3p {vdd} 38494.3p 0
+ 39044.4p 0 39069.4p {vdd} 39464.4p {vdd} 39489.4p 0
+ 40042.5p 0 40067.5p {vdd} 40462.5p {vdd} 40487.5p 0
+ 41043.4p 0 41068.4p {vdd} 41463.4p {vdd} 41488.4p 0
+ 42047.2p 0 42072.2p {vdd} 42467.2p {vdd} 42492.2p 0
+ 43054.0p 0 43079.0p {vdd} 43474.0p {vdd} 43499.0p 0
+ 44063.6p 0 44088.6p {vdd} 44483.6p {vdd} 44508.6p 0
+ 45076.2p 0 45101.2p {vdd} 45496.2p {vdd} 45521.2p 0
+ 46091.6p 0 46116.6p {vdd} 46511.6p {vdd} 46536.6p 0
+ 47109.9p 0 47134.9p {vdd} 47529.9p {vdd} 47554.9p 0
+ 48131.2p 0 48156.2p {vdd} 48551.2p {vdd} 48576.2p 0
+ 49155.3p 0 49180.3p {vdd} 49575.3p {vdd} 49600.3p 0
+ 50182.4p 0 50207.4p {vdd} 50602.4p {vdd} 50627.4p 0
+ 51212.3p 0 51237.3p {vdd} 51632.3p {vdd} 51657.3p 0
+ 52245.1p 0 52270.1p {vdd} 52665.1p {vdd} 52690.1p 0
+ 53280.9p 0 53305.9p {vdd} 53700.9p {vdd} 53725.9p 0
+ 54319.5p 0 54344.5p {vdd} 54739.5p {vdd} 54764.5p 0
+ 55361.1p 0 55386.1p {vdd} 55781.1p {vdd} 55806.1p 0
+ 56405.5p 0 56430.5p {vdd} 56825.5p {vdd} 56850.5p 0
+ 57452.8p 0 57477.8p {vdd} 57872.8p {vdd} 57897.8p 0
+ 58503.1p 0 58528.1p {vdd} 58923.1p {vdd} 58948.1p 0
+ 59556.2p 0 59581.2p {vdd} 59976.2p {vdd} 60001.2p 0
+ 60612.2p 0 60637.2p {vdd} 61032.2p {vdd} 61057.2p 0
+ 61671.2p 0 61696.2p {vdd} 62091.2p {vdd} 62116.2p 0
+ 62733.0p 0 62758.0p {vdd} 63153.0p {vdd} 63178.0p 0
+ 63797.8p 0 63822.8p {vdd} 64217.8p {vdd} 64242.8p 0
+ 64865.4p 0 64890.4p {vdd} 65285.4p {vdd} 65310.4p 0
+ 65935.9p 0 65960.9p {vdd} 66355.9p {vdd} 66380.9p 0
+ 67009.4p 0 67034.4p {vdd} 67429.4p {vdd} 67454.4p 0
+ 68085.7p 0 68110.7p {vdd} 68505.7p {vdd} 68530.7p 0
+ 69165.0p 0 69190.0p {vdd} 69585.0p {vdd} 69610.0p 0
+ 70247.1p 0 70272.1p {vdd} 70667.1p {vdd} 70692.1p 0
+ 71332.1p 0 71357.1p {vdd} 71752.1p {vdd} 71777.1p 0
+ 72420.1p 0 72445.1p {vdd} 72840.1p {vdd} 72865.1p 0
+ 73510.9p 0 73535.9p {vdd} 73930.9p {vdd} 73955.9p 0
+ 74604.7p 0 74629.7p {vdd} 75024.7p {vdd} 75049.7p 0
+ 75701.3p 0 75726.3p {vdd} 76121.3p {vdd} 76146.3p 0
+ 76800.8p 0 76825.8p {vdd} 77220.8p {vdd} 77245.8p 0
+ 77903.3p 0 77928.3p {vdd} 78323.3p {vdd} 78348.3p 0
+ 79008.6p 0 79033.6p {vdd} 79428.6p {vdd} 79453.6p 0
+ 80116.9p 0 80141.9p {vdd} 80536.9p {vdd} 80561.9p 0
+ 81228.0p 0 81253.0p {vdd} 81648.0p {vdd} 81673.0p 0
+ 82342.0p 0 82367.0p {vdd} 82762.0p {vdd} 82787.0p 0
+ 83459.0p 0 83484.0p {vdd} 83879.0p {vdd} 83904.0p 0
+ 84578.8p 0 84603.8p {vdd} 84998.8p {vdd} 85023.8p 0
+ 85701.5p 0 85726.5p {vdd} 86121.5p {vdd} 86146.5p 0
+ 86827.2p 0 86852.2p {vdd} 87247.2p {vdd} 87272.2p 0
+ 87955.7p 0 87980.7p {vdd} 88375.7p {vdd} 88400.7p 0
+ 89087.2p 0 89112.2p {vdd} 89507.2p {vdd} 89532.2p 0
+ 90221.5p 0 90246.5p {vdd} 90641.5p {vdd} 90666.5p 0
+ 91358.7p 0 91383.7p {vdd} 91778.7p {vdd} 91803.7p 0
+ 92498.9p 0 92523.9p {vdd} 92918.9p {vdd} 92943.9p 0
+ 93641.9p 0 93666.9p {vdd} 94061.9p {vdd} 94086.9p 0
+ 94787.9p 0 94812.9p {vdd} 95207.9p {vdd} 95232.9p 0
+ 95936.7p 0 95961.7p {vdd} 96356.7p {vdd} 96381.7p 0
+ 97088.4p 0 97113.4p {vdd} 97508.4p {vdd} 97533.4p 0
+ 98243.1p 0 98268.1p {vdd} 98663.1p {vdd} 98688.1p 0
+ 99400.6p 0 99425.6p {vdd} 99820.6p {vdd} 99845.6p 0
+ 100561.1p 0 100586.1p {vdd} 100981.1p {vdd} 101006.1p 0
+ 101724.4p 0 101749.4p {vdd} 102144.4p {vdd} 102169.4p 0
+ 102890.6p 0 102915.6p {vdd} 103310.6p {vdd} 103335.6p 0
+ 104059.8p 0 104084.8p {vdd} 104479.8p {vdd} 104504.8p 0
+ 105231.8p 0 105256.8p {vdd} 105651.8p {vdd} 105676.8p 0
+ 106406.8p 0 106431.8p {vdd} 106826.8p {vdd} 106851.8p 0
+ 107584.6p 0 107609.6p {vdd} 108004.6p {vdd} 108029.6p 0
+ 108765.3p 0 108790.3p {vdd} 109185.3p {vdd} 109210.3p 0
+ 109949.0p 0 109974.0p {vdd} 110369.0p {vdd} 110394.0p 0
+ 111135.5p 0 111160.5p {vdd} 111555.5p {vdd} 111580.5p 0
+ 112324.9p 0 112349.9p {vdd} 112744.9p {vdd} 112769.9p 0
+ 113517.3p 0 113542.3p {vdd} 113937.3p {vdd} 113962.3p 0
+ 114712.5p 0 114737.5p {vdd} 115132.5p {vdd} 115157.5p 0
+ 115910.7p 0 115935.7p {vdd} 116330.7p {vdd} 116355.7p 0
+ 117111.7p 0 117136.7p {vdd} 117531.7p {vdd} 117556.7p 0
+ 118315.6p 0 118340.6p {vdd} 118735.6p {vdd} 118760.6p 0
+ 119522.5p 0 119547.5p {vdd} 119942.5p {vdd} 119967.5p 0
+ 120732.2p 0 120757.2p {vdd} 121152.2p {vdd} 121177.2p 0
+ 121944.9p 0 121969.9p {vdd} 122364.9p {vdd} 122389.9p 0
+ 123160.4p 0 123185.4p {vdd} 123580.4p {vdd} 123605.4p 0
+ 124378.8p 0 124403.8p {vdd} 124798.8p {vdd} 124823.8p 0
+ 125600.2p 0 125625.2p {vdd} 126020.2p {vdd} 126045.2p 0
+ 126824.4p 0 126849.4p {vdd} 127244.4p {vdd} 127269.4p 0
+ 128051.6p 0 128076.6p {vdd} 128471.6p {vdd} 128496.6p 0
+ 129281.6p 0 129306.6p {vdd} 129701.6p {vdd} 129726.6p 0
+ 130514.5p 0 130539.5p {vdd} 130934.5p {vdd} 130959.5p 0
+ 131750.4p 0 131775.4p {vdd} 132170.4p {vdd} 132195.4p 0
+ 132989.1p 0 133014.1p {vdd} 133409.1p {vdd} 133434.1p 0
+ 134230.8p 0 134255.8p {vdd} 134650.8p {vdd} 134675.8p 0
+ 135475.3p 0 135500.3p {vdd} 135895.3p {vdd} 135920.3p 0
+ 136722.7p 0 136747.7p {vdd} 137142.7p {vdd} 137167.7p 0
+ 137973.1p 0 137998.1p {vdd} 138393.1p {vdd} 138418.1p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1498.0p {vdd} 1523.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1598.0p {vdd} 1623.0p 0)

.endif
.tran 20p {vdd < 1.17 ? 124.492e-9 : (vdd > 1.23 ? 170.171e-9 : 141.374e-9)} 0 10p

* sources through kit inverters
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2
xcal cal cal_src vdd 0 sg13g2_buf_1

xtdc vdd 0 fref ckr ckr2 cal
+ d65 d64 d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tdc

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

.save v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p65) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
linearize
wrdata tdc_ramp.txt v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p65) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
