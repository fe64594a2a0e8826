* dco_inject: pull of one 75 ps injection pulse on the free-running DCO (pulse slope beta)
.include header.spice
.include ../../xschem/dco_core.spice
.include ../../xschem/bias.spice
.include ../../../spice/coil.spice
.include ../../../spice/dco.spice

* supply, tail bias and centre tap from the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vbias vbias_cml vct bias

* middle band, fine code 256
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 0
vcoarse2 coarse2 0 0
vcoarse3 coarse3 0 0
vcoarse4 coarse4 0 {vdd}
vthermo_on thermo_on 0 {vdd}
vthermo_off thermo_off 0 0
vbinary binary 0 0

* The pulse comes from a source with 25 ps edges in place of the pulse generator.
* 50 ps flat plus the two half edges make 75 ps at the 50 % points.
vinj inj_n 0 pulse({vdd} {vdd} 0 25p 25p 50p 1)

xdco vdd vss tank_p tank_n vbias inj_n coarse0 coarse1 coarse2 coarse3 coarse4
+ thermo_on thermo_on thermo_on thermo_on thermo_on thermo_on thermo_on thermo_on
+ thermo_off thermo_off thermo_off thermo_off thermo_off thermo_off thermo_off
+ binary binary binary binary binary vct inj_well dco

* estimated tank loads of the BBPD, divider and CML buffer with their wiring
cloadp tank_p 0 60f
cloadn tank_n 0 60f

ikick tank_p tank_n pulse(0 4m 0 10p 10p 100p 1)
.ic v(inj_well)={0.74 * vdd + 0.5} v(vct)={0.74 * vdd}
.options method=trap

.control
set num_threads=1
save v(tank_p) v(tank_n) v(vdd)

* free run
tran 2p 22n 0 2p
let vd = v(tank_p) - v(tank_n)
meas tran tcross when vd=0 rise=1 td=12n
meas tran tlate when vd=0 rise=1 td=20n
let supply = v(vdd)[0]
set cross = "$&tcross"
set late = "$&tlate"
set supply = "$&supply"

* pulse centred 10 ps after the rising crossing
reset
let start = $cross + 10e-12 - 50e-12
alter @vinj[pulse] = [ $supply 0 $&start 25e-12 25e-12 50e-12 1 ]
tran 2p 22n 0 2p
let vd = v(tank_p) - v(tank_n)
meas tran tafter when vd=0 rise=1 td=20n
let shift = tafter - $late
set after = "$&shift"

* pulse centred 10 ps before it
reset
let start = $cross - 10e-12 - 50e-12
alter @vinj[pulse] = [ $supply 0 $&start 25e-12 25e-12 50e-12 1 ]
tran 2p 22n 0 2p
let vd = v(tank_p) - v(tank_n)
meas tran tbefore when vd=0 rise=1 td=20n
let shift = tbefore - $late

* slope of the pull and the injection bandwidth at a 125 MHz reference
let beta = ($after - shift) / 20e-12
let f_inj_mhz = -ln(1 - beta) * 125 / (2 * pi)
let shift_after_ps = $after * 1e12
let shift_before_ps = shift * 1e12
print shift_after_ps shift_before_ps beta f_inj_mhz
quit
.endc
.end
