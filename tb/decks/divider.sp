* divider: division ratio from a tank-like drive below the lowest band and above the highest
.include header.spice
.include ../../xschem/divider.spice
.include stdcells.spice
.include terminal_probe.spice

.param fin=4e9 amp=0.3 vct=1.35 rtank=250
.csparam vsupply={vdd}

* tank model: differential sine around the centre tap behind the resonant tank's resistance a side
vp source_p 0 dc {vct} ac 0.5 sin({vct} {amp} {fin} 0 0 0)
vn source_n 0 dc {vct} ac 0.5 180 sin({vct} {amp} {fin} 0 0 180)
rp source_p tank_p {rtank}
rn source_n tank_n {rtank}

vdiv vdd 0 {vdd}
vload vdd_load 0 {vdd}
xdut vdd 0 tank_p tank_n div64 divider

* counter input: kit buffer plus estimated wire
cwire div64 0 10f
xload div64 0 0 vdd_load vdd_load counter_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let failures = 0

* loading on each tank node at the operating point
ac lin 1 4e9 4e9
let yp = -i(vp) / v(tank_p)
let yn = -i(vn) / v(tank_n)
let cin_p = imag(yp) / (2 * pi * 4e9)
let cin_n = imag(yn) / (2 * pi * 4e9)
let rin_p = 1 / real(yp)
let rin_n = 1 / real(yn)
print cin_p cin_n rin_p rin_n

* The DCO's bands run from 3.41 GHz (ss) to 4.56 GHz (ff), so 3.3 GHz lies below the lowest band at
* every corner and 5.04 GHz is the highest band at any corner plus 10 %. Its amplitude is 0.12 V a side
* at least in the lowest band and 0.28 V at least in the highest, and at most 0.54 V anywhere.
let vterm = 0
let vterm_passive = 0
let vterm_body = 0
set frequencies = ( 4.0e9 3.3e9 5.04e9 3.3e9 5.04e9 )
set amplitudes = ( 0.3 0.1 0.25 0.56 0.56 )
foreach case 1 2 3 4 5
  * counts carried into the constant plot, which outlives the runs
  set carry_failures = "$&failures"
  set carry_vterm = "$&vterm"
  set carry_vterm_passive = "$&vterm_passive"
  set carry_vterm_body = "$&vterm_body"
  setplot const
  destroy all
  let failures = $carry_failures
  let vterm = $carry_vterm
  let vterm_passive = $carry_vterm_passive
  let vterm_body = $carry_vterm_body
  set frequency = $frequencies[$case]
  set amplitude = $amplitudes[$case]
  alterparam fin=$frequency
  alterparam amp=$amplitude
  reset
  let period = 64 / $frequency
  let tstop = 7 * period + 5n
  tran 2p $&tstop 0 2p

  * div64 edges 2 and 6 bound a window of exactly four output periods
  let half = vsupply / 2
  let t2 = -1
  let t6 = -1
  meas tran t2 when v(div64)=$&half rise=2
  meas tran t6 when v(div64)=$&half rise=6
  if t2 lt 0 or t6 lt 0
    echo "divider fin=$frequency amp=$amplitude FAIL: fewer than six div64 edges"
    let failures = failures + 1
    continue
  end

  * rising tank crossings inside the window
  let diff = v(tank_p) - v(tank_n)
  let last = length(diff) - 1
  let before = diff[0,last-1]
  let after = diff[1,last]
  let moment = time[1,last]
  let crossing = (before lt 0) * (after ge 0) * (moment gt t2) * (moment le t6)
  let count = floor(mean(crossing) * length(crossing) + 0.5)

  let high = -1
  let low = -1
  let supply = 1
  meas tran high max v(div64) from=$&t2 to=$&t6
  meas tran low min v(div64) from=$&t2 to=$&t6
  meas tran supply avg i(vdiv) from=$&t2 to=$&t6
  let power = -supply * vsupply
  echo "divider fin=$frequency amp=$amplitude count=$&count expected=256 high=$&high low=$&low power=$&power"
  if count ne 256 or high lt 0.95 * vsupply or low gt 0.05 * vsupply or high lt 0 or supply gt 0
    echo "divider fin=$frequency amp=$amplitude FAIL"
    let failures = failures + 1
  end

  * largest terminal voltages of the divider's devices
  * terminal voltages over the counting window
  let probe_from = t2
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
  let peak_body = 0
  let index = 1
  while index < $#probe_body + 1
    let now = vecmax(abs($probe_body[$&index])*(time gt probe_from))
    if now > peak_body
      let peak_body = now
    end
    let index = index + 1
  end
  let peak_passive = 0
  let index = 1
  while index < $#probe_passive + 1
    let now = vecmax(abs($probe_passive[$&index])*(time gt probe_from))
    if now > peak_passive
      let peak_passive = now
    end
    let index = index + 1
  end
  echo "divider fin=$frequency amp=$amplitude vterm_v=$&peak vterm_body_v=$&peak_body vterm_passive_v=$&peak_passive worst $worst"
  if peak gt vterm
    let vterm = peak
  end
  if peak_passive gt vterm_passive
    let vterm_passive = peak_passive
  end
  if peak_body gt vterm_body
    let vterm_body = peak_body
  end
end

set carry_failures = "$&failures"
set carry_vterm = "$&vterm"
set carry_vterm_passive = "$&vterm_passive"
set carry_vterm_body = "$&vterm_body"
setplot const
destroy all
let failures = $carry_failures
let vterm = $carry_vterm
let vterm_passive = $carry_vterm_passive
let vterm_body = $carry_vterm_body
echo "divider vterm_max_v=$&vterm vterm_body_max_v=$&vterm_body vterm_passive_max_v=$&vterm_passive"
if vterm gt 1.95 or vterm eq 0
  echo "divider FAIL: a transistor sees $&vterm V between two terminals"
  let failures = failures + 1
end
echo "divider failures=$&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
