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
+ 2228.0p 0 2253.0p {vdd} 3078.1p {vdd} 3103.1p 0
+ 3268.1p 0 3293.1p {vdd} 4118.2p {vdd} 4143.2p 0
+ 4308.3p 0 4333.3p {vdd} 5162.7p {vdd} 5187.7p 0
+ 5352.7p 0 5377.7p {vdd} 6211.4p {vdd} 6236.4p 0
+ 6401.5p 0 6426.5p {vdd} 7264.5p {vdd} 7289.5p 0
+ 7454.5p 0 7479.5p {vdd} 8321.8p {vdd} 8346.8p 0
+ 8511.8p 0 8536.8p {vdd} 9383.4p {vdd} 9408.4p 0
+ 9573.5p 0 9598.5p {vdd} 10449.4p {vdd} 10474.4p 0
+ 10639.4p 0 10664.4p {vdd} 11519.6p {vdd} 11544.6p 0
+ 11709.7p 0 11734.7p {vdd} 12594.2p {vdd} 12619.2p 0
+ 12784.2p 0 12809.2p {vdd} 13673.0p {vdd} 13698.0p 0
+ 13863.0p 0 13888.0p {vdd} 14756.1p {vdd} 14781.1p 0
+ 14946.2p 0 14971.2p {vdd} 15843.6p {vdd} 15868.6p 0
+ 16033.6p 0 16058.6p {vdd} 16935.3p {vdd} 16960.3p 0
+ 17125.3p 0 17150.3p {vdd} 18031.3p {vdd} 18056.3p 0
+ 18221.4p 0 18246.4p {vdd} 19131.7p {vdd} 19156.7p 0
+ 19321.7p 0 19346.7p {vdd} 20236.3p {vdd} 20261.3p 0
+ 20426.4p 0 20451.4p {vdd} 21345.3p {vdd} 21370.3p 0
+ 21535.3p 0 21560.3p {vdd} 22458.5p {vdd} 22483.5p 0
+ 22648.5p 0 22673.5p {vdd} 23576.0p {vdd} 23601.0p 0
+ 23766.1p 0 23791.1p {vdd} 24697.9p {vdd} 24722.9p 0
+ 24887.9p 0 24912.9p {vdd} 25824.0p {vdd} 25849.0p 0
+ 26014.1p 0 26039.1p {vdd} 26954.5p {vdd} 26979.5p 0
+ 27144.5p 0 27169.5p {vdd} 28089.2p {vdd} 28114.2p 0
+ 28279.2p 0 28304.2p {vdd} 29228.2p {vdd} 29253.2p 0
+ 29418.3p 0 29443.3p {vdd} 30371.6p {vdd} 30396.6p 0
+ 30561.6p 0 30586.6p {vdd} 31519.2p {vdd} 31544.2p 0
+ 31709.3p 0 31734.3p {vdd} 32671.2p {vdd} 32696.2p 0
+ 32861.2p 0 32886.2p {vdd} 33827.4p {vdd} 33852.4p 0
+ 34017.4p 0 34042.4p {vdd} 34987.9p {vdd} 35012.9p 0
+ 35178.0p 0 35203.0p {vdd} 36152.8p {vdd} 36177.8p 0
+ 36342.8p 0 36367.8p {vdd} 37321.9p {vdd} 37346.9p 0
+ 37512.0p 0 37537.0p {vdd} 38495.4p {vdd} 38520.4p 0
+ 38685.4p 0 38710.4p {vdd} 39673.1p {vdd} 39698.1p 0
+ 39863.1p 0 39888.1p {vdd} 40855.1p {vdd} 40880.1p 0
+ 41045.2p 0 41070.2p {vdd} 42041.5p {vdd} 42066.5p 0
+ 42231.5p 0 42256.5p {vdd} 43232.1p {vdd} 43257.1p 0
+ 43422.1p 0 43447.1p {vdd} 44427.0p {vdd} 44452.0p 0
+ 44617.1p 0 44642.1p {vdd} 45626.3p {vdd} 45651.3p 0
+ 45816.3p 0 45841.3p {vdd} 46829.8p {vdd} 46854.8p 0
+ 47019.9p 0 47044.9p {vdd} 48037.7p {vdd} 48062.7p 0
+ 48227.7p 0 48252.7p {vdd} 49249.8p {vdd} 49274.8p 0
+ 49439.8p 0 49464.8p {vdd} 50466.2p {vdd} 50491.2p 0
+ 50656.3p 0 50681.3p {vdd} 51687.0p {vdd} 51712.0p 0
+ 51877.0p 0 51902.0p {vdd} 52912.0p {vdd} 52937.0p 0
+ 53102.1p 0 53127.1p {vdd} 54141.4p {vdd} 54166.4p 0
+ 54331.4p 0 54356.4p {vdd} 55375.0p {vdd} 55400.0p 0
+ 55565.0p 0 55590.0p {vdd} 56612.9p {vdd} 56637.9p 0
+ 56803.0p 0 56828.0p {vdd} 57855.2p {vdd} 57880.2p 0
+ 58045.2p 0 58070.2p {vdd} 59101.7p {vdd} 59126.7p 0
+ 59291.8p 0 59316.8p {vdd} 60352.6p {vdd} 60377.6p 0
+ 60542.6p 0 60567.6p {vdd} 61607.7p {vdd} 61632.7p 0
+ 61797.7p 0 61822.7p {vdd} 62867.1p {vdd} 62892.1p 0
+ 63057.2p 0 63082.2p {vdd} 64130.9p {vdd} 64155.9p 0
+ 64320.9p 0 64345.9p {vdd} 65398.9p {vdd} 65423.9p 0
+ 65589.0p 0 65614.0p {vdd} 66671.3p {vdd} 66696.3p 0
+ 66861.3p 0 66886.3p {vdd} 67947.9p {vdd} 67972.9p 0
+ 68137.9p 0 68162.9p {vdd} 69228.8p {vdd} 69253.8p 0
+ 69418.9p 0 69443.9p {vdd} 70514.1p {vdd} 70539.1p 0
+ 70704.1p 0 70729.1p {vdd} 71803.6p {vdd} 71828.6p 0
+ 71993.6p 0 72018.6p {vdd} 73097.4p {vdd} 73122.4p 0
+ 73287.5p 0 73312.5p {vdd} 74395.6p {vdd} 74420.6p 0
+ 74585.6p 0 74610.6p {vdd} 75698.0p {vdd} 75723.0p 0
+ 75888.1p 0 75913.1p {vdd} 77004.8p {vdd} 77029.8p 0
+ 77194.8p 0 77219.8p {vdd} 78315.8p {vdd} 78340.8p 0
+ 78505.8p 0 78530.8p {vdd} 79631.1p {vdd} 79656.1p 0
+ 79821.2p 0 79846.2p {vdd} 80950.8p {vdd} 80975.8p 0
+ 81140.8p 0 81165.8p {vdd} 82274.7p {vdd} 82299.7p 0
+ 82464.8p 0 82489.8p {vdd} 83603.0p {vdd} 83628.0p 0
+ 83793.0p 0 83818.0p {vdd} 84935.5p {vdd} 84960.5p 0
+ 85125.5p 0 85150.5p {vdd} 86272.3p {vdd} 86297.3p 0
+ 86462.4p 0 86487.4p {vdd} 87613.5p {vdd} 87638.5p 0
+ 87803.5p 0 87828.5p {vdd} 88958.9p {vdd} 88983.9p 0
+ 89149.0p 0 89174.0p {vdd} 90308.7p {vdd} 90333.7p 0
+ 90498.7p 0 90523.7p {vdd} 91662.7p {vdd} 91687.7p 0
+ 91852.7p 0 91877.7p {vdd} 93021.0p {vdd} 93046.0p 0
+ 93211.1p 0 93236.1p {vdd} 94383.7p {vdd} 94408.7p 0
+ 94573.7p 0 94598.7p {vdd} 95750.6p {vdd} 95775.6p 0
+ 95940.7p 0 95965.7p {vdd} 97121.9p {vdd} 97146.9p 0
+ 97311.9p 0 97336.9p {vdd} 98497.4p {vdd} 98522.4p 0
+ 98687.4p 0 98712.4p {vdd} 99877.2p {vdd} 99902.2p 0
+ 100067.3p 0 100092.3p {vdd} 101261.4p {vdd} 101286.4p 0
+ 101451.4p 0 101476.4p {vdd} 102649.8p {vdd} 102674.8p 0
+ 102839.8p 0 102864.8p {vdd} 104042.5p {vdd} 104067.5p 0
+ 104232.6p 0 104257.6p {vdd} 105439.6p {vdd} 105464.6p 0
+ 105629.6p 0 105654.6p {vdd} 106840.9p {vdd} 106865.9p 0
+ 107031.0p 0 107056.0p {vdd} 108246.6p {vdd} 108271.6p 0
+ 108436.6p 0 108461.6p {vdd} 109656.5p {vdd} 109681.5p 0
+ 109846.5p 0 109871.5p {vdd} 111070.7p {vdd} 111095.7p 0
+ 111260.8p 0 111285.8p {vdd} 112489.3p {vdd} 112514.3p 0
+ 112679.3p 0 112704.3p {vdd} 113912.1p {vdd} 113937.1p 0
+ 114102.2p 0 114127.2p {vdd} 115339.3p {vdd} 115364.3p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1578.0p {vdd} 1603.0p 0
+ 2618.1p 0 2643.1p {vdd} 3118.1p {vdd} 3143.1p 0
+ 3658.2p 0 3683.2p {vdd} 4158.2p {vdd} 4183.2p 0
+ 4702.7p 0 4727.7p {vdd} 5202.7p {vdd} 5227.7p 0
+ 5751.4p 0 5776.4p {vdd} 6251.4p {vdd} 6276.4p 0
+ 6804.5p 0 6829.5p {vdd} 7304.5p {vdd} 7329.5p 0
+ 7861.8p 0 7886.8p {vdd} 8361.8p {vdd} 8386.8p 0
+ 8923.4p 0 8948.4p {vdd} 9423.4p {vdd} 9448.4p 0
+ 9989.4p 0 10014.4p {vdd} 10489.4p {vdd} 10514.4p 0
+ 11059.6p 0 11084.6p {vdd} 11559.6p {vdd} 11584.6p 0
+ 12134.2p 0 12159.2p {vdd} 12634.2p {vdd} 12659.2p 0
+ 13213.0p 0 13238.0p {vdd} 13713.0p {vdd} 13738.0p 0
+ 14296.1p 0 14321.1p {vdd} 14796.1p {vdd} 14821.1p 0
+ 15383.6p 0 15408.6p {vdd} 15883.6p {vdd} 15908.6p 0
+ 16475.3p 0 16500.3p {vdd} 16975.3p {vdd} 17000.3p 0
+ 17571.3p 0 17596.3p {vdd} 18071.3p {vdd} 18096.3p 0
+ 18671.7p 0 18696.7p {vdd} 19171.7p {vdd} 19196.7p 0
+ 19776.3p 0 19801.3p {vdd} 20276.3p {vdd} 20301.3p 0
+ 20885.3p 0 20910.3p {vdd} 21385.3p {vdd} 21410.3p 0
+ 21998.5p 0 22023.5p {vdd} 22498.5p {vdd} 22523.5p 0
+ 23116.0p 0 23141.0p {vdd} 23616.0p {vdd} 23641.0p 0
+ 24237.9p 0 24262.9p {vdd} 24737.9p {vdd} 24762.9p 0
+ 25364.0p 0 25389.0p {vdd} 25864.0p {vdd} 25889.0p 0
+ 26494.5p 0 26519.5p {vdd} 26994.5p {vdd} 27019.5p 0
+ 27629.2p 0 27654.2p {vdd} 28129.2p {vdd} 28154.2p 0
+ 28768.2p 0 28793.2p {vdd} 29268.2p {vdd} 29293.2p 0
+ 29911.6p 0 29936.6p {vdd} 30411.6p {vdd} 30436.6p 0
+ 31059.2p 0 31084.2p {vdd} 31559.2p {vdd} 31584.2p 0
+ 32211.2p 0 32236.2p {vdd} 32711.2p {vdd} 32736.2p 0
+ 33367.4p 0 33392.4p {vdd} 33867.4p {vdd} 33892.4p 0
+ 34527.9p 0 34552.9p {vdd} 35027.9p {vdd} 35052.9p 0
+ 35692.8p 0 35717.8p {vdd} 36192.8p {vdd} 36217.8p 0
+ 36861.9p 0 36886.9p {vdd} 37361.9p {vdd} 37386.9p 0
+ 38035.4p 0 38060.4p {vdd} 38535.4p {vdd} 38560.4p 0
+ 39213.1p 0 39238.1p {vdd} 39713.1p {vdd} 39738.1p 0
+ 40395.1p 0 40420.1p {vdd} 40895.1p {vdd} 40920.1p 0
+ 41581.5p 0 41606.5p {vdd} 42081.5p {vdd} 42106.5p 0
+ 42772.1p 0 42797.1p {vdd} 43272.1p {vdd} 43297.1p 0
+ 43967.0p 0 43992.0p {vdd} 44467.0p {vdd} 44492.0p 0
+ 45166.3p 0 45191.3p {vdd} 45666.3p {vdd} 45691.3p 0
+ 46369.8p 0 46394.8p {vdd} 46869.8p {vdd} 46894.8p 0
+ 47577.7p 0 47602.7p {vdd} 48077.7p {vdd} 48102.7p 0
+ 48789.8p 0 48814.8p {vdd} 49289.8p {vdd} 49314.8p 0
+ 50006.2p 0 50031.2p {vdd} 50506.2p {vdd} 50531.2p 0
+ 51227.0p 0 51252.0p {vdd} 51727.0p {vdd} 51752.0p 0
+ 52452.0p 0 52477.0p {vdd} 52952.0p {vdd} 52977.0p 0
+ 53681.4p 0 53706.4p {vdd} 54181.4p {vdd} 54206.4p 0
+ 54915.0p 0 54940.0p {vdd} 55415.0p {vdd} 55440.0p 0
+ 56152.9p 0 56177.9p {vdd} 56652.9p {vdd} 56677.9p 0
+ 57395.2p 0 57420.2p {vdd} 57895.2p {vdd} 57920.2p 0
+ 58641.7p 0 58666.7p {vdd} 59141.7p {vdd} 59166.7p 0
+ 59892.6p 0 59917.6p {vdd} 60392.6p {vdd} 60417.6p 0
+ 61147.7p 0 61172.7p {vdd} 61647.7p {vdd} 61672.7p 0
+ 62407.1p 0 62432.1p {vdd} 62907.1p {vdd} 62932.1p 0
+ 63670.9p 0 63695.9p {vdd} 64170.9p {vdd} 64195.9p 0
+ 64938.9p 0 64963.9p {vdd} 65438.9p {vdd} 65463.9p 0
+ 66211.3p 0 66236.3p {vdd} 66711.3p {vdd} 66736.3p 0
+ 67487.9p 0 67512.9p {vdd} 67987.9p {vdd} 68012.9p 0
+ 68768.8p 0 68793.8p {vdd} 69268.8p {vdd} 69293.8p 0
+ 70054.1p 0 70079.1p {vdd} 70554.1p {vdd} 70579.1p 0
+ 71343.6p 0 71368.6p {vdd} 71843.6p {vdd} 71868.6p 0
+ 72637.4p 0 72662.4p {vdd} 73137.4p {vdd} 73162.4p 0
+ 73935.6p 0 73960.6p {vdd} 74435.6p {vdd} 74460.6p 0
+ 75238.0p 0 75263.0p {vdd} 75738.0p {vdd} 75763.0p 0
+ 76544.8p 0 76569.8p {vdd} 77044.8p {vdd} 77069.8p 0
+ 77855.8p 0 77880.8p {vdd} 78355.8p {vdd} 78380.8p 0
+ 79171.1p 0 79196.1p {vdd} 79671.1p {vdd} 79696.1p 0
+ 80490.8p 0 80515.8p {vdd} 80990.8p {vdd} 81015.8p 0
+ 81814.7p 0 81839.7p {vdd} 82314.7p {vdd} 82339.7p 0
+ 83143.0p 0 83168.0p {vdd} 83643.0p {vdd} 83668.0p 0
+ 84475.5p 0 84500.5p {vdd} 84975.5p {vdd} 85000.5p 0
+ 85812.3p 0 85837.3p {vdd} 86312.3p {vdd} 86337.3p 0
+ 87153.5p 0 87178.5p {vdd} 87653.5p {vdd} 87678.5p 0
+ 88498.9p 0 88523.9p {vdd} 88998.9p {vdd} 89023.9p 0
+ 89848.7p 0 89873.7p {vdd} 90348.7p {vdd} 90373.7p 0
+ 91202.7p 0 91227.7p {vdd} 91702.7p {vdd} 91727.7p 0
+ 92561.0p 0 92586.0p {vdd} 93061.0p {vdd} 93086.0p 0
+ 93923.7p 0 93948.7p {vdd} 94423.7p {vdd} 94448.7p 0
+ 95290.6p 0 95315.6p {vdd} 95790.6p {vdd} 95815.6p 0
+ 96661.9p 0 96686.9p {vdd} 97161.9p {vdd} 97186.9p 0
+ 98037.4p 0 98062.4p {vdd} 98537.4p {vdd} 98562.4p 0
+ 99417.2p 0 99442.2p {vdd} 99917.2p {vdd} 99942.2p 0
+ 100801.4p 0 100826.4p {vdd} 101301.4p {vdd} 101326.4p 0
+ 102189.8p 0 102214.8p {vdd} 102689.8p {vdd} 102714.8p 0
+ 103582.5p 0 103607.5p {vdd} 104082.5p {vdd} 104107.5p 0
+ 104979.6p 0 105004.6p {vdd} 105479.6p {vdd} 105504.6p 0
+ 106380.9p 0 106405.9p {vdd} 106880.9p {vdd} 106905.9p 0
+ 107786.6p 0 107811.6p {vdd} 108286.6p {vdd} 108311.6p 0
+ 109196.5p 0 109221.5p {vdd} 109696.5p {vdd} 109721.5p 0
+ 110610.7p 0 110635.7p {vdd} 111110.7p {vdd} 111135.7p 0
+ 112029.3p 0 112054.3p {vdd} 112529.3p {vdd} 112554.3p 0
+ 113452.1p 0 113477.1p {vdd} 113952.1p {vdd} 113977.1p 0
+ 114879.3p 0 114904.3p {vdd} 115379.3p {vdd} 115404.3p 0)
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
+ 1948.0p 0 1973.0p {vdd} 2642.9p {vdd} 2667.9p 0
+ 2792.9p 0 2817.9p {vdd} 3487.8p {vdd} 3512.8p 0
+ 3637.9p 0 3662.9p {vdd} 4335.7p {vdd} 4360.7p 0
+ 4485.7p 0 4510.7p {vdd} 5186.4p {vdd} 5211.4p 0
+ 5336.5p 0 5361.5p {vdd} 6040.1p {vdd} 6065.1p 0
+ 6190.1p 0 6215.1p {vdd} 6896.6p {vdd} 6921.6p 0
+ 7046.6p 0 7071.6p {vdd} 7756.0p {vdd} 7781.0p 0
+ 7906.1p 0 7931.1p {vdd} 8618.4p {vdd} 8643.4p 0
+ 8768.4p 0 8793.4p {vdd} 9483.6p {vdd} 9508.6p 0
+ 9633.7p 0 9658.7p {vdd} 10351.8p {vdd} 10376.8p 0
+ 10501.8p 0 10526.8p {vdd} 11222.8p {vdd} 11247.8p 0
+ 11372.8p 0 11397.8p {vdd} 12096.7p {vdd} 12121.7p 0
+ 12246.8p 0 12271.8p {vdd} 12973.6p {vdd} 12998.6p 0
+ 13123.6p 0 13148.6p {vdd} 13853.3p {vdd} 13878.3p 0
+ 14003.3p 0 14028.3p {vdd} 14735.9p {vdd} 14760.9p 0
+ 14886.0p 0 14911.0p {vdd} 15621.5p {vdd} 15646.5p 0
+ 15771.5p 0 15796.5p {vdd} 16509.9p {vdd} 16534.9p 0
+ 16660.0p 0 16685.0p {vdd} 17401.3p {vdd} 17426.3p 0
+ 17551.3p 0 17576.3p {vdd} 18295.5p {vdd} 18320.5p 0
+ 18445.5p 0 18470.5p {vdd} 19192.6p {vdd} 19217.6p 0
+ 19342.7p 0 19367.7p {vdd} 20092.7p {vdd} 20117.7p 0
+ 20242.7p 0 20267.7p {vdd} 20995.6p {vdd} 21020.6p 0
+ 21145.7p 0 21170.7p {vdd} 21901.5p {vdd} 21926.5p 0
+ 22051.5p 0 22076.5p {vdd} 22810.2p {vdd} 22835.2p 0
+ 22960.2p 0 22985.2p {vdd} 23721.8p {vdd} 23746.8p 0
+ 23871.9p 0 23896.9p {vdd} 24636.4p {vdd} 24661.4p 0
+ 24786.4p 0 24811.4p {vdd} 25553.8p {vdd} 25578.8p 0
+ 25703.9p 0 25728.9p {vdd} 26474.2p {vdd} 26499.2p 0
+ 26624.2p 0 26649.2p {vdd} 27397.4p {vdd} 27422.4p 0
+ 27547.4p 0 27572.4p {vdd} 28323.5p {vdd} 28348.5p 0
+ 28473.6p 0 28498.6p {vdd} 29252.6p {vdd} 29277.6p 0
+ 29402.6p 0 29427.6p {vdd} 30184.5p {vdd} 30209.5p 0
+ 30334.6p 0 30359.6p {vdd} 31119.4p {vdd} 31144.4p 0
+ 31269.4p 0 31294.4p {vdd} 32057.1p {vdd} 32082.1p 0
+ 32207.1p 0 32232.1p {vdd} 32997.7p {vdd} 33022.7p 0
+ 33147.8p 0 33172.8p {vdd} 33941.3p {vdd} 33966.3p 0
+ 34091.3p 0 34116.3p {vdd} 34887.7p {vdd} 34912.7p 0
+ 35037.7p 0 35062.7p {vdd} 35837.0p {vdd} 35862.0p 0
+ 35987.1p 0 36012.1p {vdd} 36789.3p {vdd} 36814.3p 0
+ 36939.3p 0 36964.3p {vdd} 37744.4p {vdd} 37769.4p 0
+ 37894.5p 0 37919.5p {vdd} 38702.5p {vdd} 38727.5p 0
+ 38852.5p 0 38877.5p {vdd} 39663.4p {vdd} 39688.4p 0
+ 39813.4p 0 39838.4p {vdd} 40627.2p {vdd} 40652.2p 0
+ 40777.3p 0 40802.3p {vdd} 41594.0p {vdd} 41619.0p 0
+ 41744.0p 0 41769.0p {vdd} 42563.6p {vdd} 42588.6p 0
+ 42713.7p 0 42738.7p {vdd} 43536.2p {vdd} 43561.2p 0
+ 43686.2p 0 43711.2p {vdd} 44511.6p {vdd} 44536.6p 0
+ 44661.6p 0 44686.6p {vdd} 45489.9p {vdd} 45514.9p 0
+ 45640.0p 0 45665.0p {vdd} 46471.2p {vdd} 46496.2p 0
+ 46621.2p 0 46646.2p {vdd} 47455.3p {vdd} 47480.3p 0
+ 47605.4p 0 47630.4p {vdd} 48442.4p {vdd} 48467.4p 0
+ 48592.4p 0 48617.4p {vdd} 49432.3p {vdd} 49457.3p 0
+ 49582.3p 0 49607.3p {vdd} 50425.1p {vdd} 50450.1p 0
+ 50575.2p 0 50600.2p {vdd} 51420.9p {vdd} 51445.9p 0
+ 51570.9p 0 51595.9p {vdd} 52419.5p {vdd} 52444.5p 0
+ 52569.6p 0 52594.6p {vdd} 53421.1p {vdd} 53446.1p 0
+ 53571.1p 0 53596.1p {vdd} 54425.5p {vdd} 54450.5p 0
+ 54575.5p 0 54600.5p {vdd} 55432.8p {vdd} 55457.8p 0
+ 55582.9p 0 55607.9p {vdd} 56443.1p {vdd} 56468.1p 0
+ 56593.1p 0 56618.1p {vdd} 57456.2p {vdd} 57481.2p 0
+ 57606.2p 0 57631.2p {vdd} 58472.2p {vdd} 58497.2p 0
+ 58622.3p 0 58647.3p {vdd} 59491.2p {vdd} 59516.2p 0
+ 59641.2p 0 59666.2p {vdd} 60513.0p {vdd} 60538.0p 0
+ 60663.1p 0 60688.1p {vdd} 61537.8p {vdd} 61562.8p 0
+ 61687.8p 0 61712.8p {vdd} 62565.4p {vdd} 62590.4p 0
+ 62715.4p 0 62740.4p {vdd} 63595.9p {vdd} 63620.9p 0
+ 63746.0p 0 63771.0p {vdd} 64629.4p {vdd} 64654.4p 0
+ 64779.4p 0 64804.4p {vdd} 65665.7p {vdd} 65690.7p 0
+ 65815.8p 0 65840.8p {vdd} 66705.0p {vdd} 66730.0p 0
+ 66855.0p 0 66880.0p {vdd} 67747.1p {vdd} 67772.1p 0
+ 67897.1p 0 67922.1p {vdd} 68792.1p {vdd} 68817.1p 0
+ 68942.2p 0 68967.2p {vdd} 69840.1p {vdd} 69865.1p 0
+ 69990.1p 0 70015.1p {vdd} 70890.9p {vdd} 70915.9p 0
+ 71041.0p 0 71066.0p {vdd} 71944.7p {vdd} 71969.7p 0
+ 72094.7p 0 72119.7p {vdd} 73001.3p {vdd} 73026.3p 0
+ 73151.3p 0 73176.3p {vdd} 74060.8p {vdd} 74085.8p 0
+ 74210.9p 0 74235.9p {vdd} 75123.3p {vdd} 75148.3p 0
+ 75273.3p 0 75298.3p {vdd} 76188.6p {vdd} 76213.6p 0
+ 76338.7p 0 76363.7p {vdd} 77256.9p {vdd} 77281.9p 0
+ 77406.9p 0 77431.9p {vdd} 78328.0p {vdd} 78353.0p 0
+ 78478.0p 0 78503.0p {vdd} 79402.0p {vdd} 79427.0p 0
+ 79552.1p 0 79577.1p {vdd} 80479.0p {vdd} 80504.0p 0
+ 80629.0p 0 80654.0p {vdd} 81558.8p {vdd} 81583.8p 0
+ 81708.8p 0 81733.8p {vdd} 82641.5p {vdd} 82666.5p 0
+ 82791.6p 0 82816.6p {vdd} 83727.2p {vdd} 83752.2p 0
+ 83877.2p 0 83902.2p {vdd} 84815.7p {vdd} 84840.7p 0
+ 84965.8p 0 84990.8p {vdd} 85907.2p {vdd} 85932.2p 0
+ 86057.2p 0 86082.2p {vdd} 87001.5p {vdd} 87026.5p 0
+ 87151.5p 0 87176.5p {vdd} 88098.7p {vdd} 88123.7p 0
+ 88248.8p 0 88273.8p {vdd} 89198.9p {vdd} 89223.9p 0
+ 89348.9p 0 89373.9p {vdd} 90301.9p {vdd} 90326.9p 0
+ 90452.0p 0 90477.0p {vdd} 91407.9p {vdd} 91432.9p 0
+ 91557.9p 0 91582.9p {vdd} 92516.7p {vdd} 92541.7p 0
+ 92666.7p 0 92691.7p {vdd} 93628.4p {vdd} 93653.4p 0
+ 93778.5p 0 93803.5p {vdd} 94743.1p {vdd} 94768.1p 0
+ 94893.1p 0 94918.1p {vdd} 95860.6p {vdd} 95885.6p 0
+ 96010.7p 0 96035.7p {vdd} 96981.1p {vdd} 97006.1p 0
+ 97131.1p 0 97156.1p {vdd} 98104.4p {vdd} 98129.4p 0
+ 98254.4p 0 98279.4p {vdd} 99230.6p {vdd} 99255.6p 0
+ 99380.7p 0 99405.7p {vdd} 100359.8p {vdd} 100384.8p 0
+ 100509.8p 0 100534.8p {vdd} 101491.8p {vdd} 101516.8p 0
+ 101641.9p 0 101666.9p {vdd} 102626.8p {vdd} 102651.8p 0
+ 102776.8p 0 102801.8p {vdd} 103764.6p {vdd} 103789.6p 0
+ 103914.6p 0 103939.6p {vdd} 104905.3p {vdd} 104930.3p 0
+ 105055.4p 0 105080.4p {vdd} 106049.0p {vdd} 106074.0p 0
+ 106199.0p 0 106224.0p {vdd} 107195.5p {vdd} 107220.5p 0
+ 107345.5p 0 107370.5p {vdd} 108344.9p {vdd} 108369.9p 0
+ 108495.0p 0 108520.0p {vdd} 109497.3p {vdd} 109522.3p 0
+ 109647.3p 0 109672.3p {vdd} 110652.5p {vdd} 110677.5p 0
+ 110802.6p 0 110827.6p {vdd} 111810.7p {vdd} 111835.7p 0
+ 111960.7p 0 111985.7p {vdd} 112971.7p {vdd} 112996.7p 0
+ 113121.7p 0 113146.7p {vdd} 114135.6p {vdd} 114160.6p 0
+ 114285.7p 0 114310.7p {vdd} 115302.5p {vdd} 115327.5p 0
+ 115452.5p 0 115477.5p {vdd} 116472.2p {vdd} 116497.2p 0
+ 116622.3p 0 116647.3p {vdd} 117644.9p {vdd} 117669.9p 0
+ 117794.9p 0 117819.9p {vdd} 118820.4p {vdd} 118845.4p 0
+ 118970.4p 0 118995.4p {vdd} 119998.8p {vdd} 120023.8p 0
+ 120148.9p 0 120173.9p {vdd} 121180.2p {vdd} 121205.2p 0
+ 121330.2p 0 121355.2p {vdd} 122364.4p {vdd} 122389.4p 0
+ 122514.5p 0 122539.5p {vdd} 123551.6p {vdd} 123576.6p 0
+ 123701.6p 0 123726.6p {vdd} 124741.6p {vdd} 124766.6p 0
+ 124891.6p 0 124916.6p {vdd} 125934.5p {vdd} 125959.5p 0
+ 126084.6p 0 126109.6p {vdd} 127130.4p {vdd} 127155.4p 0
+ 127280.4p 0 127305.4p {vdd} 128329.1p {vdd} 128354.1p 0
+ 128479.2p 0 128504.2p {vdd} 129530.8p {vdd} 129555.8p 0
+ 129680.8p 0 129705.8p {vdd} 130735.3p {vdd} 130760.3p 0
+ 130885.3p 0 130910.3p {vdd} 131942.7p {vdd} 131967.7p 0
+ 132092.8p 0 132117.8p {vdd} 133153.1p {vdd} 133178.1p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1458.0p {vdd} 1483.0p 0
+ 2302.9p 0 2327.9p {vdd} 2682.9p {vdd} 2707.9p 0
+ 3147.8p 0 3172.8p {vdd} 3527.8p {vdd} 3552.8p 0
+ 3995.7p 0 4020.7p {vdd} 4375.7p {vdd} 4400.7p 0
+ 4846.4p 0 4871.4p {vdd} 5226.4p {vdd} 5251.4p 0
+ 5700.1p 0 5725.1p {vdd} 6080.1p {vdd} 6105.1p 0
+ 6556.6p 0 6581.6p {vdd} 6936.6p {vdd} 6961.6p 0
+ 7416.0p 0 7441.0p {vdd} 7796.0p {vdd} 7821.0p 0
+ 8278.4p 0 8303.4p {vdd} 8658.4p {vdd} 8683.4p 0
+ 9143.6p 0 9168.6p {vdd} 9523.6p {vdd} 9548.6p 0
+ 10011.8p 0 10036.8p {vdd} 10391.8p {vdd} 10416.8p 0
+ 10882.8p 0 10907.8p {vdd} 11262.8p {vdd} 11287.8p 0
+ 11756.7p 0 11781.7p {vdd} 12136.7p {vdd} 12161.7p 0
+ 12633.6p 0 12658.6p {vdd} 13013.6p {vdd} 13038.6p 0
+ 13513.3p 0 13538.3p {vdd} 13893.3p {vdd} 13918.3p 0
+ 14395.9p 0 14420.9p {vdd} 14775.9p {vdd} 14800.9p 0
+ 15281.5p 0 15306.5p {vdd} 15661.5p {vdd} 15686.5p 0
+ 16169.9p 0 16194.9p {vdd} 16549.9p {vdd} 16574.9p 0
+ 17061.3p 0 17086.3p {vdd} 17441.3p {vdd} 17466.3p 0
+ 17955.5p 0 17980.5p {vdd} 18335.5p {vdd} 18360.5p 0
+ 18852.6p 0 18877.6p {vdd} 19232.6p {vdd} 19257.6p 0
+ 19752.7p 0 19777.7p {vdd} 20132.7p {vdd} 20157.7p 0
+ 20655.6p 0 20680.6p {vdd} 21035.6p {vdd} 21060.6p 0
+ 21561.5p 0 21586.5p {vdd} 21941.5p {vdd} 21966.5p 0
+ 22470.2p 0 22495.2p {vdd} 22850.2p {vdd} 22875.2p 0
+ 23381.8p 0 23406.8p {vdd} 23761.8p {vdd} 23786.8p 0
+ 24296.4p 0 24321.4p {vdd} 24676.4p {vdd} 24701.4p 0
+ 25213.8p 0 25238.8p {vdd} 25593.8p {vdd} 25618.8p 0
+ 26134.2p 0 26159.2p {vdd} 26514.2p {vdd} 26539.2p 0
+ 27057.4p 0 27082.4p {vdd} 27437.4p {vdd} 27462.4p 0
+ 27983.5p 0 28008.5p {vdd} 28363.5p {vdd} 28388.5p 0
+ 28912.6p 0 28937.6p {vdd} 29292.6p {vdd} 29317.6p 0
+ 29844.5p 0 29869.5p {vdd} 30224.5p {vdd} 30249.5p 0
+ 30779.4p 0 30804.4p {vdd} 31159.4p {vdd} 31184.4p 0
+ 31717.1p 0 31742.1p {vdd} 32097.1p {vdd} 32122.1p 0
+ 32657.7p 0 32682.7p {vdd} 33037.7p {vdd} 33062.7p 0
+ 33601.3p 0 33626.3p {vdd} 33981.3p {vdd} 34006.3p 0
+ 34547.7p 0 34572.7p {vdd} 34927.7p {vdd} 34952.7p 0
+ 35497.0p 0 35522.0p {vdd} 35877.0p {vdd} 35902.0p 0
+ 36449.3p 0 36474.3p {vdd} 36829.3p {vdd} 36854.3p 0
+ 37404.4p 0 37429.4p {vdd} 37784.4p {vdd} 37809.4p 0
+ 38362.5p 0 38387.5p {vdd} 38742.5p {vdd} 38767.5p 0
+ 39323.4p 0 39348.4p {vdd} 39703.4p {vdd} 39728.4p 0
+ 40287.2p 0 40312.2p {vdd} 40667.2p {vdd} 40692.2p 0
+ 41254.0p 0 41279.0p {vdd} 41634.0p {vdd} 41659.0p 0
+ 42223.6p 0 42248.6p {vdd} 42603.6p {vdd} 42628.6p 0
+ 43196.2p 0 43221.2p {vdd} 43576.2p {vdd} 43601.2p 0
+ 44171.6p 0 44196.6p {vdd} 44551.6p {vdd} 44576.6p 0
+ 45149.9p 0 45174.9p {vdd} 45529.9p {vdd} 45554.9p 0
+ 46131.2p 0 46156.2p {vdd} 46511.2p {vdd} 46536.2p 0
+ 47115.3p 0 47140.3p {vdd} 47495.3p {vdd} 47520.3p 0
+ 48102.4p 0 48127.4p {vdd} 48482.4p {vdd} 48507.4p 0
+ 49092.3p 0 49117.3p {vdd} 49472.3p {vdd} 49497.3p 0
+ 50085.1p 0 50110.1p {vdd} 50465.1p {vdd} 50490.1p 0
+ 51080.9p 0 51105.9p {vdd} 51460.9p {vdd} 51485.9p 0
+ 52079.5p 0 52104.5p {vdd} 52459.5p {vdd} 52484.5p 0
+ 53081.1p 0 53106.1p {vdd} 53461.1p {vdd} 53486.1p 0
+ 54085.5p 0 54110.5p {vdd} 54465.5p {vdd} 54490.5p 0
+ 55092.8p 0 55117.8p {vdd} 55472.8p {vdd} 55497.8p 0
+ 56103.1p 0 56128.1p {vdd} 56483.1p {vdd} 56508.1p 0
+ 57116.2p 0 57141.2p {vdd} 57496.2p {vdd} 57521.2p 0
+ 58132.2p 0 58157.2p {vdd} 58512.2p {vdd} 58537.2p 0
+ 59151.2p 0 59176.2p {vdd} 59531.2p {vdd} 59556.2p 0
+ 60173.0p 0 60198.0p {vdd} 60553.0p {vdd} 60578.0p 0
+ 61197.8p 0 61222.8p {vdd} 61577.8p {vdd} 61602.8p 0
+ 62225.4p 0 62250.4p {vdd} 62605.4p {vdd} 62630.4p 0
+ 63255.9p 0 63280.9p {vdd} 63635.9p {vdd} 63660.9p 0
+ 64289.4p 0 64314.4p {vdd} 64669.4p {vdd} 64694.4p 0
+ 65325.7p 0 65350.7p {vdd} 65705.7p {vdd} 65730.7p 0
+ 66365.0p 0 66390.0p {vdd} 66745.0p {vdd} 66770.0p 0
+ 67407.1p 0 67432.1p {vdd} 67787.1p {vdd} 67812.1p 0
+ 68452.1p 0 68477.1p {vdd} 68832.1p {vdd} 68857.1p 0
+ 69500.1p 0 69525.1p {vdd} 69880.1p {vdd} 69905.1p 0
+ 70550.9p 0 70575.9p {vdd} 70930.9p {vdd} 70955.9p 0
+ 71604.7p 0 71629.7p {vdd} 71984.7p {vdd} 72009.7p 0
+ 72661.3p 0 72686.3p {vdd} 73041.3p {vdd} 73066.3p 0
+ 73720.8p 0 73745.8p {vdd} 74100.8p {vdd} 74125.8p 0
+ 74783.3p 0 74808.3p {vdd} 75163.3p {vdd} 75188.3p 0
+ 75848.6p 0 75873.6p {vdd} 76228.6p {vdd} 76253.6p 0
+ 76916.9p 0 76941.9p {vdd} 77296.9p {vdd} 77321.9p 0
+ 77988.0p 0 78013.0p {vdd} 78368.0p {vdd} 78393.0p 0
+ 79062.0p 0 79087.0p {vdd} 79442.0p {vdd} 79467.0p 0
+ 80139.0p 0 80164.0p {vdd} 80519.0p {vdd} 80544.0p 0
+ 81218.8p 0 81243.8p {vdd} 81598.8p {vdd} 81623.8p 0
+ 82301.5p 0 82326.5p {vdd} 82681.5p {vdd} 82706.5p 0
+ 83387.2p 0 83412.2p {vdd} 83767.2p {vdd} 83792.2p 0
+ 84475.7p 0 84500.7p {vdd} 84855.7p {vdd} 84880.7p 0
+ 85567.2p 0 85592.2p {vdd} 85947.2p {vdd} 85972.2p 0
+ 86661.5p 0 86686.5p {vdd} 87041.5p {vdd} 87066.5p 0
+ 87758.7p 0 87783.7p {vdd} 88138.7p {vdd} 88163.7p 0
+ 88858.9p 0 88883.9p {vdd} 89238.9p {vdd} 89263.9p 0
+ 89961.9p 0 89986.9p {vdd} 90341.9p {vdd} 90366.9p 0
+ 91067.9p 0 91092.9p {vdd} 91447.9p {vdd} 91472.9p 0
+ 92176.7p 0 92201.7p {vdd} 92556.7p {vdd} 92581.7p 0
+ 93288.4p 0 93313.4p {vdd} 93668.4p {vdd} 93693.4p 0
+ 94403.1p 0 94428.1p {vdd} 94783.1p {vdd} 94808.1p 0
+ 95520.6p 0 95545.6p {vdd} 95900.6p {vdd} 95925.6p 0
+ 96641.1p 0 96666.1p {vdd} 97021.1p {vdd} 97046.1p 0
+ 97764.4p 0 97789.4p {vdd} 98144.4p {vdd} 98169.4p 0
+ 98890.6p 0 98915.6p {vdd} 99270.6p {vdd} 99295.6p 0
+ 100019.8p 0 100044.8p {vdd} 100399.8p {vdd} 100424.8p 0
+ 101151.8p 0 101176.8p {vdd} 101531.8p {vdd} 101556.8p 0
+ 102286.8p 0 102311.8p {vdd} 102666.8p {vdd} 102691.8p 0
+ 103424.6p 0 103449.6p {vdd} 103804.6p {vdd} 103829.6p 0
+ 104565.3p 0 104590.3p {vdd} 104945.3p {vdd} 104970.3p 0
+ 105709.0p 0 105734.0p {vdd} 106089.0p {vdd} 106114.0p 0
+ 106855.5p 0 106880.5p {vdd} 107235.5p {vdd} 107260.5p 0
+ 108004.9p 0 108029.9p {vdd} 108384.9p {vdd} 108409.9p 0
+ 109157.3p 0 109182.3p {vdd} 109537.3p {vdd} 109562.3p 0
+ 110312.5p 0 110337.5p {vdd} 110692.5p {vdd} 110717.5p 0
+ 111470.7p 0 111495.7p {vdd} 111850.7p {vdd} 111875.7p 0
+ 112631.7p 0 112656.7p {vdd} 113011.7p {vdd} 113036.7p 0
+ 113795.6p 0 113820.6p {vdd} 114175.6p {vdd} 114200.6p 0
+ 114962.5p 0 114987.5p {vdd} 115342.5p {vdd} 115367.5p 0
+ 116132.2p 0 116157.2p {vdd} 116512.2p {vdd} 116537.2p 0
+ 117304.9p 0 117329.9p {vdd} 117684.9p {vdd} 117709.9p 0
+ 118480.4p 0 118505.4p {vdd} 118860.4p {vdd} 118885.4p 0
+ 119658.8p 0 119683.8p {vdd} 120038.8p {vdd} 120063.8p 0
+ 120840.2p 0 120865.2p {vdd} 121220.2p {vdd} 121245.2p 0
+ 122024.4p 0 122049.4p {vdd} 122404.4p {vdd} 122429.4p 0
+ 123211.6p 0 123236.6p {vdd} 123591.6p {vdd} 123616.6p 0
+ 124401.6p 0 124426.6p {vdd} 124781.6p {vdd} 124806.6p 0
+ 125594.5p 0 125619.5p {vdd} 125974.5p {vdd} 125999.5p 0
+ 126790.4p 0 126815.4p {vdd} 127170.4p {vdd} 127195.4p 0
+ 127989.1p 0 128014.1p {vdd} 128369.1p {vdd} 128394.1p 0
+ 129190.8p 0 129215.8p {vdd} 129570.8p {vdd} 129595.8p 0
+ 130395.3p 0 130420.3p {vdd} 130775.3p {vdd} 130800.3p 0
+ 131602.7p 0 131627.7p {vdd} 131982.7p {vdd} 132007.7p 0
+ 132813.1p 0 132838.1p {vdd} 133193.1p {vdd} 133218.1p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1458.0p {vdd} 1483.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1558.0p {vdd} 1583.0p 0)

.endif
.tran 20p {vdd < 1.17 ? 119.279e-9 : (vdd > 1.23 ? 163.327e-9 : 136.213e-9)} 0 10p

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
