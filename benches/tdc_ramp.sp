* TDC half-step ramp
* Written by benches/tdc_ramp.py; edit the script and run it with --write.
* The looser vntol and abstol cut the Newton iterations by a tenth and left every code of a 40-pair
* ramp at tt unchanged. A 20 ps maximum time step moved 7 of those 40 codes, so it stays at 10 ps.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {vdd}

* The ramp's increment and pair spacing follow the step, so each supply corner has its own sources.
.if (vdd < 1.17)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 4566.7p {vdd} 4591.7p 0
+ 8733.3p 0 8758.3p {vdd} 12900.0p {vdd} 12925.0p 0
+ 17066.7p 0 17091.7p {vdd} 21233.4p {vdd} 21258.4p 0
+ 25400.0p 0 25425.0p {vdd} 29566.7p {vdd} 29591.7p 0
+ 33733.3p 0 33758.3p {vdd} 37900.0p {vdd} 37925.0p 0
+ 42066.7p 0 42091.7p {vdd} 46233.4p {vdd} 46258.4p 0
+ 50400.0p 0 50425.0p {vdd} 54566.7p {vdd} 54591.7p 0
+ 58733.3p 0 58758.3p {vdd} 62900.0p {vdd} 62925.0p 0
+ 67066.7p 0 67091.7p {vdd} 71233.4p {vdd} 71258.4p 0
+ 75400.0p 0 75425.0p {vdd} 79566.7p {vdd} 79591.7p 0
+ 83733.3p 0 83758.3p {vdd} 87900.0p {vdd} 87925.0p 0
+ 92066.7p 0 92091.7p {vdd} 96233.4p {vdd} 96258.4p 0
+ 100400.0p 0 100425.0p {vdd} 104566.7p {vdd} 104591.7p 0
+ 108733.3p 0 108758.3p {vdd} 112900.0p {vdd} 112925.0p 0
+ 117066.7p 0 117091.7p {vdd} 121233.4p {vdd} 121258.4p 0
+ 125400.0p 0 125425.0p {vdd} 129566.7p {vdd} 129591.7p 0
+ 133733.3p 0 133758.3p {vdd} 137900.0p {vdd} 137925.0p 0
+ 142066.7p 0 142091.7p {vdd} 146233.4p {vdd} 146258.4p 0
+ 150400.0p 0 150425.0p {vdd} 154566.7p {vdd} 154591.7p 0
+ 158733.3p 0 158758.3p {vdd} 162900.0p {vdd} 162925.0p 0
+ 167066.7p 0 167091.7p {vdd} 171233.4p {vdd} 171258.4p 0
+ 175400.0p 0 175425.0p {vdd} 179566.7p {vdd} 179591.7p 0
+ 183733.3p 0 183758.3p {vdd} 187900.0p {vdd} 187925.0p 0
+ 192066.7p 0 192091.7p {vdd} 196233.4p {vdd} 196258.4p 0
+ 200400.0p 0 200425.0p {vdd} 204566.7p {vdd} 204591.7p 0
+ 208733.3p 0 208758.3p {vdd} 212900.0p {vdd} 212925.0p 0
+ 217066.7p 0 217091.7p {vdd} 221233.4p {vdd} 221258.4p 0
+ 225400.0p 0 225425.0p {vdd} 229566.7p {vdd} 229591.7p 0
+ 233733.3p 0 233758.3p {vdd} 237900.0p {vdd} 237925.0p 0
+ 242066.7p 0 242091.7p {vdd} 246233.4p {vdd} 246258.4p 0
+ 250400.0p 0 250425.0p {vdd} 254566.7p {vdd} 254591.7p 0
+ 258733.3p 0 258758.3p {vdd} 262900.0p {vdd} 262925.0p 0
+ 267066.7p 0 267091.7p {vdd} 271233.4p {vdd} 271258.4p 0
+ 275400.0p 0 275425.0p {vdd} 279566.7p {vdd} 279591.7p 0
+ 283733.3p 0 283758.3p {vdd} 287900.0p {vdd} 287925.0p 0
+ 292066.7p 0 292091.7p {vdd} 296233.4p {vdd} 296258.4p 0
+ 300400.0p 0 300425.0p {vdd} 304566.7p {vdd} 304591.7p 0
+ 308733.3p 0 308758.3p {vdd} 312900.0p {vdd} 312925.0p 0
+ 317066.7p 0 317091.7p {vdd} 321233.4p {vdd} 321258.4p 0
+ 325400.0p 0 325425.0p {vdd} 329566.7p {vdd} 329591.7p 0
+ 333733.3p 0 333758.3p {vdd} 337900.0p {vdd} 337925.0p 0
+ 342066.7p 0 342091.7p {vdd} 346233.4p {vdd} 346258.4p 0
+ 350400.0p 0 350425.0p {vdd} 354566.7p {vdd} 354591.7p 0
+ 358733.3p 0 358758.3p {vdd} 362900.0p {vdd} 362925.0p 0
+ 367066.7p 0 367091.7p {vdd} 371233.4p {vdd} 371258.4p 0
+ 375400.0p 0 375425.0p {vdd} 379566.7p {vdd} 379591.7p 0
+ 383733.3p 0 383758.3p {vdd} 387900.0p {vdd} 387925.0p 0
+ 392066.7p 0 392091.7p {vdd} 396233.4p {vdd} 396258.4p 0
+ 400400.0p 0 400425.0p {vdd} 404566.7p {vdd} 404591.7p 0
+ 408733.3p 0 408758.3p {vdd} 412900.0p {vdd} 412925.0p 0
+ 417066.7p 0 417091.7p {vdd} 421233.4p {vdd} 421258.4p 0
+ 425400.0p 0 425425.0p {vdd} 429566.7p {vdd} 429591.7p 0
+ 433733.3p 0 433758.3p {vdd} 437900.0p {vdd} 437925.0p 0
+ 442066.7p 0 442091.7p {vdd} 446233.4p {vdd} 446258.4p 0
+ 450400.0p 0 450425.0p {vdd} 454566.7p {vdd} 454591.7p 0
+ 458733.3p 0 458758.3p {vdd} 462900.0p {vdd} 462925.0p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 4606.7p {vdd} 4631.7p 0
+ 9075.2p 0 9100.2p {vdd} 12940.0p {vdd} 12965.0p 0
+ 17408.6p 0 17433.6p {vdd} 21273.4p {vdd} 21298.4p 0
+ 25750.4p 0 25775.4p {vdd} 29606.7p {vdd} 29631.7p 0
+ 34092.2p 0 34117.2p {vdd} 37940.0p {vdd} 37965.0p 0
+ 42434.1p 0 42459.1p {vdd} 46273.4p {vdd} 46298.4p 0
+ 50775.9p 0 50800.9p {vdd} 54606.7p {vdd} 54631.7p 0
+ 59117.7p 0 59142.7p {vdd} 62940.0p {vdd} 62965.0p 0
+ 67459.6p 0 67484.6p {vdd} 71273.4p {vdd} 71298.4p 0
+ 75801.4p 0 75826.4p {vdd} 79606.7p {vdd} 79631.7p 0
+ 84143.2p 0 84168.2p {vdd} 87940.0p {vdd} 87965.0p 0
+ 92485.1p 0 92510.1p {vdd} 96273.4p {vdd} 96298.4p 0
+ 100826.9p 0 100851.9p {vdd} 104606.7p {vdd} 104631.7p 0
+ 109168.7p 0 109193.7p {vdd} 112940.0p {vdd} 112965.0p 0
+ 117510.6p 0 117535.6p {vdd} 121273.4p {vdd} 121298.4p 0
+ 125852.4p 0 125877.4p {vdd} 129606.7p {vdd} 129631.7p 0
+ 134194.2p 0 134219.2p {vdd} 137940.0p {vdd} 137965.0p 0
+ 142536.1p 0 142561.1p {vdd} 146273.4p {vdd} 146298.4p 0
+ 150877.9p 0 150902.9p {vdd} 154606.7p {vdd} 154631.7p 0
+ 159219.7p 0 159244.7p {vdd} 162940.0p {vdd} 162965.0p 0
+ 167561.6p 0 167586.6p {vdd} 171273.4p {vdd} 171298.4p 0
+ 175903.4p 0 175928.4p {vdd} 179606.7p {vdd} 179631.7p 0
+ 184245.2p 0 184270.2p {vdd} 187940.0p {vdd} 187965.0p 0
+ 192587.1p 0 192612.1p {vdd} 196273.4p {vdd} 196298.4p 0
+ 200928.9p 0 200953.9p {vdd} 204606.7p {vdd} 204631.7p 0
+ 209270.7p 0 209295.7p {vdd} 212940.0p {vdd} 212965.0p 0
+ 217612.6p 0 217637.6p {vdd} 221273.4p {vdd} 221298.4p 0
+ 225954.4p 0 225979.4p {vdd} 229606.7p {vdd} 229631.7p 0
+ 234296.2p 0 234321.2p {vdd} 237940.0p {vdd} 237965.0p 0
+ 242638.1p 0 242663.1p {vdd} 246273.4p {vdd} 246298.4p 0
+ 250979.9p 0 251004.9p {vdd} 254606.7p {vdd} 254631.7p 0
+ 259321.7p 0 259346.7p {vdd} 262940.0p {vdd} 262965.0p 0
+ 267663.6p 0 267688.6p {vdd} 271273.4p {vdd} 271298.4p 0
+ 276005.4p 0 276030.4p {vdd} 279606.7p {vdd} 279631.7p 0
+ 284347.2p 0 284372.2p {vdd} 287940.0p {vdd} 287965.0p 0
+ 292689.1p 0 292714.1p {vdd} 296273.4p {vdd} 296298.4p 0
+ 301030.9p 0 301055.9p {vdd} 304606.7p {vdd} 304631.7p 0
+ 309372.7p 0 309397.7p {vdd} 312940.0p {vdd} 312965.0p 0
+ 317714.6p 0 317739.6p {vdd} 321273.4p {vdd} 321298.4p 0
+ 326056.4p 0 326081.4p {vdd} 329606.7p {vdd} 329631.7p 0
+ 334398.2p 0 334423.2p {vdd} 337940.0p {vdd} 337965.0p 0
+ 342740.1p 0 342765.1p {vdd} 346273.4p {vdd} 346298.4p 0
+ 351081.9p 0 351106.9p {vdd} 354606.7p {vdd} 354631.7p 0
+ 359423.7p 0 359448.7p {vdd} 362940.0p {vdd} 362965.0p 0
+ 367765.6p 0 367790.6p {vdd} 371273.4p {vdd} 371298.4p 0
+ 376107.4p 0 376132.4p {vdd} 379606.7p {vdd} 379631.7p 0
+ 384449.2p 0 384474.2p {vdd} 387940.0p {vdd} 387965.0p 0
+ 392791.1p 0 392816.1p {vdd} 396273.4p {vdd} 396298.4p 0
+ 401132.9p 0 401157.9p {vdd} 404606.7p {vdd} 404631.7p 0
+ 409474.7p 0 409499.7p {vdd} 412940.0p {vdd} 412965.0p 0
+ 417816.6p 0 417841.6p {vdd} 421273.4p {vdd} 421298.4p 0
+ 426158.4p 0 426183.4p {vdd} 429606.7p {vdd} 429631.7p 0
+ 434500.2p 0 434525.2p {vdd} 437940.0p {vdd} 437965.0p 0
+ 442842.1p 0 442867.1p {vdd} 446273.4p {vdd} 446298.4p 0
+ 451183.9p 0 451208.9p {vdd} 454606.7p {vdd} 454631.7p 0
+ 459525.7p 0 459550.7p {vdd} 462940.0p {vdd} 462965.0p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 4606.7p {vdd} 4631.7p 0)
vcal cal_src 0 pwl(0 {vdd} 4706.7p {vdd} 4731.7p 0)

.elseif (vdd > 1.23)
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 4566.7p {vdd} 4591.7p 0
+ 8733.3p 0 8758.3p {vdd} 12900.0p {vdd} 12925.0p 0
+ 17066.7p 0 17091.7p {vdd} 21233.4p {vdd} 21258.4p 0
+ 25400.0p 0 25425.0p {vdd} 29566.7p {vdd} 29591.7p 0
+ 33733.3p 0 33758.3p {vdd} 37900.0p {vdd} 37925.0p 0
+ 42066.7p 0 42091.7p {vdd} 46233.4p {vdd} 46258.4p 0
+ 50400.0p 0 50425.0p {vdd} 54566.7p {vdd} 54591.7p 0
+ 58733.3p 0 58758.3p {vdd} 62900.0p {vdd} 62925.0p 0
+ 67066.7p 0 67091.7p {vdd} 71233.4p {vdd} 71258.4p 0
+ 75400.0p 0 75425.0p {vdd} 79566.7p {vdd} 79591.7p 0
+ 83733.3p 0 83758.3p {vdd} 87900.0p {vdd} 87925.0p 0
+ 92066.7p 0 92091.7p {vdd} 96233.4p {vdd} 96258.4p 0
+ 100400.0p 0 100425.0p {vdd} 104566.7p {vdd} 104591.7p 0
+ 108733.3p 0 108758.3p {vdd} 112900.0p {vdd} 112925.0p 0
+ 117066.7p 0 117091.7p {vdd} 121233.4p {vdd} 121258.4p 0
+ 125400.0p 0 125425.0p {vdd} 129566.7p {vdd} 129591.7p 0
+ 133733.3p 0 133758.3p {vdd} 137900.0p {vdd} 137925.0p 0
+ 142066.7p 0 142091.7p {vdd} 146233.4p {vdd} 146258.4p 0
+ 150400.0p 0 150425.0p {vdd} 154566.7p {vdd} 154591.7p 0
+ 158733.3p 0 158758.3p {vdd} 162900.0p {vdd} 162925.0p 0
+ 167066.7p 0 167091.7p {vdd} 171233.4p {vdd} 171258.4p 0
+ 175400.0p 0 175425.0p {vdd} 179566.7p {vdd} 179591.7p 0
+ 183733.3p 0 183758.3p {vdd} 187900.0p {vdd} 187925.0p 0
+ 192066.7p 0 192091.7p {vdd} 196233.4p {vdd} 196258.4p 0
+ 200400.0p 0 200425.0p {vdd} 204566.7p {vdd} 204591.7p 0
+ 208733.3p 0 208758.3p {vdd} 212900.0p {vdd} 212925.0p 0
+ 217066.7p 0 217091.7p {vdd} 221233.4p {vdd} 221258.4p 0
+ 225400.0p 0 225425.0p {vdd} 229566.7p {vdd} 229591.7p 0
+ 233733.3p 0 233758.3p {vdd} 237900.0p {vdd} 237925.0p 0
+ 242066.7p 0 242091.7p {vdd} 246233.4p {vdd} 246258.4p 0
+ 250400.0p 0 250425.0p {vdd} 254566.7p {vdd} 254591.7p 0
+ 258733.3p 0 258758.3p {vdd} 262900.0p {vdd} 262925.0p 0
+ 267066.7p 0 267091.7p {vdd} 271233.4p {vdd} 271258.4p 0
+ 275400.0p 0 275425.0p {vdd} 279566.7p {vdd} 279591.7p 0
+ 283733.3p 0 283758.3p {vdd} 287900.0p {vdd} 287925.0p 0
+ 292066.7p 0 292091.7p {vdd} 296233.4p {vdd} 296258.4p 0
+ 300400.0p 0 300425.0p {vdd} 304566.7p {vdd} 304591.7p 0
+ 308733.3p 0 308758.3p {vdd} 312900.0p {vdd} 312925.0p 0
+ 317066.7p 0 317091.7p {vdd} 321233.4p {vdd} 321258.4p 0
+ 325400.0p 0 325425.0p {vdd} 329566.7p {vdd} 329591.7p 0
+ 333733.3p 0 333758.3p {vdd} 337900.0p {vdd} 337925.0p 0
+ 342066.7p 0 342091.7p {vdd} 346233.4p {vdd} 346258.4p 0
+ 350400.0p 0 350425.0p {vdd} 354566.7p {vdd} 354591.7p 0
+ 358733.3p 0 358758.3p {vdd} 362900.0p {vdd} 362925.0p 0
+ 367066.7p 0 367091.7p {vdd} 371233.4p {vdd} 371258.4p 0
+ 375400.0p 0 375425.0p {vdd} 379566.7p {vdd} 379591.7p 0
+ 383733.3p 0 383758.3p {vdd} 387900.0p {vdd} 387925.0p 0
+ 392066.7p 0 392091.7p {vdd} 396233.4p {vdd} 396258.4p 0
+ 400400.0p 0 400425.0p {vdd} 404566.7p {vdd} 404591.7p 0
+ 408733.3p 0 408758.3p {vdd} 412900.0p {vdd} 412925.0p 0
+ 417066.7p 0 417091.7p {vdd} 421233.4p {vdd} 421258.4p 0
+ 425400.0p 0 425425.0p {vdd} 429566.7p {vdd} 429591.7p 0
+ 433733.3p 0 433758.3p {vdd} 437900.0p {vdd} 437925.0p 0
+ 442066.7p 0 442091.7p {vdd} 446233.4p {vdd} 446258.4p 0
+ 450400.0p 0 450425.0p {vdd} 454566.7p {vdd} 454591.7p 0
+ 458733.3p 0 458758.3p {vdd} 462900.0p {vdd} 462925.0p 0
+ 467066.7p 0 467091.7p {vdd} 471233.4p {vdd} 471258.4p 0
+ 475400.0p 0 475425.0p {vdd} 479566.7p {vdd} 479591.7p 0
+ 483733.3p 0 483758.3p {vdd} 487900.0p {vdd} 487925.0p 0
+ 492066.7p 0 492091.7p {vdd} 496233.4p {vdd} 496258.4p 0
+ 500400.0p 0 500425.0p {vdd} 504566.7p {vdd} 504591.7p 0
+ 508733.3p 0 508758.3p {vdd} 512900.0p {vdd} 512925.0p 0
+ 517066.7p 0 517091.7p {vdd} 521233.4p {vdd} 521258.4p 0
+ 525400.0p 0 525425.0p {vdd} 529566.7p {vdd} 529591.7p 0
+ 533733.3p 0 533758.3p {vdd} 537900.0p {vdd} 537925.0p 0
+ 542066.7p 0 542091.7p {vdd} 546233.4p {vdd} 546258.4p 0
+ 550400.0p 0 550425.0p {vdd} 554566.7p {vdd} 554591.7p 0
+ 558733.3p 0 558758.3p {vdd} 562900.0p {vdd} 562925.0p 0
+ 567066.7p 0 567091.7p {vdd} 571233.4p {vdd} 571258.4p 0
+ 575400.0p 0 575425.0p {vdd} 579566.7p {vdd} 579591.7p 0
+ 583733.3p 0 583758.3p {vdd} 587900.0p {vdd} 587925.0p 0
+ 592066.7p 0 592091.7p {vdd} 596233.4p {vdd} 596258.4p 0
+ 600400.0p 0 600425.0p {vdd} 604566.7p {vdd} 604591.7p 0
+ 608733.3p 0 608758.3p {vdd} 612900.0p {vdd} 612925.0p 0
+ 617066.7p 0 617091.7p {vdd} 621233.4p {vdd} 621258.4p 0
+ 625400.0p 0 625425.0p {vdd} 629566.7p {vdd} 629591.7p 0
+ 633733.3p 0 633758.3p {vdd} 637900.0p {vdd} 637925.0p 0
+ 642066.7p 0 642091.7p {vdd} 646233.4p {vdd} 646258.4p 0
+ 650400.0p 0 650425.0p {vdd} 654566.7p {vdd} 654591.7p 0
+ 658733.3p 0 658758.3p {vdd} 662900.0p {vdd} 662925.0p 0
+ 667066.7p 0 667091.7p {vdd} 671233.4p {vdd} 671258.4p 0
+ 675400.0p 0 675425.0p {vdd} 679566.7p {vdd} 679591.7p 0
+ 683733.3p 0 683758.3p {vdd} 687900.0p {vdd} 687925.0p 0
+ 692066.7p 0 692091.7p {vdd} 696233.4p {vdd} 696258.4p 0
+ 700400.0p 0 700425.0p {vdd} 704566.7p {vdd} 704591.7p 0
+ 708733.3p 0 708758.3p {vdd} 712900.0p {vdd} 712925.0p 0
+ 717066.7p 0 717091.7p {vdd} 721233.4p {vdd} 721258.4p 0
+ 725400.0p 0 725425.0p {vdd} 729566.7p {vdd} 729591.7p 0
+ 733733.3p 0 733758.3p {vdd} 737900.0p {vdd} 737925.0p 0
+ 742066.7p 0 742091.7p {vdd} 746233.4p {vdd} 746258.4p 0
+ 750400.0p 0 750425.0p {vdd} 754566.7p {vdd} 754591.7p 0
+ 758733.3p 0 758758.3p {vdd} 762900.0p {vdd} 762925.0p 0
+ 767066.7p 0 767091.7p {vdd} 771233.4p {vdd} 771258.4p 0
+ 775400.0p 0 775425.0p {vdd} 779566.7p {vdd} 779591.7p 0
+ 783733.3p 0 783758.3p {vdd} 787900.0p {vdd} 787925.0p 0
+ 792066.7p 0 792091.7p {vdd} 796233.4p {vdd} 796258.4p 0
+ 800400.0p 0 800425.0p {vdd} 804566.7p {vdd} 804591.7p 0
+ 808733.3p 0 808758.3p {vdd} 812900.0p {vdd} 812925.0p 0
+ 817066.7p 0 817091.7p {vdd} 821233.4p {vdd} 821258.4p 0
+ 825400.0p 0 825425.0p {vdd} 829566.7p {vdd} 829591.7p 0
+ 833733.3p 0 833758.3p {vdd} 837900.0p {vdd} 837925.0p 0
+ 842066.7p 0 842091.7p {vdd} 846233.4p {vdd} 846258.4p 0
+ 850400.0p 0 850425.0p {vdd} 854566.7p {vdd} 854591.7p 0
+ 858733.3p 0 858758.3p {vdd} 862900.0p {vdd} 862925.0p 0
+ 867066.7p 0 867091.7p {vdd} 871233.4p {vdd} 871258.4p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 4606.7p {vdd} 4631.7p 0
+ 9026.4p 0 9051.4p {vdd} 12940.0p {vdd} 12965.0p 0
+ 17359.8p 0 17384.8p {vdd} 21273.4p {vdd} 21298.4p 0
+ 25697.1p 0 25722.1p {vdd} 29606.7p {vdd} 29631.7p 0
+ 34034.4p 0 34059.4p {vdd} 37940.0p {vdd} 37965.0p 0
+ 42371.8p 0 42396.8p {vdd} 46273.4p {vdd} 46298.4p 0
+ 50709.1p 0 50734.1p {vdd} 54606.7p {vdd} 54631.7p 0
+ 59046.4p 0 59071.4p {vdd} 62940.0p {vdd} 62965.0p 0
+ 67383.8p 0 67408.8p {vdd} 71273.4p {vdd} 71298.4p 0
+ 75721.1p 0 75746.1p {vdd} 79606.7p {vdd} 79631.7p 0
+ 84058.4p 0 84083.4p {vdd} 87940.0p {vdd} 87965.0p 0
+ 92395.8p 0 92420.8p {vdd} 96273.4p {vdd} 96298.4p 0
+ 100733.1p 0 100758.1p {vdd} 104606.7p {vdd} 104631.7p 0
+ 109070.4p 0 109095.4p {vdd} 112940.0p {vdd} 112965.0p 0
+ 117407.8p 0 117432.8p {vdd} 121273.4p {vdd} 121298.4p 0
+ 125745.1p 0 125770.1p {vdd} 129606.7p {vdd} 129631.7p 0
+ 134082.4p 0 134107.4p {vdd} 137940.0p {vdd} 137965.0p 0
+ 142419.8p 0 142444.8p {vdd} 146273.4p {vdd} 146298.4p 0
+ 150757.1p 0 150782.1p {vdd} 154606.7p {vdd} 154631.7p 0
+ 159094.4p 0 159119.4p {vdd} 162940.0p {vdd} 162965.0p 0
+ 167431.8p 0 167456.8p {vdd} 171273.4p {vdd} 171298.4p 0
+ 175769.1p 0 175794.1p {vdd} 179606.7p {vdd} 179631.7p 0
+ 184106.4p 0 184131.4p {vdd} 187940.0p {vdd} 187965.0p 0
+ 192443.8p 0 192468.8p {vdd} 196273.4p {vdd} 196298.4p 0
+ 200781.1p 0 200806.1p {vdd} 204606.7p {vdd} 204631.7p 0
+ 209118.4p 0 209143.4p {vdd} 212940.0p {vdd} 212965.0p 0
+ 217455.8p 0 217480.8p {vdd} 221273.4p {vdd} 221298.4p 0
+ 225793.1p 0 225818.1p {vdd} 229606.7p {vdd} 229631.7p 0
+ 234130.4p 0 234155.4p {vdd} 237940.0p {vdd} 237965.0p 0
+ 242467.8p 0 242492.8p {vdd} 246273.4p {vdd} 246298.4p 0
+ 250805.1p 0 250830.1p {vdd} 254606.7p {vdd} 254631.7p 0
+ 259142.4p 0 259167.4p {vdd} 262940.0p {vdd} 262965.0p 0
+ 267479.8p 0 267504.8p {vdd} 271273.4p {vdd} 271298.4p 0
+ 275817.1p 0 275842.1p {vdd} 279606.7p {vdd} 279631.7p 0
+ 284154.4p 0 284179.4p {vdd} 287940.0p {vdd} 287965.0p 0
+ 292491.8p 0 292516.8p {vdd} 296273.4p {vdd} 296298.4p 0
+ 300829.1p 0 300854.1p {vdd} 304606.7p {vdd} 304631.7p 0
+ 309166.4p 0 309191.4p {vdd} 312940.0p {vdd} 312965.0p 0
+ 317503.8p 0 317528.8p {vdd} 321273.4p {vdd} 321298.4p 0
+ 325841.1p 0 325866.1p {vdd} 329606.7p {vdd} 329631.7p 0
+ 334178.4p 0 334203.4p {vdd} 337940.0p {vdd} 337965.0p 0
+ 342515.8p 0 342540.8p {vdd} 346273.4p {vdd} 346298.4p 0
+ 350853.1p 0 350878.1p {vdd} 354606.7p {vdd} 354631.7p 0
+ 359190.4p 0 359215.4p {vdd} 362940.0p {vdd} 362965.0p 0
+ 367527.8p 0 367552.8p {vdd} 371273.4p {vdd} 371298.4p 0
+ 375865.1p 0 375890.1p {vdd} 379606.7p {vdd} 379631.7p 0
+ 384202.4p 0 384227.4p {vdd} 387940.0p {vdd} 387965.0p 0
+ 392539.8p 0 392564.8p {vdd} 396273.4p {vdd} 396298.4p 0
+ 400877.1p 0 400902.1p {vdd} 404606.7p {vdd} 404631.7p 0
+ 409214.4p 0 409239.4p {vdd} 412940.0p {vdd} 412965.0p 0
+ 417551.8p 0 417576.8p {vdd} 421273.4p {vdd} 421298.4p 0
+ 425889.1p 0 425914.1p {vdd} 429606.7p {vdd} 429631.7p 0
+ 434226.4p 0 434251.4p {vdd} 437940.0p {vdd} 437965.0p 0
+ 442563.8p 0 442588.8p {vdd} 446273.4p {vdd} 446298.4p 0
+ 450901.1p 0 450926.1p {vdd} 454606.7p {vdd} 454631.7p 0
+ 459238.4p 0 459263.4p {vdd} 462940.0p {vdd} 462965.0p 0
+ 467575.8p 0 467600.8p {vdd} 471273.4p {vdd} 471298.4p 0
+ 475913.1p 0 475938.1p {vdd} 479606.7p {vdd} 479631.7p 0
+ 484250.4p 0 484275.4p {vdd} 487940.0p {vdd} 487965.0p 0
+ 492587.8p 0 492612.8p {vdd} 496273.4p {vdd} 496298.4p 0
+ 500925.1p 0 500950.1p {vdd} 504606.7p {vdd} 504631.7p 0
+ 509262.4p 0 509287.4p {vdd} 512940.0p {vdd} 512965.0p 0
+ 517599.8p 0 517624.8p {vdd} 521273.4p {vdd} 521298.4p 0
+ 525937.1p 0 525962.1p {vdd} 529606.7p {vdd} 529631.7p 0
+ 534274.4p 0 534299.4p {vdd} 537940.0p {vdd} 537965.0p 0
+ 542611.8p 0 542636.8p {vdd} 546273.4p {vdd} 546298.4p 0
+ 550949.1p 0 550974.1p {vdd} 554606.7p {vdd} 554631.7p 0
+ 559286.4p 0 559311.4p {vdd} 562940.0p {vdd} 562965.0p 0
+ 567623.8p 0 567648.8p {vdd} 571273.4p {vdd} 571298.4p 0
+ 575961.1p 0 575986.1p {vdd} 579606.7p {vdd} 579631.7p 0
+ 584298.4p 0 584323.4p {vdd} 587940.0p {vdd} 587965.0p 0
+ 592635.8p 0 592660.8p {vdd} 596273.4p {vdd} 596298.4p 0
+ 600973.1p 0 600998.1p {vdd} 604606.7p {vdd} 604631.7p 0
+ 609310.4p 0 609335.4p {vdd} 612940.0p {vdd} 612965.0p 0
+ 617647.8p 0 617672.8p {vdd} 621273.4p {vdd} 621298.4p 0
+ 625985.1p 0 626010.1p {vdd} 629606.7p {vdd} 629631.7p 0
+ 634322.4p 0 634347.4p {vdd} 637940.0p {vdd} 637965.0p 0
+ 642659.8p 0 642684.8p {vdd} 646273.4p {vdd} 646298.4p 0
+ 650997.1p 0 651022.1p {vdd} 654606.7p {vdd} 654631.7p 0
+ 659334.4p 0 659359.4p {vdd} 662940.0p {vdd} 662965.0p 0
+ 667671.8p 0 667696.8p {vdd} 671273.4p {vdd} 671298.4p 0
+ 676009.1p 0 676034.1p {vdd} 679606.7p {vdd} 679631.7p 0
+ 684346.4p 0 684371.4p {vdd} 687940.0p {vdd} 687965.0p 0
+ 692683.8p 0 692708.8p {vdd} 696273.4p {vdd} 696298.4p 0
+ 701021.1p 0 701046.1p {vdd} 704606.7p {vdd} 704631.7p 0
+ 709358.4p 0 709383.4p {vdd} 712940.0p {vdd} 712965.0p 0
+ 717695.8p 0 717720.8p {vdd} 721273.4p {vdd} 721298.4p 0
+ 726033.1p 0 726058.1p {vdd} 729606.7p {vdd} 729631.7p 0
+ 734370.4p 0 734395.4p {vdd} 737940.0p {vdd} 737965.0p 0
+ 742707.8p 0 742732.8p {vdd} 746273.4p {vdd} 746298.4p 0
+ 751045.1p 0 751070.1p {vdd} 754606.7p {vdd} 754631.7p 0
+ 759382.4p 0 759407.4p {vdd} 762940.0p {vdd} 762965.0p 0
+ 767719.8p 0 767744.8p {vdd} 771273.4p {vdd} 771298.4p 0
+ 776057.1p 0 776082.1p {vdd} 779606.7p {vdd} 779631.7p 0
+ 784394.4p 0 784419.4p {vdd} 787940.0p {vdd} 787965.0p 0
+ 792731.8p 0 792756.8p {vdd} 796273.4p {vdd} 796298.4p 0
+ 801069.1p 0 801094.1p {vdd} 804606.7p {vdd} 804631.7p 0
+ 809406.4p 0 809431.4p {vdd} 812940.0p {vdd} 812965.0p 0
+ 817743.8p 0 817768.8p {vdd} 821273.4p {vdd} 821298.4p 0
+ 826081.1p 0 826106.1p {vdd} 829606.7p {vdd} 829631.7p 0
+ 834418.4p 0 834443.4p {vdd} 837940.0p {vdd} 837965.0p 0
+ 842755.8p 0 842780.8p {vdd} 846273.4p {vdd} 846298.4p 0
+ 851093.1p 0 851118.1p {vdd} 854606.7p {vdd} 854631.7p 0
+ 859430.4p 0 859455.4p {vdd} 862940.0p {vdd} 862965.0p 0
+ 867767.8p 0 867792.8p {vdd} 871273.4p {vdd} 871298.4p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 4606.7p {vdd} 4631.7p 0)
vcal cal_src 0 pwl(0 {vdd} 4706.7p {vdd} 4731.7p 0)

.else
vfref fref_src 0 pwl(
+ 0 0
+ 400.0p 0 425.0p {vdd} 4566.7p {vdd} 4591.7p 0
+ 8733.3p 0 8758.3p {vdd} 12900.0p {vdd} 12925.0p 0
+ 17066.7p 0 17091.7p {vdd} 21233.4p {vdd} 21258.4p 0
+ 25400.0p 0 25425.0p {vdd} 29566.7p {vdd} 29591.7p 0
+ 33733.3p 0 33758.3p {vdd} 37900.0p {vdd} 37925.0p 0
+ 42066.7p 0 42091.7p {vdd} 46233.4p {vdd} 46258.4p 0
+ 50400.0p 0 50425.0p {vdd} 54566.7p {vdd} 54591.7p 0
+ 58733.3p 0 58758.3p {vdd} 62900.0p {vdd} 62925.0p 0
+ 67066.7p 0 67091.7p {vdd} 71233.4p {vdd} 71258.4p 0
+ 75400.0p 0 75425.0p {vdd} 79566.7p {vdd} 79591.7p 0
+ 83733.3p 0 83758.3p {vdd} 87900.0p {vdd} 87925.0p 0
+ 92066.7p 0 92091.7p {vdd} 96233.4p {vdd} 96258.4p 0
+ 100400.0p 0 100425.0p {vdd} 104566.7p {vdd} 104591.7p 0
+ 108733.3p 0 108758.3p {vdd} 112900.0p {vdd} 112925.0p 0
+ 117066.7p 0 117091.7p {vdd} 121233.4p {vdd} 121258.4p 0
+ 125400.0p 0 125425.0p {vdd} 129566.7p {vdd} 129591.7p 0
+ 133733.3p 0 133758.3p {vdd} 137900.0p {vdd} 137925.0p 0
+ 142066.7p 0 142091.7p {vdd} 146233.4p {vdd} 146258.4p 0
+ 150400.0p 0 150425.0p {vdd} 154566.7p {vdd} 154591.7p 0
+ 158733.3p 0 158758.3p {vdd} 162900.0p {vdd} 162925.0p 0
+ 167066.7p 0 167091.7p {vdd} 171233.4p {vdd} 171258.4p 0
+ 175400.0p 0 175425.0p {vdd} 179566.7p {vdd} 179591.7p 0
+ 183733.3p 0 183758.3p {vdd} 187900.0p {vdd} 187925.0p 0
+ 192066.7p 0 192091.7p {vdd} 196233.4p {vdd} 196258.4p 0
+ 200400.0p 0 200425.0p {vdd} 204566.7p {vdd} 204591.7p 0
+ 208733.3p 0 208758.3p {vdd} 212900.0p {vdd} 212925.0p 0
+ 217066.7p 0 217091.7p {vdd} 221233.4p {vdd} 221258.4p 0
+ 225400.0p 0 225425.0p {vdd} 229566.7p {vdd} 229591.7p 0
+ 233733.3p 0 233758.3p {vdd} 237900.0p {vdd} 237925.0p 0
+ 242066.7p 0 242091.7p {vdd} 246233.4p {vdd} 246258.4p 0
+ 250400.0p 0 250425.0p {vdd} 254566.7p {vdd} 254591.7p 0
+ 258733.3p 0 258758.3p {vdd} 262900.0p {vdd} 262925.0p 0
+ 267066.7p 0 267091.7p {vdd} 271233.4p {vdd} 271258.4p 0
+ 275400.0p 0 275425.0p {vdd} 279566.7p {vdd} 279591.7p 0
+ 283733.3p 0 283758.3p {vdd} 287900.0p {vdd} 287925.0p 0
+ 292066.7p 0 292091.7p {vdd} 296233.4p {vdd} 296258.4p 0
+ 300400.0p 0 300425.0p {vdd} 304566.7p {vdd} 304591.7p 0
+ 308733.3p 0 308758.3p {vdd} 312900.0p {vdd} 312925.0p 0
+ 317066.7p 0 317091.7p {vdd} 321233.4p {vdd} 321258.4p 0
+ 325400.0p 0 325425.0p {vdd} 329566.7p {vdd} 329591.7p 0
+ 333733.3p 0 333758.3p {vdd} 337900.0p {vdd} 337925.0p 0
+ 342066.7p 0 342091.7p {vdd} 346233.4p {vdd} 346258.4p 0
+ 350400.0p 0 350425.0p {vdd} 354566.7p {vdd} 354591.7p 0
+ 358733.3p 0 358758.3p {vdd} 362900.0p {vdd} 362925.0p 0
+ 367066.7p 0 367091.7p {vdd} 371233.4p {vdd} 371258.4p 0
+ 375400.0p 0 375425.0p {vdd} 379566.7p {vdd} 379591.7p 0
+ 383733.3p 0 383758.3p {vdd} 387900.0p {vdd} 387925.0p 0
+ 392066.7p 0 392091.7p {vdd} 396233.4p {vdd} 396258.4p 0
+ 400400.0p 0 400425.0p {vdd} 404566.7p {vdd} 404591.7p 0
+ 408733.3p 0 408758.3p {vdd} 412900.0p {vdd} 412925.0p 0
+ 417066.7p 0 417091.7p {vdd} 421233.4p {vdd} 421258.4p 0
+ 425400.0p 0 425425.0p {vdd} 429566.7p {vdd} 429591.7p 0
+ 433733.3p 0 433758.3p {vdd} 437900.0p {vdd} 437925.0p 0
+ 442066.7p 0 442091.7p {vdd} 446233.4p {vdd} 446258.4p 0
+ 450400.0p 0 450425.0p {vdd} 454566.7p {vdd} 454591.7p 0
+ 458733.3p 0 458758.3p {vdd} 462900.0p {vdd} 462925.0p 0
+ 467066.7p 0 467091.7p {vdd} 471233.4p {vdd} 471258.4p 0
+ 475400.0p 0 475425.0p {vdd} 479566.7p {vdd} 479591.7p 0
+ 483733.3p 0 483758.3p {vdd} 487900.0p {vdd} 487925.0p 0
+ 492066.7p 0 492091.7p {vdd} 496233.4p {vdd} 496258.4p 0
+ 500400.0p 0 500425.0p {vdd} 504566.7p {vdd} 504591.7p 0
+ 508733.3p 0 508758.3p {vdd} 512900.0p {vdd} 512925.0p 0
+ 517066.7p 0 517091.7p {vdd} 521233.4p {vdd} 521258.4p 0
+ 525400.0p 0 525425.0p {vdd} 529566.7p {vdd} 529591.7p 0
+ 533733.3p 0 533758.3p {vdd} 537900.0p {vdd} 537925.0p 0
+ 542066.7p 0 542091.7p {vdd} 546233.4p {vdd} 546258.4p 0
+ 550400.0p 0 550425.0p {vdd} 554566.7p {vdd} 554591.7p 0
+ 558733.3p 0 558758.3p {vdd} 562900.0p {vdd} 562925.0p 0
+ 567066.7p 0 567091.7p {vdd} 571233.4p {vdd} 571258.4p 0
+ 575400.0p 0 575425.0p {vdd} 579566.7p {vdd} 579591.7p 0
+ 583733.3p 0 583758.3p {vdd} 587900.0p {vdd} 587925.0p 0
+ 592066.7p 0 592091.7p {vdd} 596233.4p {vdd} 596258.4p 0
+ 600400.0p 0 600425.0p {vdd} 604566.7p {vdd} 604591.7p 0
+ 608733.3p 0 608758.3p {vdd} 612900.0p {vdd} 612925.0p 0)
vckr ckr_src 0 pwl(
+ 0 0
+ 800.0p 0 825.0p {vdd} 4606.7p {vdd} 4631.7p 0
+ 9046.8p 0 9071.8p {vdd} 12940.0p {vdd} 12965.0p 0
+ 17380.2p 0 17405.2p {vdd} 21273.4p {vdd} 21298.4p 0
+ 25719.5p 0 25744.5p {vdd} 29606.7p {vdd} 29631.7p 0
+ 34058.8p 0 34083.8p {vdd} 37940.0p {vdd} 37965.0p 0
+ 42398.2p 0 42423.2p {vdd} 46273.4p {vdd} 46298.4p 0
+ 50737.5p 0 50762.5p {vdd} 54606.7p {vdd} 54631.7p 0
+ 59076.8p 0 59101.8p {vdd} 62940.0p {vdd} 62965.0p 0
+ 67416.2p 0 67441.2p {vdd} 71273.4p {vdd} 71298.4p 0
+ 75755.5p 0 75780.5p {vdd} 79606.7p {vdd} 79631.7p 0
+ 84094.8p 0 84119.8p {vdd} 87940.0p {vdd} 87965.0p 0
+ 92434.2p 0 92459.2p {vdd} 96273.4p {vdd} 96298.4p 0
+ 100773.5p 0 100798.5p {vdd} 104606.7p {vdd} 104631.7p 0
+ 109112.8p 0 109137.8p {vdd} 112940.0p {vdd} 112965.0p 0
+ 117452.2p 0 117477.2p {vdd} 121273.4p {vdd} 121298.4p 0
+ 125791.5p 0 125816.5p {vdd} 129606.7p {vdd} 129631.7p 0
+ 134130.8p 0 134155.8p {vdd} 137940.0p {vdd} 137965.0p 0
+ 142470.2p 0 142495.2p {vdd} 146273.4p {vdd} 146298.4p 0
+ 150809.5p 0 150834.5p {vdd} 154606.7p {vdd} 154631.7p 0
+ 159148.8p 0 159173.8p {vdd} 162940.0p {vdd} 162965.0p 0
+ 167488.2p 0 167513.2p {vdd} 171273.4p {vdd} 171298.4p 0
+ 175827.5p 0 175852.5p {vdd} 179606.7p {vdd} 179631.7p 0
+ 184166.8p 0 184191.8p {vdd} 187940.0p {vdd} 187965.0p 0
+ 192506.2p 0 192531.2p {vdd} 196273.4p {vdd} 196298.4p 0
+ 200845.5p 0 200870.5p {vdd} 204606.7p {vdd} 204631.7p 0
+ 209184.8p 0 209209.8p {vdd} 212940.0p {vdd} 212965.0p 0
+ 217524.2p 0 217549.2p {vdd} 221273.4p {vdd} 221298.4p 0
+ 225863.5p 0 225888.5p {vdd} 229606.7p {vdd} 229631.7p 0
+ 234202.8p 0 234227.8p {vdd} 237940.0p {vdd} 237965.0p 0
+ 242542.2p 0 242567.2p {vdd} 246273.4p {vdd} 246298.4p 0
+ 250881.5p 0 250906.5p {vdd} 254606.7p {vdd} 254631.7p 0
+ 259220.8p 0 259245.8p {vdd} 262940.0p {vdd} 262965.0p 0
+ 267560.2p 0 267585.2p {vdd} 271273.4p {vdd} 271298.4p 0
+ 275899.5p 0 275924.5p {vdd} 279606.7p {vdd} 279631.7p 0
+ 284238.8p 0 284263.8p {vdd} 287940.0p {vdd} 287965.0p 0
+ 292578.2p 0 292603.2p {vdd} 296273.4p {vdd} 296298.4p 0
+ 300917.5p 0 300942.5p {vdd} 304606.7p {vdd} 304631.7p 0
+ 309256.8p 0 309281.8p {vdd} 312940.0p {vdd} 312965.0p 0
+ 317596.2p 0 317621.2p {vdd} 321273.4p {vdd} 321298.4p 0
+ 325935.5p 0 325960.5p {vdd} 329606.7p {vdd} 329631.7p 0
+ 334274.8p 0 334299.8p {vdd} 337940.0p {vdd} 337965.0p 0
+ 342614.2p 0 342639.2p {vdd} 346273.4p {vdd} 346298.4p 0
+ 350953.5p 0 350978.5p {vdd} 354606.7p {vdd} 354631.7p 0
+ 359292.8p 0 359317.8p {vdd} 362940.0p {vdd} 362965.0p 0
+ 367632.2p 0 367657.2p {vdd} 371273.4p {vdd} 371298.4p 0
+ 375971.5p 0 375996.5p {vdd} 379606.7p {vdd} 379631.7p 0
+ 384310.8p 0 384335.8p {vdd} 387940.0p {vdd} 387965.0p 0
+ 392650.2p 0 392675.2p {vdd} 396273.4p {vdd} 396298.4p 0
+ 400989.5p 0 401014.5p {vdd} 404606.7p {vdd} 404631.7p 0
+ 409328.8p 0 409353.8p {vdd} 412940.0p {vdd} 412965.0p 0
+ 417668.2p 0 417693.2p {vdd} 421273.4p {vdd} 421298.4p 0
+ 426007.5p 0 426032.5p {vdd} 429606.7p {vdd} 429631.7p 0
+ 434346.8p 0 434371.8p {vdd} 437940.0p {vdd} 437965.0p 0
+ 442686.2p 0 442711.2p {vdd} 446273.4p {vdd} 446298.4p 0
+ 451025.5p 0 451050.5p {vdd} 454606.7p {vdd} 454631.7p 0
+ 459364.8p 0 459389.8p {vdd} 462940.0p {vdd} 462965.0p 0
+ 467704.2p 0 467729.2p {vdd} 471273.4p {vdd} 471298.4p 0
+ 476043.5p 0 476068.5p {vdd} 479606.7p {vdd} 479631.7p 0
+ 484382.8p 0 484407.8p {vdd} 487940.0p {vdd} 487965.0p 0
+ 492722.2p 0 492747.2p {vdd} 496273.4p {vdd} 496298.4p 0
+ 501061.5p 0 501086.5p {vdd} 504606.7p {vdd} 504631.7p 0
+ 509400.8p 0 509425.8p {vdd} 512940.0p {vdd} 512965.0p 0
+ 517740.2p 0 517765.2p {vdd} 521273.4p {vdd} 521298.4p 0
+ 526079.5p 0 526104.5p {vdd} 529606.7p {vdd} 529631.7p 0
+ 534418.8p 0 534443.8p {vdd} 537940.0p {vdd} 537965.0p 0
+ 542758.2p 0 542783.2p {vdd} 546273.4p {vdd} 546298.4p 0
+ 551097.5p 0 551122.5p {vdd} 554606.7p {vdd} 554631.7p 0
+ 559436.8p 0 559461.8p {vdd} 562940.0p {vdd} 562965.0p 0
+ 567776.2p 0 567801.2p {vdd} 571273.4p {vdd} 571298.4p 0
+ 576115.5p 0 576140.5p {vdd} 579606.7p {vdd} 579631.7p 0
+ 584454.8p 0 584479.8p {vdd} 587940.0p {vdd} 587965.0p 0
+ 592794.2p 0 592819.2p {vdd} 596273.4p {vdd} 596298.4p 0
+ 601133.5p 0 601158.5p {vdd} 604606.7p {vdd} 604631.7p 0
+ 609472.8p 0 609497.8p {vdd} 612940.0p {vdd} 612965.0p 0)
vckr2 ckr2_src 0 pwl(
+ 0 0
+ 1078.0p 0 1103.0p {vdd} 4606.7p {vdd} 4631.7p 0)
vcal cal_src 0 pwl(0 {vdd} 4706.7p {vdd} 4731.7p 0)

.endif
.tran 50p {vdd < 1.17 ? 463.100e-9 : (vdd > 1.23 ? 871.434e-9 : 613.100e-9)} 0 10p

* sources through kit inverters
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2
xcal cal cal_src vdd 0 sg13g2_buf_1

* start dither off, so that the ramp measures the undithered TDC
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

.save v(xtdc.vline) v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p65) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.param vline0={vdd}
.ic v(xtdc.vline)={vline0}

.control
* Settle the line rail: a short run from the operating point, then the .ic at the settled level
tran 20p 33.6333n 0 10p
meas tran rail_0 find v(xtdc.vline) at=16.8667n
meas tran rail_1 find v(xtdc.vline) at=25.2000n
meas tran rail_2 find v(xtdc.vline) at=33.5333n
let rail_bend = rail_0 + rail_2 - 2 * rail_1
let vline_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend
print vline_settled rail_0 rail_1 rail_2
alterparam vline0 = $&vline_settled
reset
run
linearize
wrdata tdc_ramp.txt v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p65) v(d65) v(d64) v(d63) v(d62) v(d61) v(d60) v(d59) v(d58) v(d57) v(d56) v(d55) v(d54) v(d53) v(d52) v(d51) v(d50) v(d49) v(d48) v(d47) v(d46) v(d45) v(d44) v(d43) v(d42) v(d41) v(d40) v(d39) v(d38) v(d37) v(d36) v(d35) v(d34) v(d33) v(d32) v(d31) v(d30) v(d29) v(d28) v(d27) v(d26) v(d25) v(d24) v(d23) v(d22) v(d21) v(d20) v(d19) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
