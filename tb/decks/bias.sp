* bias: self start, unit currents into realistic tail drains, V_ct under the DCO's tail, supply current
.include header.spice
.include ../../xschem/bias.spice

* supply ramps from zero so the cell has to start on its own
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vss vss 0 0
xbias vdd vss vbias_dco vbias_cml vct bias

* one unit of each tail, drain held where the real tail sits
Vdrain_dco drain_dco 0 1.0
Vdrain_cml drain_cml 0 0.6
XMdco drain_dco vbias_dco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* the DCO's 20-unit tail draws its current from the centre tap
Vtail vct tail_drain 0
XMtail tail_drain vbias_dco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=20 m=20
XMcml drain_cml vbias_cml 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let failed = 0

* start-up transient, figures over the last 0.5 us
tran 2n 4u 0 10n uic
let start_zero = abs(v(vbias_dco)[0]) + abs(v(vbias_cml)[0])
let unit_dco_ua = -1
let unit_cml_ua = -1
let supply_ua = -1
let vbias_dco_v = -1
let vbias_cml_v = -1
let vct_v = -1
meas tran unit_dco_ua avg i(Vdrain_dco) from=3.5u to=4u
meas tran unit_cml_ua avg i(Vdrain_cml) from=3.5u to=4u
* the bias cell's own supply current, without the tail it feeds
let own_supply = i(Vdd) + i(Vtail)
meas tran supply_ua avg own_supply from=3.5u to=4u
meas tran tail_ma avg i(Vtail) from=3.5u to=4u
meas tran vbias_dco_v avg v(vbias_dco) from=3.5u to=4u
meas tran vbias_cml_v avg v(vbias_cml) from=3.5u to=4u
meas tran vct_v avg v(vct) from=3.5u to=4u
let unit_dco_ua = -unit_dco_ua * 1e6
let unit_cml_ua = -unit_cml_ua * 1e6
let supply_ua = -supply_ua * 1e6
let tail_ma = tail_ma * 1e3
if unit_dco_ua < 0 or unit_cml_ua < 0 or supply_ua < 0 or vbias_dco_v < 0 or vbias_cml_v < 0 or vct_v < 0
  echo "FAIL: a transient measure did not run"
  let failed = 1
end
if start_zero > 0.01
  echo "FAIL: the transient did not start from zero bias"
  let failed = 1
end
let power_mw = supply_ua * 1e-3 * v(vdd)[length(v(vdd)) - 1]
let kick_v = v(xbias.kick)[length(v(vdd)) - 1]
print start_zero unit_dco_ua unit_cml_ua supply_ua power_mw vbias_dco_v vbias_cml_v vct_v tail_ma kick_v

* supply sensitivity, from the operating point at 1.71 and 1.89 V
dc Vdd 1.71 1.89 0.09
let unit_dco_nominal = -i(Vdrain_dco)[1] * 1e6
let unit_dco_1v71 = -i(Vdrain_dco)[0] * 1e6
let unit_dco_1v89 = -i(Vdrain_dco)[2] * 1e6
let supply_pct_per_100mv = (unit_dco_1v89 - unit_dco_1v71) / unit_dco_nominal * 100 / 1.8
let vct_1v71 = v(vct)[0]
let vct_1v89 = v(vct)[2]
print unit_dco_1v71 unit_dco_1v89 supply_pct_per_100mv vct_1v71 vct_1v89

* temperature ends at the corner supply
dc temp -40 125 165
let unit_dco_m40c = -i(Vdrain_dco)[0] * 1e6
let unit_dco_125c = -i(Vdrain_dco)[1] * 1e6
let supply_at_temp = v(vdd)[0]
let vct_m40c = v(vct)[0]
let vct_125c = v(vct)[1]
print unit_dco_m40c unit_dco_125c supply_at_temp vct_m40c vct_125c

if failed > 0
  quit 1
end
echo "bias deck done"
quit 0
.endc
.end
