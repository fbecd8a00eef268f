* Crevo logic co-simulation smoke test
*
* Run this deck in a folder that holds crevo_cosim.so built from the default
* params (benches/build_cosim.sh RUN_DIR rtl/crevo_cosim_params.svh).

.options method=trap

vsupply vdd 0 {vdd}

* Inverter sized as the kit's sg13g2_inv_1
.subckt driver in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends

* Reference clock, 120 MHz, rising edges from 1 ns
vref_src ref_src 0 pulse({vdd} 0 1n 25p 25p 4.1417n 8.3333n)
xref ref_src fref vdd 0 driver

* Reset released at 10.2 ns
vreset_src reset_src 0 pulse({vdd} 0 10.2n 25p 25p 1u 2u)
xreset reset_src rst_n vdd 0 driver

* Constant measurement, J = 00111 (count 3) and D11..D0 high
xhigh 0 level_high vdd 0 driver
xlow vdd level_low vdd 0 driver

* Bridge into the logic with 1 ps delays instead of the 1 ns default
abridge_in [fref rst_n level_high level_low] [fref_d rst_n_d high_d low_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Input vector [FREF RST_N J4..J0 D65..D0]
acore [fref_d rst_n_d
+ low_d low_d high_d high_d high_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d
+ high_d high_d high_d high_d high_d high_d high_d high_d high_d high_d high_d high_d]
+ [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d
+ tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d
+ pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d td1_d td0_d] crevo

* Give the logic a 10 ps output delay instead of the 1 ns default
.model crevo d_cosim simulation="./crevo_cosim.so" delay=10p

* Bridge the codes back with 20 ps edges
abridge_out [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d
+ tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d
+ pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d]
+ [cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 locked
+ pe11 pe10 pe9 pe8 pe7 pe6 pe5 pe4 pe3 pe2 pe1 pe0] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.control
tran 5p 83.33n

* Decode the output words
let half = v(vdd) / 2
let cb = 16*(v(cb4) gt half) + 8*(v(cb3) gt half) + 4*(v(cb2) gt half) + 2*(v(cb1) gt half) + (v(cb0) gt half)
let ab = 8*(v(ab3) gt half) + 4*(v(ab2) gt half) + 2*(v(ab1) gt half) + (v(ab0) gt half)
let tb = 32*(v(tb5) gt half) + 16*(v(tb4) gt half) + 8*(v(tb3) gt half) + 4*(v(tb2) gt half) + 2*(v(tb1) gt half) + (v(tb0) gt half)
let pe_bits = 1024*(v(pe10) gt half) + 512*(v(pe9) gt half) + 256*(v(pe8) gt half) + 128*(v(pe7) gt half) + 64*(v(pe6) gt half) + 32*(v(pe5) gt half) + 16*(v(pe4) gt half) + 8*(v(pe3) gt half) + 4*(v(pe2) gt half) + 2*(v(pe1) gt half) + (v(pe0) gt half)
let pe = pe_bits - 2048*(v(pe11) gt half)
let lock = v(locked) gt half

* Sample before the loop closes, after the first correction and at the end
meas tran tb_before find tb at=25n
meas tran tb_first find tb at=33n
meas tran tb_end find tb at=83n
meas tran cb_end find cb at=83n
meas tran ab_end find ab at=83n
meas tran phe_end find pe at=83n
meas tran locked_end find lock at=83n

* Check them against the expected codes. With a constant measurement and FCW
* 30.0 the error stays at 0.15 cycle (153). The tracking code steps from its
* preset of 32 by 0.15 x 600 x (1/8 + 1/256), about 11.6 codes, at the first
* sample, and the integrator adds about 0.35 code a sample after that.
let cosim_ok = (tb_before eq 32) & (tb_first ge 43) & (tb_first le 44) & (tb_end ge 45) & (tb_end le 47)
let cosim_ok = cosim_ok & (cb_end eq 16) & (ab_end eq 8) & (phe_end eq 153) & (locked_end eq 0)
print cosim_ok
.endc

.end
