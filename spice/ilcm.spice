* ILCM top: analog blocks, coil, and the kit buffers that carry the logic's outputs
* Hand-written level above the leaf cells. The logic sits outside, under d_cosim in the benches.

.subckt ilcm vdd vss vdd_ctl ref_in out_p out_n clk_half bb_a bb_b div64
+ l_coarse0 l_coarse1 l_coarse2 l_coarse3 l_coarse4 l_fine_t0 l_fine_t1 l_fine_t2 l_fine_t3 l_fine_t4 l_fine_t5 l_fine_t6 l_fine_t7 l_fine_t8 l_fine_t9 l_fine_t10 l_fine_t11 l_fine_t12 l_fine_t13 l_fine_t14 l_fine_b0 l_fine_b1 l_fine_b2 l_fine_b3 l_fine_b4 l_tap0 l_tap1 l_tap2 l_tap3 l_dcdl_fine0 l_dcdl_fine1 l_dcdl_fine2 l_dcdl_fine3 l_dcdl_fine4 l_dcdl_fine5 l_dcdl_fine6 l_dcdl_fine7 l_pw0 l_pw1 l_pw2 l_pw3 l_blank l_inj_en

* reference path
xrefbuf vdd vss ref_in ref_b clk_s clk_half refbuf
xdcdl vdd vss ref_b tap0 tap1 tap2 tap3 dcdl_fine0 dcdl_fine1 dcdl_fine2 dcdl_fine3 dcdl_fine4 dcdl_fine5 dcdl_fine6 dcdl_fine7 ref_d dcdl
xpulsegen vdd vss ref_d pw0 pw1 pw2 pw3 blank inj_en clk_half inj_n inj_well pulsegen

* oscillator and its readers
xdco vdd vss tank_p tank_n vbias_dco inj_n coarse0 coarse1 coarse2 coarse3 coarse4 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vct inj_well dco
xbbpd vdd vss tank_p tank_n clk_s bb_a bb_b bbpd
xdivider vdd vss tank_p tank_n div64 divider
xcmlbuf vdd vss tank_p tank_n vbias_cml out_p out_n cmlbuf
xbias vdd vss vbias_dco vbias_cml vct bias

* estimated wire loads between blocks
cw_ref_b ref_b vss 8f
cw_ref_d ref_d vss 8f
cw_clk_s clk_s vss 10f
cw_inj_n inj_n vss 10f
cw_tank_p tank_p vss 15f
cw_tank_n tank_n vss 15f
cw_vbias_dco vbias_dco vss 20f
cw_vbias_cml vbias_cml vss 20f
cw_vct vct vss 20f
cw_inj_well inj_well vss 10f

* logic outputs through kit inverters, which take the complement from the logic, on their own
* supply pin so the benches can tell logic power apart
xdrv_coarse0 l_coarse0 vss vss vdd_ctl vdd_ctl coarse0 sky130_fd_sc_hd__inv_1
xdrv_coarse1 l_coarse1 vss vss vdd_ctl vdd_ctl coarse1 sky130_fd_sc_hd__inv_1
xdrv_coarse2 l_coarse2 vss vss vdd_ctl vdd_ctl coarse2 sky130_fd_sc_hd__inv_1
xdrv_coarse3 l_coarse3 vss vss vdd_ctl vdd_ctl coarse3 sky130_fd_sc_hd__inv_1
xdrv_coarse4 l_coarse4 vss vss vdd_ctl vdd_ctl coarse4 sky130_fd_sc_hd__inv_1
xdrv_fine_t0 l_fine_t0 vss vss vdd_ctl vdd_ctl fine_t0 sky130_fd_sc_hd__inv_1
xdrv_fine_t1 l_fine_t1 vss vss vdd_ctl vdd_ctl fine_t1 sky130_fd_sc_hd__inv_1
xdrv_fine_t2 l_fine_t2 vss vss vdd_ctl vdd_ctl fine_t2 sky130_fd_sc_hd__inv_1
xdrv_fine_t3 l_fine_t3 vss vss vdd_ctl vdd_ctl fine_t3 sky130_fd_sc_hd__inv_1
xdrv_fine_t4 l_fine_t4 vss vss vdd_ctl vdd_ctl fine_t4 sky130_fd_sc_hd__inv_1
xdrv_fine_t5 l_fine_t5 vss vss vdd_ctl vdd_ctl fine_t5 sky130_fd_sc_hd__inv_1
xdrv_fine_t6 l_fine_t6 vss vss vdd_ctl vdd_ctl fine_t6 sky130_fd_sc_hd__inv_1
xdrv_fine_t7 l_fine_t7 vss vss vdd_ctl vdd_ctl fine_t7 sky130_fd_sc_hd__inv_1
xdrv_fine_t8 l_fine_t8 vss vss vdd_ctl vdd_ctl fine_t8 sky130_fd_sc_hd__inv_1
xdrv_fine_t9 l_fine_t9 vss vss vdd_ctl vdd_ctl fine_t9 sky130_fd_sc_hd__inv_1
xdrv_fine_t10 l_fine_t10 vss vss vdd_ctl vdd_ctl fine_t10 sky130_fd_sc_hd__inv_1
xdrv_fine_t11 l_fine_t11 vss vss vdd_ctl vdd_ctl fine_t11 sky130_fd_sc_hd__inv_1
xdrv_fine_t12 l_fine_t12 vss vss vdd_ctl vdd_ctl fine_t12 sky130_fd_sc_hd__inv_1
xdrv_fine_t13 l_fine_t13 vss vss vdd_ctl vdd_ctl fine_t13 sky130_fd_sc_hd__inv_1
xdrv_fine_t14 l_fine_t14 vss vss vdd_ctl vdd_ctl fine_t14 sky130_fd_sc_hd__inv_1
xdrv_fine_b0 l_fine_b0 vss vss vdd_ctl vdd_ctl fine_b0 sky130_fd_sc_hd__inv_1
xdrv_fine_b1 l_fine_b1 vss vss vdd_ctl vdd_ctl fine_b1 sky130_fd_sc_hd__inv_1
xdrv_fine_b2 l_fine_b2 vss vss vdd_ctl vdd_ctl fine_b2 sky130_fd_sc_hd__inv_1
xdrv_fine_b3 l_fine_b3 vss vss vdd_ctl vdd_ctl fine_b3 sky130_fd_sc_hd__inv_1
xdrv_fine_b4 l_fine_b4 vss vss vdd_ctl vdd_ctl fine_b4 sky130_fd_sc_hd__inv_1
xdrv_tap0 l_tap0 vss vss vdd_ctl vdd_ctl tap0 sky130_fd_sc_hd__inv_1
xdrv_tap1 l_tap1 vss vss vdd_ctl vdd_ctl tap1 sky130_fd_sc_hd__inv_1
xdrv_tap2 l_tap2 vss vss vdd_ctl vdd_ctl tap2 sky130_fd_sc_hd__inv_1
xdrv_tap3 l_tap3 vss vss vdd_ctl vdd_ctl tap3 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine0 l_dcdl_fine0 vss vss vdd_ctl vdd_ctl dcdl_fine0 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine1 l_dcdl_fine1 vss vss vdd_ctl vdd_ctl dcdl_fine1 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine2 l_dcdl_fine2 vss vss vdd_ctl vdd_ctl dcdl_fine2 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine3 l_dcdl_fine3 vss vss vdd_ctl vdd_ctl dcdl_fine3 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine4 l_dcdl_fine4 vss vss vdd_ctl vdd_ctl dcdl_fine4 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine5 l_dcdl_fine5 vss vss vdd_ctl vdd_ctl dcdl_fine5 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine6 l_dcdl_fine6 vss vss vdd_ctl vdd_ctl dcdl_fine6 sky130_fd_sc_hd__inv_1
xdrv_dcdl_fine7 l_dcdl_fine7 vss vss vdd_ctl vdd_ctl dcdl_fine7 sky130_fd_sc_hd__inv_1
xdrv_pw0 l_pw0 vss vss vdd_ctl vdd_ctl pw0 sky130_fd_sc_hd__inv_1
xdrv_pw1 l_pw1 vss vss vdd_ctl vdd_ctl pw1 sky130_fd_sc_hd__inv_1
xdrv_pw2 l_pw2 vss vss vdd_ctl vdd_ctl pw2 sky130_fd_sc_hd__inv_1
xdrv_pw3 l_pw3 vss vss vdd_ctl vdd_ctl pw3 sky130_fd_sc_hd__inv_1
xdrv_blank l_blank vss vss vdd_ctl vdd_ctl blank sky130_fd_sc_hd__inv_1
xdrv_inj_en l_inj_en vss vss vdd_ctl vdd_ctl inj_en sky130_fd_sc_hd__inv_1

.ends ilcm
