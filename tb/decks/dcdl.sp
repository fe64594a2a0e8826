* dcdl delay bench: tap and fine sweep, falling edge, code changes and supply drift at one corner
.include header.spice
.include ../../xschem/dcdl.spice
.include stdcells.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

vsupply vdd 0 {vdd}
vground vss 0 0

* reference through 50 ohm with 200 ps edges, squared and driven as in the reference buffer
vref source 0 pulse(0 {vdd} 0.3n 0.2n 0.2n 3.8n 8n)
rsource source ref_in 50
xsquare ref_in ref_bar vdd vss bench_inv wn=2 wp=4
xdrive ref_bar ref_b vdd vss bench_inv wn=2 wp=4
cref_b ref_b vss 5f

* control lines from the logic through kit inverters, as in the top, so each source carries the complement
vtap0 tap0_in 0 pwl(0 {vdd} 1 {vdd})
vtap1 tap1_in 0 pwl(0 {vdd} 1 {vdd})
vtap2 tap2_in 0 pwl(0 {vdd} 1 {vdd})
vtap3 tap3_in 0 pwl(0 {vdd} 1 {vdd})
vfine0 fine0_in 0 pwl(0 {vdd} 1 {vdd})
vfine1 fine1_in 0 pwl(0 {vdd} 1 {vdd})
vfine2 fine2_in 0 pwl(0 {vdd} 1 {vdd})
vfine3 fine3_in 0 pwl(0 {vdd} 1 {vdd})
vfine4 fine4_in 0 pwl(0 {vdd} 1 {vdd})
vfine5 fine5_in 0 pwl(0 {vdd} 1 {vdd})
vfine6 fine6_in 0 pwl(0 {vdd} 1 {vdd})
vfine7 fine7_in 0 pwl(0 {vdd} 1 {vdd})
xbt0 tap0_in vss vss vdd vdd tap0 sky130_fd_sc_hd__inv_1
xbt1 tap1_in vss vss vdd vdd tap1 sky130_fd_sc_hd__inv_1
xbt2 tap2_in vss vss vdd vdd tap2 sky130_fd_sc_hd__inv_1
xbt3 tap3_in vss vss vdd vdd tap3 sky130_fd_sc_hd__inv_1
xbf0 fine0_in vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_1
xbf1 fine1_in vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_1
xbf2 fine2_in vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_1
xbf3 fine3_in vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_1
xbf4 fine4_in vss vss vdd vdd fine4 sky130_fd_sc_hd__inv_1
xbf5 fine5_in vss vss vdd vdd fine5 sky130_fd_sc_hd__inv_1
xbf6 fine6_in vss vss vdd vdd fine6 sky130_fd_sc_hd__inv_1
xbf7 fine7_in vss vss vdd vdd fine7 sky130_fd_sc_hd__inv_1

xdut vdd vss ref_b tap0 tap1 tap2 tap3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ref_d dcdl

* pulse generator input and its wire (estimate)
xload ref_d load_bar vdd vss bench_inv wn=2 wp=4
cref_d ref_d vss 10f

.control
set num_threads=1
setplot const
let supply = @vsupply[dc]
let failures = 0
let tap_delay = vector(16) * 0
let fine_delay = vector(256) * 0
let full_delay = vector(2) * 0

* tap sweep at fine code 0, then fine sweep at tap 0
let tap = 0
let fine = 0
let run = 0
while run < 16 + 256 + 1
  if run < 16
    let tap = run
    let fine = 0
  else
    if run < 16 + 256
      let tap = 0
      let fine = run - 16
    else
      let tap = 15
      let fine = 255
    end
  end
  foreach bit 0 1 2 3
    let level = supply * (1 - floor(tap / 2 ^ $bit) % 2)
    alter vtap$bit pwl = [ 0 $&level 1 $&level ]
  end
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (1 - floor(fine / 2 ^ $bit) % 2)
    alter vfine$bit pwl = [ 0 $&level 1 $&level ]
  end
  if tap = 0
    tran 2p 1.6n
  else
    tran 2p 3.2n
  end
  let half = supply / 2
  let delay = -1
  meas tran delay trig v(ref_b) val=$&half rise=1 targ v(ref_d) val=$&half rise=1
  if delay < 0
    echo FAILED measure at tap $&tap fine $&fine
    let failures = failures + 1
  end
  if run < 16
    let tap_delay[tap] = delay
  end
  if run >= 16
    if run < 16 + 256
      let fine_delay[fine] = delay
    end
  end
  if run = 16 + 256
    let full_delay[0] = delay
  end
  destroy
  let run = run + 1
end

* falling edge at codes 0 and full scale
let fall_delay = vector(2) * 0
let run = 0
while run < 2
  let level = supply * (1 - run)
  foreach line vtap0 vtap1 vtap2 vtap3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6 vfine7
    alter $line pwl = [ 0 $&level 1 $&level ]
  end
  tran 2p 8n
  let half = supply / 2
  let delay = -1
  meas tran delay trig v(ref_b) val=$&half fall=1 targ v(ref_d) val=$&half fall=1
  if delay < 0
    echo FAILED falling-edge measure at code $&run
    let failures = failures + 1
  end
  let fall_delay[run] = delay
  destroy
  let run = run + 1
end

* fine-code changes on the reference's falling edge, half a period before the next timed edge, and
* back again after five edges
compose change_from values 64 127 63
compose change_to values 128 128 64
let change_delay = vector(30) * 0
foreach line vtap0 vtap1 vtap2 vtap3
  alter $line pwl = [ 0 $&supply 1 $&supply ]
end
let line_settle = -1
let bank_settle = -1
let case = 0
while case < 3
  let from = change_from[case]
  let to = change_to[case]
  foreach bit 0 1 2 3 4 5 6 7
    let level_from = supply * (1 - floor(from / 2 ^ $bit) % 2)
    let level_to = supply * (1 - floor(to / 2 ^ $bit) % 2)
    alter vfine$bit pwl = [ 0 $&level_from 4.4n $&level_from 4.45n $&level_to 44.4n $&level_to 44.45n $&level_from ]
  end
  tran 2p 82n
  let half = supply / 2
  let edge = 1
  while edge <= 10
    let count = edge + 1
    let delay = -1
    meas tran delay trig v(ref_b) val=$&half rise=$&count targ v(ref_d) val=$&half rise=$&count
    if delay < 0
      echo FAILED measure at edge $&edge after the change from $&from to $&to
      let failures = failures + 1
    end
    let change_delay[case * 10 + edge - 1] = delay
    let edge = edge + 1
  end

  * the MSB line and its varactor drive rising after the change from 64 to 128
  if case = 0
    let line_level = 0.9 * supply
    let bank_level = 0.98 * supply
    let line_time = -1
    let bank_time = -1
    meas tran line_time when v(fine7)=$&line_level rise=1
    meas tran bank_time when v(xdut.bank7)=$&bank_level rise=1
    if line_time < 0
      echo FAILED measure of the fine7 line
      let failures = failures + 1
    end
    if bank_time < 0
      echo FAILED measure of the bank7 drive
      let failures = failures + 1
    end
    let line_settle = line_time - 4.4e-9
    let bank_settle = bank_time - 4.4e-9
  end
  destroy
  let case = case + 1
end

* supply drift at tap 8, fine 128
let drift_delay = vector(2) * 0
foreach line vtap3 vfine7
  alter $line pwl = [ 0 0 1 0 ]
end
let run = 0
while run < 2
  let level = 1.71 + 0.18 * run
  alter vsupply dc = $&level
  foreach line vtap0 vtap1 vtap2 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    alter $line pwl = [ 0 $&level 1 $&level ]
  end
  alter vref pulse = [ 0 $&level 0.3n 0.2n 0.2n 3.8n 8n ]
  tran 2p 3.2n
  let half = level / 2
  let delay = -1
  meas tran delay trig v(ref_b) val=$&half rise=1 targ v(ref_d) val=$&half rise=1
  if delay < 0
    echo FAILED supply measure at $&level V
    let failures = failures + 1
  end
  let drift_delay[run] = delay
  destroy
  let run = run + 1
end
alter vsupply dc = $&supply

* results in ps
setplot const
let ps = 1e12
let tap_ps = tap_delay * ps
let fine_ps = fine_delay * ps
echo TABLE tap delay_ps
let k = 0
while k < 16
  let value = tap_ps[k]
  echo TAP $&k $&value
  let k = k + 1
end
echo TABLE fine delay_ps
let k = 0
while k < 256
  let value = fine_ps[k]
  echo FINE $&k $&value
  let k = k + 1
end

let tap_step = vector(15) * 0
let k = 0
while k < 15
  let tap_step[k] = tap_ps[k + 1] - tap_ps[k]
  let k = k + 1
end
let fine_step = vector(255) * 0
let k = 0
while k < 255
  let fine_step[k] = fine_ps[k + 1] - fine_ps[k]
  let k = k + 1
end
let fine_range = fine_ps[255] - fine_ps[0]
let lsb = fine_range / 255
let dnl = fine_step / lsb - 1
let dnl_abs = abs(dnl)
let tap_min = vecmin(tap_step)
let tap_max = vecmax(tap_step)
let step_min = vecmin(fine_step)
let step_max = vecmax(fine_step)
let dnl_max = vecmax(dnl_abs)
let dnl_mid = dnl[127]
let dnl_quarter = dnl[63]
let range_taps = fine_range / tap_max
let code0 = tap_ps[0]
let full_range = full_delay[0] * ps - code0
let fall0 = fall_delay[0] * ps
let fall_full = fall_delay[1] * ps
let drift_low = drift_delay[0] * ps
let drift_high = drift_delay[1] * ps
let drift = (drift_low - drift_high) / drift_high * 100

echo SUMMARY code0_delay_ps $&code0
echo SUMMARY tap_step_min_ps $&tap_min
echo SUMMARY tap_step_max_ps $&tap_max
echo SUMMARY fine_lsb_ps $&lsb
echo SUMMARY fine_step_min_ps $&step_min
echo SUMMARY fine_step_max_ps $&step_max
echo SUMMARY fine_range_ps $&fine_range
echo SUMMARY fine_range_taps $&range_taps
echo SUMMARY dnl_max_lsb $&dnl_max
echo SUMMARY dnl_127_128_lsb $&dnl_mid
echo SUMMARY dnl_63_64_lsb $&dnl_quarter
echo SUMMARY full_range_ps $&full_range
echo SUMMARY fall_delay_code0_ps $&fall0
echo SUMMARY fall_delay_full_ps $&fall_full
echo SUMMARY mid_delay_1v71_ps $&drift_low
echo SUMMARY mid_delay_1v89_ps $&drift_high
echo SUMMARY mid_drift_percent $&drift

echo TABLE change from to first_ps fifth_ps
let change_ps = change_delay * ps
let memory = vector(6) * 0
let case = 0
while case < 3
  let from = change_from[case]
  let to = change_to[case]
  let first = change_ps[case * 10]
  let fifth = change_ps[case * 10 + 4]
  let memory[2 * case] = abs(first - fifth)
  echo CHANGE $&from $&to $&first $&fifth
  let first = change_ps[case * 10 + 5]
  let fifth = change_ps[case * 10 + 9]
  let memory[2 * case + 1] = abs(first - fifth)
  echo CHANGE $&to $&from $&first $&fifth
  let case = case + 1
end
let memory_max = vecmax(memory)
let line_settle_ps = line_settle * ps
let bank_settle_ps = bank_settle * ps
echo SUMMARY first_fifth_max_ps $&memory_max
echo SUMMARY fine7_line_90_ps $&line_settle_ps
echo SUMMARY bank7_drive_98_ps $&bank_settle_ps

* targets
let verdict = failures
if tap_min < 32
  echo CHECK FAIL tap step under 32 ps
  let verdict = verdict + 1
end
if lsb > 0.5
  echo CHECK FAIL fine LSB over 0.5 ps
  let verdict = verdict + 1
end
if step_max > 0.5
  echo CHECK FAIL largest fine step over 0.5 ps
  let verdict = verdict + 1
end
if memory_max > lsb
  echo CHECK FAIL first and fifth edge after a code change differ by more than one fine step
  let verdict = verdict + 1
end
if fine_range < 64
  echo CHECK FAIL fine range under 64 ps
  let verdict = verdict + 1
end
if range_taps < 1.25
  echo CHECK FAIL fine range under 1.25 taps
  let verdict = verdict + 1
end
if step_min <= 0
  echo CHECK FAIL fine code not monotonic
  let verdict = verdict + 1
end
if full_range < 500
  echo CHECK FAIL full range under 500 ps
  let verdict = verdict + 1
end
if fall_full > 3000
  echo CHECK FAIL falling edge later than 3 ns
  let verdict = verdict + 1
end
if verdict = 0
  echo RESULT PASS
  quit 0
end
echo RESULT FAIL $&verdict
quit 1
.endc
.end
