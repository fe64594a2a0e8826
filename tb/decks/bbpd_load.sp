* bbpd: kickback charge drawn from each tank node around the clk_s edges

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice
.include terminal_probe.spice

.param tref=8n vct=1.35
* tank capacitance a side, for the voltage a kick leaves on it
.param ctank=1.5p
* differential input step before the second rising edge; clocked 0 holds clk_s low
.param input=5m clocked=1
.csparam half={vdd/2}
.csparam ctank={ctank}

vdd vdd 0 {vdd}
vss vss 0 0
vdrive vdrive 0 {vdd}

* reference from 50 ohm with 200 ps edges, squared up to a 4u/8u driver
vref source 0 pulse(0 {vdd*clocked} 1n 200p 200p {tref/2 - 200p} {tref})
rref source ref_in 50
xsquare ref_in vss vss vdrive vdrive clk_pre sky130_fd_sc_hd__inv_2
xdrvp clk_s clk_pre vdrive vdrive sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
xdrvn clk_s clk_pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
cwire_clk clk_s 0 10f

* Stiff tank at the centre tap. The coupling caps block a dc input, so the input steps in 1 ns
* before the second rising edge and stays. The run with clk_s held low sees the same step, and the
* difference of the two is the comparator's own charge.
.func step(t) {min(max((t - 8n)/100p, 0), 1)}
btankp source_p 0 v = {vct} + {input}/2*step(time)
btankn source_n 0 v = {vct} - {input}/2*step(time)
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
let vterm = 0

* edges from a clocked run; the windows of every run are placed on them
tran 1p 16n 0 2p
let trise = -1
let tfall = -1
meas tran trise when v(clk_s)=$&half rise=2
meas tran tfall when v(clk_s)=$&half fall=2
if trise < 0 or tfall < 0 or trise < 8.5n
  echo "FAIL: clk_s edges not where the input step expects them"
  quit 1
end
set trise = "$&trise"
set tfall = "$&tfall"
setplot const
destroy all
let from_rise = $trise - 100p
let to_rise = $trise + 1.2n
let from_fall = $tfall - 100p
let to_fall = $tfall + 1.2n

* four runs: each input sign, clocked and held
let charge = vector(16)*0
let run = 0
while run < 4
  let sign = 1 - 2*(run - 2*floor(run/2))
  let clocked_now = 1 - floor(run/2)
  let input_v = 0.005*sign
  set input_v = "$&input_v"
  set clocked_now = "$&clocked_now"
  alterparam input=$input_v
  alterparam clocked=$clocked_now
  reset
  tran 1p 16n 0 2p

  let qrp = 1
  let qrn = 1
  let qfp = 1
  let qfn = 1
  meas tran qrp integ i(vsensep) from=$&from_rise to=$&to_rise
  meas tran qrn integ i(vsensen) from=$&from_rise to=$&to_rise
  meas tran qfp integ i(vsensep) from=$&from_fall to=$&to_fall
  meas tran qfn integ i(vsensen) from=$&from_fall to=$&to_fall
  if qrp = 1 or qrn = 1 or qfp = 1 or qfn = 1
    echo "FAIL: charge of run $&run not measured"
    quit 1
  end
  let decision = -1
  let tread = $tfall + 2e-9
  meas tran decision find v(bb_b) at=$&tread
  if clocked_now and (decision > 0.9*2*half) ne (sign > 0)
    echo "FAIL: run $&run decided against its input"
    let failures = failures + 1
  end

  * terminal voltages from the step on
  let probe_from = 7.5e-9
  let peak = 0
  let index = 1
  while index < $#probe_fet + 1
    let now = vecmax(abs($probe_fet[$&index])*(time gt probe_from))
    if now > peak
      let peak = now
      set worst = "$probe_fet[$&index]"
    end
    let index = index + 1
  end
  echo "run $&run input $&input_v V clocked $&clocked_now vterm_v = $&peak worst $worst"

  * charges in fC, carried past destroy
  let qrp = qrp*1e15
  let qrn = qrn*1e15
  let qfp = qfp*1e15
  let qfn = qfn*1e15
  set qrp = "$&qrp"
  set qrn = "$&qrn"
  set qfp = "$&qfp"
  set qfn = "$&qfn"
  set peak = "$&peak"
  set errors = "$&failures"
  setplot const
  destroy all
  let failures = $errors
  let slot = 4*run
  let charge[slot] = $qrp
  let slot = slot + 1
  let charge[slot] = $qrn
  let slot = slot + 1
  let charge[slot] = $qfp
  let slot = slot + 1
  let charge[slot] = $qfn
  if $peak > vterm
    let vterm = $peak
    set worst_overall = "$worst"
  end
  let run = run + 1
end

* clocked less held, for each input sign
let worst_common = 0
let worst_diff = 0
let sign_run = 0
while sign_run < 2
  let base = 4*sign_run
  let held = 4*(sign_run + 2)
  let rise_common_fc = (charge[base] - charge[held] + charge[base + 1] - charge[held + 1])/2
  let rise_diff_fc = (charge[base] - charge[held]) - (charge[base + 1] - charge[held + 1])
  let fall_common_fc = (charge[base + 2] - charge[held + 2] + charge[base + 3] - charge[held + 3])/2
  let fall_diff_fc = (charge[base + 2] - charge[held + 2]) - (charge[base + 3] - charge[held + 3])
  echo "input sign run $&sign_run kick at rise: common $&rise_common_fc fC, differential $&rise_diff_fc fC"
  echo "input sign run $&sign_run kick at fall: common $&fall_common_fc fC, differential $&fall_diff_fc fC"
  if abs(rise_common_fc) > worst_common
    let worst_common = abs(rise_common_fc)
  end
  if abs(fall_common_fc) > worst_common
    let worst_common = abs(fall_common_fc)
  end
  if abs(rise_diff_fc) > worst_diff
    let worst_diff = abs(rise_diff_fc)
  end
  if abs(fall_diff_fc) > worst_diff
    let worst_diff = abs(fall_diff_fc)
  end
  let sign_run = sign_run + 1
end
let worst_common_mv = worst_common/(ctank*1e15)*1e3
let worst_diff_mv = worst_diff/(ctank*1e15)*1e3
echo "kick_common_fc = $&worst_common"
echo "kick_diff_fc = $&worst_diff"
echo "kick_common_mv = $&worst_common_mv"
echo "kick_diff_mv = $&worst_diff_mv"
echo "vterm_max_v = $&vterm worst $worst_overall"
if vterm > 1.95 or vterm = 0
  echo "FAIL: a transistor sees $&vterm V between two terminals"
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  echo "BBPD LOAD CHECK FAILED"
  quit 1
end
echo "BBPD LOAD CHECK PASSED"
quit 0
.endc
.end
