* Vernier TDC
.subckt tdc_rise_flop d clk q vdd vss
* input latch: 0.3u pull-ups recover between pairs, 0.2u pull-down keeps the start line load small
xp1 x d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 n1 clk x vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=0.2u l=0.13u
* 0.2u precharge, it has the whole reference cycle
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.2u l=0.13u
* 0.3u evaluation stack, sized like the 0.3u falling-edge flop so that both decide at the same offset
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
* 0.5u evaluation stack, the PMOS counterpart of the 0.3u NMOS stack of the rising-edge flop
xp3 n2 n1 y vdd sg13_lv_pmos w=0.5u l=0.13u
xp4 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* output latch drives the logic register input directly, 0.2u/0.4u
xn5 qb n2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xp5 qb clk z vdd sg13_lv_pmos w=0.4u l=0.13u
xp6 z n2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
.ends tdc_fall_flop

.subckt tdc_rise_stage si so pi po q vdd vss
* start (slow) line: 0.2u/0.4u at l=0.15u, about 46 ps a stage at tt with the flop input
xps so si vdd vdd sg13_lv_pmos w=0.4u l=0.15u
xns so si vss vss sg13_lv_nmos w=0.2u l=0.15u
* stop (fast) line: 0.72u/1.44u, about 36 ps a stage at tt with the flop clock
xpf po pi vdd vdd sg13_lv_pmos w=1.44u l=0.13u
xnf po pi vss vss sg13_lv_nmos w=0.72u l=0.13u
xflop so po q vdd vss tdc_rise_flop
xcs so vss cparasitic c=0.25f
xcf po vss cparasitic c=0.25f
.ends tdc_rise_stage

.subckt tdc_fall_stage si so pi po q vdd vss
* start (slow) line: 0.2u/0.4u at l=0.15u, about 46 ps a stage at tt with the flop input
xps so si vdd vdd sg13_lv_pmos w=0.4u l=0.15u
xns so si vss vss sg13_lv_nmos w=0.2u l=0.15u
* stop (fast) line: 0.72u/1.44u, about 36 ps a stage at tt with the flop clock
xpf po pi vdd vdd sg13_lv_pmos w=1.44u l=0.13u
xnf po pi vss vss sg13_lv_nmos w=0.72u l=0.13u
xflop so po q vdd vss tdc_fall_flop
xcs so vss cparasitic c=0.25f
xcf po vss cparasitic c=0.25f
.ends tdc_fall_stage

.subckt tdc VDD VSS FREF CKR CKR2 CAL D39 D38 D37 D36 D35 D34 D33 D32 D31 D30 D29 D28 D27 D26 D25 D24 D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
* select inverter, minimum
xpc calb CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnc calb CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Delay FREF by four minimum inverters, about 105 ps at tt, to match the retime
* clock-to-output (91 ps at tt), so that CAL = 0 reads FREF against the CKV edge itself.
xpd1 fd1 FREF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd1 fd1 FREF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd2 fd2 fd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd2 fd2 fd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd3 fd3 fd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd3 fd3 fd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd4 fd4 fd3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnd4 fd4 fd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Select the edges with pass-gate muxes that are equal in both lines, 0.4u gates
* (CAL = 0: FREF starts and CKR stops, CAL = 1: CKR starts and CKR2 stops).
xnas ms calb fd4 VSS sg13_lv_nmos w=0.4u l=0.13u
xpas ms CAL fd4 VDD sg13_lv_pmos w=0.4u l=0.13u
xnbs ms CAL CKR VSS sg13_lv_nmos w=0.4u l=0.13u
xpbs ms calb CKR VDD sg13_lv_pmos w=0.4u l=0.13u
xnap mp calb CKR VSS sg13_lv_nmos w=0.4u l=0.13u
xpap mp CAL CKR VDD sg13_lv_pmos w=0.4u l=0.13u
xnbp mp CAL CKR2 VSS sg13_lv_nmos w=0.4u l=0.13u
xpbp mp calb CKR2 VDD sg13_lv_pmos w=0.4u l=0.13u
* mux buffers 0.4u/0.8u, equal in both lines
xpms si ms VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xnms si ms VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpmp pi mp VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xnmp pi mp VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* The flops accept a start edge that arrives up to about 45 ps after the stop edge, so two
* minimum inverters delay the start line by that much and D0 switches near a zero interval.
xpx1 sx1 si VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnx1 sx1 si VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpx2 sx2 sx1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnx2 sx2 sx1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* line heads 0.3u/0.6u, equal in both lines
xphs s0 sx2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnhs s0 sx2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xphp p0 pi VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnhp p0 pi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcs0 s0 VSS cparasitic c=0.25f
xcp0 p0 VSS cparasitic c=0.25f

* Every line stage is one inverter, so the edges alternate. Even stages see rising edges and
* use rising-edge flops with an output inverter, odd stages see falling edges and use
* falling-edge flops whose inverting output already has the right polarity.
xf0 s0 p0 D0 VDD VSS tdc_rise_flop
xst1 s0 s1 p0 p1 D1 VDD VSS tdc_fall_stage
xst2 s1 s2 p1 p2 D2 VDD VSS tdc_rise_stage
xst3 s2 s3 p2 p3 D3 VDD VSS tdc_fall_stage
xst4 s3 s4 p3 p4 D4 VDD VSS tdc_rise_stage
xst5 s4 s5 p4 p5 D5 VDD VSS tdc_fall_stage
xst6 s5 s6 p5 p6 D6 VDD VSS tdc_rise_stage
xst7 s6 s7 p6 p7 D7 VDD VSS tdc_fall_stage
xst8 s7 s8 p7 p8 D8 VDD VSS tdc_rise_stage
xst9 s8 s9 p8 p9 D9 VDD VSS tdc_fall_stage
xst10 s9 s10 p9 p10 D10 VDD VSS tdc_rise_stage
xst11 s10 s11 p10 p11 D11 VDD VSS tdc_fall_stage
xst12 s11 s12 p11 p12 D12 VDD VSS tdc_rise_stage
xst13 s12 s13 p12 p13 D13 VDD VSS tdc_fall_stage
xst14 s13 s14 p13 p14 D14 VDD VSS tdc_rise_stage
xst15 s14 s15 p14 p15 D15 VDD VSS tdc_fall_stage
xst16 s15 s16 p15 p16 D16 VDD VSS tdc_rise_stage
xst17 s16 s17 p16 p17 D17 VDD VSS tdc_fall_stage
xst18 s17 s18 p17 p18 D18 VDD VSS tdc_rise_stage
xst19 s18 s19 p18 p19 D19 VDD VSS tdc_fall_stage
xst20 s19 s20 p19 p20 D20 VDD VSS tdc_rise_stage
xst21 s20 s21 p20 p21 D21 VDD VSS tdc_fall_stage
xst22 s21 s22 p21 p22 D22 VDD VSS tdc_rise_stage
xst23 s22 s23 p22 p23 D23 VDD VSS tdc_fall_stage
xst24 s23 s24 p23 p24 D24 VDD VSS tdc_rise_stage
xst25 s24 s25 p24 p25 D25 VDD VSS tdc_fall_stage
xst26 s25 s26 p25 p26 D26 VDD VSS tdc_rise_stage
xst27 s26 s27 p26 p27 D27 VDD VSS tdc_fall_stage
xst28 s27 s28 p27 p28 D28 VDD VSS tdc_rise_stage
xst29 s28 s29 p28 p29 D29 VDD VSS tdc_fall_stage
xst30 s29 s30 p29 p30 D30 VDD VSS tdc_rise_stage
xst31 s30 s31 p30 p31 D31 VDD VSS tdc_fall_stage
xst32 s31 s32 p31 p32 D32 VDD VSS tdc_rise_stage
xst33 s32 s33 p32 p33 D33 VDD VSS tdc_fall_stage
xst34 s33 s34 p33 p34 D34 VDD VSS tdc_rise_stage
xst35 s34 s35 p34 p35 D35 VDD VSS tdc_fall_stage
xst36 s35 s36 p35 p36 D36 VDD VSS tdc_rise_stage
xst37 s36 s37 p36 p37 D37 VDD VSS tdc_fall_stage
xst38 s37 s38 p37 p38 D38 VDD VSS tdc_rise_stage
xst39 s38 s39 p38 p39 D39 VDD VSS tdc_fall_stage

* load the last stage like the others, the inverters of a stage that is not there
xpse se s39 VDD VDD sg13_lv_pmos w=0.4u l=0.15u
xnse se s39 VSS VSS sg13_lv_nmos w=0.2u l=0.15u
xpfe pe p39 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
xnfe pe p39 VSS VSS sg13_lv_nmos w=0.72u l=0.13u
.ends tdc
