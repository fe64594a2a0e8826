* Behavioural LC DCO, development decks only
.subckt dco vdd vss tank_p tank_n vbias inj_n
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7
+ fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vct inj_well
.param c_side=1.4516p c_sense=100f coarse_unit=17.4f fine_unit=0.1424f
.param itail=2m vbias_nom=0.75 vx=0.1 g_switch=10m

* Coil, 2 nH with Q = 10 at 4 GHz as series loss
L1 vct coil_p 1n ic=1m
R1 coil_p tank_p 2.51
L2 vct coil_n 1n ic=1m
R2 coil_n tank_n 2.51

* Tank capacitance, with the coded part as a multiplied sense capacitor
Cp tank_p vss {c_side}
Cn tank_n vss {c_side}
Csense_p tank_p sense_p {c_sense}
Vsense_p sense_p vss 0
Csense_n tank_n sense_n {c_sense}
Vsense_n sense_n vss 0
Bgain gain vss V = ({coarse_unit} * ((v(coarse0, vss) + 2 * v(coarse1, vss) + 4 * v(coarse2, vss)
+ + 8 * v(coarse3, vss) + 16 * v(coarse4, vss)) / v(vdd, vss) - 16)
+ - {fine_unit} * ((32 * (v(fine_t0, vss) + v(fine_t1, vss) + v(fine_t2, vss) + v(fine_t3, vss)
+ + v(fine_t4, vss) + v(fine_t5, vss) + v(fine_t6, vss) + v(fine_t7, vss) + v(fine_t8, vss)
+ + v(fine_t9, vss) + v(fine_t10, vss) + v(fine_t11, vss) + v(fine_t12, vss) + v(fine_t13, vss)
+ + v(fine_t14, vss)) + v(fine_b0, vss) + 2 * v(fine_b1, vss) + 4 * v(fine_b2, vss)
+ + 8 * v(fine_b3, vss) + 16 * v(fine_b4, vss)) / v(vdd, vss) - 256)) / {c_sense}
Bcode_p tank_p vss I = v(gain) * i(Vsense_p)
Bcode_n tank_n vss I = v(gain) * i(Vsense_n)

* Cross-coupled pair as a limited negative conductance
Btail tail vss V = {itail} * max(v(vbias, vss) - 0.4, 0) / ({vbias_nom} - 0.4)
Bpair_p tank_p vss I = 0.5 * v(tail) * (1 - tanh(v(tank_p, tank_n) / {vx}))
Bpair_n tank_n vss I = 0.5 * v(tail) * (1 + tanh(v(tank_p, tank_n) / {vx}))

* Injection switch across the tank while inj_n is low
Bswitch tank_p tank_n I = {g_switch} * v(tank_p, tank_n)
+ * 0.5 * (1 - tanh((v(inj_n, vss) - 0.5 * v(vdd, vss)) / 0.1))

* Switch well held at the tank's peak, as the drawn core's well ties do
Bwell vss inj_well I = 10m * max(max(v(tank_p, vss), v(tank_n, vss)) - v(inj_well, vss), 0) - 1u
Cwell inj_well vss 10p

* Control line loads
Cline_c0 coarse0 vss 5f
Cline_c1 coarse1 vss 5f
Cline_c2 coarse2 vss 5f
Cline_c3 coarse3 vss 5f
Cline_c4 coarse4 vss 5f
Cline_t0 fine_t0 vss 2f
Cline_t1 fine_t1 vss 2f
Cline_t2 fine_t2 vss 2f
Cline_t3 fine_t3 vss 2f
Cline_t4 fine_t4 vss 2f
Cline_t5 fine_t5 vss 2f
Cline_t6 fine_t6 vss 2f
Cline_t7 fine_t7 vss 2f
Cline_t8 fine_t8 vss 2f
Cline_t9 fine_t9 vss 2f
Cline_t10 fine_t10 vss 2f
Cline_t11 fine_t11 vss 2f
Cline_t12 fine_t12 vss 2f
Cline_t13 fine_t13 vss 2f
Cline_t14 fine_t14 vss 2f
Cline_b0 fine_b0 vss 1f
Cline_b1 fine_b1 vss 1f
Cline_b2 fine_b2 vss 1f
Cline_b3 fine_b3 vss 1f
Cline_b4 fine_b4 vss 1f
Cline_inj inj_n vss 20f
.ends dco
