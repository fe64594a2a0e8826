* dev_loop_free: behavioural loop held in RESET, free-running DCO at mid-scale codes (development deck, no sign-off figure)
.include ../../../tb/behavioural/refbuf.spice
.include ../../../tb/behavioural/dcdl.spice
.include ../../../tb/behavioural/pulsegen.spice
.include ../../../tb/behavioural/dco.spice
.include ../../../tb/behavioural/divider.spice
.include ../../../tb/behavioural/bbpd.spice
.include ../../../tb/behavioural/bias.spice
.include ../../../tb/behavioural/cmlbuf.spice

.param vdd=1.8
* start_state 0 INJECT, 1 ALIGN, 2 TRACK
.param start=1 coarse_start=16 fine_start=259 tap_start=2 dcdl_start=129
.param tap_steps=100 pw_start=8 rate_start=1
* Reference 30 ps late against the DCO's start phase
.param ref_delay=295p

Vdd vdd 0 {vdd}

* Reference, 50 ohm source with 200 ps edges
Vref ref_src 0 PULSE(0 {vdd} {ref_delay} 200p 200p 3.8n 8n)
Rref ref_src ref_in 50

* Analog blocks
Xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf
Xdcdl vdd 0 ref_b tap0 tap1 tap2 tap3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ref_d dcdl
Xpulse vdd 0 ref_d pw0 pw1 pw2 pw3 blank inj_en clk_half inj_n inj_well pulsegen
Xdco vdd 0 tank_p tank_n vbias_dco inj_n coarse0 coarse1 coarse2 coarse3 coarse4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vct inj_well dco
Xdiv vdd 0 tank_p tank_n div64 divider
Xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd
Xbias vdd 0 vbias_dco vbias_cml vct bias
Xcml vdd 0 tank_p tank_n vbias_cml out_p out_n cmlbuf
Cout_p out_p 0 60f
Cout_n out_n 0 60f

* DCO starting at full swing, its rising crossing 187.5 ps after time zero
.ic v(tank_p)=1.67 v(tank_n)=1.03 v(vct)=1.35 v(inj_well)=1.85

* Register and pin settings
Vrst rst_n 0 PWL(0 0 1n 0 1.05n {vdd})
Venable enable 0 0
Vstart0 start0 0 {vdd * (floor(start / 1) - 2 * floor(start / 2))}
Vstart1 start1 0 {vdd * (floor(start / 2) - 2 * floor(start / 4))}
Vpcoarse0 pcoarse0 0 {vdd * (floor(coarse_start / 1) - 2 * floor(coarse_start / 2))}
Vpcoarse1 pcoarse1 0 {vdd * (floor(coarse_start / 2) - 2 * floor(coarse_start / 4))}
Vpcoarse2 pcoarse2 0 {vdd * (floor(coarse_start / 4) - 2 * floor(coarse_start / 8))}
Vpcoarse3 pcoarse3 0 {vdd * (floor(coarse_start / 8) - 2 * floor(coarse_start / 16))}
Vpcoarse4 pcoarse4 0 {vdd * (floor(coarse_start / 16) - 2 * floor(coarse_start / 32))}
Vpfine0 pfine0 0 {vdd * (floor(fine_start / 1) - 2 * floor(fine_start / 2))}
Vpfine1 pfine1 0 {vdd * (floor(fine_start / 2) - 2 * floor(fine_start / 4))}
Vpfine2 pfine2 0 {vdd * (floor(fine_start / 4) - 2 * floor(fine_start / 8))}
Vpfine3 pfine3 0 {vdd * (floor(fine_start / 8) - 2 * floor(fine_start / 16))}
Vpfine4 pfine4 0 {vdd * (floor(fine_start / 16) - 2 * floor(fine_start / 32))}
Vpfine5 pfine5 0 {vdd * (floor(fine_start / 32) - 2 * floor(fine_start / 64))}
Vpfine6 pfine6 0 {vdd * (floor(fine_start / 64) - 2 * floor(fine_start / 128))}
Vpfine7 pfine7 0 {vdd * (floor(fine_start / 128) - 2 * floor(fine_start / 256))}
Vpfine8 pfine8 0 {vdd * (floor(fine_start / 256) - 2 * floor(fine_start / 512))}
Vptap0 ptap0 0 {vdd * (floor(tap_start / 1) - 2 * floor(tap_start / 2))}
Vptap1 ptap1 0 {vdd * (floor(tap_start / 2) - 2 * floor(tap_start / 4))}
Vptap2 ptap2 0 {vdd * (floor(tap_start / 4) - 2 * floor(tap_start / 8))}
Vptap3 ptap3 0 {vdd * (floor(tap_start / 8) - 2 * floor(tap_start / 16))}
Vpdcdl0 pdcdl0 0 {vdd * (floor(dcdl_start / 1) - 2 * floor(dcdl_start / 2))}
Vpdcdl1 pdcdl1 0 {vdd * (floor(dcdl_start / 2) - 2 * floor(dcdl_start / 4))}
Vpdcdl2 pdcdl2 0 {vdd * (floor(dcdl_start / 4) - 2 * floor(dcdl_start / 8))}
Vpdcdl3 pdcdl3 0 {vdd * (floor(dcdl_start / 8) - 2 * floor(dcdl_start / 16))}
Vpdcdl4 pdcdl4 0 {vdd * (floor(dcdl_start / 16) - 2 * floor(dcdl_start / 32))}
Vpdcdl5 pdcdl5 0 {vdd * (floor(dcdl_start / 32) - 2 * floor(dcdl_start / 64))}
Vpdcdl6 pdcdl6 0 {vdd * (floor(dcdl_start / 64) - 2 * floor(dcdl_start / 128))}
Vpdcdl7 pdcdl7 0 {vdd * (floor(dcdl_start / 128) - 2 * floor(dcdl_start / 256))}
Vtapsize0 tapsize0 0 {vdd * (floor(tap_steps / 1) - 2 * floor(tap_steps / 2))}
Vtapsize1 tapsize1 0 {vdd * (floor(tap_steps / 2) - 2 * floor(tap_steps / 4))}
Vtapsize2 tapsize2 0 {vdd * (floor(tap_steps / 4) - 2 * floor(tap_steps / 8))}
Vtapsize3 tapsize3 0 {vdd * (floor(tap_steps / 8) - 2 * floor(tap_steps / 16))}
Vtapsize4 tapsize4 0 {vdd * (floor(tap_steps / 16) - 2 * floor(tap_steps / 32))}
Vtapsize5 tapsize5 0 {vdd * (floor(tap_steps / 32) - 2 * floor(tap_steps / 64))}
Vtapsize6 tapsize6 0 {vdd * (floor(tap_steps / 64) - 2 * floor(tap_steps / 128))}
Vtapsize7 tapsize7 0 {vdd * (floor(tap_steps / 128) - 2 * floor(tap_steps / 256))}
Vpwcode0 pwcode0 0 {vdd * (floor(pw_start / 1) - 2 * floor(pw_start / 2))}
Vpwcode1 pwcode1 0 {vdd * (floor(pw_start / 2) - 2 * floor(pw_start / 4))}
Vpwcode2 pwcode2 0 {vdd * (floor(pw_start / 4) - 2 * floor(pw_start / 8))}
Vpwcode3 pwcode3 0 {vdd * (floor(pw_start / 8) - 2 * floor(pw_start / 16))}
Vrate0 rate0 0 {vdd * (floor(rate_start / 1) - 2 * floor(rate_start / 2))}
Vrate1 rate1 0 {vdd * (floor(rate_start / 2) - 2 * floor(rate_start / 4))}

* Logic under d_cosim; delay stands for clock-to-output and the output buffers
Ain [clk_half rst_n enable bb_a bb_b start1 start0 pcoarse4 pcoarse3 pcoarse2 pcoarse1
+ pcoarse0 pfine8 pfine7 pfine6 pfine5 pfine4 pfine3 pfine2 pfine1 pfine0 ptap3 ptap2
+ ptap1 ptap0 pdcdl7 pdcdl6 pdcdl5 pdcdl4 pdcdl3 pdcdl2 pdcdl1 pdcdl0 tapsize7 tapsize6
+ tapsize5 tapsize4 tapsize3 tapsize2 tapsize1 tapsize0 pwcode3 pwcode2 pwcode1 pwcode0
+ rate1 rate0]
+ [d_clk_half d_rst_n d_enable d_bb_a d_bb_b d_start1 d_start0 d_pcoarse4 d_pcoarse3
+ d_pcoarse2 d_pcoarse1 d_pcoarse0 d_pfine8 d_pfine7 d_pfine6 d_pfine5 d_pfine4 d_pfine3
+ d_pfine2 d_pfine1 d_pfine0 d_ptap3 d_ptap2 d_ptap1 d_ptap0 d_pdcdl7 d_pdcdl6 d_pdcdl5
+ d_pdcdl4 d_pdcdl3 d_pdcdl2 d_pdcdl1 d_pdcdl0 d_tapsize7 d_tapsize6 d_tapsize5
+ d_tapsize4 d_tapsize3 d_tapsize2 d_tapsize1 d_tapsize0 d_pwcode3 d_pwcode2 d_pwcode1
+ d_pwcode0 d_rate1 d_rate0] logic_in
Alogic [d_clk_half d_rst_n d_enable d_bb_a d_bb_b d_start1 d_start0 d_pcoarse4 d_pcoarse3
+ d_pcoarse2 d_pcoarse1 d_pcoarse0 d_pfine8 d_pfine7 d_pfine6 d_pfine5 d_pfine4 d_pfine3
+ d_pfine2 d_pfine1 d_pfine0 d_ptap3 d_ptap2 d_ptap1 d_ptap0 d_pdcdl7 d_pdcdl6 d_pdcdl5
+ d_pdcdl4 d_pdcdl3 d_pdcdl2 d_pdcdl1 d_pdcdl0 d_tapsize7 d_tapsize6 d_tapsize5
+ d_tapsize4 d_tapsize3 d_tapsize2 d_tapsize1 d_tapsize0 d_pwcode3 d_pwcode2 d_pwcode1
+ d_pwcode0 d_rate1 d_rate0]
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine_t14 d_fine_t13 d_fine_t12
+ d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7 d_fine_t6 d_fine_t5 d_fine_t4
+ d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1
+ d_fine_b0 d_tap3 d_tap2 d_tap1 d_tap0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0 d_pw3 d_pw2 d_pw1 d_pw0 d_blank d_inj_en d_locked d_cal_fail
+ d_rate_error d_state2 d_state1 d_state0 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0] logic
Aout [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine_t14 d_fine_t13 d_fine_t12
+ d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7 d_fine_t6 d_fine_t5 d_fine_t4
+ d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1
+ d_fine_b0 d_tap3 d_tap2 d_tap1 d_tap0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0 d_pw3 d_pw2 d_pw1 d_pw0 d_blank d_inj_en]
+ [coarse4 coarse3 coarse2 coarse1 coarse0 fine_t14 fine_t13 fine_t12 fine_t11 fine_t10
+ fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b4
+ fine_b3 fine_b2 fine_b1 fine_b0 tap3 tap2 tap1 tap0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 pw3 pw2 pw1 pw0 blank inj_en] logic_out
.model logic d_cosim simulation="ivlng" sim_args=["../../logic/dev_logic.vvp"] delay=200p
.model logic_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

* Observation only: I and Q of the tank against an ideal 32 f_ref carrier,
* low-passed twice at 1 ns
Vcos carrier_cos 0 SIN(0 1 4G 0 0 90)
Vsin carrier_sin 0 SIN(0 1 4G 0 0 0)
Bmix_i mix_i 0 V = v(tank_p, tank_n) * v(carrier_cos)
Bmix_q mix_q 0 V = v(tank_p, tank_n) * v(carrier_sin)
Ri1 mix_i lp_i1 1k
Ci1 lp_i1 0 1p
Ri2 lp_i1 lp_i 1k
Ci2 lp_i 0 1p
Rq1 mix_q lp_q1 1k
Cq1 lp_q1 0 1p
Rq2 lp_q1 lp_q 1k
Cq2 lp_q 0 1p
Bsample sampled 0 V = v(xbbpd.hold_p, xbbpd.hold_n)

.options interp
.control
set num_threads=1
option method=trap
save lp_i lp_q sampled tap3 tap2 tap1 tap0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ inj_en blank bb_a bb_b
tran 1n 400n 0 2p uic
wrdata waves.txt lp_i lp_q sampled tap3 tap2 tap1 tap0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ inj_en blank bb_a bb_b
eprvcd d_clk_half d_bb_a d_bb_b d_blank d_inj_en d_locked d_cal_fail d_state2 d_state1 d_state0
+ d_tap3 d_tap2 d_tap1 d_tap0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 > logic.vcd
quit
.endc
.end
