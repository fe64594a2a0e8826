* DCO: drawn core with its coil, centre tap on the regulated vct

.subckt dco vdd vss tank_p tank_n vbias inj_n coarse0 coarse1 coarse2 coarse3 coarse4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vct inj_well
xcore vdd vss tank_p tank_n vbias inj_n coarse0 coarse1 coarse2 coarse3 coarse4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 inj_well dco_core
xcoil tank_p tank_n vct coil
.ends dco
