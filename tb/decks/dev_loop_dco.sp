* dev_loop_dco: behavioural DCO frequency against code (development deck, no sign-off figure)
.include ../../../tb/behavioural/dco.spice
.include ../../../tb/behavioural/bias.spice
.include ../../../tb/behavioural/divider.spice
.include ../../../tb/behavioural/bbpd.spice
.include ../../../tb/behavioural/cmlbuf.spice

Vdd vdd 0 1.8
Vclk clk_s 0 0
Vinj inj_n 0 1.8
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 1.8
Vt0 t0 0 1.8
Vt1 t1 0 1.8
Vt2 t2 0 1.8
Vt3 t3 0 1.8
Vt4 t4 0 1.8
Vt5 t5 0 1.8
Vt6 t6 0 1.8
Vt7 t7 0 1.8
Vt8 t8 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

Xbias vdd 0 vbias_dco vbias_cml vct bias
Xdco vdd 0 tank_p tank_n vbias_dco inj_n c0 c1 c2 c3 c4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 0 0 0 0 0 0 b0 b1 b2 b3 b4 vct inj_well dco
Xdiv vdd 0 tank_p tank_n div64 divider
Xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd
Xcml vdd 0 tank_p tank_n vbias_cml out_p out_n cmlbuf
Cout_p out_p 0 60f
Cout_n out_n 0 60f

.ic v(tank_p)=1.67 v(tank_n)=1.03 v(vct)=1.35 v(inj_well)=1.85

.control
set num_threads=1
option method=trap
let runs = 5
* fine 256, fine 255, fine 0, coarse 17, coarse 15
tran 2p 60n 0 2p uic
let vd = v(tank_p) - v(tank_n)
meas tran first when vd=0 rise=40
meas tran last when vd=0 rise=200
meas tran peak max v(tank_p) from=50n to=60n
let f_mid = 160 / (last - first)
print f_mid peak
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=1.8
alter vb4 dc=1.8
alter vt7 dc=0
tran 2p 60n 0 2p uic
let vd = v(tank_p) - v(tank_n)
meas tran first when vd=0 rise=40
meas tran last when vd=0 rise=200
let f_255 = 160 / (last - first)
print f_255
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0
tran 2p 60n 0 2p uic
let vd = v(tank_p) - v(tank_n)
meas tran first when vd=0 rise=40
meas tran last when vd=0 rise=200
let f_0 = 160 / (last - first)
print f_0
quit
.endc
.end
