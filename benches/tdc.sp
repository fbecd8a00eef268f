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
+ 400.0p 0 425.0p {vdd} 1538.0p {vdd} 1563.0p 0
+ 2228.0p 0 2253.0p {vdd} 3077.1p {vdd} 3102.1p 0
+ 3267.1p 0 3292.1p {vdd} 4116.2p {vdd} 4141.2p 0
+ 4306.3p 0 4331.3p {vdd} 5159.9p {vdd} 5184.9p 0
+ 5349.9p 0 5374.9p {vdd} 6208.0p {vdd} 6233.0p 0
+ 6398.1p 0 6423.1p {vdd} 7260.7p {vdd} 7285.7p 0
+ 7450.7p 0 7475.7p {vdd} 8317.8p {vdd} 8342.8p 0
+ 8507.8p 0 8532.8p {vdd} 9379.4p {vdd} 9404.4p 0
+ 9569.5p 0 9594.5p {vdd} 10445.6p {vdd} 10470.6p 0
+ 10635.6p 0 10660.6p {vdd} 11516.2p {vdd} 11541.2p 0
+ 11706.3p 0 11731.3p {vdd} 12591.4p {vdd} 12616.4p 0
+ 12781.4p 0 12806.4p {vdd} 13671.0p {vdd} 13696.0p 0
+ 13861.0p 0 13886.0p {vdd} 14755.1p {vdd} 14780.1p 0
+ 14945.2p 0 14970.2p {vdd} 15843.8p {vdd} 15868.8p 0
+ 16033.8p 0 16058.8p {vdd} 16936.9p {vdd} 16961.9p 0
+ 17126.9p 0 17151.9p {vdd} 18034.5p {vdd} 18059.5p 0
+ 18224.6p 0 18249.6p {vdd} 19136.7p {vdd} 19161.7p 0
+ 19326.7p 0 19351.7p {vdd} 20243.3p {vdd} 20268.3p 0
+ 20433.4p 0 20458.4p {vdd} 21354.5p {vdd} 21379.5p 0
+ 21544.5p 0 21569.5p {vdd} 22470.1p {vdd} 22495.1p 0
+ 22660.1p 0 22685.1p {vdd} 23590.2p {vdd} 23615.2p 0
+ 23780.3p 0 23805.3p {vdd} 24714.9p {vdd} 24739.9p 0
+ 24904.9p 0 24929.9p {vdd} 25844.0p {vdd} 25869.0p 0
+ 26034.1p 0 26059.1p {vdd} 26977.7p {vdd} 27002.7p 0
+ 27167.7p 0 27192.7p {vdd} 28115.8p {vdd} 28140.8p 0
+ 28305.8p 0 28330.8p {vdd} 29258.4p {vdd} 29283.4p 0
+ 29448.5p 0 29473.5p {vdd} 30405.6p {vdd} 30430.6p 0
+ 30595.6p 0 30620.6p {vdd} 31557.2p {vdd} 31582.2p 0
+ 31747.3p 0 31772.3p {vdd} 32713.4p {vdd} 32738.4p 0
+ 32903.4p 0 32928.4p {vdd} 33874.0p {vdd} 33899.0p 0
+ 34064.0p 0 34089.0p {vdd} 35039.1p {vdd} 35064.1p 0
+ 35229.2p 0 35254.2p {vdd} 36208.8p {vdd} 36233.8p 0
+ 36398.8p 0 36423.8p {vdd} 37382.9p {vdd} 37407.9p 0
+ 37573.0p 0 37598.0p {vdd} 38561.6p {vdd} 38586.6p 0
+ 38751.6p 0 38776.6p {vdd} 39744.7p {vdd} 39769.7p 0
+ 39934.7p 0 39959.7p {vdd} 40932.3p {vdd} 40957.3p 0
+ 41122.4p 0 41147.4p {vdd} 42124.5p {vdd} 42149.5p 0
+ 42314.5p 0 42339.5p {vdd} 43321.1p {vdd} 43346.1p 0
+ 43511.1p 0 43536.1p {vdd} 44522.2p {vdd} 44547.2p 0
+ 44712.3p 0 44737.3p {vdd} 45727.9p {vdd} 45752.9p 0
+ 45917.9p 0 45942.9p {vdd} 46938.0p {vdd} 46963.0p 0
+ 47128.1p 0 47153.1p {vdd} 48152.7p {vdd} 48177.7p 0
+ 48342.7p 0 48367.7p {vdd} 49371.8p {vdd} 49396.8p 0
+ 49561.8p 0 49586.8p {vdd} 50595.4p {vdd} 50620.4p 0
+ 50785.5p 0 50810.5p {vdd} 51823.6p {vdd} 51848.6p 0
+ 52013.6p 0 52038.6p {vdd} 53056.2p {vdd} 53081.2p 0
+ 53246.3p 0 53271.3p {vdd} 54293.4p {vdd} 54318.4p 0
+ 54483.4p 0 54508.4p {vdd} 55535.0p {vdd} 55560.0p 0
+ 55725.0p 0 55750.0p {vdd} 56781.1p {vdd} 56806.1p 0
+ 56971.2p 0 56996.2p {vdd} 58031.8p {vdd} 58056.8p 0
+ 58221.8p 0 58246.8p {vdd} 59286.9p {vdd} 59311.9p 0
+ 59477.0p 0 59502.0p {vdd} 60546.6p {vdd} 60571.6p 0
+ 60736.6p 0 60761.6p {vdd} 61810.7p {vdd} 61835.7p 0
+ 62000.7p 0 62025.7p {vdd} 63079.3p {vdd} 63104.3p 0
+ 63269.4p 0 63294.4p {vdd} 64352.5p {vdd} 64377.5p 0
+ 64542.5p 0 64567.5p {vdd} 65630.1p {vdd} 65655.1p 0
+ 65820.2p 0 65845.2p {vdd} 66912.3p {vdd} 66937.3p 0
+ 67102.3p 0 67127.3p {vdd} 68198.9p {vdd} 68223.9p 0
+ 68388.9p 0 68413.9p {vdd} 69490.0p {vdd} 69515.0p 0
+ 69680.1p 0 69705.1p {vdd} 70785.7p {vdd} 70810.7p 0
+ 70975.7p 0 71000.7p {vdd} 72085.8p {vdd} 72110.8p 0
+ 72275.8p 0 72300.8p {vdd} 73390.4p {vdd} 73415.4p 0
+ 73580.5p 0 73605.5p {vdd} 74699.6p {vdd} 74724.6p 0
+ 74889.6p 0 74914.6p {vdd} 76013.2p {vdd} 76038.2p 0
+ 76203.3p 0 76228.3p {vdd} 77331.4p {vdd} 77356.4p 0
+ 77521.4p 0 77546.4p {vdd} 78654.0p {vdd} 78679.0p 0
+ 78844.0p 0 78869.0p {vdd} 79981.1p {vdd} 80006.1p 0
+ 80171.2p 0 80196.2p {vdd} 81312.8p {vdd} 81337.8p 0
+ 81502.8p 0 81527.8p {vdd} 82648.9p {vdd} 82673.9p 0
+ 82839.0p 0 82864.0p {vdd} 83989.6p {vdd} 84014.6p 0
+ 84179.6p 0 84204.6p {vdd} 85334.7p {vdd} 85359.7p 0
+ 85524.7p 0 85549.7p {vdd} 86684.3p {vdd} 86709.3p 0
+ 86874.4p 0 86899.4p {vdd} 88038.5p {vdd} 88063.5p 0
+ 88228.5p 0 88253.5p {vdd} 89397.1p {vdd} 89422.1p 0
+ 89587.2p 0 89612.2p {vdd} 90760.3p {vdd} 90785.3p 0
+ 90950.3p 0 90975.3p {vdd} 92127.9p {vdd} 92152.9p 0
+ 92317.9p 0 92342.9p {vdd} 93500.0p {vdd} 93525.0p 0
+ 93690.1p 0 93715.1p {vdd} 94876.7p {vdd} 94901.7p 0
+ 95066.7p 0 95091.7p {vdd} 96257.8p {vdd} 96282.8p 0
+ 96447.9p 0 96472.9p {vdd} 97643.5p {vdd} 97668.5p 0
+ 97833.5p 0 97858.5p {vdd} 99033.6p {vdd} 99058.6p 0
+ 99223.6p 0 99248.6p {vdd} 100428.2p {vdd} 100453.2p 0
+ 100618.3p 0 100643.3p {vdd} 101827.4p {vdd} 101852.4p 0
+ 102017.4p 0 102042.4p {vdd} 103231.0p {vdd} 103256.0p 0
+ 103421.0p 0 103446.0p {vdd} 104639.1p {vdd} 104664.1p 0
+ 104829.2p 0 104854.2p {vdd} 106051.8p {vdd} 106076.8p 0
+ 106241.8p 0 106266.8p {vdd} 107468.9p {vdd} 107493.9p 0
+ 107659.0p 0 107684.0p {vdd} 108890.6p {vdd} 108915.6p 0
+ 109080.6p 0 109105.6p {vdd} 110316.7p {vdd} 110341.7p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1578.0p {vdd} 1603.0p 0
+ 2617.1p 0 2642.1p {vdd} 3117.1p {vdd} 3142.1p 0
+ 3656.2p 0 3681.2p {vdd} 4156.2p {vdd} 4181.2p 0
+ 4699.9p 0 4724.9p {vdd} 5199.9p {vdd} 5224.9p 0
+ 5748.0p 0 5773.0p {vdd} 6248.0p {vdd} 6273.0p 0
+ 6800.7p 0 6825.7p {vdd} 7300.7p {vdd} 7325.7p 0
+ 7857.8p 0 7882.8p {vdd} 8357.8p {vdd} 8382.8p 0
+ 8919.4p 0 8944.4p {vdd} 9419.4p {vdd} 9444.4p 0
+ 9985.6p 0 10010.6p {vdd} 10485.6p {vdd} 10510.6p 0
+ 11056.2p 0 11081.2p {vdd} 11556.2p {vdd} 11581.2p 0
+ 12131.4p 0 12156.4p {vdd} 12631.4p {vdd} 12656.4p 0
+ 13211.0p 0 13236.0p {vdd} 13711.0p {vdd} 13736.0p 0
+ 14295.1p 0 14320.1p {vdd} 14795.1p {vdd} 14820.1p 0
+ 15383.8p 0 15408.8p {vdd} 15883.8p {vdd} 15908.8p 0
+ 16476.9p 0 16501.9p {vdd} 16976.9p {vdd} 17001.9p 0
+ 17574.5p 0 17599.5p {vdd} 18074.5p {vdd} 18099.5p 0
+ 18676.7p 0 18701.7p {vdd} 19176.7p {vdd} 19201.7p 0
+ 19783.3p 0 19808.3p {vdd} 20283.3p {vdd} 20308.3p 0
+ 20894.5p 0 20919.5p {vdd} 21394.5p {vdd} 21419.5p 0
+ 22010.1p 0 22035.1p {vdd} 22510.1p {vdd} 22535.1p 0
+ 23130.2p 0 23155.2p {vdd} 23630.2p {vdd} 23655.2p 0
+ 24254.9p 0 24279.9p {vdd} 24754.9p {vdd} 24779.9p 0
+ 25384.0p 0 25409.0p {vdd} 25884.0p {vdd} 25909.0p 0
+ 26517.7p 0 26542.7p {vdd} 27017.7p {vdd} 27042.7p 0
+ 27655.8p 0 27680.8p {vdd} 28155.8p {vdd} 28180.8p 0
+ 28798.4p 0 28823.4p {vdd} 29298.4p {vdd} 29323.4p 0
+ 29945.6p 0 29970.6p {vdd} 30445.6p {vdd} 30470.6p 0
+ 31097.2p 0 31122.2p {vdd} 31597.2p {vdd} 31622.2p 0
+ 32253.4p 0 32278.4p {vdd} 32753.4p {vdd} 32778.4p 0
+ 33414.0p 0 33439.0p {vdd} 33914.0p {vdd} 33939.0p 0
+ 34579.1p 0 34604.1p {vdd} 35079.1p {vdd} 35104.1p 0
+ 35748.8p 0 35773.8p {vdd} 36248.8p {vdd} 36273.8p 0
+ 36922.9p 0 36947.9p {vdd} 37422.9p {vdd} 37447.9p 0
+ 38101.6p 0 38126.6p {vdd} 38601.6p {vdd} 38626.6p 0
+ 39284.7p 0 39309.7p {vdd} 39784.7p {vdd} 39809.7p 0
+ 40472.3p 0 40497.3p {vdd} 40972.3p {vdd} 40997.3p 0
+ 41664.5p 0 41689.5p {vdd} 42164.5p {vdd} 42189.5p 0
+ 42861.1p 0 42886.1p {vdd} 43361.1p {vdd} 43386.1p 0
+ 44062.2p 0 44087.2p {vdd} 44562.2p {vdd} 44587.2p 0
+ 45267.9p 0 45292.9p {vdd} 45767.9p {vdd} 45792.9p 0
+ 46478.0p 0 46503.0p {vdd} 46978.0p {vdd} 47003.0p 0
+ 47692.7p 0 47717.7p {vdd} 48192.7p {vdd} 48217.7p 0
+ 48911.8p 0 48936.8p {vdd} 49411.8p {vdd} 49436.8p 0
+ 50135.4p 0 50160.4p {vdd} 50635.4p {vdd} 50660.4p 0
+ 51363.6p 0 51388.6p {vdd} 51863.6p {vdd} 51888.6p 0
+ 52596.2p 0 52621.2p {vdd} 53096.2p {vdd} 53121.2p 0
+ 53833.4p 0 53858.4p {vdd} 54333.4p {vdd} 54358.4p 0
+ 55075.0p 0 55100.0p {vdd} 55575.0p {vdd} 55600.0p 0
+ 56321.1p 0 56346.1p {vdd} 56821.1p {vdd} 56846.1p 0
+ 57571.8p 0 57596.8p {vdd} 58071.8p {vdd} 58096.8p 0
+ 58826.9p 0 58851.9p {vdd} 59326.9p {vdd} 59351.9p 0
+ 60086.6p 0 60111.6p {vdd} 60586.6p {vdd} 60611.6p 0
+ 61350.7p 0 61375.7p {vdd} 61850.7p {vdd} 61875.7p 0
+ 62619.3p 0 62644.3p {vdd} 63119.3p {vdd} 63144.3p 0
+ 63892.5p 0 63917.5p {vdd} 64392.5p {vdd} 64417.5p 0
+ 65170.1p 0 65195.1p {vdd} 65670.1p {vdd} 65695.1p 0
+ 66452.3p 0 66477.3p {vdd} 66952.3p {vdd} 66977.3p 0
+ 67738.9p 0 67763.9p {vdd} 68238.9p {vdd} 68263.9p 0
+ 69030.0p 0 69055.0p {vdd} 69530.0p {vdd} 69555.0p 0
+ 70325.7p 0 70350.7p {vdd} 70825.7p {vdd} 70850.7p 0
+ 71625.8p 0 71650.8p {vdd} 72125.8p {vdd} 72150.8p 0
+ 72930.4p 0 72955.4p {vdd} 73430.4p {vdd} 73455.4p 0
+ 74239.6p 0 74264.6p {vdd} 74739.6p {vdd} 74764.6p 0
+ 75553.2p 0 75578.2p {vdd} 76053.2p {vdd} 76078.2p 0
+ 76871.4p 0 76896.4p {vdd} 77371.4p {vdd} 77396.4p 0
+ 78194.0p 0 78219.0p {vdd} 78694.0p {vdd} 78719.0p 0
+ 79521.1p 0 79546.1p {vdd} 80021.1p {vdd} 80046.1p 0
+ 80852.8p 0 80877.8p {vdd} 81352.8p {vdd} 81377.8p 0
+ 82188.9p 0 82213.9p {vdd} 82688.9p {vdd} 82713.9p 0
+ 83529.6p 0 83554.6p {vdd} 84029.6p {vdd} 84054.6p 0
+ 84874.7p 0 84899.7p {vdd} 85374.7p {vdd} 85399.7p 0
+ 86224.3p 0 86249.3p {vdd} 86724.3p {vdd} 86749.3p 0
+ 87578.5p 0 87603.5p {vdd} 88078.5p {vdd} 88103.5p 0
+ 88937.1p 0 88962.1p {vdd} 89437.1p {vdd} 89462.1p 0
+ 90300.3p 0 90325.3p {vdd} 90800.3p {vdd} 90825.3p 0
+ 91667.9p 0 91692.9p {vdd} 92167.9p {vdd} 92192.9p 0
+ 93040.0p 0 93065.0p {vdd} 93540.0p {vdd} 93565.0p 0
+ 94416.7p 0 94441.7p {vdd} 94916.7p {vdd} 94941.7p 0
+ 95797.8p 0 95822.8p {vdd} 96297.8p {vdd} 96322.8p 0
+ 97183.5p 0 97208.5p {vdd} 97683.5p {vdd} 97708.5p 0
+ 98573.6p 0 98598.6p {vdd} 99073.6p {vdd} 99098.6p 0
+ 99968.2p 0 99993.2p {vdd} 100468.2p {vdd} 100493.2p 0
+ 101367.4p 0 101392.4p {vdd} 101867.4p {vdd} 101892.4p 0
+ 102771.0p 0 102796.0p {vdd} 103271.0p {vdd} 103296.0p 0
+ 104179.1p 0 104204.1p {vdd} 104679.1p {vdd} 104704.1p 0
+ 105591.8p 0 105616.8p {vdd} 106091.8p {vdd} 106116.8p 0
+ 107008.9p 0 107033.9p {vdd} 107508.9p {vdd} 107533.9p 0
+ 108430.6p 0 108455.6p {vdd} 108930.6p {vdd} 108955.6p 0
+ 109856.7p 0 109881.7p {vdd} 110356.7p {vdd} 110381.7p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1578.0p {vdd} 1603.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1678.0p {vdd} 1703.0p 0)

.elseif (vdd > 1.23)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1328.0p {vdd} 1353.0p 0
+ 1758.0p 0 1783.0p {vdd} 2330.7p {vdd} 2355.7p 0
+ 2470.7p 0 2495.7p {vdd} 3043.4p {vdd} 3068.4p 0
+ 3183.5p 0 3208.5p {vdd} 3758.2p {vdd} 3783.2p 0
+ 3898.2p 0 3923.2p {vdd} 4474.8p {vdd} 4499.8p 0
+ 4614.8p 0 4639.8p {vdd} 5193.4p {vdd} 5218.4p 0
+ 5333.4p 0 5358.4p {vdd} 5913.9p {vdd} 5938.9p 0
+ 6053.9p 0 6078.9p {vdd} 6636.4p {vdd} 6661.4p 0
+ 6776.4p 0 6801.4p {vdd} 7360.8p {vdd} 7385.8p 0
+ 7500.9p 0 7525.9p {vdd} 8087.3p {vdd} 8112.3p 0
+ 8227.3p 0 8252.3p {vdd} 8815.6p {vdd} 8840.6p 0
+ 8955.6p 0 8980.6p {vdd} 9545.9p {vdd} 9570.9p 0
+ 9685.9p 0 9710.9p {vdd} 10278.1p {vdd} 10303.1p 0
+ 10418.1p 0 10443.1p {vdd} 11012.3p {vdd} 11037.3p 0
+ 11152.3p 0 11177.3p {vdd} 11748.4p {vdd} 11773.4p 0
+ 11888.4p 0 11913.4p {vdd} 12486.5p {vdd} 12511.5p 0
+ 12626.5p 0 12651.5p {vdd} 13226.5p {vdd} 13251.5p 0
+ 13366.6p 0 13391.6p {vdd} 13968.6p {vdd} 13993.6p 0
+ 14108.6p 0 14133.6p {vdd} 14712.5p {vdd} 14737.5p 0
+ 14852.5p 0 14877.5p {vdd} 15458.4p {vdd} 15483.4p 0
+ 15598.4p 0 15623.4p {vdd} 16206.2p {vdd} 16231.2p 0
+ 16346.2p 0 16371.2p {vdd} 16956.0p {vdd} 16981.0p 0
+ 17096.0p 0 17121.0p {vdd} 17707.7p {vdd} 17732.7p 0
+ 17847.8p 0 17872.8p {vdd} 18461.5p {vdd} 18486.5p 0
+ 18601.4p 0 18626.4p {vdd} 19217.0p {vdd} 19242.0p 0
+ 19357.1p 0 19382.1p {vdd} 19974.7p {vdd} 19999.7p 0
+ 20114.7p 0 20139.7p {vdd} 20734.2p {vdd} 20759.2p 0
+ 20874.2p 0 20899.2p {vdd} 21495.7p {vdd} 21520.7p 0
+ 21635.7p 0 21660.7p {vdd} 22259.1p {vdd} 22284.1p 0
+ 22399.1p 0 22424.1p {vdd} 23024.5p {vdd} 23049.5p 0
+ 23164.5p 0 23189.5p {vdd} 23791.8p {vdd} 23816.8p 0
+ 23931.9p 0 23956.9p {vdd} 24561.2p {vdd} 24586.2p 0
+ 24701.2p 0 24726.2p {vdd} 25332.4p {vdd} 25357.4p 0
+ 25472.4p 0 25497.4p {vdd} 26105.6p {vdd} 26130.6p 0
+ 26245.6p 0 26270.6p {vdd} 26880.7p {vdd} 26905.7p 0
+ 27020.7p 0 27045.7p {vdd} 27657.8p {vdd} 27682.8p 0
+ 27797.8p 0 27822.8p {vdd} 28436.8p {vdd} 28461.8p 0
+ 28576.9p 0 28601.9p {vdd} 29217.9p {vdd} 29242.9p 0
+ 29357.8p 0 29382.8p {vdd} 30000.7p {vdd} 30025.7p 0
+ 30140.8p 0 30165.8p {vdd} 30785.7p {vdd} 30810.7p 0
+ 30925.7p 0 30950.7p {vdd} 31572.5p {vdd} 31597.5p 0
+ 31712.5p 0 31737.5p {vdd} 32361.3p {vdd} 32386.3p 0
+ 32501.3p 0 32526.3p {vdd} 33152.0p {vdd} 33177.0p 0
+ 33292.0p 0 33317.0p {vdd} 33944.7p {vdd} 33969.7p 0
+ 34084.7p 0 34109.7p {vdd} 34739.3p {vdd} 34764.3p 0
+ 34879.4p 0 34904.4p {vdd} 35536.0p {vdd} 35561.0p 0
+ 35676.0p 0 35701.0p {vdd} 36334.5p {vdd} 36359.5p 0
+ 36474.5p 0 36499.5p {vdd} 37135.0p {vdd} 37160.0p 0
+ 37275.0p 0 37300.0p {vdd} 37937.4p {vdd} 37962.4p 0
+ 38077.4p 0 38102.4p {vdd} 38741.8p {vdd} 38766.8p 0
+ 38881.8p 0 38906.8p {vdd} 39548.1p {vdd} 39573.1p 0
+ 39688.2p 0 39713.2p {vdd} 40356.5p {vdd} 40381.5p 0
+ 40496.4p 0 40521.4p {vdd} 41166.6p {vdd} 41191.6p 0
+ 41306.7p 0 41331.7p {vdd} 41978.9p {vdd} 42003.9p 0
+ 42118.9p 0 42143.9p {vdd} 42793.0p {vdd} 42818.0p 0
+ 42933.0p 0 42958.0p {vdd} 43609.1p {vdd} 43634.1p 0
+ 43749.1p 0 43774.1p {vdd} 44427.1p {vdd} 44452.1p 0
+ 44567.1p 0 44592.1p {vdd} 45247.1p {vdd} 45272.1p 0
+ 45387.1p 0 45412.1p {vdd} 46069.0p {vdd} 46094.0p 0
+ 46209.1p 0 46234.1p {vdd} 46893.0p {vdd} 46918.0p 0
+ 47033.0p 0 47058.0p {vdd} 47718.8p {vdd} 47743.8p 0
+ 47858.8p 0 47883.8p {vdd} 48546.6p {vdd} 48571.6p 0
+ 48686.6p 0 48711.6p {vdd} 49376.3p {vdd} 49401.3p 0
+ 49516.3p 0 49541.3p {vdd} 50208.0p {vdd} 50233.0p 0
+ 50348.0p 0 50373.0p {vdd} 51041.6p {vdd} 51066.6p 0
+ 51181.7p 0 51206.7p {vdd} 51877.3p {vdd} 51902.3p 0
+ 52017.2p 0 52042.2p {vdd} 52714.7p {vdd} 52739.7p 0
+ 52854.8p 0 52879.8p {vdd} 53554.3p {vdd} 53579.3p 0
+ 53694.3p 0 53719.3p {vdd} 54395.7p {vdd} 54420.7p 0
+ 54535.7p 0 54560.7p {vdd} 55239.1p {vdd} 55264.1p 0
+ 55379.1p 0 55404.1p {vdd} 56084.4p {vdd} 56109.4p 0
+ 56224.4p 0 56249.4p {vdd} 56931.7p {vdd} 56956.7p 0
+ 57071.7p 0 57096.7p {vdd} 57780.9p {vdd} 57805.9p 0
+ 57921.0p 0 57946.0p {vdd} 58632.2p {vdd} 58657.2p 0
+ 58772.2p 0 58797.2p {vdd} 59485.3p {vdd} 59510.3p 0
+ 59625.3p 0 59650.3p {vdd} 60340.4p {vdd} 60365.4p 0
+ 60480.4p 0 60505.4p {vdd} 61197.4p {vdd} 61222.4p 0
+ 61337.4p 0 61362.4p {vdd} 62056.4p {vdd} 62081.4p 0
+ 62196.4p 0 62221.4p {vdd} 62917.3p {vdd} 62942.3p 0
+ 63057.4p 0 63082.4p {vdd} 63780.3p {vdd} 63805.3p 0
+ 63920.2p 0 63945.2p {vdd} 64645.0p {vdd} 64670.0p 0
+ 64785.1p 0 64810.1p {vdd} 65511.9p {vdd} 65536.9p 0
+ 65651.9p 0 65676.9p {vdd} 66380.6p {vdd} 66405.6p 0
+ 66520.6p 0 66545.6p {vdd} 67251.3p {vdd} 67276.3p 0
+ 67391.3p 0 67416.3p {vdd} 68123.9p {vdd} 68148.9p 0
+ 68263.9p 0 68288.9p {vdd} 68998.5p {vdd} 69023.5p 0
+ 69138.5p 0 69163.5p {vdd} 69875.0p {vdd} 69900.0p 0
+ 70015.1p 0 70040.1p {vdd} 70753.6p {vdd} 70778.6p 0
+ 70893.6p 0 70918.6p {vdd} 71634.0p {vdd} 71659.0p 0
+ 71774.0p 0 71799.0p {vdd} 72516.4p {vdd} 72541.4p 0
+ 72656.4p 0 72681.4p {vdd} 73400.7p {vdd} 73425.7p 0
+ 73540.7p 0 73565.7p {vdd} 74287.0p {vdd} 74312.0p 0
+ 74427.0p 0 74452.0p {vdd} 75175.2p {vdd} 75200.2p 0
+ 75315.2p 0 75340.2p {vdd} 76065.4p {vdd} 76090.4p 0
+ 76205.4p 0 76230.4p {vdd} 76957.5p {vdd} 76982.5p 0
+ 77097.6p 0 77122.6p {vdd} 77851.7p {vdd} 77876.7p 0
+ 77991.7p 0 78016.7p {vdd} 78747.7p {vdd} 78772.7p 0
+ 78887.7p 0 78912.7p {vdd} 79645.7p {vdd} 79670.7p 0
+ 79785.7p 0 79810.7p {vdd} 80545.6p {vdd} 80570.6p 0
+ 80685.6p 0 80710.6p {vdd} 81447.5p {vdd} 81472.5p 0
+ 81587.5p 0 81612.5p {vdd} 82351.3p {vdd} 82376.3p 0
+ 82491.4p 0 82516.4p {vdd} 83257.2p {vdd} 83282.2p 0
+ 83397.2p 0 83422.2p {vdd} 84164.9p {vdd} 84189.9p 0
+ 84304.9p 0 84329.9p {vdd} 85074.6p {vdd} 85099.6p 0
+ 85214.6p 0 85239.6p {vdd} 85986.2p {vdd} 86011.2p 0
+ 86126.2p 0 86151.2p {vdd} 86899.8p {vdd} 86924.8p 0
+ 87039.8p 0 87064.8p {vdd} 87815.3p {vdd} 87840.3p 0
+ 87955.3p 0 87980.3p {vdd} 88732.8p {vdd} 88757.8p 0
+ 88872.8p 0 88897.8p {vdd} 89652.2p {vdd} 89677.2p 0
+ 89792.3p 0 89817.3p {vdd} 90573.7p {vdd} 90598.7p 0
+ 90713.7p 0 90738.7p {vdd} 91497.0p {vdd} 91522.0p 0
+ 91637.0p 0 91662.0p {vdd} 92422.3p {vdd} 92447.3p 0
+ 92562.3p 0 92587.3p {vdd} 93349.5p {vdd} 93374.5p 0
+ 93489.5p 0 93514.5p {vdd} 94278.7p {vdd} 94303.7p 0
+ 94418.7p 0 94443.7p {vdd} 95209.8p {vdd} 95234.8p 0
+ 95349.9p 0 95374.9p {vdd} 96143.0p {vdd} 96168.0p 0
+ 96283.0p 0 96308.0p {vdd} 97078.0p {vdd} 97103.0p 0
+ 97218.0p 0 97243.0p {vdd} 98015.0p {vdd} 98040.0p 0
+ 98155.0p 0 98180.0p {vdd} 98953.9p {vdd} 98978.9p 0
+ 99093.9p 0 99118.9p {vdd} 99894.8p {vdd} 99919.8p 0
+ 100034.8p 0 100059.8p {vdd} 100837.6p {vdd} 100862.6p 0
+ 100977.6p 0 101002.6p {vdd} 101782.4p {vdd} 101807.4p 0
+ 101922.4p 0 101947.4p {vdd} 102729.1p {vdd} 102754.1p 0
+ 102869.2p 0 102894.2p {vdd} 103677.9p {vdd} 103702.9p 0
+ 103817.9p 0 103842.9p {vdd} 104628.5p {vdd} 104653.5p 0
+ 104768.5p 0 104793.5p {vdd} 105581.1p {vdd} 105606.1p 0
+ 105721.1p 0 105746.1p {vdd} 106535.6p {vdd} 106560.6p 0
+ 106675.6p 0 106700.6p {vdd} 107492.1p {vdd} 107517.1p 0
+ 107632.1p 0 107657.1p {vdd} 108450.5p {vdd} 108475.5p 0
+ 108590.6p 0 108615.6p {vdd} 109411.0p {vdd} 109436.0p 0
+ 109550.9p 0 109575.9p {vdd} 110373.2p {vdd} 110398.2p 0
+ 110513.3p 0 110538.3p {vdd} 111337.6p {vdd} 111362.6p 0
+ 111477.6p 0 111502.6p {vdd} 112303.8p {vdd} 112328.8p 0
+ 112443.8p 0 112468.8p {vdd} 113272.0p {vdd} 113297.0p 0
+ 113412.0p 0 113437.0p {vdd} 114242.1p {vdd} 114267.1p 0
+ 114382.1p 0 114407.1p {vdd} 115214.2p {vdd} 115239.2p 0
+ 115354.2p 0 115379.2p {vdd} 116188.2p {vdd} 116213.2p 0
+ 116328.3p 0 116353.3p {vdd} 117164.3p {vdd} 117189.3p 0
+ 117304.3p 0 117329.3p {vdd} 118142.2p {vdd} 118167.2p 0
+ 118282.2p 0 118307.2p {vdd} 119122.1p {vdd} 119147.1p 0
+ 119262.1p 0 119287.1p {vdd} 120103.9p {vdd} 120128.9p 0
+ 120243.9p 0 120268.9p {vdd} 121087.7p {vdd} 121112.7p 0
+ 121227.7p 0 121252.7p {vdd} 122073.4p {vdd} 122098.4p 0
+ 122213.5p 0 122238.5p {vdd} 123061.2p {vdd} 123086.2p 0
+ 123201.1p 0 123226.1p {vdd} 124050.7p {vdd} 124075.7p 0
+ 124190.8p 0 124215.8p {vdd} 125042.4p {vdd} 125067.4p 0
+ 125182.4p 0 125207.4p {vdd} 126035.9p {vdd} 126060.9p 0
+ 126175.9p 0 126200.9p {vdd} 127031.4p {vdd} 127056.4p 0
+ 127171.4p 0 127196.4p {vdd} 128028.8p {vdd} 128053.8p 0
+ 128168.8p 0 128193.8p {vdd} 129028.2p {vdd} 129053.2p 0
+ 129168.2p 0 129193.2p {vdd} 130029.5p {vdd} 130054.5p 0
+ 130169.6p 0 130194.6p {vdd} 131032.9p {vdd} 131057.9p 0
+ 131172.9p 0 131197.9p {vdd} 132038.1p {vdd} 132063.1p 0
+ 132178.1p 0 132203.1p {vdd} 133045.3p {vdd} 133070.3p 0
+ 133185.3p 0 133210.3p {vdd} 134054.4p {vdd} 134079.4p 0
+ 134194.4p 0 134219.4p {vdd} 135065.5p {vdd} 135090.5p 0
+ 135205.5p 0 135230.5p {vdd} 136078.5p {vdd} 136103.5p 0
+ 136218.6p 0 136243.6p {vdd} 137093.6p {vdd} 137118.6p 0
+ 137233.5p 0 137258.5p {vdd} 138110.4p {vdd} 138135.4p 0
+ 138250.5p 0 138275.5p {vdd} 139129.4p {vdd} 139154.4p 0
+ 139269.4p 0 139294.4p {vdd} 140150.2p {vdd} 140175.2p 0
+ 140290.2p 0 140315.2p {vdd} 141173.0p {vdd} 141198.0p 0
+ 141313.0p 0 141338.0p {vdd} 142197.7p {vdd} 142222.7p 0
+ 142337.7p 0 142362.7p {vdd} 143224.4p {vdd} 143249.4p 0
+ 143364.4p 0 143389.4p {vdd} 144253.0p {vdd} 144278.0p 0
+ 144393.1p 0 144418.1p {vdd} 145283.7p {vdd} 145308.7p 0
+ 145423.7p 0 145448.7p {vdd} 146316.2p {vdd} 146341.2p 0
+ 146456.2p 0 146481.2p {vdd} 147350.7p {vdd} 147375.7p 0
+ 147490.7p 0 147515.7p {vdd} 148387.1p {vdd} 148412.1p 0
+ 148527.1p 0 148552.1p {vdd} 149425.5p {vdd} 149450.5p 0
+ 149565.5p 0 149590.5p {vdd} 150465.8p {vdd} 150490.8p 0
+ 150605.9p 0 150630.9p {vdd} 151508.2p {vdd} 151533.2p 0
+ 151648.1p 0 151673.1p {vdd} 152552.3p {vdd} 152577.3p 0
+ 152692.4p 0 152717.4p {vdd} 153598.6p {vdd} 153623.6p 0
+ 153738.6p 0 153763.6p {vdd} 154646.7p {vdd} 154671.7p 0
+ 154786.7p 0 154811.7p {vdd} 155696.8p {vdd} 155721.8p 0
+ 155836.8p 0 155861.8p {vdd} 156748.8p {vdd} 156773.8p 0
+ 156888.8p 0 156913.8p {vdd} 157802.8p {vdd} 157827.8p 0
+ 157942.8p 0 157967.8p {vdd} 158858.7p {vdd} 158883.7p 0
+ 158998.8p 0 159023.8p {vdd} 159916.7p {vdd} 159941.7p 0
+ 160056.7p 0 160081.7p {vdd} 160976.5p {vdd} 161001.5p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1368.0p {vdd} 1393.0p 0
+ 2080.7p 0 2105.7p {vdd} 2370.7p {vdd} 2395.7p 0
+ 2793.4p 0 2818.4p {vdd} 3083.4p {vdd} 3108.4p 0
+ 3508.2p 0 3533.2p {vdd} 3798.2p {vdd} 3823.2p 0
+ 4224.8p 0 4249.8p {vdd} 4514.8p {vdd} 4539.8p 0
+ 4943.4p 0 4968.4p {vdd} 5233.4p {vdd} 5258.4p 0
+ 5663.9p 0 5688.9p {vdd} 5953.9p {vdd} 5978.9p 0
+ 6386.4p 0 6411.4p {vdd} 6676.4p {vdd} 6701.4p 0
+ 7110.8p 0 7135.8p {vdd} 7400.8p {vdd} 7425.8p 0
+ 7837.3p 0 7862.3p {vdd} 8127.3p {vdd} 8152.3p 0
+ 8565.6p 0 8590.6p {vdd} 8855.6p {vdd} 8880.6p 0
+ 9295.9p 0 9320.9p {vdd} 9585.9p {vdd} 9610.9p 0
+ 10028.1p 0 10053.1p {vdd} 10318.1p {vdd} 10343.1p 0
+ 10762.3p 0 10787.3p {vdd} 11052.3p {vdd} 11077.3p 0
+ 11498.4p 0 11523.4p {vdd} 11788.4p {vdd} 11813.4p 0
+ 12236.5p 0 12261.5p {vdd} 12526.5p {vdd} 12551.5p 0
+ 12976.5p 0 13001.5p {vdd} 13266.5p {vdd} 13291.5p 0
+ 13718.6p 0 13743.6p {vdd} 14008.6p {vdd} 14033.6p 0
+ 14462.5p 0 14487.5p {vdd} 14752.5p {vdd} 14777.5p 0
+ 15208.4p 0 15233.4p {vdd} 15498.4p {vdd} 15523.4p 0
+ 15956.2p 0 15981.2p {vdd} 16246.2p {vdd} 16271.2p 0
+ 16706.0p 0 16731.0p {vdd} 16996.0p {vdd} 17021.0p 0
+ 17457.7p 0 17482.7p {vdd} 17747.7p {vdd} 17772.7p 0
+ 18211.5p 0 18236.5p {vdd} 18501.5p {vdd} 18526.5p 0
+ 18967.0p 0 18992.0p {vdd} 19257.0p {vdd} 19282.0p 0
+ 19724.7p 0 19749.7p {vdd} 20014.7p {vdd} 20039.7p 0
+ 20484.2p 0 20509.2p {vdd} 20774.2p {vdd} 20799.2p 0
+ 21245.7p 0 21270.7p {vdd} 21535.7p {vdd} 21560.7p 0
+ 22009.1p 0 22034.1p {vdd} 22299.1p {vdd} 22324.1p 0
+ 22774.5p 0 22799.5p {vdd} 23064.5p {vdd} 23089.5p 0
+ 23541.8p 0 23566.8p {vdd} 23831.8p {vdd} 23856.8p 0
+ 24311.2p 0 24336.2p {vdd} 24601.2p {vdd} 24626.2p 0
+ 25082.4p 0 25107.4p {vdd} 25372.4p {vdd} 25397.4p 0
+ 25855.6p 0 25880.6p {vdd} 26145.6p {vdd} 26170.6p 0
+ 26630.7p 0 26655.7p {vdd} 26920.7p {vdd} 26945.7p 0
+ 27407.8p 0 27432.8p {vdd} 27697.8p {vdd} 27722.8p 0
+ 28186.8p 0 28211.8p {vdd} 28476.8p {vdd} 28501.8p 0
+ 28967.9p 0 28992.9p {vdd} 29257.9p {vdd} 29282.9p 0
+ 29750.7p 0 29775.7p {vdd} 30040.7p {vdd} 30065.7p 0
+ 30535.7p 0 30560.7p {vdd} 30825.7p {vdd} 30850.7p 0
+ 31322.5p 0 31347.5p {vdd} 31612.5p {vdd} 31637.5p 0
+ 32111.3p 0 32136.3p {vdd} 32401.3p {vdd} 32426.3p 0
+ 32902.0p 0 32927.0p {vdd} 33192.0p {vdd} 33217.0p 0
+ 33694.7p 0 33719.7p {vdd} 33984.7p {vdd} 34009.7p 0
+ 34489.3p 0 34514.3p {vdd} 34779.3p {vdd} 34804.3p 0
+ 35286.0p 0 35311.0p {vdd} 35576.0p {vdd} 35601.0p 0
+ 36084.5p 0 36109.5p {vdd} 36374.5p {vdd} 36399.5p 0
+ 36885.0p 0 36910.0p {vdd} 37175.0p {vdd} 37200.0p 0
+ 37687.4p 0 37712.4p {vdd} 37977.4p {vdd} 38002.4p 0
+ 38491.8p 0 38516.8p {vdd} 38781.8p {vdd} 38806.8p 0
+ 39298.1p 0 39323.1p {vdd} 39588.1p {vdd} 39613.1p 0
+ 40106.5p 0 40131.5p {vdd} 40396.5p {vdd} 40421.5p 0
+ 40916.6p 0 40941.6p {vdd} 41206.6p {vdd} 41231.6p 0
+ 41728.9p 0 41753.9p {vdd} 42018.9p {vdd} 42043.9p 0
+ 42543.0p 0 42568.0p {vdd} 42833.0p {vdd} 42858.0p 0
+ 43359.1p 0 43384.1p {vdd} 43649.1p {vdd} 43674.1p 0
+ 44177.1p 0 44202.1p {vdd} 44467.1p {vdd} 44492.1p 0
+ 44997.1p 0 45022.1p {vdd} 45287.1p {vdd} 45312.1p 0
+ 45819.0p 0 45844.0p {vdd} 46109.0p {vdd} 46134.0p 0
+ 46643.0p 0 46668.0p {vdd} 46933.0p {vdd} 46958.0p 0
+ 47468.8p 0 47493.8p {vdd} 47758.8p {vdd} 47783.8p 0
+ 48296.6p 0 48321.6p {vdd} 48586.6p {vdd} 48611.6p 0
+ 49126.3p 0 49151.3p {vdd} 49416.3p {vdd} 49441.3p 0
+ 49958.0p 0 49983.0p {vdd} 50248.0p {vdd} 50273.0p 0
+ 50791.6p 0 50816.6p {vdd} 51081.6p {vdd} 51106.6p 0
+ 51627.3p 0 51652.3p {vdd} 51917.3p {vdd} 51942.3p 0
+ 52464.7p 0 52489.7p {vdd} 52754.7p {vdd} 52779.7p 0
+ 53304.3p 0 53329.3p {vdd} 53594.3p {vdd} 53619.3p 0
+ 54145.7p 0 54170.7p {vdd} 54435.7p {vdd} 54460.7p 0
+ 54989.1p 0 55014.1p {vdd} 55279.1p {vdd} 55304.1p 0
+ 55834.4p 0 55859.4p {vdd} 56124.4p {vdd} 56149.4p 0
+ 56681.7p 0 56706.7p {vdd} 56971.7p {vdd} 56996.7p 0
+ 57530.9p 0 57555.9p {vdd} 57820.9p {vdd} 57845.9p 0
+ 58382.2p 0 58407.2p {vdd} 58672.2p {vdd} 58697.2p 0
+ 59235.3p 0 59260.3p {vdd} 59525.3p {vdd} 59550.3p 0
+ 60090.4p 0 60115.4p {vdd} 60380.4p {vdd} 60405.4p 0
+ 60947.4p 0 60972.4p {vdd} 61237.4p {vdd} 61262.4p 0
+ 61806.4p 0 61831.4p {vdd} 62096.4p {vdd} 62121.4p 0
+ 62667.3p 0 62692.3p {vdd} 62957.3p {vdd} 62982.3p 0
+ 63530.3p 0 63555.3p {vdd} 63820.3p {vdd} 63845.3p 0
+ 64395.0p 0 64420.0p {vdd} 64685.0p {vdd} 64710.0p 0
+ 65261.9p 0 65286.9p {vdd} 65551.9p {vdd} 65576.9p 0
+ 66130.6p 0 66155.6p {vdd} 66420.6p {vdd} 66445.6p 0
+ 67001.3p 0 67026.3p {vdd} 67291.3p {vdd} 67316.3p 0
+ 67873.9p 0 67898.9p {vdd} 68163.9p {vdd} 68188.9p 0
+ 68748.5p 0 68773.5p {vdd} 69038.5p {vdd} 69063.5p 0
+ 69625.0p 0 69650.0p {vdd} 69915.0p {vdd} 69940.0p 0
+ 70503.6p 0 70528.6p {vdd} 70793.6p {vdd} 70818.6p 0
+ 71384.0p 0 71409.0p {vdd} 71674.0p {vdd} 71699.0p 0
+ 72266.4p 0 72291.4p {vdd} 72556.4p {vdd} 72581.4p 0
+ 73150.7p 0 73175.7p {vdd} 73440.7p {vdd} 73465.7p 0
+ 74037.0p 0 74062.0p {vdd} 74327.0p {vdd} 74352.0p 0
+ 74925.2p 0 74950.2p {vdd} 75215.2p {vdd} 75240.2p 0
+ 75815.4p 0 75840.4p {vdd} 76105.4p {vdd} 76130.4p 0
+ 76707.5p 0 76732.5p {vdd} 76997.5p {vdd} 77022.5p 0
+ 77601.7p 0 77626.7p {vdd} 77891.7p {vdd} 77916.7p 0
+ 78497.7p 0 78522.7p {vdd} 78787.7p {vdd} 78812.7p 0
+ 79395.7p 0 79420.7p {vdd} 79685.7p {vdd} 79710.7p 0
+ 80295.6p 0 80320.6p {vdd} 80585.6p {vdd} 80610.6p 0
+ 81197.5p 0 81222.5p {vdd} 81487.5p {vdd} 81512.5p 0
+ 82101.3p 0 82126.3p {vdd} 82391.3p {vdd} 82416.3p 0
+ 83007.2p 0 83032.2p {vdd} 83297.2p {vdd} 83322.2p 0
+ 83914.9p 0 83939.9p {vdd} 84204.9p {vdd} 84229.9p 0
+ 84824.6p 0 84849.6p {vdd} 85114.6p {vdd} 85139.6p 0
+ 85736.2p 0 85761.2p {vdd} 86026.2p {vdd} 86051.2p 0
+ 86649.8p 0 86674.8p {vdd} 86939.8p {vdd} 86964.8p 0
+ 87565.3p 0 87590.3p {vdd} 87855.3p {vdd} 87880.3p 0
+ 88482.8p 0 88507.8p {vdd} 88772.8p {vdd} 88797.8p 0
+ 89402.2p 0 89427.2p {vdd} 89692.2p {vdd} 89717.2p 0
+ 90323.7p 0 90348.7p {vdd} 90613.7p {vdd} 90638.7p 0
+ 91247.0p 0 91272.0p {vdd} 91537.0p {vdd} 91562.0p 0
+ 92172.3p 0 92197.3p {vdd} 92462.3p {vdd} 92487.3p 0
+ 93099.5p 0 93124.5p {vdd} 93389.5p {vdd} 93414.5p 0
+ 94028.7p 0 94053.7p {vdd} 94318.7p {vdd} 94343.7p 0
+ 94959.8p 0 94984.8p {vdd} 95249.8p {vdd} 95274.8p 0
+ 95893.0p 0 95918.0p {vdd} 96183.0p {vdd} 96208.0p 0
+ 96828.0p 0 96853.0p {vdd} 97118.0p {vdd} 97143.0p 0
+ 97765.0p 0 97790.0p {vdd} 98055.0p {vdd} 98080.0p 0
+ 98703.9p 0 98728.9p {vdd} 98993.9p {vdd} 99018.9p 0
+ 99644.8p 0 99669.8p {vdd} 99934.8p {vdd} 99959.8p 0
+ 100587.6p 0 100612.6p {vdd} 100877.6p {vdd} 100902.6p 0
+ 101532.4p 0 101557.4p {vdd} 101822.4p {vdd} 101847.4p 0
+ 102479.1p 0 102504.1p {vdd} 102769.1p {vdd} 102794.1p 0
+ 103427.9p 0 103452.9p {vdd} 103717.9p {vdd} 103742.9p 0
+ 104378.5p 0 104403.5p {vdd} 104668.5p {vdd} 104693.5p 0
+ 105331.1p 0 105356.1p {vdd} 105621.1p {vdd} 105646.1p 0
+ 106285.6p 0 106310.6p {vdd} 106575.6p {vdd} 106600.6p 0
+ 107242.1p 0 107267.1p {vdd} 107532.1p {vdd} 107557.1p 0
+ 108200.5p 0 108225.5p {vdd} 108490.5p {vdd} 108515.5p 0
+ 109161.0p 0 109186.0p {vdd} 109451.0p {vdd} 109476.0p 0
+ 110123.2p 0 110148.2p {vdd} 110413.2p {vdd} 110438.2p 0
+ 111087.6p 0 111112.6p {vdd} 111377.6p {vdd} 111402.6p 0
+ 112053.8p 0 112078.8p {vdd} 112343.8p {vdd} 112368.8p 0
+ 113022.0p 0 113047.0p {vdd} 113312.0p {vdd} 113337.0p 0
+ 113992.1p 0 114017.1p {vdd} 114282.1p {vdd} 114307.1p 0
+ 114964.2p 0 114989.2p {vdd} 115254.2p {vdd} 115279.2p 0
+ 115938.2p 0 115963.2p {vdd} 116228.2p {vdd} 116253.2p 0
+ 116914.3p 0 116939.3p {vdd} 117204.3p {vdd} 117229.3p 0
+ 117892.2p 0 117917.2p {vdd} 118182.2p {vdd} 118207.2p 0
+ 118872.1p 0 118897.1p {vdd} 119162.1p {vdd} 119187.1p 0
+ 119853.9p 0 119878.9p {vdd} 120143.9p {vdd} 120168.9p 0
+ 120837.7p 0 120862.7p {vdd} 121127.7p {vdd} 121152.7p 0
+ 121823.4p 0 121848.4p {vdd} 122113.4p {vdd} 122138.4p 0
+ 122811.2p 0 122836.2p {vdd} 123101.2p {vdd} 123126.2p 0
+ 123800.7p 0 123825.7p {vdd} 124090.7p {vdd} 124115.7p 0
+ 124792.4p 0 124817.4p {vdd} 125082.4p {vdd} 125107.4p 0
+ 125785.9p 0 125810.9p {vdd} 126075.9p {vdd} 126100.9p 0
+ 126781.4p 0 126806.4p {vdd} 127071.4p {vdd} 127096.4p 0
+ 127778.8p 0 127803.8p {vdd} 128068.8p {vdd} 128093.8p 0
+ 128778.2p 0 128803.2p {vdd} 129068.2p {vdd} 129093.2p 0
+ 129779.5p 0 129804.5p {vdd} 130069.5p {vdd} 130094.5p 0
+ 130782.9p 0 130807.9p {vdd} 131072.9p {vdd} 131097.9p 0
+ 131788.1p 0 131813.1p {vdd} 132078.1p {vdd} 132103.1p 0
+ 132795.3p 0 132820.3p {vdd} 133085.3p {vdd} 133110.3p 0
+ 133804.4p 0 133829.4p {vdd} 134094.4p {vdd} 134119.4p 0
+ 134815.5p 0 134840.5p {vdd} 135105.5p {vdd} 135130.5p 0
+ 135828.5p 0 135853.5p {vdd} 136118.5p {vdd} 136143.5p 0
+ 136843.6p 0 136868.6p {vdd} 137133.6p {vdd} 137158.6p 0
+ 137860.4p 0 137885.4p {vdd} 138150.4p {vdd} 138175.4p 0
+ 138879.4p 0 138904.4p {vdd} 139169.4p {vdd} 139194.4p 0
+ 139900.2p 0 139925.2p {vdd} 140190.2p {vdd} 140215.2p 0
+ 140923.0p 0 140948.0p {vdd} 141213.0p {vdd} 141238.0p 0
+ 141947.7p 0 141972.7p {vdd} 142237.7p {vdd} 142262.7p 0
+ 142974.4p 0 142999.4p {vdd} 143264.4p {vdd} 143289.4p 0
+ 144003.0p 0 144028.0p {vdd} 144293.0p {vdd} 144318.0p 0
+ 145033.7p 0 145058.7p {vdd} 145323.7p {vdd} 145348.7p 0
+ 146066.2p 0 146091.2p {vdd} 146356.2p {vdd} 146381.2p 0
+ 147100.7p 0 147125.7p {vdd} 147390.7p {vdd} 147415.7p 0
+ 148137.1p 0 148162.1p {vdd} 148427.1p {vdd} 148452.1p 0
+ 149175.5p 0 149200.5p {vdd} 149465.5p {vdd} 149490.5p 0
+ 150215.8p 0 150240.8p {vdd} 150505.8p {vdd} 150530.8p 0
+ 151258.2p 0 151283.2p {vdd} 151548.2p {vdd} 151573.2p 0
+ 152302.3p 0 152327.3p {vdd} 152592.3p {vdd} 152617.3p 0
+ 153348.6p 0 153373.6p {vdd} 153638.6p {vdd} 153663.6p 0
+ 154396.7p 0 154421.7p {vdd} 154686.7p {vdd} 154711.7p 0
+ 155446.8p 0 155471.8p {vdd} 155736.8p {vdd} 155761.8p 0
+ 156498.8p 0 156523.8p {vdd} 156788.8p {vdd} 156813.8p 0
+ 157552.8p 0 157577.8p {vdd} 157842.8p {vdd} 157867.8p 0
+ 158608.7p 0 158633.7p {vdd} 158898.7p {vdd} 158923.7p 0
+ 159666.7p 0 159691.7p {vdd} 159956.7p {vdd} 159981.7p 0
+ 160726.5p 0 160751.5p {vdd} 161016.5p {vdd} 161041.5p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1368.0p {vdd} 1393.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1468.0p {vdd} 1493.0p 0)

.else
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1418.0p {vdd} 1443.0p 0
+ 1948.0p 0 1973.0p {vdd} 2642.1p {vdd} 2667.1p 0
+ 2792.1p 0 2817.1p {vdd} 3486.2p {vdd} 3511.2p 0
+ 3636.3p 0 3661.3p {vdd} 4333.4p {vdd} 4358.4p 0
+ 4483.4p 0 4508.4p {vdd} 5183.5p {vdd} 5208.5p 0
+ 5333.6p 0 5358.6p {vdd} 6036.7p {vdd} 6061.7p 0
+ 6186.7p 0 6211.7p {vdd} 6892.8p {vdd} 6917.8p 0
+ 7042.8p 0 7067.8p {vdd} 7751.9p {vdd} 7776.9p 0
+ 7902.0p 0 7927.0p {vdd} 8614.1p {vdd} 8639.1p 0
+ 8764.1p 0 8789.1p {vdd} 9479.2p {vdd} 9504.2p 0
+ 9629.3p 0 9654.3p {vdd} 10347.4p {vdd} 10372.4p 0
+ 10497.4p 0 10522.4p {vdd} 11218.5p {vdd} 11243.5p 0
+ 11368.5p 0 11393.5p {vdd} 12092.6p {vdd} 12117.6p 0
+ 12242.7p 0 12267.7p {vdd} 12969.8p {vdd} 12994.8p 0
+ 13119.8p 0 13144.8p {vdd} 13849.9p {vdd} 13874.9p 0
+ 13999.9p 0 14024.9p {vdd} 14733.0p {vdd} 14758.0p 0
+ 14883.1p 0 14908.1p {vdd} 15619.2p {vdd} 15644.2p 0
+ 15769.2p 0 15794.2p {vdd} 16508.3p {vdd} 16533.3p 0
+ 16658.4p 0 16683.4p {vdd} 17400.5p {vdd} 17425.5p 0
+ 17550.5p 0 17575.5p {vdd} 18295.6p {vdd} 18320.6p 0
+ 18445.6p 0 18470.6p {vdd} 19193.7p {vdd} 19218.7p 0
+ 19343.8p 0 19368.8p {vdd} 20094.9p {vdd} 20119.9p 0
+ 20244.9p 0 20269.9p {vdd} 20999.0p {vdd} 21024.0p 0
+ 21149.1p 0 21174.1p {vdd} 21906.2p {vdd} 21931.2p 0
+ 22056.2p 0 22081.2p {vdd} 22816.3p {vdd} 22841.3p 0
+ 22966.3p 0 22991.3p {vdd} 23729.4p {vdd} 23754.4p 0
+ 23879.5p 0 23904.5p {vdd} 24645.6p {vdd} 24670.6p 0
+ 24795.6p 0 24820.6p {vdd} 25564.7p {vdd} 25589.7p 0
+ 25714.8p 0 25739.8p {vdd} 26486.9p {vdd} 26511.9p 0
+ 26636.9p 0 26661.9p {vdd} 27412.0p {vdd} 27437.0p 0
+ 27562.0p 0 27587.0p {vdd} 28340.1p {vdd} 28365.1p 0
+ 28490.2p 0 28515.2p {vdd} 29271.3p {vdd} 29296.3p 0
+ 29421.3p 0 29446.3p {vdd} 30205.4p {vdd} 30230.4p 0
+ 30355.5p 0 30380.5p {vdd} 31142.6p {vdd} 31167.6p 0
+ 31292.6p 0 31317.6p {vdd} 32082.7p {vdd} 32107.7p 0
+ 32232.7p 0 32257.7p {vdd} 33025.8p {vdd} 33050.8p 0
+ 33175.9p 0 33200.9p {vdd} 33972.0p {vdd} 33997.0p 0
+ 34122.0p 0 34147.0p {vdd} 34921.1p {vdd} 34946.1p 0
+ 35071.1p 0 35096.1p {vdd} 35873.2p {vdd} 35898.2p 0
+ 36023.3p 0 36048.3p {vdd} 36828.4p {vdd} 36853.4p 0
+ 36978.4p 0 37003.4p {vdd} 37786.5p {vdd} 37811.5p 0
+ 37936.6p 0 37961.6p {vdd} 38747.7p {vdd} 38772.7p 0
+ 38897.7p 0 38922.7p {vdd} 39711.8p {vdd} 39736.8p 0
+ 39861.8p 0 39886.8p {vdd} 40678.9p {vdd} 40703.9p 0
+ 40829.0p 0 40854.0p {vdd} 41649.1p {vdd} 41674.1p 0
+ 41799.1p 0 41824.1p {vdd} 42622.2p {vdd} 42647.2p 0
+ 42772.3p 0 42797.3p {vdd} 43598.4p {vdd} 43623.4p 0
+ 43748.4p 0 43773.4p {vdd} 44577.5p {vdd} 44602.5p 0
+ 44727.5p 0 44752.5p {vdd} 45559.6p {vdd} 45584.6p 0
+ 45709.7p 0 45734.7p {vdd} 46544.8p {vdd} 46569.8p 0
+ 46694.8p 0 46719.8p {vdd} 47532.9p {vdd} 47557.9p 0
+ 47683.0p 0 47708.0p {vdd} 48524.1p {vdd} 48549.1p 0
+ 48674.1p 0 48699.1p {vdd} 49518.2p {vdd} 49543.2p 0
+ 49668.2p 0 49693.2p {vdd} 50515.3p {vdd} 50540.3p 0
+ 50665.4p 0 50690.4p {vdd} 51515.5p {vdd} 51540.5p 0
+ 51665.5p 0 51690.5p {vdd} 52518.6p {vdd} 52543.6p 0
+ 52668.7p 0 52693.7p {vdd} 53524.8p {vdd} 53549.8p 0
+ 53674.8p 0 53699.8p {vdd} 54533.9p {vdd} 54558.9p 0
+ 54683.9p 0 54708.9p {vdd} 55546.0p {vdd} 55571.0p 0
+ 55696.1p 0 55721.1p {vdd} 56561.2p {vdd} 56586.2p 0
+ 56711.2p 0 56736.2p {vdd} 57579.3p {vdd} 57604.3p 0
+ 57729.3p 0 57754.3p {vdd} 58600.4p {vdd} 58625.4p 0
+ 58750.5p 0 58775.5p {vdd} 59624.6p {vdd} 59649.6p 0
+ 59774.6p 0 59799.6p {vdd} 60651.7p {vdd} 60676.7p 0
+ 60801.8p 0 60826.8p {vdd} 61681.9p {vdd} 61706.9p 0
+ 61831.9p 0 61856.9p {vdd} 62715.0p {vdd} 62740.0p 0
+ 62865.0p 0 62890.0p {vdd} 63751.1p {vdd} 63776.1p 0
+ 63901.2p 0 63926.2p {vdd} 64790.3p {vdd} 64815.3p 0
+ 64940.3p 0 64965.3p {vdd} 65832.4p {vdd} 65857.4p 0
+ 65982.5p 0 66007.5p {vdd} 66877.6p {vdd} 66902.6p 0
+ 67027.6p 0 67052.6p {vdd} 67925.7p {vdd} 67950.7p 0
+ 68075.7p 0 68100.7p {vdd} 68976.8p {vdd} 69001.8p 0
+ 69126.9p 0 69151.9p {vdd} 70031.0p {vdd} 70056.0p 0
+ 70181.0p 0 70206.0p {vdd} 71088.1p {vdd} 71113.1p 0
+ 71238.2p 0 71263.2p {vdd} 72148.3p {vdd} 72173.3p 0
+ 72298.3p 0 72323.3p {vdd} 73211.4p {vdd} 73236.4p 0
+ 73361.4p 0 73386.4p {vdd} 74277.5p {vdd} 74302.5p 0
+ 74427.6p 0 74452.6p {vdd} 75346.7p {vdd} 75371.7p 0
+ 75496.7p 0 75521.7p {vdd} 76418.8p {vdd} 76443.8p 0
+ 76568.9p 0 76593.9p {vdd} 77494.0p {vdd} 77519.0p 0
+ 77644.0p 0 77669.0p {vdd} 78572.1p {vdd} 78597.1p 0
+ 78722.1p 0 78747.1p {vdd} 79653.2p {vdd} 79678.2p 0
+ 79803.3p 0 79828.3p {vdd} 80737.4p {vdd} 80762.4p 0
+ 80887.4p 0 80912.4p {vdd} 81824.5p {vdd} 81849.5p 0
+ 81974.5p 0 81999.5p {vdd} 82914.6p {vdd} 82939.6p 0
+ 83064.7p 0 83089.7p {vdd} 84007.8p {vdd} 84032.8p 0
+ 84157.8p 0 84182.8p {vdd} 85103.9p {vdd} 85128.9p 0
+ 85254.0p 0 85279.0p {vdd} 86203.1p {vdd} 86228.1p 0
+ 86353.1p 0 86378.1p {vdd} 87305.2p {vdd} 87330.2p 0
+ 87455.2p 0 87480.2p {vdd} 88410.3p {vdd} 88435.3p 0
+ 88560.4p 0 88585.4p {vdd} 89518.5p {vdd} 89543.5p 0
+ 89668.5p 0 89693.5p {vdd} 90629.6p {vdd} 90654.6p 0
+ 90779.7p 0 90804.7p {vdd} 91743.8p {vdd} 91768.8p 0
+ 91893.8p 0 91918.8p {vdd} 92860.9p {vdd} 92885.9p 0
+ 93010.9p 0 93035.9p {vdd} 93981.0p {vdd} 94006.0p 0
+ 94131.1p 0 94156.1p {vdd} 95104.2p {vdd} 95129.2p 0
+ 95254.2p 0 95279.2p {vdd} 96230.3p {vdd} 96255.3p 0
+ 96380.4p 0 96405.4p {vdd} 97359.5p {vdd} 97384.5p 0
+ 97509.5p 0 97534.5p {vdd} 98491.6p {vdd} 98516.6p 0
+ 98641.6p 0 98666.6p {vdd} 99626.7p {vdd} 99651.7p 0
+ 99776.8p 0 99801.8p {vdd} 100764.9p {vdd} 100789.9p 0
+ 100914.9p 0 100939.9p {vdd} 101906.0p {vdd} 101931.0p 0
+ 102056.1p 0 102081.1p {vdd} 103050.2p {vdd} 103075.2p 0
+ 103200.2p 0 103225.2p {vdd} 104197.3p {vdd} 104222.3p 0
+ 104347.3p 0 104372.3p {vdd} 105347.4p {vdd} 105372.4p 0
+ 105497.5p 0 105522.5p {vdd} 106500.6p {vdd} 106525.6p 0
+ 106650.6p 0 106675.6p {vdd} 107656.7p {vdd} 107681.7p 0
+ 107806.7p 0 107831.7p {vdd} 108815.8p {vdd} 108840.8p 0
+ 108965.9p 0 108990.9p {vdd} 109978.0p {vdd} 110003.0p 0
+ 110128.0p 0 110153.0p {vdd} 111143.1p {vdd} 111168.1p 0
+ 111293.2p 0 111318.2p {vdd} 112311.3p {vdd} 112336.3p 0
+ 112461.3p 0 112486.3p {vdd} 113482.4p {vdd} 113507.4p 0
+ 113632.4p 0 113657.4p {vdd} 114656.5p {vdd} 114681.5p 0
+ 114806.6p 0 114831.6p {vdd} 115833.7p {vdd} 115858.7p 0
+ 115983.7p 0 116008.7p {vdd} 117013.8p {vdd} 117038.8p 0
+ 117163.9p 0 117188.9p {vdd} 118197.0p {vdd} 118222.0p 0
+ 118347.0p 0 118372.0p {vdd} 119383.1p {vdd} 119408.1p 0
+ 119533.1p 0 119558.1p {vdd} 120572.2p {vdd} 120597.2p 0
+ 120722.3p 0 120747.3p {vdd} 121764.4p {vdd} 121789.4p 0
+ 121914.4p 0 121939.4p {vdd} 122959.5p {vdd} 122984.5p 0
+ 123109.6p 0 123134.6p {vdd} 124157.7p {vdd} 124182.7p 0
+ 124307.7p 0 124332.7p {vdd} 125358.8p {vdd} 125383.8p 0
+ 125508.8p 0 125533.8p {vdd} 126562.9p {vdd} 126587.9p 0
+ 126713.0p 0 126738.0p {vdd} 127770.1p {vdd} 127795.1p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1458.0p {vdd} 1483.0p 0
+ 2302.1p 0 2327.1p {vdd} 2682.1p {vdd} 2707.1p 0
+ 3146.2p 0 3171.2p {vdd} 3526.2p {vdd} 3551.2p 0
+ 3993.4p 0 4018.4p {vdd} 4373.4p {vdd} 4398.4p 0
+ 4843.5p 0 4868.5p {vdd} 5223.5p {vdd} 5248.5p 0
+ 5696.7p 0 5721.7p {vdd} 6076.7p {vdd} 6101.7p 0
+ 6552.8p 0 6577.8p {vdd} 6932.8p {vdd} 6957.8p 0
+ 7411.9p 0 7436.9p {vdd} 7791.9p {vdd} 7816.9p 0
+ 8274.1p 0 8299.1p {vdd} 8654.1p {vdd} 8679.1p 0
+ 9139.2p 0 9164.2p {vdd} 9519.2p {vdd} 9544.2p 0
+ 10007.4p 0 10032.4p {vdd} 10387.4p {vdd} 10412.4p 0
+ 10878.5p 0 10903.5p {vdd} 11258.5p {vdd} 11283.5p 0
+ 11752.6p 0 11777.6p {vdd} 12132.6p {vdd} 12157.6p 0
+ 12629.8p 0 12654.8p {vdd} 13009.8p {vdd} 13034.8p 0
+ 13509.9p 0 13534.9p {vdd} 13889.9p {vdd} 13914.9p 0
+ 14393.0p 0 14418.0p {vdd} 14773.0p {vdd} 14798.0p 0
+ 15279.2p 0 15304.2p {vdd} 15659.2p {vdd} 15684.2p 0
+ 16168.3p 0 16193.3p {vdd} 16548.3p {vdd} 16573.3p 0
+ 17060.5p 0 17085.5p {vdd} 17440.5p {vdd} 17465.5p 0
+ 17955.6p 0 17980.6p {vdd} 18335.6p {vdd} 18360.6p 0
+ 18853.7p 0 18878.7p {vdd} 19233.7p {vdd} 19258.7p 0
+ 19754.9p 0 19779.9p {vdd} 20134.9p {vdd} 20159.9p 0
+ 20659.0p 0 20684.0p {vdd} 21039.0p {vdd} 21064.0p 0
+ 21566.2p 0 21591.2p {vdd} 21946.2p {vdd} 21971.2p 0
+ 22476.3p 0 22501.3p {vdd} 22856.3p {vdd} 22881.3p 0
+ 23389.4p 0 23414.4p {vdd} 23769.4p {vdd} 23794.4p 0
+ 24305.6p 0 24330.6p {vdd} 24685.6p {vdd} 24710.6p 0
+ 25224.7p 0 25249.7p {vdd} 25604.7p {vdd} 25629.7p 0
+ 26146.9p 0 26171.9p {vdd} 26526.9p {vdd} 26551.9p 0
+ 27072.0p 0 27097.0p {vdd} 27452.0p {vdd} 27477.0p 0
+ 28000.1p 0 28025.1p {vdd} 28380.1p {vdd} 28405.1p 0
+ 28931.3p 0 28956.3p {vdd} 29311.3p {vdd} 29336.3p 0
+ 29865.4p 0 29890.4p {vdd} 30245.4p {vdd} 30270.4p 0
+ 30802.6p 0 30827.6p {vdd} 31182.6p {vdd} 31207.6p 0
+ 31742.7p 0 31767.7p {vdd} 32122.7p {vdd} 32147.7p 0
+ 32685.8p 0 32710.8p {vdd} 33065.8p {vdd} 33090.8p 0
+ 33632.0p 0 33657.0p {vdd} 34012.0p {vdd} 34037.0p 0
+ 34581.1p 0 34606.1p {vdd} 34961.1p {vdd} 34986.1p 0
+ 35533.2p 0 35558.2p {vdd} 35913.2p {vdd} 35938.2p 0
+ 36488.4p 0 36513.4p {vdd} 36868.4p {vdd} 36893.4p 0
+ 37446.5p 0 37471.5p {vdd} 37826.5p {vdd} 37851.5p 0
+ 38407.7p 0 38432.7p {vdd} 38787.7p {vdd} 38812.7p 0
+ 39371.8p 0 39396.8p {vdd} 39751.8p {vdd} 39776.8p 0
+ 40338.9p 0 40363.9p {vdd} 40718.9p {vdd} 40743.9p 0
+ 41309.1p 0 41334.1p {vdd} 41689.1p {vdd} 41714.1p 0
+ 42282.2p 0 42307.2p {vdd} 42662.2p {vdd} 42687.2p 0
+ 43258.4p 0 43283.4p {vdd} 43638.4p {vdd} 43663.4p 0
+ 44237.5p 0 44262.5p {vdd} 44617.5p {vdd} 44642.5p 0
+ 45219.6p 0 45244.6p {vdd} 45599.6p {vdd} 45624.6p 0
+ 46204.8p 0 46229.8p {vdd} 46584.8p {vdd} 46609.8p 0
+ 47192.9p 0 47217.9p {vdd} 47572.9p {vdd} 47597.9p 0
+ 48184.1p 0 48209.1p {vdd} 48564.1p {vdd} 48589.1p 0
+ 49178.2p 0 49203.2p {vdd} 49558.2p {vdd} 49583.2p 0
+ 50175.3p 0 50200.3p {vdd} 50555.3p {vdd} 50580.3p 0
+ 51175.5p 0 51200.5p {vdd} 51555.5p {vdd} 51580.5p 0
+ 52178.6p 0 52203.6p {vdd} 52558.6p {vdd} 52583.6p 0
+ 53184.8p 0 53209.8p {vdd} 53564.8p {vdd} 53589.8p 0
+ 54193.9p 0 54218.9p {vdd} 54573.9p {vdd} 54598.9p 0
+ 55206.0p 0 55231.0p {vdd} 55586.0p {vdd} 55611.0p 0
+ 56221.2p 0 56246.2p {vdd} 56601.2p {vdd} 56626.2p 0
+ 57239.3p 0 57264.3p {vdd} 57619.3p {vdd} 57644.3p 0
+ 58260.4p 0 58285.4p {vdd} 58640.4p {vdd} 58665.4p 0
+ 59284.6p 0 59309.6p {vdd} 59664.6p {vdd} 59689.6p 0
+ 60311.7p 0 60336.7p {vdd} 60691.7p {vdd} 60716.7p 0
+ 61341.9p 0 61366.9p {vdd} 61721.9p {vdd} 61746.9p 0
+ 62375.0p 0 62400.0p {vdd} 62755.0p {vdd} 62780.0p 0
+ 63411.1p 0 63436.1p {vdd} 63791.1p {vdd} 63816.1p 0
+ 64450.3p 0 64475.3p {vdd} 64830.3p {vdd} 64855.3p 0
+ 65492.4p 0 65517.4p {vdd} 65872.4p {vdd} 65897.4p 0
+ 66537.6p 0 66562.6p {vdd} 66917.6p {vdd} 66942.6p 0
+ 67585.7p 0 67610.7p {vdd} 67965.7p {vdd} 67990.7p 0
+ 68636.8p 0 68661.8p {vdd} 69016.8p {vdd} 69041.8p 0
+ 69691.0p 0 69716.0p {vdd} 70071.0p {vdd} 70096.0p 0
+ 70748.1p 0 70773.1p {vdd} 71128.1p {vdd} 71153.1p 0
+ 71808.3p 0 71833.3p {vdd} 72188.3p {vdd} 72213.3p 0
+ 72871.4p 0 72896.4p {vdd} 73251.4p {vdd} 73276.4p 0
+ 73937.5p 0 73962.5p {vdd} 74317.5p {vdd} 74342.5p 0
+ 75006.7p 0 75031.7p {vdd} 75386.7p {vdd} 75411.7p 0
+ 76078.8p 0 76103.8p {vdd} 76458.8p {vdd} 76483.8p 0
+ 77154.0p 0 77179.0p {vdd} 77534.0p {vdd} 77559.0p 0
+ 78232.1p 0 78257.1p {vdd} 78612.1p {vdd} 78637.1p 0
+ 79313.2p 0 79338.2p {vdd} 79693.2p {vdd} 79718.2p 0
+ 80397.4p 0 80422.4p {vdd} 80777.4p {vdd} 80802.4p 0
+ 81484.5p 0 81509.5p {vdd} 81864.5p {vdd} 81889.5p 0
+ 82574.6p 0 82599.6p {vdd} 82954.6p {vdd} 82979.6p 0
+ 83667.8p 0 83692.8p {vdd} 84047.8p {vdd} 84072.8p 0
+ 84763.9p 0 84788.9p {vdd} 85143.9p {vdd} 85168.9p 0
+ 85863.1p 0 85888.1p {vdd} 86243.1p {vdd} 86268.1p 0
+ 86965.2p 0 86990.2p {vdd} 87345.2p {vdd} 87370.2p 0
+ 88070.3p 0 88095.3p {vdd} 88450.3p {vdd} 88475.3p 0
+ 89178.5p 0 89203.5p {vdd} 89558.5p {vdd} 89583.5p 0
+ 90289.6p 0 90314.6p {vdd} 90669.6p {vdd} 90694.6p 0
+ 91403.8p 0 91428.8p {vdd} 91783.8p {vdd} 91808.8p 0
+ 92520.9p 0 92545.9p {vdd} 92900.9p {vdd} 92925.9p 0
+ 93641.0p 0 93666.0p {vdd} 94021.0p {vdd} 94046.0p 0
+ 94764.2p 0 94789.2p {vdd} 95144.2p {vdd} 95169.2p 0
+ 95890.3p 0 95915.3p {vdd} 96270.3p {vdd} 96295.3p 0
+ 97019.5p 0 97044.5p {vdd} 97399.5p {vdd} 97424.5p 0
+ 98151.6p 0 98176.6p {vdd} 98531.6p {vdd} 98556.6p 0
+ 99286.7p 0 99311.7p {vdd} 99666.7p {vdd} 99691.7p 0
+ 100424.9p 0 100449.9p {vdd} 100804.9p {vdd} 100829.9p 0
+ 101566.0p 0 101591.0p {vdd} 101946.0p {vdd} 101971.0p 0
+ 102710.2p 0 102735.2p {vdd} 103090.2p {vdd} 103115.2p 0
+ 103857.3p 0 103882.3p {vdd} 104237.3p {vdd} 104262.3p 0
+ 105007.4p 0 105032.4p {vdd} 105387.4p {vdd} 105412.4p 0
+ 106160.6p 0 106185.6p {vdd} 106540.6p {vdd} 106565.6p 0
+ 107316.7p 0 107341.7p {vdd} 107696.7p {vdd} 107721.7p 0
+ 108475.8p 0 108500.8p {vdd} 108855.8p {vdd} 108880.8p 0
+ 109638.0p 0 109663.0p {vdd} 110018.0p {vdd} 110043.0p 0
+ 110803.1p 0 110828.1p {vdd} 111183.1p {vdd} 111208.1p 0
+ 111971.3p 0 111996.3p {vdd} 112351.3p {vdd} 112376.3p 0
+ 113142.4p 0 113167.4p {vdd} 113522.4p {vdd} 113547.4p 0
+ 114316.5p 0 114341.5p {vdd} 114696.5p {vdd} 114721.5p 0
+ 115493.7p 0 115518.7p {vdd} 115873.7p {vdd} 115898.7p 0
+ 116673.8p 0 116698.8p {vdd} 117053.8p {vdd} 117078.8p 0
+ 117857.0p 0 117882.0p {vdd} 118237.0p {vdd} 118262.0p 0
+ 119043.1p 0 119068.1p {vdd} 119423.1p {vdd} 119448.1p 0
+ 120232.2p 0 120257.2p {vdd} 120612.2p {vdd} 120637.2p 0
+ 121424.4p 0 121449.4p {vdd} 121804.4p {vdd} 121829.4p 0
+ 122619.5p 0 122644.5p {vdd} 122999.5p {vdd} 123024.5p 0
+ 123817.7p 0 123842.7p {vdd} 124197.7p {vdd} 124222.7p 0
+ 125018.8p 0 125043.8p {vdd} 125398.8p {vdd} 125423.8p 0
+ 126222.9p 0 126247.9p {vdd} 126602.9p {vdd} 126627.9p 0
+ 127430.1p 0 127455.1p {vdd} 127810.1p {vdd} 127835.1p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1458.0p {vdd} 1483.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1558.0p {vdd} 1583.0p 0)

.endif
.tran 20p {vdd < 1.17 ? 114.257e-9 : (vdd > 1.23 ? 163.327e-9 : 130.830e-9)} 0 10p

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
