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
+ 1758.0p 0 1783.0p {vdd} 2339.5p {vdd} 2364.5p 0
+ 2479.5p 0 2504.5p {vdd} 3061.0p {vdd} 3086.0p 0
+ 3201.1p 0 3226.1p {vdd} 3784.6p {vdd} 3809.6p 0
+ 3924.6p 0 3949.6p {vdd} 4510.0p {vdd} 4535.0p 0
+ 4650.0p 0 4675.0p {vdd} 5237.4p {vdd} 5262.4p 0
+ 5377.4p 0 5402.4p {vdd} 5966.7p {vdd} 5991.7p 0
+ 6106.7p 0 6131.7p {vdd} 6698.0p {vdd} 6723.0p 0
+ 6838.0p 0 6863.0p {vdd} 7431.2p {vdd} 7456.2p 0
+ 7571.3p 0 7596.3p {vdd} 8166.5p {vdd} 8191.5p 0
+ 8306.5p 0 8331.5p {vdd} 8903.6p {vdd} 8928.6p 0
+ 9043.6p 0 9068.6p {vdd} 9642.7p {vdd} 9667.7p 0
+ 9782.7p 0 9807.7p {vdd} 10383.7p {vdd} 10408.7p 0
+ 10523.7p 0 10548.7p {vdd} 11126.7p {vdd} 11151.7p 0
+ 11266.7p 0 11291.7p {vdd} 11871.6p {vdd} 11896.6p 0
+ 12011.6p 0 12036.6p {vdd} 12618.5p {vdd} 12643.5p 0
+ 12758.5p 0 12783.5p {vdd} 13367.3p {vdd} 13392.3p 0
+ 13507.4p 0 13532.4p {vdd} 14118.2p {vdd} 14143.2p 0
+ 14258.2p 0 14283.2p {vdd} 14870.9p {vdd} 14895.9p 0
+ 15010.9p 0 15035.9p {vdd} 15625.6p {vdd} 15650.6p 0
+ 15765.6p 0 15790.6p {vdd} 16382.2p {vdd} 16407.2p 0
+ 16522.2p 0 16547.2p {vdd} 17140.8p {vdd} 17165.8p 0
+ 17280.8p 0 17305.8p {vdd} 17901.3p {vdd} 17926.3p 0
+ 18041.4p 0 18066.4p {vdd} 18663.9p {vdd} 18688.9p 0
+ 18803.8p 0 18828.8p {vdd} 19428.2p {vdd} 19453.2p 0
+ 19568.3p 0 19593.3p {vdd} 20194.7p {vdd} 20219.7p 0
+ 20334.7p 0 20359.7p {vdd} 20963.0p {vdd} 20988.0p 0
+ 21103.0p 0 21128.0p {vdd} 21733.3p {vdd} 21758.3p 0
+ 21873.3p 0 21898.3p {vdd} 22505.5p {vdd} 22530.5p 0
+ 22645.5p 0 22670.5p {vdd} 23279.7p {vdd} 23304.7p 0
+ 23419.7p 0 23444.7p {vdd} 24055.8p {vdd} 24080.8p 0
+ 24195.9p 0 24220.9p {vdd} 24834.0p {vdd} 24859.0p 0
+ 24974.0p 0 24999.0p {vdd} 25614.0p {vdd} 25639.0p 0
+ 25754.0p 0 25779.0p {vdd} 26396.0p {vdd} 26421.0p 0
+ 26536.0p 0 26561.0p {vdd} 27179.9p {vdd} 27204.9p 0
+ 27319.9p 0 27344.9p {vdd} 27965.8p {vdd} 27990.8p 0
+ 28105.8p 0 28130.8p {vdd} 28753.6p {vdd} 28778.6p 0
+ 28893.7p 0 28918.7p {vdd} 29543.5p {vdd} 29568.5p 0
+ 29683.4p 0 29708.4p {vdd} 30335.1p {vdd} 30360.1p 0
+ 30475.2p 0 30500.2p {vdd} 31128.9p {vdd} 31153.9p 0
+ 31268.9p 0 31293.9p {vdd} 31924.5p {vdd} 31949.5p 0
+ 32064.5p 0 32089.5p {vdd} 32722.1p {vdd} 32747.1p 0
+ 32862.1p 0 32887.1p {vdd} 33521.6p {vdd} 33546.6p 0
+ 33661.6p 0 33686.6p {vdd} 34323.1p {vdd} 34348.1p 0
+ 34463.1p 0 34488.1p {vdd} 35126.5p {vdd} 35151.5p 0
+ 35266.6p 0 35291.6p {vdd} 35932.0p {vdd} 35957.0p 0
+ 36072.0p 0 36097.0p {vdd} 36739.3p {vdd} 36764.3p 0
+ 36879.3p 0 36904.3p {vdd} 37548.6p {vdd} 37573.6p 0
+ 37688.6p 0 37713.6p {vdd} 38359.8p {vdd} 38384.8p 0
+ 38499.8p 0 38524.8p {vdd} 39173.0p {vdd} 39198.0p 0
+ 39313.0p 0 39338.0p {vdd} 39988.1p {vdd} 40013.1p 0
+ 40128.2p 0 40153.2p {vdd} 40805.3p {vdd} 40830.3p 0
+ 40945.2p 0 40970.2p {vdd} 41624.2p {vdd} 41649.2p 0
+ 41764.3p 0 41789.3p {vdd} 42445.3p {vdd} 42470.3p 0
+ 42585.3p 0 42610.3p {vdd} 43268.2p {vdd} 43293.2p 0
+ 43408.2p 0 43433.2p {vdd} 44093.1p {vdd} 44118.1p 0
+ 44233.1p 0 44258.1p {vdd} 44919.9p {vdd} 44944.9p 0
+ 45059.9p 0 45084.9p {vdd} 45748.7p {vdd} 45773.7p 0
+ 45888.7p 0 45913.7p {vdd} 46579.4p {vdd} 46604.4p 0
+ 46719.5p 0 46744.5p {vdd} 47412.2p {vdd} 47437.2p 0
+ 47552.2p 0 47577.2p {vdd} 48246.8p {vdd} 48271.8p 0
+ 48386.8p 0 48411.8p {vdd} 49083.4p {vdd} 49108.4p 0
+ 49223.4p 0 49248.4p {vdd} 49921.9p {vdd} 49946.9p 0
+ 50061.9p 0 50086.9p {vdd} 50762.4p {vdd} 50787.4p 0
+ 50902.4p 0 50927.4p {vdd} 51604.8p {vdd} 51629.8p 0
+ 51744.9p 0 51769.9p {vdd} 52449.3p {vdd} 52474.3p 0
+ 52589.2p 0 52614.2p {vdd} 53295.5p {vdd} 53320.5p 0
+ 53435.6p 0 53460.6p {vdd} 54143.9p {vdd} 54168.9p 0
+ 54283.9p 0 54308.9p {vdd} 54994.1p {vdd} 55019.1p 0
+ 55134.1p 0 55159.1p {vdd} 55846.3p {vdd} 55871.3p 0
+ 55986.3p 0 56011.3p {vdd} 56700.4p {vdd} 56725.4p 0
+ 56840.4p 0 56865.4p {vdd} 57556.5p {vdd} 57581.5p 0
+ 57696.5p 0 57721.5p {vdd} 58414.5p {vdd} 58439.5p 0
+ 58554.6p 0 58579.6p {vdd} 59274.6p {vdd} 59299.6p 0
+ 59414.6p 0 59439.6p {vdd} 60136.5p {vdd} 60161.5p 0
+ 60276.5p 0 60301.5p {vdd} 61000.4p {vdd} 61025.4p 0
+ 61140.4p 0 61165.4p {vdd} 61866.2p {vdd} 61891.2p 0
+ 62006.2p 0 62031.2p {vdd} 62734.0p {vdd} 62759.0p 0
+ 62874.0p 0 62899.0p {vdd} 63603.7p {vdd} 63628.7p 0
+ 63743.8p 0 63768.8p {vdd} 64475.5p {vdd} 64500.5p 0
+ 64615.4p 0 64640.4p {vdd} 65349.0p {vdd} 65374.0p 0
+ 65489.1p 0 65514.1p {vdd} 66224.7p {vdd} 66249.7p 0
+ 66364.7p 0 66389.7p {vdd} 67102.2p {vdd} 67127.2p 0
+ 67242.2p 0 67267.2p {vdd} 67981.7p {vdd} 68006.7p 0
+ 68121.7p 0 68146.7p {vdd} 68863.1p {vdd} 68888.1p 0
+ 69003.1p 0 69028.1p {vdd} 69746.5p {vdd} 69771.5p 0
+ 69886.5p 0 69911.5p {vdd} 70631.8p {vdd} 70656.8p 0
+ 70771.9p 0 70796.9p {vdd} 71519.2p {vdd} 71544.2p 0
+ 71659.2p 0 71684.2p {vdd} 72408.4p {vdd} 72433.4p 0
+ 72548.4p 0 72573.4p {vdd} 73299.6p {vdd} 73324.6p 0
+ 73439.6p 0 73464.6p {vdd} 74192.7p {vdd} 74217.7p 0
+ 74332.7p 0 74357.7p {vdd} 75087.8p {vdd} 75112.8p 0
+ 75227.8p 0 75252.8p {vdd} 75984.8p {vdd} 76009.8p 0
+ 76124.8p 0 76149.8p {vdd} 76883.8p {vdd} 76908.8p 0
+ 77023.8p 0 77048.8p {vdd} 77784.7p {vdd} 77809.7p 0
+ 77924.8p 0 77949.8p {vdd} 78687.7p {vdd} 78712.7p 0
+ 78827.7p 0 78852.7p {vdd} 79592.5p {vdd} 79617.5p 0
+ 79732.5p 0 79757.5p {vdd} 80499.3p {vdd} 80524.3p 0
+ 80639.3p 0 80664.3p {vdd} 81408.0p {vdd} 81433.0p 0
+ 81548.0p 0 81573.0p {vdd} 82318.7p {vdd} 82343.7p 0
+ 82458.7p 0 82483.7p {vdd} 83231.3p {vdd} 83256.3p 0
+ 83371.4p 0 83396.4p {vdd} 84146.0p {vdd} 84171.0p 0
+ 84286.0p 0 84311.0p {vdd} 85062.5p {vdd} 85087.5p 0
+ 85202.5p 0 85227.5p {vdd} 85981.0p {vdd} 86006.0p 0
+ 86121.0p 0 86146.0p {vdd} 86901.4p {vdd} 86926.4p 0
+ 87041.4p 0 87066.4p {vdd} 87823.8p {vdd} 87848.8p 0
+ 87963.8p 0 87988.8p {vdd} 88748.1p {vdd} 88773.1p 0
+ 88888.1p 0 88913.1p {vdd} 89674.4p {vdd} 89699.4p 0
+ 89814.4p 0 89839.4p {vdd} 90602.6p {vdd} 90627.6p 0
+ 90742.7p 0 90767.7p {vdd} 91532.9p {vdd} 91557.9p 0
+ 91672.9p 0 91697.9p {vdd} 92465.0p {vdd} 92490.0p 0
+ 92605.0p 0 92630.0p {vdd} 93399.1p {vdd} 93424.1p 0
+ 93539.1p 0 93564.1p {vdd} 94335.1p {vdd} 94360.1p 0
+ 94475.1p 0 94500.1p {vdd} 95273.1p {vdd} 95298.1p 0
+ 95413.1p 0 95438.1p {vdd} 96213.0p {vdd} 96238.0p 0
+ 96353.1p 0 96378.1p {vdd} 97155.0p {vdd} 97180.0p 0
+ 97295.0p 0 97320.0p {vdd} 98098.8p {vdd} 98123.8p 0
+ 98238.8p 0 98263.8p {vdd} 99044.6p {vdd} 99069.6p 0
+ 99184.6p 0 99209.6p {vdd} 99992.3p {vdd} 100017.3p 0
+ 100132.3p 0 100157.3p {vdd} 100942.0p {vdd} 100967.0p 0
+ 101082.0p 0 101107.0p {vdd} 101893.6p {vdd} 101918.6p 0
+ 102033.6p 0 102058.6p {vdd} 102847.2p {vdd} 102872.2p 0
+ 102987.2p 0 103012.2p {vdd} 103802.7p {vdd} 103827.7p 0
+ 103942.8p 0 103967.8p {vdd} 104760.3p {vdd} 104785.3p 0
+ 104900.3p 0 104925.3p {vdd} 105719.7p {vdd} 105744.7p 0
+ 105859.7p 0 105884.7p {vdd} 106681.1p {vdd} 106706.1p 0
+ 106821.1p 0 106846.1p {vdd} 107644.4p {vdd} 107669.4p 0
+ 107784.4p 0 107809.4p {vdd} 108609.7p {vdd} 108634.7p 0
+ 108749.7p 0 108774.7p {vdd} 109576.9p {vdd} 109601.9p 0
+ 109717.0p 0 109742.0p {vdd} 110546.2p {vdd} 110571.2p 0
+ 110686.1p 0 110711.1p {vdd} 111517.2p {vdd} 111542.2p 0
+ 111657.3p 0 111682.3p {vdd} 112490.4p {vdd} 112515.4p 0
+ 112630.4p 0 112655.4p {vdd} 113465.4p {vdd} 113490.4p 0
+ 113605.4p 0 113630.4p {vdd} 114442.4p {vdd} 114467.4p 0
+ 114582.4p 0 114607.4p {vdd} 115421.3p {vdd} 115446.3p 0
+ 115561.3p 0 115586.3p {vdd} 116402.2p {vdd} 116427.2p 0
+ 116542.2p 0 116567.2p {vdd} 117385.0p {vdd} 117410.0p 0
+ 117525.1p 0 117550.1p {vdd} 118369.9p {vdd} 118394.9p 0
+ 118509.9p 0 118534.9p {vdd} 119356.6p {vdd} 119381.6p 0
+ 119496.6p 0 119521.6p {vdd} 120345.3p {vdd} 120370.3p 0
+ 120485.3p 0 120510.3p {vdd} 121335.9p {vdd} 121360.9p 0
+ 121475.9p 0 121500.9p {vdd} 122328.5p {vdd} 122353.5p 0
+ 122468.5p 0 122493.5p {vdd} 123323.0p {vdd} 123348.0p 0
+ 123463.1p 0 123488.1p {vdd} 124319.6p {vdd} 124344.6p 0
+ 124459.5p 0 124484.5p {vdd} 125317.9p {vdd} 125342.9p 0
+ 125458.0p 0 125483.0p {vdd} 126318.4p {vdd} 126343.4p 0
+ 126458.4p 0 126483.4p {vdd} 127320.7p {vdd} 127345.7p 0
+ 127460.7p 0 127485.7p {vdd} 128325.0p {vdd} 128350.0p 0
+ 128465.0p 0 128490.0p {vdd} 129331.2p {vdd} 129356.2p 0
+ 129471.2p 0 129496.2p {vdd} 130339.4p {vdd} 130364.4p 0
+ 130479.4p 0 130504.4p {vdd} 131349.5p {vdd} 131374.5p 0
+ 131489.6p 0 131514.6p {vdd} 132361.7p {vdd} 132386.7p 0
+ 132501.7p 0 132526.7p {vdd} 133375.7p {vdd} 133400.7p 0
+ 133515.7p 0 133540.7p {vdd} 134391.7p {vdd} 134416.7p 0
+ 134531.7p 0 134556.7p {vdd} 135409.6p {vdd} 135434.6p 0
+ 135549.6p 0 135574.6p {vdd} 136429.5p {vdd} 136454.5p 0
+ 136569.5p 0 136594.5p {vdd} 137451.3p {vdd} 137476.3p 0
+ 137591.4p 0 137616.4p {vdd} 138475.2p {vdd} 138500.2p 0
+ 138615.1p 0 138640.1p {vdd} 139500.8p {vdd} 139525.8p 0
+ 139640.9p 0 139665.9p {vdd} 140528.6p {vdd} 140553.6p 0
+ 140668.6p 0 140693.6p {vdd} 141558.2p {vdd} 141583.2p 0
+ 141698.2p 0 141723.2p {vdd} 142589.8p {vdd} 142614.8p 0
+ 142729.8p 0 142754.8p {vdd} 143623.3p {vdd} 143648.3p 0
+ 143763.3p 0 143788.3p {vdd} 144658.8p {vdd} 144683.8p 0
+ 144798.8p 0 144823.8p {vdd} 145696.2p {vdd} 145721.2p 0
+ 145836.3p 0 145861.3p {vdd} 146735.7p {vdd} 146760.7p 0
+ 146875.7p 0 146900.7p {vdd} 147777.0p {vdd} 147802.0p 0
+ 147917.0p 0 147942.0p {vdd} 148820.3p {vdd} 148845.3p 0
+ 148960.3p 0 148985.3p {vdd} 149865.5p {vdd} 149890.5p 0
+ 150005.5p 0 150030.5p {vdd} 150912.7p {vdd} 150937.7p 0
+ 151052.7p 0 151077.7p {vdd} 151961.8p {vdd} 151986.8p 0
+ 152101.9p 0 152126.9p {vdd} 153013.0p {vdd} 153038.0p 0
+ 153152.9p 0 153177.9p {vdd} 154065.9p {vdd} 154090.9p 0
+ 154206.0p 0 154231.0p {vdd} 155121.0p {vdd} 155146.0p 0
+ 155261.0p 0 155286.0p {vdd} 156177.9p {vdd} 156202.9p 0
+ 156317.9p 0 156342.9p {vdd} 157236.8p {vdd} 157261.8p 0
+ 157376.8p 0 157401.8p {vdd} 158297.6p {vdd} 158322.6p 0
+ 158437.6p 0 158462.6p {vdd} 159360.4p {vdd} 159385.4p 0
+ 159500.4p 0 159525.4p {vdd} 160425.1p {vdd} 160450.1p 0
+ 160565.2p 0 160590.2p {vdd} 161491.9p {vdd} 161516.9p 0
+ 161631.9p 0 161656.9p {vdd} 162560.5p {vdd} 162585.5p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1368.0p {vdd} 1393.0p 0
+ 2089.5p 0 2114.5p {vdd} 2379.5p {vdd} 2404.5p 0
+ 2811.0p 0 2836.0p {vdd} 3101.0p {vdd} 3126.0p 0
+ 3534.6p 0 3559.6p {vdd} 3824.6p {vdd} 3849.6p 0
+ 4260.0p 0 4285.0p {vdd} 4550.0p {vdd} 4575.0p 0
+ 4987.4p 0 5012.4p {vdd} 5277.4p {vdd} 5302.4p 0
+ 5716.7p 0 5741.7p {vdd} 6006.7p {vdd} 6031.7p 0
+ 6448.0p 0 6473.0p {vdd} 6738.0p {vdd} 6763.0p 0
+ 7181.2p 0 7206.2p {vdd} 7471.2p {vdd} 7496.2p 0
+ 7916.5p 0 7941.5p {vdd} 8206.5p {vdd} 8231.5p 0
+ 8653.6p 0 8678.6p {vdd} 8943.6p {vdd} 8968.6p 0
+ 9392.7p 0 9417.7p {vdd} 9682.7p {vdd} 9707.7p 0
+ 10133.7p 0 10158.7p {vdd} 10423.7p {vdd} 10448.7p 0
+ 10876.7p 0 10901.7p {vdd} 11166.7p {vdd} 11191.7p 0
+ 11621.6p 0 11646.6p {vdd} 11911.6p {vdd} 11936.6p 0
+ 12368.5p 0 12393.5p {vdd} 12658.5p {vdd} 12683.5p 0
+ 13117.3p 0 13142.3p {vdd} 13407.3p {vdd} 13432.3p 0
+ 13868.2p 0 13893.2p {vdd} 14158.2p {vdd} 14183.2p 0
+ 14620.9p 0 14645.9p {vdd} 14910.9p {vdd} 14935.9p 0
+ 15375.6p 0 15400.6p {vdd} 15665.6p {vdd} 15690.6p 0
+ 16132.2p 0 16157.2p {vdd} 16422.2p {vdd} 16447.2p 0
+ 16890.8p 0 16915.8p {vdd} 17180.8p {vdd} 17205.8p 0
+ 17651.3p 0 17676.3p {vdd} 17941.3p {vdd} 17966.3p 0
+ 18413.9p 0 18438.9p {vdd} 18703.9p {vdd} 18728.9p 0
+ 19178.2p 0 19203.2p {vdd} 19468.2p {vdd} 19493.2p 0
+ 19944.7p 0 19969.7p {vdd} 20234.7p {vdd} 20259.7p 0
+ 20713.0p 0 20738.0p {vdd} 21003.0p {vdd} 21028.0p 0
+ 21483.3p 0 21508.3p {vdd} 21773.3p {vdd} 21798.3p 0
+ 22255.5p 0 22280.5p {vdd} 22545.5p {vdd} 22570.5p 0
+ 23029.7p 0 23054.7p {vdd} 23319.7p {vdd} 23344.7p 0
+ 23805.8p 0 23830.8p {vdd} 24095.8p {vdd} 24120.8p 0
+ 24584.0p 0 24609.0p {vdd} 24874.0p {vdd} 24899.0p 0
+ 25364.0p 0 25389.0p {vdd} 25654.0p {vdd} 25679.0p 0
+ 26146.0p 0 26171.0p {vdd} 26436.0p {vdd} 26461.0p 0
+ 26929.9p 0 26954.9p {vdd} 27219.9p {vdd} 27244.9p 0
+ 27715.8p 0 27740.8p {vdd} 28005.8p {vdd} 28030.8p 0
+ 28503.6p 0 28528.6p {vdd} 28793.6p {vdd} 28818.6p 0
+ 29293.5p 0 29318.5p {vdd} 29583.5p {vdd} 29608.5p 0
+ 30085.1p 0 30110.1p {vdd} 30375.1p {vdd} 30400.1p 0
+ 30878.9p 0 30903.9p {vdd} 31168.9p {vdd} 31193.9p 0
+ 31674.5p 0 31699.5p {vdd} 31964.5p {vdd} 31989.5p 0
+ 32472.1p 0 32497.1p {vdd} 32762.1p {vdd} 32787.1p 0
+ 33271.6p 0 33296.6p {vdd} 33561.6p {vdd} 33586.6p 0
+ 34073.1p 0 34098.1p {vdd} 34363.1p {vdd} 34388.1p 0
+ 34876.5p 0 34901.5p {vdd} 35166.5p {vdd} 35191.5p 0
+ 35682.0p 0 35707.0p {vdd} 35972.0p {vdd} 35997.0p 0
+ 36489.3p 0 36514.3p {vdd} 36779.3p {vdd} 36804.3p 0
+ 37298.6p 0 37323.6p {vdd} 37588.6p {vdd} 37613.6p 0
+ 38109.8p 0 38134.8p {vdd} 38399.8p {vdd} 38424.8p 0
+ 38923.0p 0 38948.0p {vdd} 39213.0p {vdd} 39238.0p 0
+ 39738.1p 0 39763.1p {vdd} 40028.1p {vdd} 40053.1p 0
+ 40555.3p 0 40580.3p {vdd} 40845.3p {vdd} 40870.3p 0
+ 41374.2p 0 41399.2p {vdd} 41664.2p {vdd} 41689.2p 0
+ 42195.3p 0 42220.3p {vdd} 42485.3p {vdd} 42510.3p 0
+ 43018.2p 0 43043.2p {vdd} 43308.2p {vdd} 43333.2p 0
+ 43843.1p 0 43868.1p {vdd} 44133.1p {vdd} 44158.1p 0
+ 44669.9p 0 44694.9p {vdd} 44959.9p {vdd} 44984.9p 0
+ 45498.7p 0 45523.7p {vdd} 45788.7p {vdd} 45813.7p 0
+ 46329.4p 0 46354.4p {vdd} 46619.4p {vdd} 46644.4p 0
+ 47162.2p 0 47187.2p {vdd} 47452.2p {vdd} 47477.2p 0
+ 47996.8p 0 48021.8p {vdd} 48286.8p {vdd} 48311.8p 0
+ 48833.4p 0 48858.4p {vdd} 49123.4p {vdd} 49148.4p 0
+ 49671.9p 0 49696.9p {vdd} 49961.9p {vdd} 49986.9p 0
+ 50512.4p 0 50537.4p {vdd} 50802.4p {vdd} 50827.4p 0
+ 51354.8p 0 51379.8p {vdd} 51644.8p {vdd} 51669.8p 0
+ 52199.3p 0 52224.3p {vdd} 52489.3p {vdd} 52514.3p 0
+ 53045.5p 0 53070.5p {vdd} 53335.5p {vdd} 53360.5p 0
+ 53893.9p 0 53918.9p {vdd} 54183.9p {vdd} 54208.9p 0
+ 54744.1p 0 54769.1p {vdd} 55034.1p {vdd} 55059.1p 0
+ 55596.3p 0 55621.3p {vdd} 55886.3p {vdd} 55911.3p 0
+ 56450.4p 0 56475.4p {vdd} 56740.4p {vdd} 56765.4p 0
+ 57306.5p 0 57331.5p {vdd} 57596.5p {vdd} 57621.5p 0
+ 58164.5p 0 58189.5p {vdd} 58454.5p {vdd} 58479.5p 0
+ 59024.6p 0 59049.6p {vdd} 59314.6p {vdd} 59339.6p 0
+ 59886.5p 0 59911.5p {vdd} 60176.5p {vdd} 60201.5p 0
+ 60750.4p 0 60775.4p {vdd} 61040.4p {vdd} 61065.4p 0
+ 61616.2p 0 61641.2p {vdd} 61906.2p {vdd} 61931.2p 0
+ 62484.0p 0 62509.0p {vdd} 62774.0p {vdd} 62799.0p 0
+ 63353.7p 0 63378.7p {vdd} 63643.7p {vdd} 63668.7p 0
+ 64225.5p 0 64250.5p {vdd} 64515.5p {vdd} 64540.5p 0
+ 65099.0p 0 65124.0p {vdd} 65389.0p {vdd} 65414.0p 0
+ 65974.7p 0 65999.7p {vdd} 66264.7p {vdd} 66289.7p 0
+ 66852.2p 0 66877.2p {vdd} 67142.2p {vdd} 67167.2p 0
+ 67731.7p 0 67756.7p {vdd} 68021.7p {vdd} 68046.7p 0
+ 68613.1p 0 68638.1p {vdd} 68903.1p {vdd} 68928.1p 0
+ 69496.5p 0 69521.5p {vdd} 69786.5p {vdd} 69811.5p 0
+ 70381.8p 0 70406.8p {vdd} 70671.8p {vdd} 70696.8p 0
+ 71269.2p 0 71294.2p {vdd} 71559.2p {vdd} 71584.2p 0
+ 72158.4p 0 72183.4p {vdd} 72448.4p {vdd} 72473.4p 0
+ 73049.6p 0 73074.6p {vdd} 73339.6p {vdd} 73364.6p 0
+ 73942.7p 0 73967.7p {vdd} 74232.7p {vdd} 74257.7p 0
+ 74837.8p 0 74862.8p {vdd} 75127.8p {vdd} 75152.8p 0
+ 75734.8p 0 75759.8p {vdd} 76024.8p {vdd} 76049.8p 0
+ 76633.8p 0 76658.8p {vdd} 76923.8p {vdd} 76948.8p 0
+ 77534.7p 0 77559.7p {vdd} 77824.7p {vdd} 77849.7p 0
+ 78437.7p 0 78462.7p {vdd} 78727.7p {vdd} 78752.7p 0
+ 79342.5p 0 79367.5p {vdd} 79632.5p {vdd} 79657.5p 0
+ 80249.3p 0 80274.3p {vdd} 80539.3p {vdd} 80564.3p 0
+ 81158.0p 0 81183.0p {vdd} 81448.0p {vdd} 81473.0p 0
+ 82068.7p 0 82093.7p {vdd} 82358.7p {vdd} 82383.7p 0
+ 82981.3p 0 83006.3p {vdd} 83271.3p {vdd} 83296.3p 0
+ 83896.0p 0 83921.0p {vdd} 84186.0p {vdd} 84211.0p 0
+ 84812.5p 0 84837.5p {vdd} 85102.5p {vdd} 85127.5p 0
+ 85731.0p 0 85756.0p {vdd} 86021.0p {vdd} 86046.0p 0
+ 86651.4p 0 86676.4p {vdd} 86941.4p {vdd} 86966.4p 0
+ 87573.8p 0 87598.8p {vdd} 87863.8p {vdd} 87888.8p 0
+ 88498.1p 0 88523.1p {vdd} 88788.1p {vdd} 88813.1p 0
+ 89424.4p 0 89449.4p {vdd} 89714.4p {vdd} 89739.4p 0
+ 90352.6p 0 90377.6p {vdd} 90642.6p {vdd} 90667.6p 0
+ 91282.9p 0 91307.9p {vdd} 91572.9p {vdd} 91597.9p 0
+ 92215.0p 0 92240.0p {vdd} 92505.0p {vdd} 92530.0p 0
+ 93149.1p 0 93174.1p {vdd} 93439.1p {vdd} 93464.1p 0
+ 94085.1p 0 94110.1p {vdd} 94375.1p {vdd} 94400.1p 0
+ 95023.1p 0 95048.1p {vdd} 95313.1p {vdd} 95338.1p 0
+ 95963.0p 0 95988.0p {vdd} 96253.0p {vdd} 96278.0p 0
+ 96905.0p 0 96930.0p {vdd} 97195.0p {vdd} 97220.0p 0
+ 97848.8p 0 97873.8p {vdd} 98138.8p {vdd} 98163.8p 0
+ 98794.6p 0 98819.6p {vdd} 99084.6p {vdd} 99109.6p 0
+ 99742.3p 0 99767.3p {vdd} 100032.3p {vdd} 100057.3p 0
+ 100692.0p 0 100717.0p {vdd} 100982.0p {vdd} 101007.0p 0
+ 101643.6p 0 101668.6p {vdd} 101933.6p {vdd} 101958.6p 0
+ 102597.2p 0 102622.2p {vdd} 102887.2p {vdd} 102912.2p 0
+ 103552.7p 0 103577.7p {vdd} 103842.7p {vdd} 103867.7p 0
+ 104510.3p 0 104535.3p {vdd} 104800.3p {vdd} 104825.3p 0
+ 105469.7p 0 105494.7p {vdd} 105759.7p {vdd} 105784.7p 0
+ 106431.1p 0 106456.1p {vdd} 106721.1p {vdd} 106746.1p 0
+ 107394.4p 0 107419.4p {vdd} 107684.4p {vdd} 107709.4p 0
+ 108359.7p 0 108384.7p {vdd} 108649.7p {vdd} 108674.7p 0
+ 109326.9p 0 109351.9p {vdd} 109616.9p {vdd} 109641.9p 0
+ 110296.2p 0 110321.2p {vdd} 110586.2p {vdd} 110611.2p 0
+ 111267.2p 0 111292.2p {vdd} 111557.2p {vdd} 111582.2p 0
+ 112240.4p 0 112265.4p {vdd} 112530.4p {vdd} 112555.4p 0
+ 113215.4p 0 113240.4p {vdd} 113505.4p {vdd} 113530.4p 0
+ 114192.4p 0 114217.4p {vdd} 114482.4p {vdd} 114507.4p 0
+ 115171.3p 0 115196.3p {vdd} 115461.3p {vdd} 115486.3p 0
+ 116152.2p 0 116177.2p {vdd} 116442.2p {vdd} 116467.2p 0
+ 117135.0p 0 117160.0p {vdd} 117425.0p {vdd} 117450.0p 0
+ 118119.9p 0 118144.9p {vdd} 118409.9p {vdd} 118434.9p 0
+ 119106.6p 0 119131.6p {vdd} 119396.6p {vdd} 119421.6p 0
+ 120095.3p 0 120120.3p {vdd} 120385.3p {vdd} 120410.3p 0
+ 121085.9p 0 121110.9p {vdd} 121375.9p {vdd} 121400.9p 0
+ 122078.5p 0 122103.5p {vdd} 122368.5p {vdd} 122393.5p 0
+ 123073.0p 0 123098.0p {vdd} 123363.0p {vdd} 123388.0p 0
+ 124069.6p 0 124094.6p {vdd} 124359.6p {vdd} 124384.6p 0
+ 125067.9p 0 125092.9p {vdd} 125357.9p {vdd} 125382.9p 0
+ 126068.4p 0 126093.4p {vdd} 126358.4p {vdd} 126383.4p 0
+ 127070.7p 0 127095.7p {vdd} 127360.7p {vdd} 127385.7p 0
+ 128075.0p 0 128100.0p {vdd} 128365.0p {vdd} 128390.0p 0
+ 129081.2p 0 129106.2p {vdd} 129371.2p {vdd} 129396.2p 0
+ 130089.4p 0 130114.4p {vdd} 130379.4p {vdd} 130404.4p 0
+ 131099.5p 0 131124.5p {vdd} 131389.5p {vdd} 131414.5p 0
+ 132111.7p 0 132136.7p {vdd} 132401.7p {vdd} 132426.7p 0
+ 133125.7p 0 133150.7p {vdd} 133415.7p {vdd} 133440.7p 0
+ 134141.7p 0 134166.7p {vdd} 134431.7p {vdd} 134456.7p 0
+ 135159.6p 0 135184.6p {vdd} 135449.6p {vdd} 135474.6p 0
+ 136179.5p 0 136204.5p {vdd} 136469.5p {vdd} 136494.5p 0
+ 137201.3p 0 137226.3p {vdd} 137491.3p {vdd} 137516.3p 0
+ 138225.2p 0 138250.2p {vdd} 138515.2p {vdd} 138540.2p 0
+ 139250.8p 0 139275.8p {vdd} 139540.8p {vdd} 139565.8p 0
+ 140278.6p 0 140303.6p {vdd} 140568.6p {vdd} 140593.6p 0
+ 141308.2p 0 141333.2p {vdd} 141598.2p {vdd} 141623.2p 0
+ 142339.8p 0 142364.8p {vdd} 142629.8p {vdd} 142654.8p 0
+ 143373.3p 0 143398.3p {vdd} 143663.3p {vdd} 143688.3p 0
+ 144408.8p 0 144433.8p {vdd} 144698.8p {vdd} 144723.8p 0
+ 145446.2p 0 145471.2p {vdd} 145736.2p {vdd} 145761.2p 0
+ 146485.7p 0 146510.7p {vdd} 146775.7p {vdd} 146800.7p 0
+ 147527.0p 0 147552.0p {vdd} 147817.0p {vdd} 147842.0p 0
+ 148570.3p 0 148595.3p {vdd} 148860.3p {vdd} 148885.3p 0
+ 149615.5p 0 149640.5p {vdd} 149905.5p {vdd} 149930.5p 0
+ 150662.7p 0 150687.7p {vdd} 150952.7p {vdd} 150977.7p 0
+ 151711.8p 0 151736.8p {vdd} 152001.8p {vdd} 152026.8p 0
+ 152763.0p 0 152788.0p {vdd} 153053.0p {vdd} 153078.0p 0
+ 153815.9p 0 153840.9p {vdd} 154105.9p {vdd} 154130.9p 0
+ 154871.0p 0 154896.0p {vdd} 155161.0p {vdd} 155186.0p 0
+ 155927.9p 0 155952.9p {vdd} 156217.9p {vdd} 156242.9p 0
+ 156986.8p 0 157011.8p {vdd} 157276.8p {vdd} 157301.8p 0
+ 158047.6p 0 158072.6p {vdd} 158337.6p {vdd} 158362.6p 0
+ 159110.4p 0 159135.4p {vdd} 159400.4p {vdd} 159425.4p 0
+ 160175.1p 0 160200.1p {vdd} 160465.1p {vdd} 160490.1p 0
+ 161241.9p 0 161266.9p {vdd} 161531.9p {vdd} 161556.9p 0
+ 162310.5p 0 162335.5p {vdd} 162600.5p {vdd} 162625.5p 0)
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
.tran 20p {vdd < 1.17 ? 119.280e-9 : (vdd > 1.23 ? 164.911e-9 : 136.214e-9)} 0 10p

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
