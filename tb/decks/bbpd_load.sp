* bbpd: kickback charge and input capacitance seen by each tank node

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice

.param tref=8n
* tank capacitance a side, for the voltage a kick leaves on it
.param ctank=1.5p
* small ramp on one input, 20 mV over 1 ns, once while evaluating and once in reset
.param ramp=20m side=1 input=5m
.csparam half={vdd/2}
.csparam ctank={ctank}
.csparam ramp={ramp}

vdd vdd 0 {vdd}
vss vss 0 0
vdrive vdrive 0 {vdd}

* reference from 50 ohm with 200 ps edges, squared up to a 4u/8u driver
vref source 0 pulse(0 {vdd} 1n 200p 200p {tref/2 - 200p} {tref})
rref source ref_in 50
xsquare ref_in vss vss vdrive vdrive clk_pre sky130_fd_sc_hd__inv_2
xdrvp clk_s clk_pre vdrive vdrive sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
xdrvn clk_s clk_pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
cwire_clk clk_s 0 10f

* stiff tank: dc input with the ramp, current sensed on each side
.func shape(t) {min(max((t - 10.5n)/1n, 0), 1) - min(max((t - 14.5n)/1n, 0), 1)}
btankp source_p 0 v = {vdd} + {input}/2 + ({side} > 0 ? {ramp}*shape(time) : 0)
btankn source_n 0 v = {vdd} - {input}/2 + ({side} < 0 ? {ramp}*shape(time) : 0)
vsensep source_p tank_p 0
vsensen source_n tank_n 0

xdut vdd vss tank_p tank_n clk_s bb_a bb_b bbpd

* logic inputs and their wire (estimate)
xloada bb_a vss vss vdrive vdrive logic_a sky130_fd_sc_hd__buf_1
xloadb bb_b vss vss vdrive vdrive logic_b sky130_fd_sc_hd__buf_1
cwire_a bb_a 0 10f
cwire_b bb_b 0 10f

.options method=trap

.control
set num_threads=1
let failures = 0

* four runs: each input sign with the ramp on each side
let run = 0
while run < 4
  let sign = 1 - 2*(run - 2*floor(run/2))
  let on_p = 1 - 2*floor(run/2)
  let input_v = 0.005*sign
  set input_v = "$&input_v"
  set on_p = "$&on_p"
  alterparam input=$input_v
  alterparam side=$on_p
  reset
  tran 1p 16n 0 2p

  * edges of the second cycle
  let trise = -1
  let tfall = -1
  meas tran trise when v(clk_s)=$&half rise=2
  meas tran tfall when v(clk_s)=$&half fall=2
  if trise < 0 or tfall < 0 or trise > 10.3n or tfall > 14.3n
    echo "FAIL: clk_s edges of run $&run not where the windows expect them"
    quit 1
  end

  * charge drawn from each tank node around each clk_s edge
  let qrp = 1
  let qrn = 1
  let qfp = 1
  let qfn = 1
  let from_rise = trise - 100p
  let to_rise = trise + 1.2n
  let from_fall = tfall - 100p
  let to_fall = tfall + 1.2n
  meas tran qrp integ i(vsensep) from=$&from_rise to=$&to_rise
  meas tran qrn integ i(vsensen) from=$&from_rise to=$&to_rise
  meas tran qfp integ i(vsensep) from=$&from_fall to=$&to_fall
  meas tran qfn integ i(vsensen) from=$&from_fall to=$&to_fall
  if qrp = 1 or qrn = 1 or qfp = 1 or qfn = 1
    echo "FAIL: kickback of run $&run not measured"
    quit 1
  end
  let rise_common_fc = (qrp + qrn)/2*1e15
  let rise_diff_fc = (qrp - qrn)*1e15
  let fall_common_fc = (qfp + qfn)/2*1e15
  let fall_diff_fc = (qfp - qfn)*1e15
  echo "run $&run input $&input_v V kick at rise: common $&rise_common_fc fC, differential $&rise_diff_fc fC"
  echo "run $&run input $&input_v V kick at fall: common $&fall_common_fc fC, differential $&fall_diff_fc fC"

  * input capacitance from the ramp current, evaluating then in reset
  let ievaluate = 1
  let ireset = 1
  if on_p > 0
    meas tran ievaluate avg i(vsensep) from=10.7n to=11.3n
    meas tran ireset avg i(vsensep) from=14.7n to=15.3n
  else
    meas tran ievaluate avg i(vsensen) from=10.7n to=11.3n
    meas tran ireset avg i(vsensen) from=14.7n to=15.3n
  end
  if ievaluate = 1 or ireset = 1
    echo "FAIL: input current of run $&run not measured"
    quit 1
  end
  let cevaluate_ff = ievaluate/(ramp/1n)*1e15
  let creset_ff = -ireset/(ramp/1n)*1e15
  echo "run $&run ramp on side $&on_p: cin_evaluate_ff = $&cevaluate_ff cin_reset_ff = $&creset_ff"

  * worst figures across the runs
  let tank_mv = abs(rise_common_fc)/(ctank*1e15)*1e3
  let tank_diff_mv = max(abs(rise_diff_fc), abs(fall_diff_fc))/(ctank*1e15)*1e3
  set tank_mv = "$&tank_mv"
  set tank_diff_mv = "$&tank_diff_mv"
  set cevaluate_ff = "$&cevaluate_ff"
  set creset_ff = "$&creset_ff"
  set common = "$&rise_common_fc"
  set differential = "$&rise_diff_fc"
  setplot const
  destroy all
  if run = 0
    let worst_common_fc = $common
    let worst_diff_fc = abs($differential)
    let worst_common_mv = $tank_mv
    let worst_diff_mv = $tank_diff_mv
    let cin_evaluate_ff = $cevaluate_ff
    let cin_reset_ff = $creset_ff
  end
  if abs($common) > abs(worst_common_fc)
    let worst_common_fc = $common
  end
  if abs($differential) > worst_diff_fc
    let worst_diff_fc = abs($differential)
  end
  if $tank_mv > worst_common_mv
    let worst_common_mv = $tank_mv
  end
  if $tank_diff_mv > worst_diff_mv
    let worst_diff_mv = $tank_diff_mv
  end
  if $cevaluate_ff > cin_evaluate_ff
    let cin_evaluate_ff = $cevaluate_ff
  end
  if $creset_ff > cin_reset_ff
    let cin_reset_ff = $creset_ff
  end
  let run = run + 1
end

echo "kick_common_fc = $&worst_common_fc"
echo "kick_diff_fc = $&worst_diff_fc"
echo "kick_common_mv = $&worst_common_mv"
echo "kick_diff_mv = $&worst_diff_mv"
echo "cin_evaluate_ff = $&cin_evaluate_ff"
echo "cin_reset_ff = $&cin_reset_ff"
let cin_step_ff = cin_evaluate_ff - cin_reset_ff
echo "cin_step_ff = $&cin_step_ff"
quit 0
.endc
.end
