* divider: highest input frequency that still divides by 64
.include header.spice
.include ../../xschem/divider.spice
.include stdcells.spice

.param fin=4.8e9 amp=0.3 rtank=250
.csparam vsupply={vdd}

vp source_p 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vn source_n 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rp source_p tank_p {rtank}
rn source_n tank_n {rtank}

vdiv vdd 0 {vdd}
vload vdd_load 0 {vdd}
xdiv vdd 0 tank_p tank_n div64 divider
cwire div64 0 10f
xload div64 0 0 vdd_load vdd_load counter_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let fmax = 0
let half = vsupply / 2

* steps of 0.4 GHz from the top of the band, stopping at the first miscount
foreach frequency 4.8e9 5.2e9 5.6e9 6.0e9 6.4e9 6.8e9 7.2e9 7.6e9 8.0e9
  alterparam fin=$frequency
  reset
  let tstop = 5 * 64 / $frequency + 3n
  tran 2p $&tstop 0 2p

  let t2 = -1
  let t4 = -1
  meas tran t2 when v(div64)=$&half rise=2
  meas tran t4 when v(div64)=$&half rise=4
  let count = 0
  if t2 gt 0 and t4 gt 0
    let diff = v(tank_p) - v(tank_n)
    let last = length(diff) - 1
    let moment = time[1,last]
    let crossing = (diff[0,last-1] lt 0) * (diff[1,last] ge 0) * (moment gt t2) * (moment le t4)
    let count = mean(crossing) * length(crossing)
  end
  echo "divider_fmax fin=$frequency count=$&count expected=128"
  if count ne 128
    break
  end
  let fmax = $frequency
end

echo "divider_fmax fmax=$&fmax"
if fmax lt 4.8e9
  quit 1
end
quit 0
.endc
.end
