* TDC quarter-step ramp
* Written by benches/tdc_ramp.py; edit the script and run it with --write.
.options method=trap klu

vdd vdd 0 {vdd}

* The ramp's increment and pair spacing follow the step, so each supply corner has its own sources.
.if (vdd < 1.17)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1538.0p {vdd} 1563.0p 0
+ 2228.0p 0 2253.0p {vdd} 3077.1p {vdd} 3102.1p 0
+ 3267.1p 0 3292.1p {vdd} 4120.7p {vdd} 4145.7p 0
+ 4310.8p 0 4335.8p {vdd} 5168.9p {vdd} 5193.9p 0
+ 5358.9p 0 5383.9p {vdd} 6221.5p {vdd} 6246.5p 0
+ 6411.6p 0 6436.6p {vdd} 7278.7p {vdd} 7303.7p 0
+ 7468.7p 0 7493.7p {vdd} 8340.3p {vdd} 8365.3p 0
+ 8530.3p 0 8555.3p {vdd} 9406.4p {vdd} 9431.4p 0
+ 9596.5p 0 9621.5p {vdd} 10477.1p {vdd} 10502.1p 0
+ 10667.1p 0 10692.1p {vdd} 11552.2p {vdd} 11577.2p 0
+ 11742.3p 0 11767.3p {vdd} 12631.9p {vdd} 12656.9p 0
+ 12821.9p 0 12846.9p {vdd} 13716.0p {vdd} 13741.0p 0
+ 13906.0p 0 13931.0p {vdd} 14804.6p {vdd} 14829.6p 0
+ 14994.7p 0 15019.7p {vdd} 15897.8p {vdd} 15922.8p 0
+ 16087.8p 0 16112.8p {vdd} 16995.4p {vdd} 17020.4p 0
+ 17185.4p 0 17210.4p {vdd} 18097.5p {vdd} 18122.5p 0
+ 18287.6p 0 18312.6p {vdd} 19204.2p {vdd} 19229.2p 0
+ 19394.2p 0 19419.2p {vdd} 20315.3p {vdd} 20340.3p 0
+ 20505.4p 0 20530.4p {vdd} 21431.0p {vdd} 21456.0p 0
+ 21621.0p 0 21646.0p {vdd} 22551.1p {vdd} 22576.1p 0
+ 22741.1p 0 22766.1p {vdd} 23675.7p {vdd} 23700.7p 0
+ 23865.8p 0 23890.8p {vdd} 24804.9p {vdd} 24829.9p 0
+ 24994.9p 0 25019.9p {vdd} 25938.5p {vdd} 25963.5p 0
+ 26128.6p 0 26153.6p {vdd} 27076.7p {vdd} 27101.7p 0
+ 27266.7p 0 27291.7p {vdd} 28219.3p {vdd} 28244.3p 0
+ 28409.3p 0 28434.3p {vdd} 29366.4p {vdd} 29391.4p 0
+ 29556.5p 0 29581.5p {vdd} 30518.1p {vdd} 30543.1p 0
+ 30708.1p 0 30733.1p {vdd} 31674.2p {vdd} 31699.2p 0
+ 31864.3p 0 31889.3p {vdd} 32834.9p {vdd} 32859.9p 0
+ 33024.9p 0 33049.9p {vdd} 34000.0p {vdd} 34025.0p 0
+ 34190.0p 0 34215.0p {vdd} 35169.6p {vdd} 35194.6p 0
+ 35359.7p 0 35384.7p {vdd} 36343.8p {vdd} 36368.8p 0
+ 36533.8p 0 36558.8p {vdd} 37522.4p {vdd} 37547.4p 0
+ 37712.5p 0 37737.5p {vdd} 38705.6p {vdd} 38730.6p 0
+ 38895.6p 0 38920.6p {vdd} 39893.2p {vdd} 39918.2p 0
+ 40083.2p 0 40108.2p {vdd} 41085.3p {vdd} 41110.3p 0
+ 41275.4p 0 41300.4p {vdd} 42282.0p {vdd} 42307.0p 0
+ 42472.0p 0 42497.0p {vdd} 43483.1p {vdd} 43508.1p 0
+ 43673.1p 0 43698.1p {vdd} 44688.7p {vdd} 44713.7p 0
+ 44878.8p 0 44903.8p {vdd} 45898.9p {vdd} 45923.9p 0
+ 46088.9p 0 46113.9p {vdd} 47113.5p {vdd} 47138.5p 0
+ 47303.6p 0 47328.6p {vdd} 48332.7p {vdd} 48357.7p 0
+ 48522.7p 0 48547.7p {vdd} 49556.3p {vdd} 49581.3p 0
+ 49746.3p 0 49771.3p {vdd} 50784.4p {vdd} 50809.4p 0
+ 50974.5p 0 50999.5p {vdd} 52017.1p {vdd} 52042.1p 0
+ 52207.1p 0 52232.1p {vdd} 53254.2p {vdd} 53279.2p 0
+ 53444.3p 0 53469.3p {vdd} 54495.9p {vdd} 54520.9p 0
+ 54685.9p 0 54710.9p {vdd} 55742.0p {vdd} 55767.0p 0
+ 55932.0p 0 55957.0p {vdd} 56992.6p {vdd} 57017.6p 0
+ 57182.7p 0 57207.7p {vdd} 58247.8p {vdd} 58272.8p 0
+ 58437.8p 0 58462.8p {vdd} 59507.4p {vdd} 59532.4p 0
+ 59697.5p 0 59722.5p {vdd} 60771.6p {vdd} 60796.6p 0
+ 60961.6p 0 60986.6p {vdd} 62040.2p {vdd} 62065.2p 0
+ 62230.2p 0 62255.2p {vdd} 63313.3p {vdd} 63338.3p 0
+ 63503.4p 0 63528.4p {vdd} 64591.0p {vdd} 64616.0p 0
+ 64781.0p 0 64806.0p {vdd} 65873.1p {vdd} 65898.1p 0
+ 66063.2p 0 66088.2p {vdd} 67159.8p {vdd} 67184.8p 0
+ 67349.8p 0 67374.8p {vdd} 68450.9p {vdd} 68475.9p 0
+ 68640.9p 0 68665.9p {vdd} 69746.5p {vdd} 69771.5p 0
+ 69936.6p 0 69961.6p {vdd} 71046.7p {vdd} 71071.7p 0
+ 71236.7p 0 71261.7p {vdd} 72351.3p {vdd} 72376.3p 0
+ 72541.3p 0 72566.3p {vdd} 73660.4p {vdd} 73685.4p 0
+ 73850.5p 0 73875.5p {vdd} 74974.1p {vdd} 74999.1p 0
+ 75164.1p 0 75189.1p {vdd} 76292.2p {vdd} 76317.2p 0
+ 76482.3p 0 76507.3p {vdd} 77614.9p {vdd} 77639.9p 0
+ 77804.9p 0 77829.9p {vdd} 78942.0p {vdd} 78967.0p 0
+ 79132.0p 0 79157.0p {vdd} 80273.6p {vdd} 80298.6p 0
+ 80463.7p 0 80488.7p {vdd} 81609.8p {vdd} 81634.8p 0
+ 81799.8p 0 81824.8p {vdd} 82950.4p {vdd} 82975.4p 0
+ 83140.5p 0 83165.5p {vdd} 84295.6p {vdd} 84320.6p 0
+ 84485.6p 0 84510.6p {vdd} 85645.2p {vdd} 85670.2p 0
+ 85835.2p 0 85860.2p {vdd} 86999.3p {vdd} 87024.3p 0
+ 87189.4p 0 87214.4p {vdd} 88358.0p {vdd} 88383.0p 0
+ 88548.0p 0 88573.0p {vdd} 89721.1p {vdd} 89746.1p 0
+ 89911.2p 0 89936.2p {vdd} 91088.8p {vdd} 91113.8p 0
+ 91278.8p 0 91303.8p {vdd} 92460.9p {vdd} 92485.9p 0
+ 92650.9p 0 92675.9p {vdd} 93837.5p {vdd} 93862.5p 0
+ 94027.6p 0 94052.6p {vdd} 95218.7p {vdd} 95243.7p 0
+ 95408.7p 0 95433.7p {vdd} 96604.3p {vdd} 96629.3p 0
+ 96794.4p 0 96819.4p {vdd} 97994.5p {vdd} 98019.5p 0
+ 98184.5p 0 98209.5p {vdd} 99389.1p {vdd} 99414.1p 0
+ 99579.1p 0 99604.1p {vdd} 100788.2p {vdd} 100813.2p 0
+ 100978.3p 0 101003.3p {vdd} 102191.9p {vdd} 102216.9p 0
+ 102381.9p 0 102406.9p {vdd} 103600.0p {vdd} 103625.0p 0
+ 103790.0p 0 103815.0p {vdd} 105012.6p {vdd} 105037.6p 0
+ 105202.7p 0 105227.7p {vdd} 106429.8p {vdd} 106454.8p 0
+ 106619.8p 0 106644.8p {vdd} 107851.4p {vdd} 107876.4p 0
+ 108041.5p 0 108066.5p {vdd} 109277.6p {vdd} 109302.6p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1578.0p {vdd} 1603.0p 0
+ 2617.1p 0 2642.1p {vdd} 3117.1p {vdd} 3142.1p 0
+ 3660.7p 0 3685.7p {vdd} 4160.7p {vdd} 4185.7p 0
+ 4708.9p 0 4733.9p {vdd} 5208.9p {vdd} 5233.9p 0
+ 5761.5p 0 5786.5p {vdd} 6261.5p {vdd} 6286.5p 0
+ 6818.7p 0 6843.7p {vdd} 7318.7p {vdd} 7343.7p 0
+ 7880.3p 0 7905.3p {vdd} 8380.3p {vdd} 8405.3p 0
+ 8946.4p 0 8971.4p {vdd} 9446.4p {vdd} 9471.4p 0
+ 10017.1p 0 10042.1p {vdd} 10517.1p {vdd} 10542.1p 0
+ 11092.2p 0 11117.2p {vdd} 11592.2p {vdd} 11617.2p 0
+ 12171.9p 0 12196.9p {vdd} 12671.9p {vdd} 12696.9p 0
+ 13256.0p 0 13281.0p {vdd} 13756.0p {vdd} 13781.0p 0
+ 14344.6p 0 14369.6p {vdd} 14844.6p {vdd} 14869.6p 0
+ 15437.8p 0 15462.8p {vdd} 15937.8p {vdd} 15962.8p 0
+ 16535.4p 0 16560.4p {vdd} 17035.4p {vdd} 17060.4p 0
+ 17637.5p 0 17662.5p {vdd} 18137.5p {vdd} 18162.5p 0
+ 18744.2p 0 18769.2p {vdd} 19244.2p {vdd} 19269.2p 0
+ 19855.3p 0 19880.3p {vdd} 20355.3p {vdd} 20380.3p 0
+ 20971.0p 0 20996.0p {vdd} 21471.0p {vdd} 21496.0p 0
+ 22091.1p 0 22116.1p {vdd} 22591.1p {vdd} 22616.1p 0
+ 23215.7p 0 23240.7p {vdd} 23715.7p {vdd} 23740.7p 0
+ 24344.9p 0 24369.9p {vdd} 24844.9p {vdd} 24869.9p 0
+ 25478.5p 0 25503.5p {vdd} 25978.5p {vdd} 26003.5p 0
+ 26616.7p 0 26641.7p {vdd} 27116.7p {vdd} 27141.7p 0
+ 27759.3p 0 27784.3p {vdd} 28259.3p {vdd} 28284.3p 0
+ 28906.4p 0 28931.4p {vdd} 29406.4p {vdd} 29431.4p 0
+ 30058.1p 0 30083.1p {vdd} 30558.1p {vdd} 30583.1p 0
+ 31214.2p 0 31239.2p {vdd} 31714.2p {vdd} 31739.2p 0
+ 32374.9p 0 32399.9p {vdd} 32874.9p {vdd} 32899.9p 0
+ 33540.0p 0 33565.0p {vdd} 34040.0p {vdd} 34065.0p 0
+ 34709.6p 0 34734.6p {vdd} 35209.6p {vdd} 35234.6p 0
+ 35883.8p 0 35908.8p {vdd} 36383.8p {vdd} 36408.8p 0
+ 37062.4p 0 37087.4p {vdd} 37562.4p {vdd} 37587.4p 0
+ 38245.6p 0 38270.6p {vdd} 38745.6p {vdd} 38770.6p 0
+ 39433.2p 0 39458.2p {vdd} 39933.2p {vdd} 39958.2p 0
+ 40625.3p 0 40650.3p {vdd} 41125.3p {vdd} 41150.3p 0
+ 41822.0p 0 41847.0p {vdd} 42322.0p {vdd} 42347.0p 0
+ 43023.1p 0 43048.1p {vdd} 43523.1p {vdd} 43548.1p 0
+ 44228.7p 0 44253.7p {vdd} 44728.7p {vdd} 44753.7p 0
+ 45438.9p 0 45463.9p {vdd} 45938.9p {vdd} 45963.9p 0
+ 46653.5p 0 46678.5p {vdd} 47153.5p {vdd} 47178.5p 0
+ 47872.7p 0 47897.7p {vdd} 48372.7p {vdd} 48397.7p 0
+ 49096.3p 0 49121.3p {vdd} 49596.3p {vdd} 49621.3p 0
+ 50324.4p 0 50349.4p {vdd} 50824.4p {vdd} 50849.4p 0
+ 51557.1p 0 51582.1p {vdd} 52057.1p {vdd} 52082.1p 0
+ 52794.2p 0 52819.2p {vdd} 53294.2p {vdd} 53319.2p 0
+ 54035.9p 0 54060.9p {vdd} 54535.9p {vdd} 54560.9p 0
+ 55282.0p 0 55307.0p {vdd} 55782.0p {vdd} 55807.0p 0
+ 56532.6p 0 56557.6p {vdd} 57032.6p {vdd} 57057.6p 0
+ 57787.8p 0 57812.8p {vdd} 58287.8p {vdd} 58312.8p 0
+ 59047.4p 0 59072.4p {vdd} 59547.4p {vdd} 59572.4p 0
+ 60311.6p 0 60336.6p {vdd} 60811.6p {vdd} 60836.6p 0
+ 61580.2p 0 61605.2p {vdd} 62080.2p {vdd} 62105.2p 0
+ 62853.3p 0 62878.3p {vdd} 63353.3p {vdd} 63378.3p 0
+ 64131.0p 0 64156.0p {vdd} 64631.0p {vdd} 64656.0p 0
+ 65413.1p 0 65438.1p {vdd} 65913.1p {vdd} 65938.1p 0
+ 66699.8p 0 66724.8p {vdd} 67199.8p {vdd} 67224.8p 0
+ 67990.9p 0 68015.9p {vdd} 68490.9p {vdd} 68515.9p 0
+ 69286.5p 0 69311.5p {vdd} 69786.5p {vdd} 69811.5p 0
+ 70586.7p 0 70611.7p {vdd} 71086.7p {vdd} 71111.7p 0
+ 71891.3p 0 71916.3p {vdd} 72391.3p {vdd} 72416.3p 0
+ 73200.4p 0 73225.4p {vdd} 73700.4p {vdd} 73725.4p 0
+ 74514.1p 0 74539.1p {vdd} 75014.1p {vdd} 75039.1p 0
+ 75832.2p 0 75857.2p {vdd} 76332.2p {vdd} 76357.2p 0
+ 77154.9p 0 77179.9p {vdd} 77654.9p {vdd} 77679.9p 0
+ 78482.0p 0 78507.0p {vdd} 78982.0p {vdd} 79007.0p 0
+ 79813.6p 0 79838.6p {vdd} 80313.6p {vdd} 80338.6p 0
+ 81149.8p 0 81174.8p {vdd} 81649.8p {vdd} 81674.8p 0
+ 82490.4p 0 82515.4p {vdd} 82990.4p {vdd} 83015.4p 0
+ 83835.6p 0 83860.6p {vdd} 84335.6p {vdd} 84360.6p 0
+ 85185.2p 0 85210.2p {vdd} 85685.2p {vdd} 85710.2p 0
+ 86539.3p 0 86564.3p {vdd} 87039.3p {vdd} 87064.3p 0
+ 87898.0p 0 87923.0p {vdd} 88398.0p {vdd} 88423.0p 0
+ 89261.1p 0 89286.1p {vdd} 89761.1p {vdd} 89786.1p 0
+ 90628.8p 0 90653.8p {vdd} 91128.8p {vdd} 91153.8p 0
+ 92000.9p 0 92025.9p {vdd} 92500.9p {vdd} 92525.9p 0
+ 93377.5p 0 93402.5p {vdd} 93877.5p {vdd} 93902.5p 0
+ 94758.7p 0 94783.7p {vdd} 95258.7p {vdd} 95283.7p 0
+ 96144.3p 0 96169.3p {vdd} 96644.3p {vdd} 96669.3p 0
+ 97534.5p 0 97559.5p {vdd} 98034.5p {vdd} 98059.5p 0
+ 98929.1p 0 98954.1p {vdd} 99429.1p {vdd} 99454.1p 0
+ 100328.2p 0 100353.2p {vdd} 100828.2p {vdd} 100853.2p 0
+ 101731.9p 0 101756.9p {vdd} 102231.9p {vdd} 102256.9p 0
+ 103140.0p 0 103165.0p {vdd} 103640.0p {vdd} 103665.0p 0
+ 104552.6p 0 104577.6p {vdd} 105052.6p {vdd} 105077.6p 0
+ 105969.8p 0 105994.8p {vdd} 106469.8p {vdd} 106494.8p 0
+ 107391.4p 0 107416.4p {vdd} 107891.4p {vdd} 107916.4p 0
+ 108817.6p 0 108842.6p {vdd} 109317.6p {vdd} 109342.6p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1578.0p {vdd} 1603.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1678.0p {vdd} 1703.0p 0)

.elseif (vdd > 1.23)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1328.0p {vdd} 1353.0p 0
+ 1758.0p 0 1783.0p {vdd} 2330.7p {vdd} 2355.7p 0
+ 2470.7p 0 2495.7p {vdd} 3045.4p {vdd} 3070.4p 0
+ 3185.4p 0 3210.4p {vdd} 3762.0p {vdd} 3787.0p 0
+ 3902.1p 0 3927.1p {vdd} 4480.7p {vdd} 4505.7p 0
+ 4620.7p 0 4645.7p {vdd} 5201.2p {vdd} 5226.2p 0
+ 5341.2p 0 5366.2p {vdd} 5923.7p {vdd} 5948.7p 0
+ 6063.7p 0 6088.7p {vdd} 6648.1p {vdd} 6673.1p 0
+ 6788.1p 0 6813.1p {vdd} 7374.5p {vdd} 7399.5p 0
+ 7514.5p 0 7539.5p {vdd} 8102.8p {vdd} 8127.8p 0
+ 8242.9p 0 8267.9p {vdd} 8833.2p {vdd} 8858.2p 0
+ 8973.1p 0 8998.1p {vdd} 9565.3p {vdd} 9590.3p 0
+ 9705.4p 0 9730.4p {vdd} 10299.6p {vdd} 10324.6p 0
+ 10439.6p 0 10464.6p {vdd} 11035.7p {vdd} 11060.7p 0
+ 11175.7p 0 11200.7p {vdd} 11773.8p {vdd} 11798.8p 0
+ 11913.8p 0 11938.8p {vdd} 12513.8p {vdd} 12538.8p 0
+ 12653.8p 0 12678.8p {vdd} 13255.8p {vdd} 13280.8p 0
+ 13395.8p 0 13420.8p {vdd} 13999.7p {vdd} 14024.7p 0
+ 14139.8p 0 14164.8p {vdd} 14745.7p {vdd} 14770.7p 0
+ 14885.7p 0 14910.7p {vdd} 15493.5p {vdd} 15518.5p 0
+ 15633.5p 0 15658.5p {vdd} 16243.3p {vdd} 16268.3p 0
+ 16383.3p 0 16408.3p {vdd} 16995.0p {vdd} 17020.0p 0
+ 17135.0p 0 17160.0p {vdd} 17748.7p {vdd} 17773.7p 0
+ 17888.7p 0 17913.7p {vdd} 18504.3p {vdd} 18529.3p 0
+ 18644.4p 0 18669.4p {vdd} 19262.0p {vdd} 19287.0p 0
+ 19401.9p 0 19426.9p {vdd} 20021.4p {vdd} 20046.4p 0
+ 20161.5p 0 20186.5p {vdd} 20783.0p {vdd} 20808.0p 0
+ 20923.0p 0 20948.0p {vdd} 21546.4p {vdd} 21571.4p 0
+ 21686.4p 0 21711.4p {vdd} 22311.8p {vdd} 22336.8p 0
+ 22451.8p 0 22476.8p {vdd} 23079.1p {vdd} 23104.1p 0
+ 23219.1p 0 23244.1p {vdd} 23848.4p {vdd} 23873.4p 0
+ 23988.4p 0 24013.4p {vdd} 24619.6p {vdd} 24644.6p 0
+ 24759.7p 0 24784.7p {vdd} 25392.9p {vdd} 25417.9p 0
+ 25532.9p 0 25557.9p {vdd} 26168.0p {vdd} 26193.0p 0
+ 26308.0p 0 26333.0p {vdd} 26945.1p {vdd} 26970.1p 0
+ 27085.1p 0 27110.1p {vdd} 27724.1p {vdd} 27749.1p 0
+ 27864.1p 0 27889.1p {vdd} 28505.1p {vdd} 28530.1p 0
+ 28645.1p 0 28670.1p {vdd} 29288.0p {vdd} 29313.0p 0
+ 29428.0p 0 29453.0p {vdd} 30072.9p {vdd} 30097.9p 0
+ 30212.9p 0 30237.9p {vdd} 30859.7p {vdd} 30884.7p 0
+ 30999.8p 0 31024.8p {vdd} 31648.6p {vdd} 31673.6p 0
+ 31788.6p 0 31813.6p {vdd} 32439.3p {vdd} 32464.3p 0
+ 32579.3p 0 32604.3p {vdd} 33232.0p {vdd} 33257.0p 0
+ 33372.0p 0 33397.0p {vdd} 34026.6p {vdd} 34051.6p 0
+ 34166.6p 0 34191.6p {vdd} 34823.2p {vdd} 34848.2p 0
+ 34963.2p 0 34988.2p {vdd} 35621.7p {vdd} 35646.7p 0
+ 35761.8p 0 35786.8p {vdd} 36422.3p {vdd} 36447.3p 0
+ 36562.3p 0 36587.3p {vdd} 37224.7p {vdd} 37249.7p 0
+ 37364.7p 0 37389.7p {vdd} 38029.1p {vdd} 38054.1p 0
+ 38169.1p 0 38194.1p {vdd} 38835.4p {vdd} 38860.4p 0
+ 38975.4p 0 39000.4p {vdd} 39643.7p {vdd} 39668.7p 0
+ 39783.7p 0 39808.7p {vdd} 40453.9p {vdd} 40478.9p 0
+ 40593.9p 0 40618.9p {vdd} 41266.1p {vdd} 41291.1p 0
+ 41406.1p 0 41431.1p {vdd} 42080.2p {vdd} 42105.2p 0
+ 42220.3p 0 42245.3p {vdd} 42896.4p {vdd} 42921.4p 0
+ 43036.4p 0 43061.4p {vdd} 43714.4p {vdd} 43739.4p 0
+ 43854.4p 0 43879.4p {vdd} 44534.4p {vdd} 44559.4p 0
+ 44674.4p 0 44699.4p {vdd} 45356.3p {vdd} 45381.3p 0
+ 45496.3p 0 45521.3p {vdd} 46180.2p {vdd} 46205.2p 0
+ 46320.2p 0 46345.2p {vdd} 47006.0p {vdd} 47031.0p 0
+ 47146.1p 0 47171.1p {vdd} 47833.9p {vdd} 47858.9p 0
+ 47973.8p 0 47998.8p {vdd} 48663.5p {vdd} 48688.5p 0
+ 48803.6p 0 48828.6p {vdd} 49495.3p {vdd} 49520.3p 0
+ 49635.3p 0 49660.3p {vdd} 50328.9p {vdd} 50353.9p 0
+ 50468.9p 0 50493.9p {vdd} 51164.5p {vdd} 51189.5p 0
+ 51304.5p 0 51329.5p {vdd} 52002.0p {vdd} 52027.0p 0
+ 52142.0p 0 52167.0p {vdd} 52841.5p {vdd} 52866.5p 0
+ 52981.5p 0 53006.5p {vdd} 53682.9p {vdd} 53707.9p 0
+ 53823.0p 0 53848.0p {vdd} 54526.4p {vdd} 54551.4p 0
+ 54666.4p 0 54691.4p {vdd} 55371.7p {vdd} 55396.7p 0
+ 55511.7p 0 55536.7p {vdd} 56219.0p {vdd} 56244.0p 0
+ 56359.0p 0 56384.0p {vdd} 57068.2p {vdd} 57093.2p 0
+ 57208.2p 0 57233.2p {vdd} 57919.4p {vdd} 57944.4p 0
+ 58059.4p 0 58084.4p {vdd} 58772.5p {vdd} 58797.5p 0
+ 58912.6p 0 58937.6p {vdd} 59627.7p {vdd} 59652.7p 0
+ 59767.6p 0 59792.6p {vdd} 60484.6p {vdd} 60509.6p 0
+ 60624.7p 0 60649.7p {vdd} 61343.7p {vdd} 61368.7p 0
+ 61483.7p 0 61508.7p {vdd} 62204.6p {vdd} 62229.6p 0
+ 62344.6p 0 62369.6p {vdd} 63067.5p {vdd} 63092.5p 0
+ 63207.5p 0 63232.5p {vdd} 63932.3p {vdd} 63957.3p 0
+ 64072.3p 0 64097.3p {vdd} 64799.1p {vdd} 64824.1p 0
+ 64939.1p 0 64964.1p {vdd} 65667.8p {vdd} 65692.8p 0
+ 65807.9p 0 65832.9p {vdd} 66538.6p {vdd} 66563.6p 0
+ 66678.6p 0 66703.6p {vdd} 67411.2p {vdd} 67436.2p 0
+ 67551.2p 0 67576.2p {vdd} 68285.8p {vdd} 68310.8p 0
+ 68425.8p 0 68450.8p {vdd} 69162.3p {vdd} 69187.3p 0
+ 69302.3p 0 69327.3p {vdd} 70040.8p {vdd} 70065.8p 0
+ 70180.8p 0 70205.8p {vdd} 70921.2p {vdd} 70946.2p 0
+ 71061.3p 0 71086.3p {vdd} 71803.7p {vdd} 71828.7p 0
+ 71943.6p 0 71968.6p {vdd} 72687.9p {vdd} 72712.9p 0
+ 72828.0p 0 72853.0p {vdd} 73574.3p {vdd} 73599.3p 0
+ 73714.3p 0 73739.3p {vdd} 74462.5p {vdd} 74487.5p 0
+ 74602.5p 0 74627.5p {vdd} 75352.7p {vdd} 75377.7p 0
+ 75492.7p 0 75517.7p {vdd} 76244.8p {vdd} 76269.8p 0
+ 76384.8p 0 76409.8p {vdd} 77138.9p {vdd} 77163.9p 0
+ 77278.9p 0 77303.9p {vdd} 78034.9p {vdd} 78059.9p 0
+ 78175.0p 0 78200.0p {vdd} 78933.0p {vdd} 78958.0p 0
+ 79073.0p 0 79098.0p {vdd} 79832.9p {vdd} 79857.9p 0
+ 79972.9p 0 79997.9p {vdd} 80734.8p {vdd} 80759.8p 0
+ 80874.8p 0 80899.8p {vdd} 81638.6p {vdd} 81663.6p 0
+ 81778.6p 0 81803.6p {vdd} 82544.4p {vdd} 82569.4p 0
+ 82684.4p 0 82709.4p {vdd} 83452.1p {vdd} 83477.1p 0
+ 83592.2p 0 83617.2p {vdd} 84361.9p {vdd} 84386.9p 0
+ 84501.8p 0 84526.8p {vdd} 85273.4p {vdd} 85298.4p 0
+ 85413.5p 0 85438.5p {vdd} 86187.1p {vdd} 86212.1p 0
+ 86327.1p 0 86352.1p {vdd} 87102.6p {vdd} 87127.6p 0
+ 87242.6p 0 87267.6p {vdd} 88020.1p {vdd} 88045.1p 0
+ 88160.1p 0 88185.1p {vdd} 88939.5p {vdd} 88964.5p 0
+ 89079.5p 0 89104.5p {vdd} 89860.9p {vdd} 89885.9p 0
+ 90000.9p 0 90025.9p {vdd} 90784.2p {vdd} 90809.2p 0
+ 90924.3p 0 90949.3p {vdd} 91709.6p {vdd} 91734.6p 0
+ 91849.6p 0 91874.6p {vdd} 92636.8p {vdd} 92661.8p 0
+ 92776.8p 0 92801.8p {vdd} 93566.0p {vdd} 93591.0p 0
+ 93706.0p 0 93731.0p {vdd} 94497.1p {vdd} 94522.1p 0
+ 94637.1p 0 94662.1p {vdd} 95430.2p {vdd} 95455.2p 0
+ 95570.2p 0 95595.2p {vdd} 96365.2p {vdd} 96390.2p 0
+ 96505.3p 0 96530.3p {vdd} 97302.3p {vdd} 97327.3p 0
+ 97442.2p 0 97467.2p {vdd} 98241.1p {vdd} 98266.1p 0
+ 98381.2p 0 98406.2p {vdd} 99182.1p {vdd} 99207.1p 0
+ 99322.1p 0 99347.1p {vdd} 100124.9p {vdd} 100149.9p 0
+ 100264.9p 0 100289.9p {vdd} 101069.7p {vdd} 101094.7p 0
+ 101209.7p 0 101234.7p {vdd} 102016.4p {vdd} 102041.4p 0
+ 102156.4p 0 102181.4p {vdd} 102965.1p {vdd} 102990.1p 0
+ 103105.1p 0 103130.1p {vdd} 103915.7p {vdd} 103940.7p 0
+ 104055.8p 0 104080.8p {vdd} 104868.4p {vdd} 104893.4p 0
+ 105008.4p 0 105033.4p {vdd} 105822.9p {vdd} 105847.9p 0
+ 105962.9p 0 105987.9p {vdd} 106779.4p {vdd} 106804.4p 0
+ 106919.4p 0 106944.4p {vdd} 107737.8p {vdd} 107762.8p 0
+ 107877.8p 0 107902.8p {vdd} 108698.2p {vdd} 108723.2p 0
+ 108838.2p 0 108863.2p {vdd} 109660.5p {vdd} 109685.5p 0
+ 109800.5p 0 109825.5p {vdd} 110624.8p {vdd} 110649.8p 0
+ 110764.8p 0 110789.8p {vdd} 111591.0p {vdd} 111616.0p 0
+ 111731.1p 0 111756.1p {vdd} 112559.3p {vdd} 112584.3p 0
+ 112699.3p 0 112724.3p {vdd} 113529.4p {vdd} 113554.4p 0
+ 113669.4p 0 113694.4p {vdd} 114501.5p {vdd} 114526.5p 0
+ 114641.5p 0 114666.5p {vdd} 115475.5p {vdd} 115500.5p 0
+ 115615.5p 0 115640.5p {vdd} 116451.5p {vdd} 116476.5p 0
+ 116591.5p 0 116616.5p {vdd} 117429.4p {vdd} 117454.4p 0
+ 117569.5p 0 117594.5p {vdd} 118409.4p {vdd} 118434.4p 0
+ 118549.4p 0 118574.4p {vdd} 119391.2p {vdd} 119416.2p 0
+ 119531.2p 0 119556.2p {vdd} 120375.0p {vdd} 120400.0p 0
+ 120515.0p 0 120540.0p {vdd} 121360.7p {vdd} 121385.7p 0
+ 121500.7p 0 121525.7p {vdd} 122348.4p {vdd} 122373.4p 0
+ 122488.4p 0 122513.4p {vdd} 123338.0p {vdd} 123363.0p 0
+ 123478.0p 0 123503.0p {vdd} 124329.6p {vdd} 124354.6p 0
+ 124469.6p 0 124494.6p {vdd} 125323.1p {vdd} 125348.1p 0
+ 125463.2p 0 125488.2p {vdd} 126318.7p {vdd} 126343.7p 0
+ 126458.7p 0 126483.7p {vdd} 127316.1p {vdd} 127341.1p 0
+ 127456.1p 0 127481.1p {vdd} 128315.5p {vdd} 128340.5p 0
+ 128455.5p 0 128480.5p {vdd} 129316.8p {vdd} 129341.8p 0
+ 129456.8p 0 129481.8p {vdd} 130320.1p {vdd} 130345.1p 0
+ 130460.1p 0 130485.1p {vdd} 131325.3p {vdd} 131350.3p 0
+ 131465.4p 0 131490.4p {vdd} 132332.6p {vdd} 132357.6p 0
+ 132472.5p 0 132497.5p {vdd} 133341.6p {vdd} 133366.6p 0
+ 133481.7p 0 133506.7p {vdd} 134352.8p {vdd} 134377.8p 0
+ 134492.8p 0 134517.8p {vdd} 135365.8p {vdd} 135390.8p 0
+ 135505.8p 0 135530.8p {vdd} 136380.8p {vdd} 136405.8p 0
+ 136520.8p 0 136545.8p {vdd} 137397.7p {vdd} 137422.7p 0
+ 137537.7p 0 137562.7p {vdd} 138416.6p {vdd} 138441.6p 0
+ 138556.6p 0 138581.6p {vdd} 139437.4p {vdd} 139462.4p 0
+ 139577.5p 0 139602.5p {vdd} 140460.3p {vdd} 140485.3p 0
+ 140600.3p 0 140625.3p {vdd} 141485.0p {vdd} 141510.0p 0
+ 141625.0p 0 141650.0p {vdd} 142511.7p {vdd} 142536.7p 0
+ 142651.7p 0 142676.7p {vdd} 143540.3p {vdd} 143565.3p 0
+ 143680.3p 0 143705.3p {vdd} 144570.9p {vdd} 144595.9p 0
+ 144710.9p 0 144735.9p {vdd} 145603.4p {vdd} 145628.4p 0
+ 145743.5p 0 145768.5p {vdd} 146638.0p {vdd} 146663.0p 0
+ 146777.9p 0 146802.9p {vdd} 147674.3p {vdd} 147699.3p 0
+ 147814.4p 0 147839.4p {vdd} 148712.8p {vdd} 148737.8p 0
+ 148852.8p 0 148877.8p {vdd} 149753.1p {vdd} 149778.1p 0
+ 149893.1p 0 149918.1p {vdd} 150795.4p {vdd} 150820.4p 0
+ 150935.4p 0 150960.4p {vdd} 151839.6p {vdd} 151864.6p 0
+ 151979.6p 0 152004.6p {vdd} 152885.8p {vdd} 152910.8p 0
+ 153025.8p 0 153050.8p {vdd} 153933.9p {vdd} 153958.9p 0
+ 154074.0p 0 154099.0p {vdd} 154984.1p {vdd} 155009.1p 0
+ 155124.1p 0 155149.1p {vdd} 156036.1p {vdd} 156061.1p 0
+ 156176.1p 0 156201.1p {vdd} 157090.1p {vdd} 157115.1p 0
+ 157230.1p 0 157255.1p {vdd} 158146.0p {vdd} 158171.0p 0
+ 158286.0p 0 158311.0p {vdd} 159203.9p {vdd} 159228.9p 0
+ 159343.9p 0 159368.9p {vdd} 160263.7p {vdd} 160288.7p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1368.0p {vdd} 1393.0p 0
+ 2080.7p 0 2105.7p {vdd} 2370.7p {vdd} 2395.7p 0
+ 2795.4p 0 2820.4p {vdd} 3085.4p {vdd} 3110.4p 0
+ 3512.0p 0 3537.0p {vdd} 3802.0p {vdd} 3827.0p 0
+ 4230.7p 0 4255.7p {vdd} 4520.7p {vdd} 4545.7p 0
+ 4951.2p 0 4976.2p {vdd} 5241.2p {vdd} 5266.2p 0
+ 5673.7p 0 5698.7p {vdd} 5963.7p {vdd} 5988.7p 0
+ 6398.1p 0 6423.1p {vdd} 6688.1p {vdd} 6713.1p 0
+ 7124.5p 0 7149.5p {vdd} 7414.5p {vdd} 7439.5p 0
+ 7852.8p 0 7877.8p {vdd} 8142.8p {vdd} 8167.8p 0
+ 8583.2p 0 8608.2p {vdd} 8873.2p {vdd} 8898.2p 0
+ 9315.3p 0 9340.3p {vdd} 9605.3p {vdd} 9630.3p 0
+ 10049.6p 0 10074.6p {vdd} 10339.6p {vdd} 10364.6p 0
+ 10785.7p 0 10810.7p {vdd} 11075.7p {vdd} 11100.7p 0
+ 11523.8p 0 11548.8p {vdd} 11813.8p {vdd} 11838.8p 0
+ 12263.8p 0 12288.8p {vdd} 12553.8p {vdd} 12578.8p 0
+ 13005.8p 0 13030.8p {vdd} 13295.8p {vdd} 13320.8p 0
+ 13749.7p 0 13774.7p {vdd} 14039.7p {vdd} 14064.7p 0
+ 14495.7p 0 14520.7p {vdd} 14785.7p {vdd} 14810.7p 0
+ 15243.5p 0 15268.5p {vdd} 15533.5p {vdd} 15558.5p 0
+ 15993.3p 0 16018.3p {vdd} 16283.3p {vdd} 16308.3p 0
+ 16745.0p 0 16770.0p {vdd} 17035.0p {vdd} 17060.0p 0
+ 17498.7p 0 17523.7p {vdd} 17788.7p {vdd} 17813.7p 0
+ 18254.3p 0 18279.3p {vdd} 18544.3p {vdd} 18569.3p 0
+ 19012.0p 0 19037.0p {vdd} 19302.0p {vdd} 19327.0p 0
+ 19771.4p 0 19796.4p {vdd} 20061.4p {vdd} 20086.4p 0
+ 20533.0p 0 20558.0p {vdd} 20823.0p {vdd} 20848.0p 0
+ 21296.4p 0 21321.4p {vdd} 21586.4p {vdd} 21611.4p 0
+ 22061.8p 0 22086.8p {vdd} 22351.8p {vdd} 22376.8p 0
+ 22829.1p 0 22854.1p {vdd} 23119.1p {vdd} 23144.1p 0
+ 23598.4p 0 23623.4p {vdd} 23888.4p {vdd} 23913.4p 0
+ 24369.6p 0 24394.6p {vdd} 24659.6p {vdd} 24684.6p 0
+ 25142.9p 0 25167.9p {vdd} 25432.9p {vdd} 25457.9p 0
+ 25918.0p 0 25943.0p {vdd} 26208.0p {vdd} 26233.0p 0
+ 26695.1p 0 26720.1p {vdd} 26985.1p {vdd} 27010.1p 0
+ 27474.1p 0 27499.1p {vdd} 27764.1p {vdd} 27789.1p 0
+ 28255.1p 0 28280.1p {vdd} 28545.1p {vdd} 28570.1p 0
+ 29038.0p 0 29063.0p {vdd} 29328.0p {vdd} 29353.0p 0
+ 29822.9p 0 29847.9p {vdd} 30112.9p {vdd} 30137.9p 0
+ 30609.7p 0 30634.7p {vdd} 30899.7p {vdd} 30924.7p 0
+ 31398.6p 0 31423.6p {vdd} 31688.6p {vdd} 31713.6p 0
+ 32189.3p 0 32214.3p {vdd} 32479.3p {vdd} 32504.3p 0
+ 32982.0p 0 33007.0p {vdd} 33272.0p {vdd} 33297.0p 0
+ 33776.6p 0 33801.6p {vdd} 34066.6p {vdd} 34091.6p 0
+ 34573.2p 0 34598.2p {vdd} 34863.2p {vdd} 34888.2p 0
+ 35371.7p 0 35396.7p {vdd} 35661.7p {vdd} 35686.7p 0
+ 36172.3p 0 36197.3p {vdd} 36462.3p {vdd} 36487.3p 0
+ 36974.7p 0 36999.7p {vdd} 37264.7p {vdd} 37289.7p 0
+ 37779.1p 0 37804.1p {vdd} 38069.1p {vdd} 38094.1p 0
+ 38585.4p 0 38610.4p {vdd} 38875.4p {vdd} 38900.4p 0
+ 39393.7p 0 39418.7p {vdd} 39683.7p {vdd} 39708.7p 0
+ 40203.9p 0 40228.9p {vdd} 40493.9p {vdd} 40518.9p 0
+ 41016.1p 0 41041.1p {vdd} 41306.1p {vdd} 41331.1p 0
+ 41830.2p 0 41855.2p {vdd} 42120.2p {vdd} 42145.2p 0
+ 42646.4p 0 42671.4p {vdd} 42936.4p {vdd} 42961.4p 0
+ 43464.4p 0 43489.4p {vdd} 43754.4p {vdd} 43779.4p 0
+ 44284.4p 0 44309.4p {vdd} 44574.4p {vdd} 44599.4p 0
+ 45106.3p 0 45131.3p {vdd} 45396.3p {vdd} 45421.3p 0
+ 45930.2p 0 45955.2p {vdd} 46220.2p {vdd} 46245.2p 0
+ 46756.0p 0 46781.0p {vdd} 47046.0p {vdd} 47071.0p 0
+ 47583.9p 0 47608.9p {vdd} 47873.9p {vdd} 47898.9p 0
+ 48413.5p 0 48438.5p {vdd} 48703.5p {vdd} 48728.5p 0
+ 49245.3p 0 49270.3p {vdd} 49535.3p {vdd} 49560.3p 0
+ 50078.9p 0 50103.9p {vdd} 50368.9p {vdd} 50393.9p 0
+ 50914.5p 0 50939.5p {vdd} 51204.5p {vdd} 51229.5p 0
+ 51752.0p 0 51777.0p {vdd} 52042.0p {vdd} 52067.0p 0
+ 52591.5p 0 52616.5p {vdd} 52881.5p {vdd} 52906.5p 0
+ 53432.9p 0 53457.9p {vdd} 53722.9p {vdd} 53747.9p 0
+ 54276.4p 0 54301.4p {vdd} 54566.4p {vdd} 54591.4p 0
+ 55121.7p 0 55146.7p {vdd} 55411.7p {vdd} 55436.7p 0
+ 55969.0p 0 55994.0p {vdd} 56259.0p {vdd} 56284.0p 0
+ 56818.2p 0 56843.2p {vdd} 57108.2p {vdd} 57133.2p 0
+ 57669.4p 0 57694.4p {vdd} 57959.4p {vdd} 57984.4p 0
+ 58522.5p 0 58547.5p {vdd} 58812.5p {vdd} 58837.5p 0
+ 59377.7p 0 59402.7p {vdd} 59667.7p {vdd} 59692.7p 0
+ 60234.6p 0 60259.6p {vdd} 60524.6p {vdd} 60549.6p 0
+ 61093.7p 0 61118.7p {vdd} 61383.7p {vdd} 61408.7p 0
+ 61954.6p 0 61979.6p {vdd} 62244.6p {vdd} 62269.6p 0
+ 62817.5p 0 62842.5p {vdd} 63107.5p {vdd} 63132.5p 0
+ 63682.3p 0 63707.3p {vdd} 63972.3p {vdd} 63997.3p 0
+ 64549.1p 0 64574.1p {vdd} 64839.1p {vdd} 64864.1p 0
+ 65417.8p 0 65442.8p {vdd} 65707.8p {vdd} 65732.8p 0
+ 66288.6p 0 66313.6p {vdd} 66578.6p {vdd} 66603.6p 0
+ 67161.2p 0 67186.2p {vdd} 67451.2p {vdd} 67476.2p 0
+ 68035.8p 0 68060.8p {vdd} 68325.8p {vdd} 68350.8p 0
+ 68912.3p 0 68937.3p {vdd} 69202.3p {vdd} 69227.3p 0
+ 69790.8p 0 69815.8p {vdd} 70080.8p {vdd} 70105.8p 0
+ 70671.2p 0 70696.2p {vdd} 70961.2p {vdd} 70986.2p 0
+ 71553.7p 0 71578.7p {vdd} 71843.7p {vdd} 71868.7p 0
+ 72437.9p 0 72462.9p {vdd} 72727.9p {vdd} 72752.9p 0
+ 73324.3p 0 73349.3p {vdd} 73614.3p {vdd} 73639.3p 0
+ 74212.5p 0 74237.5p {vdd} 74502.5p {vdd} 74527.5p 0
+ 75102.7p 0 75127.7p {vdd} 75392.7p {vdd} 75417.7p 0
+ 75994.8p 0 76019.8p {vdd} 76284.8p {vdd} 76309.8p 0
+ 76888.9p 0 76913.9p {vdd} 77178.9p {vdd} 77203.9p 0
+ 77784.9p 0 77809.9p {vdd} 78074.9p {vdd} 78099.9p 0
+ 78683.0p 0 78708.0p {vdd} 78973.0p {vdd} 78998.0p 0
+ 79582.9p 0 79607.9p {vdd} 79872.9p {vdd} 79897.9p 0
+ 80484.8p 0 80509.8p {vdd} 80774.8p {vdd} 80799.8p 0
+ 81388.6p 0 81413.6p {vdd} 81678.6p {vdd} 81703.6p 0
+ 82294.4p 0 82319.4p {vdd} 82584.4p {vdd} 82609.4p 0
+ 83202.1p 0 83227.1p {vdd} 83492.1p {vdd} 83517.1p 0
+ 84111.9p 0 84136.9p {vdd} 84401.9p {vdd} 84426.9p 0
+ 85023.4p 0 85048.4p {vdd} 85313.4p {vdd} 85338.4p 0
+ 85937.1p 0 85962.1p {vdd} 86227.1p {vdd} 86252.1p 0
+ 86852.6p 0 86877.6p {vdd} 87142.6p {vdd} 87167.6p 0
+ 87770.1p 0 87795.1p {vdd} 88060.1p {vdd} 88085.1p 0
+ 88689.5p 0 88714.5p {vdd} 88979.5p {vdd} 89004.5p 0
+ 89610.9p 0 89635.9p {vdd} 89900.9p {vdd} 89925.9p 0
+ 90534.2p 0 90559.2p {vdd} 90824.2p {vdd} 90849.2p 0
+ 91459.6p 0 91484.6p {vdd} 91749.6p {vdd} 91774.6p 0
+ 92386.8p 0 92411.8p {vdd} 92676.8p {vdd} 92701.8p 0
+ 93316.0p 0 93341.0p {vdd} 93606.0p {vdd} 93631.0p 0
+ 94247.1p 0 94272.1p {vdd} 94537.1p {vdd} 94562.1p 0
+ 95180.2p 0 95205.2p {vdd} 95470.2p {vdd} 95495.2p 0
+ 96115.2p 0 96140.2p {vdd} 96405.2p {vdd} 96430.2p 0
+ 97052.3p 0 97077.3p {vdd} 97342.3p {vdd} 97367.3p 0
+ 97991.1p 0 98016.1p {vdd} 98281.1p {vdd} 98306.1p 0
+ 98932.1p 0 98957.1p {vdd} 99222.1p {vdd} 99247.1p 0
+ 99874.9p 0 99899.9p {vdd} 100164.9p {vdd} 100189.9p 0
+ 100819.7p 0 100844.7p {vdd} 101109.7p {vdd} 101134.7p 0
+ 101766.4p 0 101791.4p {vdd} 102056.4p {vdd} 102081.4p 0
+ 102715.1p 0 102740.1p {vdd} 103005.1p {vdd} 103030.1p 0
+ 103665.7p 0 103690.7p {vdd} 103955.7p {vdd} 103980.7p 0
+ 104618.4p 0 104643.4p {vdd} 104908.4p {vdd} 104933.4p 0
+ 105572.9p 0 105597.9p {vdd} 105862.9p {vdd} 105887.9p 0
+ 106529.4p 0 106554.4p {vdd} 106819.4p {vdd} 106844.4p 0
+ 107487.8p 0 107512.8p {vdd} 107777.8p {vdd} 107802.8p 0
+ 108448.2p 0 108473.2p {vdd} 108738.2p {vdd} 108763.2p 0
+ 109410.5p 0 109435.5p {vdd} 109700.5p {vdd} 109725.5p 0
+ 110374.8p 0 110399.8p {vdd} 110664.8p {vdd} 110689.8p 0
+ 111341.0p 0 111366.0p {vdd} 111631.0p {vdd} 111656.0p 0
+ 112309.3p 0 112334.3p {vdd} 112599.3p {vdd} 112624.3p 0
+ 113279.4p 0 113304.4p {vdd} 113569.4p {vdd} 113594.4p 0
+ 114251.5p 0 114276.5p {vdd} 114541.5p {vdd} 114566.5p 0
+ 115225.5p 0 115250.5p {vdd} 115515.5p {vdd} 115540.5p 0
+ 116201.5p 0 116226.5p {vdd} 116491.5p {vdd} 116516.5p 0
+ 117179.4p 0 117204.4p {vdd} 117469.4p {vdd} 117494.4p 0
+ 118159.4p 0 118184.4p {vdd} 118449.4p {vdd} 118474.4p 0
+ 119141.2p 0 119166.2p {vdd} 119431.2p {vdd} 119456.2p 0
+ 120125.0p 0 120150.0p {vdd} 120415.0p {vdd} 120440.0p 0
+ 121110.7p 0 121135.7p {vdd} 121400.7p {vdd} 121425.7p 0
+ 122098.4p 0 122123.4p {vdd} 122388.4p {vdd} 122413.4p 0
+ 123088.0p 0 123113.0p {vdd} 123378.0p {vdd} 123403.0p 0
+ 124079.6p 0 124104.6p {vdd} 124369.6p {vdd} 124394.6p 0
+ 125073.1p 0 125098.1p {vdd} 125363.1p {vdd} 125388.1p 0
+ 126068.7p 0 126093.7p {vdd} 126358.7p {vdd} 126383.7p 0
+ 127066.1p 0 127091.1p {vdd} 127356.1p {vdd} 127381.1p 0
+ 128065.5p 0 128090.5p {vdd} 128355.5p {vdd} 128380.5p 0
+ 129066.8p 0 129091.8p {vdd} 129356.8p {vdd} 129381.8p 0
+ 130070.1p 0 130095.1p {vdd} 130360.1p {vdd} 130385.1p 0
+ 131075.3p 0 131100.3p {vdd} 131365.3p {vdd} 131390.3p 0
+ 132082.6p 0 132107.6p {vdd} 132372.6p {vdd} 132397.6p 0
+ 133091.6p 0 133116.6p {vdd} 133381.6p {vdd} 133406.6p 0
+ 134102.8p 0 134127.8p {vdd} 134392.8p {vdd} 134417.8p 0
+ 135115.8p 0 135140.8p {vdd} 135405.8p {vdd} 135430.8p 0
+ 136130.8p 0 136155.8p {vdd} 136420.8p {vdd} 136445.8p 0
+ 137147.7p 0 137172.7p {vdd} 137437.7p {vdd} 137462.7p 0
+ 138166.6p 0 138191.6p {vdd} 138456.6p {vdd} 138481.6p 0
+ 139187.4p 0 139212.4p {vdd} 139477.4p {vdd} 139502.4p 0
+ 140210.3p 0 140235.3p {vdd} 140500.3p {vdd} 140525.3p 0
+ 141235.0p 0 141260.0p {vdd} 141525.0p {vdd} 141550.0p 0
+ 142261.7p 0 142286.7p {vdd} 142551.7p {vdd} 142576.7p 0
+ 143290.3p 0 143315.3p {vdd} 143580.3p {vdd} 143605.3p 0
+ 144320.9p 0 144345.9p {vdd} 144610.9p {vdd} 144635.9p 0
+ 145353.4p 0 145378.4p {vdd} 145643.4p {vdd} 145668.4p 0
+ 146388.0p 0 146413.0p {vdd} 146678.0p {vdd} 146703.0p 0
+ 147424.3p 0 147449.3p {vdd} 147714.3p {vdd} 147739.3p 0
+ 148462.8p 0 148487.8p {vdd} 148752.8p {vdd} 148777.8p 0
+ 149503.1p 0 149528.1p {vdd} 149793.1p {vdd} 149818.1p 0
+ 150545.4p 0 150570.4p {vdd} 150835.4p {vdd} 150860.4p 0
+ 151589.6p 0 151614.6p {vdd} 151879.6p {vdd} 151904.6p 0
+ 152635.8p 0 152660.8p {vdd} 152925.8p {vdd} 152950.8p 0
+ 153683.9p 0 153708.9p {vdd} 153973.9p {vdd} 153998.9p 0
+ 154734.1p 0 154759.1p {vdd} 155024.1p {vdd} 155049.1p 0
+ 155786.1p 0 155811.1p {vdd} 156076.1p {vdd} 156101.1p 0
+ 156840.1p 0 156865.1p {vdd} 157130.1p {vdd} 157155.1p 0
+ 157896.0p 0 157921.0p {vdd} 158186.0p {vdd} 158211.0p 0
+ 158953.9p 0 158978.9p {vdd} 159243.9p {vdd} 159268.9p 0
+ 160013.7p 0 160038.7p {vdd} 160303.7p {vdd} 160328.7p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1368.0p {vdd} 1393.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1468.0p {vdd} 1493.0p 0)

.else
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 1418.0p {vdd} 1443.0p 0
+ 1948.0p 0 1973.0p {vdd} 2642.1p {vdd} 2667.1p 0
+ 2792.1p 0 2817.1p {vdd} 3489.2p {vdd} 3514.2p 0
+ 3639.3p 0 3664.3p {vdd} 4339.4p {vdd} 4364.4p 0
+ 4489.4p 0 4514.4p {vdd} 5192.5p {vdd} 5217.5p 0
+ 5342.6p 0 5367.6p {vdd} 6048.7p {vdd} 6073.7p 0
+ 6198.7p 0 6223.7p {vdd} 6907.8p {vdd} 6932.8p 0
+ 7057.8p 0 7082.8p {vdd} 7769.9p {vdd} 7794.9p 0
+ 7920.0p 0 7945.0p {vdd} 8635.1p {vdd} 8660.1p 0
+ 8785.1p 0 8810.1p {vdd} 9503.2p {vdd} 9528.2p 0
+ 9653.3p 0 9678.3p {vdd} 10374.4p {vdd} 10399.4p 0
+ 10524.4p 0 10549.4p {vdd} 11248.5p {vdd} 11273.5p 0
+ 11398.5p 0 11423.5p {vdd} 12125.6p {vdd} 12150.6p 0
+ 12275.7p 0 12300.7p {vdd} 13005.8p {vdd} 13030.8p 0
+ 13155.8p 0 13180.8p {vdd} 13888.9p {vdd} 13913.9p 0
+ 14038.9p 0 14063.9p {vdd} 14775.0p {vdd} 14800.0p 0
+ 14925.1p 0 14950.1p {vdd} 15664.2p {vdd} 15689.2p 0
+ 15814.2p 0 15839.2p {vdd} 16556.3p {vdd} 16581.3p 0
+ 16706.4p 0 16731.4p {vdd} 17451.5p {vdd} 17476.5p 0
+ 17601.5p 0 17626.5p {vdd} 18349.6p {vdd} 18374.6p 0
+ 18499.6p 0 18524.6p {vdd} 19250.7p {vdd} 19275.7p 0
+ 19400.8p 0 19425.8p {vdd} 20154.9p {vdd} 20179.9p 0
+ 20304.9p 0 20329.9p {vdd} 21062.0p {vdd} 21087.0p 0
+ 21212.1p 0 21237.1p {vdd} 21972.2p {vdd} 21997.2p 0
+ 22122.2p 0 22147.2p {vdd} 22885.3p {vdd} 22910.3p 0
+ 23035.3p 0 23060.3p {vdd} 23801.4p {vdd} 23826.4p 0
+ 23951.5p 0 23976.5p {vdd} 24720.6p {vdd} 24745.6p 0
+ 24870.6p 0 24895.6p {vdd} 25642.7p {vdd} 25667.7p 0
+ 25792.8p 0 25817.8p {vdd} 26567.9p {vdd} 26592.9p 0
+ 26717.9p 0 26742.9p {vdd} 27496.0p {vdd} 27521.0p 0
+ 27646.0p 0 27671.0p {vdd} 28427.1p {vdd} 28452.1p 0
+ 28577.2p 0 28602.2p {vdd} 29361.3p {vdd} 29386.3p 0
+ 29511.3p 0 29536.3p {vdd} 30298.4p {vdd} 30323.4p 0
+ 30448.5p 0 30473.5p {vdd} 31238.6p {vdd} 31263.6p 0
+ 31388.6p 0 31413.6p {vdd} 32181.7p {vdd} 32206.7p 0
+ 32331.7p 0 32356.7p {vdd} 33127.8p {vdd} 33152.8p 0
+ 33277.9p 0 33302.9p {vdd} 34077.0p {vdd} 34102.0p 0
+ 34227.0p 0 34252.0p {vdd} 35029.1p {vdd} 35054.1p 0
+ 35179.1p 0 35204.1p {vdd} 35984.2p {vdd} 36009.2p 0
+ 36134.3p 0 36159.3p {vdd} 36942.4p {vdd} 36967.4p 0
+ 37092.4p 0 37117.4p {vdd} 37903.5p {vdd} 37928.5p 0
+ 38053.6p 0 38078.6p {vdd} 38867.7p {vdd} 38892.7p 0
+ 39017.7p 0 39042.7p {vdd} 39834.8p {vdd} 39859.8p 0
+ 39984.8p 0 40009.8p {vdd} 40804.9p {vdd} 40829.9p 0
+ 40955.0p 0 40980.0p {vdd} 41778.1p {vdd} 41803.1p 0
+ 41928.1p 0 41953.1p {vdd} 42754.2p {vdd} 42779.2p 0
+ 42904.3p 0 42929.3p {vdd} 43733.4p {vdd} 43758.4p 0
+ 43883.4p 0 43908.4p {vdd} 44715.5p {vdd} 44740.5p 0
+ 44865.5p 0 44890.5p {vdd} 45700.6p {vdd} 45725.6p 0
+ 45850.7p 0 45875.7p {vdd} 46688.8p {vdd} 46713.8p 0
+ 46838.8p 0 46863.8p {vdd} 47679.9p {vdd} 47704.9p 0
+ 47830.0p 0 47855.0p {vdd} 48674.1p {vdd} 48699.1p 0
+ 48824.1p 0 48849.1p {vdd} 49671.2p {vdd} 49696.2p 0
+ 49821.2p 0 49846.2p {vdd} 50671.3p {vdd} 50696.3p 0
+ 50821.4p 0 50846.4p {vdd} 51674.5p {vdd} 51699.5p 0
+ 51824.5p 0 51849.5p {vdd} 52680.6p {vdd} 52705.6p 0
+ 52830.7p 0 52855.7p {vdd} 53689.8p {vdd} 53714.8p 0
+ 53839.8p 0 53864.8p {vdd} 54701.9p {vdd} 54726.9p 0
+ 54851.9p 0 54876.9p {vdd} 55717.0p {vdd} 55742.0p 0
+ 55867.1p 0 55892.1p {vdd} 56735.2p {vdd} 56760.2p 0
+ 56885.2p 0 56910.2p {vdd} 57756.3p {vdd} 57781.3p 0
+ 57906.3p 0 57931.3p {vdd} 58780.4p {vdd} 58805.4p 0
+ 58930.5p 0 58955.5p {vdd} 59807.6p {vdd} 59832.6p 0
+ 59957.6p 0 59982.6p {vdd} 60837.7p {vdd} 60862.7p 0
+ 60987.8p 0 61012.8p {vdd} 61870.9p {vdd} 61895.9p 0
+ 62020.9p 0 62045.9p {vdd} 62907.0p {vdd} 62932.0p 0
+ 63057.0p 0 63082.0p {vdd} 63946.1p {vdd} 63971.1p 0
+ 64096.2p 0 64121.2p {vdd} 64988.3p {vdd} 65013.3p 0
+ 65138.3p 0 65163.3p {vdd} 66033.4p {vdd} 66058.4p 0
+ 66183.5p 0 66208.5p {vdd} 67081.6p {vdd} 67106.6p 0
+ 67231.6p 0 67256.6p {vdd} 68132.7p {vdd} 68157.7p 0
+ 68282.7p 0 68307.7p {vdd} 69186.8p {vdd} 69211.8p 0
+ 69336.9p 0 69361.9p {vdd} 70244.0p {vdd} 70269.0p 0
+ 70394.0p 0 70419.0p {vdd} 71304.1p {vdd} 71329.1p 0
+ 71454.2p 0 71479.2p {vdd} 72367.3p {vdd} 72392.3p 0
+ 72517.3p 0 72542.3p {vdd} 73433.4p {vdd} 73458.4p 0
+ 73583.4p 0 73608.4p {vdd} 74502.5p {vdd} 74527.5p 0
+ 74652.6p 0 74677.6p {vdd} 75574.7p {vdd} 75599.7p 0
+ 75724.7p 0 75749.7p {vdd} 76649.8p {vdd} 76674.8p 0
+ 76799.9p 0 76824.9p {vdd} 77728.0p {vdd} 77753.0p 0
+ 77878.0p 0 77903.0p {vdd} 78809.1p {vdd} 78834.1p 0
+ 78959.1p 0 78984.1p {vdd} 79893.2p {vdd} 79918.2p 0
+ 80043.3p 0 80068.3p {vdd} 80980.4p {vdd} 81005.4p 0
+ 81130.4p 0 81155.4p {vdd} 82070.5p {vdd} 82095.5p 0
+ 82220.5p 0 82245.5p {vdd} 83163.6p {vdd} 83188.6p 0
+ 83313.7p 0 83338.7p {vdd} 84259.8p {vdd} 84284.8p 0
+ 84409.8p 0 84434.8p {vdd} 85358.9p {vdd} 85383.9p 0
+ 85509.0p 0 85534.0p {vdd} 86461.1p {vdd} 86486.1p 0
+ 86611.1p 0 86636.1p {vdd} 87566.2p {vdd} 87591.2p 0
+ 87716.2p 0 87741.2p {vdd} 88674.3p {vdd} 88699.3p 0
+ 88824.4p 0 88849.4p {vdd} 89785.5p {vdd} 89810.5p 0
+ 89935.5p 0 89960.5p {vdd} 90899.6p {vdd} 90924.6p 0
+ 91049.7p 0 91074.7p {vdd} 92016.8p {vdd} 92041.8p 0
+ 92166.8p 0 92191.8p {vdd} 93136.9p {vdd} 93161.9p 0
+ 93286.9p 0 93311.9p {vdd} 94260.0p {vdd} 94285.0p 0
+ 94410.1p 0 94435.1p {vdd} 95386.2p {vdd} 95411.2p 0
+ 95536.2p 0 95561.2p {vdd} 96515.3p {vdd} 96540.3p 0
+ 96665.4p 0 96690.4p {vdd} 97647.5p {vdd} 97672.5p 0
+ 97797.5p 0 97822.5p {vdd} 98782.6p {vdd} 98807.6p 0
+ 98932.6p 0 98957.6p {vdd} 99920.7p {vdd} 99945.7p 0
+ 100070.8p 0 100095.8p {vdd} 101061.9p {vdd} 101086.9p 0
+ 101211.9p 0 101236.9p {vdd} 102206.0p {vdd} 102231.0p 0
+ 102356.1p 0 102381.1p {vdd} 103353.2p {vdd} 103378.2p 0
+ 103503.2p 0 103528.2p {vdd} 104503.3p {vdd} 104528.3p 0
+ 104653.3p 0 104678.3p {vdd} 105656.4p {vdd} 105681.4p 0
+ 105806.5p 0 105831.5p {vdd} 106812.6p {vdd} 106837.6p 0
+ 106962.6p 0 106987.6p {vdd} 107971.7p {vdd} 107996.7p 0
+ 108121.7p 0 108146.7p {vdd} 109133.8p {vdd} 109158.8p 0
+ 109283.9p 0 109308.9p {vdd} 110299.0p {vdd} 110324.0p 0
+ 110449.0p 0 110474.0p {vdd} 111467.1p {vdd} 111492.1p 0
+ 111617.2p 0 111642.2p {vdd} 112638.3p {vdd} 112663.3p 0
+ 112788.3p 0 112813.3p {vdd} 113812.4p {vdd} 113837.4p 0
+ 113962.4p 0 113987.4p {vdd} 114989.5p {vdd} 115014.5p 0
+ 115139.6p 0 115164.6p {vdd} 116169.7p {vdd} 116194.7p 0
+ 116319.7p 0 116344.7p {vdd} 117352.8p {vdd} 117377.8p 0
+ 117502.9p 0 117527.9p {vdd} 118539.0p {vdd} 118564.0p 0
+ 118689.0p 0 118714.0p {vdd} 119728.1p {vdd} 119753.1p 0
+ 119878.1p 0 119903.1p {vdd} 120920.2p {vdd} 120945.2p 0
+ 121070.3p 0 121095.3p {vdd} 122115.4p {vdd} 122140.4p 0
+ 122265.4p 0 122290.4p {vdd} 123313.5p {vdd} 123338.5p 0
+ 123463.6p 0 123488.6p {vdd} 124514.7p {vdd} 124539.7p 0
+ 124664.7p 0 124689.7p {vdd} 125718.8p {vdd} 125743.8p 0
+ 125868.8p 0 125893.8p {vdd} 126925.9p {vdd} 126950.9p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 1458.0p {vdd} 1483.0p 0
+ 2302.1p 0 2327.1p {vdd} 2682.1p {vdd} 2707.1p 0
+ 3149.2p 0 3174.2p {vdd} 3529.2p {vdd} 3554.2p 0
+ 3999.4p 0 4024.4p {vdd} 4379.4p {vdd} 4404.4p 0
+ 4852.5p 0 4877.5p {vdd} 5232.5p {vdd} 5257.5p 0
+ 5708.7p 0 5733.7p {vdd} 6088.7p {vdd} 6113.7p 0
+ 6567.8p 0 6592.8p {vdd} 6947.8p {vdd} 6972.8p 0
+ 7429.9p 0 7454.9p {vdd} 7809.9p {vdd} 7834.9p 0
+ 8295.1p 0 8320.1p {vdd} 8675.1p {vdd} 8700.1p 0
+ 9163.2p 0 9188.2p {vdd} 9543.2p {vdd} 9568.2p 0
+ 10034.4p 0 10059.4p {vdd} 10414.4p {vdd} 10439.4p 0
+ 10908.5p 0 10933.5p {vdd} 11288.5p {vdd} 11313.5p 0
+ 11785.6p 0 11810.6p {vdd} 12165.6p {vdd} 12190.6p 0
+ 12665.8p 0 12690.8p {vdd} 13045.8p {vdd} 13070.8p 0
+ 13548.9p 0 13573.9p {vdd} 13928.9p {vdd} 13953.9p 0
+ 14435.0p 0 14460.0p {vdd} 14815.0p {vdd} 14840.0p 0
+ 15324.2p 0 15349.2p {vdd} 15704.2p {vdd} 15729.2p 0
+ 16216.3p 0 16241.3p {vdd} 16596.3p {vdd} 16621.3p 0
+ 17111.5p 0 17136.5p {vdd} 17491.5p {vdd} 17516.5p 0
+ 18009.6p 0 18034.6p {vdd} 18389.6p {vdd} 18414.6p 0
+ 18910.7p 0 18935.7p {vdd} 19290.7p {vdd} 19315.7p 0
+ 19814.9p 0 19839.9p {vdd} 20194.9p {vdd} 20219.9p 0
+ 20722.0p 0 20747.0p {vdd} 21102.0p {vdd} 21127.0p 0
+ 21632.2p 0 21657.2p {vdd} 22012.2p {vdd} 22037.2p 0
+ 22545.3p 0 22570.3p {vdd} 22925.3p {vdd} 22950.3p 0
+ 23461.4p 0 23486.4p {vdd} 23841.4p {vdd} 23866.4p 0
+ 24380.6p 0 24405.6p {vdd} 24760.6p {vdd} 24785.6p 0
+ 25302.7p 0 25327.7p {vdd} 25682.7p {vdd} 25707.7p 0
+ 26227.9p 0 26252.9p {vdd} 26607.9p {vdd} 26632.9p 0
+ 27156.0p 0 27181.0p {vdd} 27536.0p {vdd} 27561.0p 0
+ 28087.1p 0 28112.1p {vdd} 28467.1p {vdd} 28492.1p 0
+ 29021.3p 0 29046.3p {vdd} 29401.3p {vdd} 29426.3p 0
+ 29958.4p 0 29983.4p {vdd} 30338.4p {vdd} 30363.4p 0
+ 30898.6p 0 30923.6p {vdd} 31278.6p {vdd} 31303.6p 0
+ 31841.7p 0 31866.7p {vdd} 32221.7p {vdd} 32246.7p 0
+ 32787.8p 0 32812.8p {vdd} 33167.8p {vdd} 33192.8p 0
+ 33737.0p 0 33762.0p {vdd} 34117.0p {vdd} 34142.0p 0
+ 34689.1p 0 34714.1p {vdd} 35069.1p {vdd} 35094.1p 0
+ 35644.2p 0 35669.2p {vdd} 36024.2p {vdd} 36049.2p 0
+ 36602.4p 0 36627.4p {vdd} 36982.4p {vdd} 37007.4p 0
+ 37563.5p 0 37588.5p {vdd} 37943.5p {vdd} 37968.5p 0
+ 38527.7p 0 38552.7p {vdd} 38907.7p {vdd} 38932.7p 0
+ 39494.8p 0 39519.8p {vdd} 39874.8p {vdd} 39899.8p 0
+ 40464.9p 0 40489.9p {vdd} 40844.9p {vdd} 40869.9p 0
+ 41438.1p 0 41463.1p {vdd} 41818.1p {vdd} 41843.1p 0
+ 42414.2p 0 42439.2p {vdd} 42794.2p {vdd} 42819.2p 0
+ 43393.4p 0 43418.4p {vdd} 43773.4p {vdd} 43798.4p 0
+ 44375.5p 0 44400.5p {vdd} 44755.5p {vdd} 44780.5p 0
+ 45360.6p 0 45385.6p {vdd} 45740.6p {vdd} 45765.6p 0
+ 46348.8p 0 46373.8p {vdd} 46728.8p {vdd} 46753.8p 0
+ 47339.9p 0 47364.9p {vdd} 47719.9p {vdd} 47744.9p 0
+ 48334.1p 0 48359.1p {vdd} 48714.1p {vdd} 48739.1p 0
+ 49331.2p 0 49356.2p {vdd} 49711.2p {vdd} 49736.2p 0
+ 50331.3p 0 50356.3p {vdd} 50711.3p {vdd} 50736.3p 0
+ 51334.5p 0 51359.5p {vdd} 51714.5p {vdd} 51739.5p 0
+ 52340.6p 0 52365.6p {vdd} 52720.6p {vdd} 52745.6p 0
+ 53349.8p 0 53374.8p {vdd} 53729.8p {vdd} 53754.8p 0
+ 54361.9p 0 54386.9p {vdd} 54741.9p {vdd} 54766.9p 0
+ 55377.0p 0 55402.0p {vdd} 55757.0p {vdd} 55782.0p 0
+ 56395.2p 0 56420.2p {vdd} 56775.2p {vdd} 56800.2p 0
+ 57416.3p 0 57441.3p {vdd} 57796.3p {vdd} 57821.3p 0
+ 58440.4p 0 58465.4p {vdd} 58820.4p {vdd} 58845.4p 0
+ 59467.6p 0 59492.6p {vdd} 59847.6p {vdd} 59872.6p 0
+ 60497.7p 0 60522.7p {vdd} 60877.7p {vdd} 60902.7p 0
+ 61530.9p 0 61555.9p {vdd} 61910.9p {vdd} 61935.9p 0
+ 62567.0p 0 62592.0p {vdd} 62947.0p {vdd} 62972.0p 0
+ 63606.1p 0 63631.1p {vdd} 63986.1p {vdd} 64011.1p 0
+ 64648.3p 0 64673.3p {vdd} 65028.3p {vdd} 65053.3p 0
+ 65693.4p 0 65718.4p {vdd} 66073.4p {vdd} 66098.4p 0
+ 66741.6p 0 66766.6p {vdd} 67121.6p {vdd} 67146.6p 0
+ 67792.7p 0 67817.7p {vdd} 68172.7p {vdd} 68197.7p 0
+ 68846.8p 0 68871.8p {vdd} 69226.8p {vdd} 69251.8p 0
+ 69904.0p 0 69929.0p {vdd} 70284.0p {vdd} 70309.0p 0
+ 70964.1p 0 70989.1p {vdd} 71344.1p {vdd} 71369.1p 0
+ 72027.3p 0 72052.3p {vdd} 72407.3p {vdd} 72432.3p 0
+ 73093.4p 0 73118.4p {vdd} 73473.4p {vdd} 73498.4p 0
+ 74162.5p 0 74187.5p {vdd} 74542.5p {vdd} 74567.5p 0
+ 75234.7p 0 75259.7p {vdd} 75614.7p {vdd} 75639.7p 0
+ 76309.8p 0 76334.8p {vdd} 76689.8p {vdd} 76714.8p 0
+ 77388.0p 0 77413.0p {vdd} 77768.0p {vdd} 77793.0p 0
+ 78469.1p 0 78494.1p {vdd} 78849.1p {vdd} 78874.1p 0
+ 79553.2p 0 79578.2p {vdd} 79933.2p {vdd} 79958.2p 0
+ 80640.4p 0 80665.4p {vdd} 81020.4p {vdd} 81045.4p 0
+ 81730.5p 0 81755.5p {vdd} 82110.5p {vdd} 82135.5p 0
+ 82823.6p 0 82848.6p {vdd} 83203.6p {vdd} 83228.6p 0
+ 83919.8p 0 83944.8p {vdd} 84299.8p {vdd} 84324.8p 0
+ 85018.9p 0 85043.9p {vdd} 85398.9p {vdd} 85423.9p 0
+ 86121.1p 0 86146.1p {vdd} 86501.1p {vdd} 86526.1p 0
+ 87226.2p 0 87251.2p {vdd} 87606.2p {vdd} 87631.2p 0
+ 88334.3p 0 88359.3p {vdd} 88714.3p {vdd} 88739.3p 0
+ 89445.5p 0 89470.5p {vdd} 89825.5p {vdd} 89850.5p 0
+ 90559.6p 0 90584.6p {vdd} 90939.6p {vdd} 90964.6p 0
+ 91676.8p 0 91701.8p {vdd} 92056.8p {vdd} 92081.8p 0
+ 92796.9p 0 92821.9p {vdd} 93176.9p {vdd} 93201.9p 0
+ 93920.0p 0 93945.0p {vdd} 94300.0p {vdd} 94325.0p 0
+ 95046.2p 0 95071.2p {vdd} 95426.2p {vdd} 95451.2p 0
+ 96175.3p 0 96200.3p {vdd} 96555.3p {vdd} 96580.3p 0
+ 97307.5p 0 97332.5p {vdd} 97687.5p {vdd} 97712.5p 0
+ 98442.6p 0 98467.6p {vdd} 98822.6p {vdd} 98847.6p 0
+ 99580.7p 0 99605.7p {vdd} 99960.7p {vdd} 99985.7p 0
+ 100721.9p 0 100746.9p {vdd} 101101.9p {vdd} 101126.9p 0
+ 101866.0p 0 101891.0p {vdd} 102246.0p {vdd} 102271.0p 0
+ 103013.2p 0 103038.2p {vdd} 103393.2p {vdd} 103418.2p 0
+ 104163.3p 0 104188.3p {vdd} 104543.3p {vdd} 104568.3p 0
+ 105316.4p 0 105341.4p {vdd} 105696.4p {vdd} 105721.4p 0
+ 106472.6p 0 106497.6p {vdd} 106852.6p {vdd} 106877.6p 0
+ 107631.7p 0 107656.7p {vdd} 108011.7p {vdd} 108036.7p 0
+ 108793.8p 0 108818.8p {vdd} 109173.8p {vdd} 109198.8p 0
+ 109959.0p 0 109984.0p {vdd} 110339.0p {vdd} 110364.0p 0
+ 111127.1p 0 111152.1p {vdd} 111507.1p {vdd} 111532.1p 0
+ 112298.3p 0 112323.3p {vdd} 112678.3p {vdd} 112703.3p 0
+ 113472.4p 0 113497.4p {vdd} 113852.4p {vdd} 113877.4p 0
+ 114649.5p 0 114674.5p {vdd} 115029.5p {vdd} 115054.5p 0
+ 115829.7p 0 115854.7p {vdd} 116209.7p {vdd} 116234.7p 0
+ 117012.8p 0 117037.8p {vdd} 117392.8p {vdd} 117417.8p 0
+ 118199.0p 0 118224.0p {vdd} 118579.0p {vdd} 118604.0p 0
+ 119388.1p 0 119413.1p {vdd} 119768.1p {vdd} 119793.1p 0
+ 120580.2p 0 120605.2p {vdd} 120960.2p {vdd} 120985.2p 0
+ 121775.4p 0 121800.4p {vdd} 122155.4p {vdd} 122180.4p 0
+ 122973.5p 0 122998.5p {vdd} 123353.5p {vdd} 123378.5p 0
+ 124174.7p 0 124199.7p {vdd} 124554.7p {vdd} 124579.7p 0
+ 125378.8p 0 125403.8p {vdd} 125758.8p {vdd} 125783.8p 0
+ 126585.9p 0 126610.9p {vdd} 126965.9p {vdd} 126990.9p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 1458.0p {vdd} 1483.0p 0)
vcal cal_src 0 pwl(0 {vdd} 1558.0p {vdd} 1583.0p 0)

.endif
.tran 20p {vdd < 1.17 ? 113.218e-9 : (vdd > 1.23 ? 162.614e-9 : 129.986e-9)} 0 10p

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
