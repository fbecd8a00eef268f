* Vernier TDC
.subckt tdc_rise_flop d clk q vdd vss
* input latch: 0.3u pull-ups recover between pairs, 0.2u pull-down keeps the start line load small
xp1 x d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 n1 clk x vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=0.2u l=0.13u
* 0.2u precharge, it has the whole reference cycle
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.2u l=0.13u
* 0.3u evaluation stack, as fast as the 0.8u PMOS stack of the falling-edge flop
xn3 n2 n1 y vss sg13_lv_nmos w=0.3u l=0.13u
xn4 y clk vss vss sg13_lv_nmos w=0.3u l=0.13u
* 0.3u output latch only drives the output inverter
xp5 qb n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn5 qb clk z vss sg13_lv_nmos w=0.3u l=0.13u
xn6 z n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* output inverter restores the polarity, 0.15u/0.3u into the logic register input
xp7 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn7 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends tdc_rise_flop

.subckt tdc_fall_flop d clk qb vdd vss
* input latch: 0.2u pull-downs recover between pairs, 0.3u pull-up answers the falling start edge
xn1 x d vss vss sg13_lv_nmos w=0.2u l=0.13u
xn2 n1 clk x vss sg13_lv_nmos w=0.2u l=0.13u
xp1 n1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* minimum discharge, it has the whole reference cycle
xn3 n2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u
* The evaluation stack sets where the flop decides. At 0.5u it took start edges about 5 ps later
* than the rising-edge flop and the codes came in pairs, so it is 0.8u.
xp3 n2 n1 y vdd sg13_lv_pmos w=0.8u l=0.13u
xp4 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* output latch drives the logic register input directly, 0.2u/0.4u
xn5 qb n2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xp5 qb clk z vdd sg13_lv_pmos w=0.4u l=0.13u
xp6 z n2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
.ends tdc_fall_flop

* Device-for-device copy of retime_slave from the retime block. The tdc netlist is built from the
* tdc cell alone, so the replica can't instantiate the retime cell. Change both together.
.subckt tdc_start_slave mb ckv ckvb q vdd vss
* Slave input, clocked inverter open while CKV is high. The 3u NMOS stack switches on with
* CKV itself and sets the rising CKR edge. The 3.6u PMOS stack sets the falling edge, which
* stalled near half supply at ss with 1.2u.
xps1 s1 mb vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xps2 sl ckvb s1 vdd sg13_lv_pmos w=3.6u l=0.13u
xns2 sl ckv s2 vss sg13_lv_nmos w=3u l=0.13u
xns1 s2 mb vss vss sg13_lv_nmos w=3u l=0.13u
* output inverter 3u/6u drives about 35 fF of capture clocks, TDC select and flop inputs
xpo q sl vdd vdd sg13_lv_pmos w=6u l=0.13u
xno q sl vss vss sg13_lv_nmos w=3u l=0.13u
xcq q vss cparasitic c=3f
* keeper closed while CKV is low, 0.6u/1.2u stacks
xpl1 l1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpl2 sl ckv l1 vdd sg13_lv_pmos w=1.2u l=0.13u
xnl2 sl ckvb l2 vss sg13_lv_nmos w=0.6u l=0.13u
xnl1 l2 q vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends tdc_start_slave

.subckt tdc_rise_stage si so pi po q vdd vss
* Start (slow) line. The 0.155u length sets the step near 11 ps at tt, and the 0.46u PMOS brings
* its rise-fall skew close to the stop line's.
xps so si vdd vdd sg13_lv_pmos w=0.46u l=0.155u
xns so si vss vss sg13_lv_nmos w=0.2u l=0.155u
* stop (fast) line: 0.72u/1.44u, about 36 ps a stage at tt with the flop clock
xpf po pi vdd vdd sg13_lv_pmos w=1.44u l=0.13u
xnf po pi vss vss sg13_lv_nmos w=0.72u l=0.13u
xflop so po q vdd vss tdc_rise_flop
xcs so vss cparasitic c=0.25f
xcf po vss cparasitic c=0.25f
.ends tdc_rise_stage

.subckt tdc_fall_stage si so pi po q vdd vss
* Start (slow) line. The 0.155u length sets the step near 11 ps at tt, and the 0.46u PMOS brings
* its rise-fall skew close to the stop line's.
xps so si vdd vdd sg13_lv_pmos w=0.46u l=0.155u
xns so si vss vss sg13_lv_nmos w=0.2u l=0.155u
* stop (fast) line: 0.72u/1.44u, about 36 ps a stage at tt with the flop clock
xpf po pi vdd vdd sg13_lv_pmos w=1.44u l=0.13u
xnf po pi vss vss sg13_lv_nmos w=0.72u l=0.13u
xflop so po q vdd vss tdc_fall_flop
xcs so vss cparasitic c=0.25f
xcf po vss cparasitic c=0.25f
.ends tdc_fall_stage

.subckt tdc VDD VSS FREF CKR CKR2 CAL D65 D64 D63 D62 D61 D60 D59 D58 D57 D56 D55 D54 D53 D52 D51 D50 D49 D48 D47 D46 D45 D44 D43 D42 D41 D40 D39 D38 D37 D36 D35 D34 D33 D32 D31 D30 D29 D28 D27 D26 D25 D24 D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DITHER1 DITHER0
* select inverter, minimum
xpc calb CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnc calb CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* FREF inverse for the replica's CKVB pin, 2u/4u
xpfb frefb FREF VDD VDD sg13_lv_pmos w=4u l=0.13u
xnfb frefb FREF VSS VSS sg13_lv_nmos w=2u l=0.13u

* Turn the start pulse off after CKR. The replica is transparent while FREF is high and takes
* CKR inverted as its data, and CKR falls only after FREF has fallen, so the replica holds its
* output low until the next FREF edge. The inverter is 1.2u/0.6u because it drives the replica's
* 6.6 um input stack. At 0.3u/0.15u it took about 0.5 ns to rise at ss, and where CKR fell less
* than that before the next FREF edge the start edge came late by up to 40 ps.
xpo off CKR VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xno off CKR VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* Launch the start edge through a copy of the CKR slave, so that its clock-to-output and its
* supply pushing cancel against CKR's.
xrep off FREF frefb start VDD VSS tdc_start_slave

* Load the start edge like CKR: the off pass gates of a second mux input, the CKR2 inverter
* (1.5u/3u), five counter capture clocks (0.6u/0.6u each), the start-off inverter (1.2u/0.6u)
* and 10 fF of wire. The delay chain's first inverter stands in for CKR's first mux input.
xnsd start VSS VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpsd start VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xpld loadd start VDD VDD sg13_lv_pmos w=5.7u l=0.13u
xnld loadd start VSS VSS sg13_lv_nmos w=6.6u l=0.13u
xcld start VSS cparasitic c=10f

* Four minimum inverters delay the FREF start by about 95 ps at tt, ahead of the select, so
* that CAL = 1 still reads one whole period. The stop then reaches the highest code at 3.52 GHz
* about 1.8 ns before the falling FREF edge at ss and ff, and one period less two steps still
* reads several codes at ss. An RC of rppd and MIM tried here delayed the start twice as much
* at ss as at tt.
xpd1 fd1 start VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd1 fd1 start VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd2 fd2 fd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd2 fd2 fd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd3 fd3 fd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd3 fd3 fd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd4 fd4 fd3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd4 fd4 fd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Start dither. Each bit switches a gate load onto a falling node of the delay chain, DITHER0
* about a quarter and DITHER1 about half a TDC step. Gate loads on minimum inverters scale with
* the step over the corners, and an NMOS switch passes the falling edge whole.
* 0.15u switch and 0.15u gate: 3.0, 4.0 and 2.3 ps at tt, ss and ff in a deck of the start chain alone
* (steps about 12, 18 and 8 ps)
xnw0 dl0 DITHER0 fd1 VSS sg13_lv_nmos w=0.15u l=0.13u
xcw0 VSS dl0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* 0.3u switch and 0.4u gate: 6.0, 8.3 and 4.6 ps at tt, ss and ff
xnw1 dl1 DITHER1 fd3 VSS sg13_lv_nmos w=0.3u l=0.13u
xcw1 VSS dl1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Filtered rail for the lines, the flops and their heads. With both lines on VDD the step pushes
* by about -180 %/V at ss, and that modulation beats with the fraction inside the loop bandwidth.
* At one pair a reference cycle the lines draw 0.16 to 0.20 mA, so the rail settles 30 to 35 mV
* below VDD at every corner and the ss step grows from 18.1 to 18.6 ps, inside its 20 ps
* without resizing the lines. A regulator would need at least 0.1 V of dropout.
* 166 Ohm at tt (185 at ss, 148 at ff)
xrl VDD vline VSS rppd w=20u l=12.5u
* 16 x 24 pF of gate, 380 pF in all at tt: with the resistor a pole of 2.4 to 2.7 MHz over the
* corners, so a 10 MHz ripple reaches the lines 3.9 to 4.3 times smaller. With 190 pF the step
* still pushed by -47 %/V at ss. The 2u length keeps the channel fast enough to supply each
* stage's switching charge.
xcl0 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl1 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl2 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl3 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl4 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl5 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl6 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl7 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl8 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl9 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl10 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl11 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl12 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl13 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl14 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95
xcl15 VSS vline VSS VSS sg13_lv_nmos w=950u l=2u ng=95

* Select the edges with pass-gate muxes that are equal in both lines, 0.4u gates
* (CAL = 0: the FREF replica starts and CKR stops, CAL = 1: CKR starts and CKR2 stops).
* The counter bench copies the CKR and CKR2 side and the mux buffers (change both together).
xnas ms calb fd4 VSS sg13_lv_nmos w=0.4u l=0.13u
xpas ms CAL fd4 VDD sg13_lv_pmos w=0.4u l=0.13u
xnbs ms CAL CKR VSS sg13_lv_nmos w=0.4u l=0.13u
xpbs ms calb CKR VDD sg13_lv_pmos w=0.4u l=0.13u
xnap mp calb CKR VSS sg13_lv_nmos w=0.4u l=0.13u
xpap mp CAL CKR VDD sg13_lv_pmos w=0.4u l=0.13u
xnbp mp CAL CKR2 VSS sg13_lv_nmos w=0.4u l=0.13u
xpbp mp calb CKR2 VDD sg13_lv_pmos w=0.4u l=0.13u
* mux buffers 0.4u/0.8u, equal in both lines
xpms si ms vline vline sg13_lv_pmos w=0.8u l=0.13u
xnms si ms VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpmp pi mp vline vline sg13_lv_pmos w=0.8u l=0.13u
xnmp pi mp VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* The flops accept a start edge that arrives up to about 45 ps after the stop edge, so two
* minimum inverters delay the start line by that much and D0 switches near a zero interval.
* They run from VDD, as the start chain does, so that their pushing joins the chain's against
* the CKV buffer's (-314 ps/V at ss) at the TDC input: the stop path less the start path pushes
* by 571 ps/V at ss in the model bench's pushing deck and by 564 ps/V in the tdc_push bench's check deck.
xpx1 sx1 si VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnx1 sx1 si VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpx2 sx2 sx1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnx2 sx2 sx1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* line heads 0.3u/0.6u, equal in both lines
xphs s0 sx2 vline vline sg13_lv_pmos w=0.6u l=0.13u
xnhs s0 sx2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xphp p0 pi vline vline sg13_lv_pmos w=0.6u l=0.13u
xnhp p0 pi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcs0 s0 VSS cparasitic c=0.25f
xcp0 p0 VSS cparasitic c=0.25f

* Stage lines. At ff on the rail the codes stay below 66 up to 683 ps at the pins, against 646 ps
* at the top of the loop's interval with two steps to spare, so the line keeps 66 stages.
xf0 s0 p0 D0 vline VSS tdc_rise_flop
xst1 s0 s1 p0 p1 D1 vline VSS tdc_fall_stage
xst2 s1 s2 p1 p2 D2 vline VSS tdc_rise_stage
xst3 s2 s3 p2 p3 D3 vline VSS tdc_fall_stage
xst4 s3 s4 p3 p4 D4 vline VSS tdc_rise_stage
xst5 s4 s5 p4 p5 D5 vline VSS tdc_fall_stage
xst6 s5 s6 p5 p6 D6 vline VSS tdc_rise_stage
xst7 s6 s7 p6 p7 D7 vline VSS tdc_fall_stage
xst8 s7 s8 p7 p8 D8 vline VSS tdc_rise_stage
xst9 s8 s9 p8 p9 D9 vline VSS tdc_fall_stage
xst10 s9 s10 p9 p10 D10 vline VSS tdc_rise_stage
xst11 s10 s11 p10 p11 D11 vline VSS tdc_fall_stage
xst12 s11 s12 p11 p12 D12 vline VSS tdc_rise_stage
xst13 s12 s13 p12 p13 D13 vline VSS tdc_fall_stage
xst14 s13 s14 p13 p14 D14 vline VSS tdc_rise_stage
xst15 s14 s15 p14 p15 D15 vline VSS tdc_fall_stage
xst16 s15 s16 p15 p16 D16 vline VSS tdc_rise_stage
xst17 s16 s17 p16 p17 D17 vline VSS tdc_fall_stage
xst18 s17 s18 p17 p18 D18 vline VSS tdc_rise_stage
xst19 s18 s19 p18 p19 D19 vline VSS tdc_fall_stage
xst20 s19 s20 p19 p20 D20 vline VSS tdc_rise_stage
xst21 s20 s21 p20 p21 D21 vline VSS tdc_fall_stage
xst22 s21 s22 p21 p22 D22 vline VSS tdc_rise_stage
xst23 s22 s23 p22 p23 D23 vline VSS tdc_fall_stage
xst24 s23 s24 p23 p24 D24 vline VSS tdc_rise_stage
xst25 s24 s25 p24 p25 D25 vline VSS tdc_fall_stage
xst26 s25 s26 p25 p26 D26 vline VSS tdc_rise_stage
xst27 s26 s27 p26 p27 D27 vline VSS tdc_fall_stage
xst28 s27 s28 p27 p28 D28 vline VSS tdc_rise_stage
xst29 s28 s29 p28 p29 D29 vline VSS tdc_fall_stage
xst30 s29 s30 p29 p30 D30 vline VSS tdc_rise_stage
xst31 s30 s31 p30 p31 D31 vline VSS tdc_fall_stage
xst32 s31 s32 p31 p32 D32 vline VSS tdc_rise_stage
xst33 s32 s33 p32 p33 D33 vline VSS tdc_fall_stage
xst34 s33 s34 p33 p34 D34 vline VSS tdc_rise_stage
xst35 s34 s35 p34 p35 D35 vline VSS tdc_fall_stage
xst36 s35 s36 p35 p36 D36 vline VSS tdc_rise_stage
xst37 s36 s37 p36 p37 D37 vline VSS tdc_fall_stage
xst38 s37 s38 p37 p38 D38 vline VSS tdc_rise_stage
xst39 s38 s39 p38 p39 D39 vline VSS tdc_fall_stage
xst40 s39 s40 p39 p40 D40 vline VSS tdc_rise_stage
xst41 s40 s41 p40 p41 D41 vline VSS tdc_fall_stage
xst42 s41 s42 p41 p42 D42 vline VSS tdc_rise_stage
xst43 s42 s43 p42 p43 D43 vline VSS tdc_fall_stage
xst44 s43 s44 p43 p44 D44 vline VSS tdc_rise_stage
xst45 s44 s45 p44 p45 D45 vline VSS tdc_fall_stage
xst46 s45 s46 p45 p46 D46 vline VSS tdc_rise_stage
xst47 s46 s47 p46 p47 D47 vline VSS tdc_fall_stage
xst48 s47 s48 p47 p48 D48 vline VSS tdc_rise_stage
xst49 s48 s49 p48 p49 D49 vline VSS tdc_fall_stage
xst50 s49 s50 p49 p50 D50 vline VSS tdc_rise_stage
xst51 s50 s51 p50 p51 D51 vline VSS tdc_fall_stage
xst52 s51 s52 p51 p52 D52 vline VSS tdc_rise_stage
xst53 s52 s53 p52 p53 D53 vline VSS tdc_fall_stage
xst54 s53 s54 p53 p54 D54 vline VSS tdc_rise_stage
xst55 s54 s55 p54 p55 D55 vline VSS tdc_fall_stage
xst56 s55 s56 p55 p56 D56 vline VSS tdc_rise_stage
xst57 s56 s57 p56 p57 D57 vline VSS tdc_fall_stage
xst58 s57 s58 p57 p58 D58 vline VSS tdc_rise_stage
xst59 s58 s59 p58 p59 D59 vline VSS tdc_fall_stage
xst60 s59 s60 p59 p60 D60 vline VSS tdc_rise_stage
xst61 s60 s61 p60 p61 D61 vline VSS tdc_fall_stage
xst62 s61 s62 p61 p62 D62 vline VSS tdc_rise_stage
xst63 s62 s63 p62 p63 D63 vline VSS tdc_fall_stage
xst64 s63 s64 p63 p64 D64 vline VSS tdc_rise_stage
xst65 s64 s65 p64 p65 D65 vline VSS tdc_fall_stage

* load the last stage like the others
xpse se s65 vline vline sg13_lv_pmos w=0.4u l=0.15u
xnse se s65 VSS VSS sg13_lv_nmos w=0.2u l=0.15u
xpfe pe p65 vline vline sg13_lv_pmos w=1.44u l=0.13u
xnfe pe p65 VSS VSS sg13_lv_nmos w=0.72u l=0.13u
.ends tdc
