* Tank coil: 2.0 nH differential, Q = 10 at 4 GHz and 27 C, centre-tapped pi model
* There is no kit device for the coil, so its own L, R and C are the model.
* The shunt capacitors go to node 0 because the substrate under the coil is
* the ground of every bench.

.subckt coil tank_p tank_n ct

* two coupled halves, 2 x 0.667 nH x (1 + 0.5) = 2.0 nH differential
lhalfp tank_p mid_p 0.6667n
lhalfn ct mid_n 0.6667n
kcoil lhalfp lhalfn 0.5

* series loss, 2 x 2.51 ohm gives Q = 10 at 4 GHz differential and 27 C
* The winding is top metal, whose resistance rises 3.4e-3 /K from the simulator's nominal 27 C,
* so Q is about 13 at -40 C and 7.5 at 125 C.
rhalfp mid_p ct 2.513 tc1=3.4e-3
rhalfn mid_n tank_n 2.513 tc1=3.4e-3

* winding and substrate capacitance
csubp tank_p 0 40f
csubn tank_n 0 40f
cwind tank_p tank_n 10f

.ends coil
