* divider: highest and lowest input frequency that still divides by 64, at the DCO's smallest amplitudes
.include header.spice
.include ../../xschem/divider.spice
.include stdcells.spice

.param fin=5.04e9 amp=0.25 vct=1.35 rtank=250
.csparam vsupply={vdd}

vp source_p 0 dc {vct} sin({vct} {amp} {fin} 0 0 0)
vn source_n 0 dc {vct} sin({vct} {amp} {fin} 0 0 180)
rp source_p tank_p {rtank}
rn source_n tank_n {rtank}

vdiv vdd 0 {vdd}
vload vdd_load 0 {vdd}
xdut vdd 0 tank_p tank_n div64 divider
cwire div64 0 10f
xload div64 0 0 vdd_load vdd_load counter_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let half = vsupply / 2
let fmax = 0
let fmin = 0

* steps of 0.4 GHz up from the highest band plus 10 % at the highest band's smallest amplitude, then
* down from below the lowest band at the lowest band's, each direction stopping at the first miscount
set upward = ( 5.04e9 5.44e9 5.84e9 6.24e9 6.64e9 7.04e9 7.44e9 7.84e9 )
set downward = ( 3.3e9 2.8e9 2.3e9 )
foreach direction 1 2
  if $direction = 1
    set frequencies = ( $upward )
    alterparam amp=0.25
  else
    set frequencies = ( $downward )
    alterparam amp=0.1
  end
  foreach frequency $frequencies
    set carry_fmax = "$&fmax"
    set carry_fmin = "$&fmin"
    setplot const
    destroy all
    let fmax = $carry_fmax
    let fmin = $carry_fmin
    alterparam fin=$frequency
    reset
    let tstop = 5 * 64 / $frequency + 3n
    tran 2p $&tstop 0 2p

    * a failed measure prints an error, so the div64 edges are counted first
    let out = v(div64)
    let last = length(out) - 1
    let rises = floor(mean((out[0,last-1] lt half) * (out[1,last] ge half)) * last + 0.5)
    let t2 = -1
    let t4 = -1
    if rises ge 4
      meas tran t2 when v(div64)=$&half rise=2
      meas tran t4 when v(div64)=$&half rise=4
    end
    let count = 0
    if t2 gt 0 and t4 gt 0
      let diff = v(tank_p) - v(tank_n)
      let last = length(diff) - 1
      let moment = time[1,last]
      let crossing = (diff[0,last-1] lt 0) * (diff[1,last] ge 0) * (moment gt t2) * (moment le t4)
      let count = floor(mean(crossing) * length(crossing) + 0.5)
    end
    echo "divider_fmax fin=$frequency count=$&count expected=128"
    if count ne 128
      break
    end
    if $direction = 1
      let fmax = $frequency
    else
      let fmin = $frequency
    end
  end
end

set carry_fmax = "$&fmax"
set carry_fmin = "$&fmin"
setplot const
let fmax = $carry_fmax
let fmin = $carry_fmin
echo "divider_fmax fmax=$&fmax fmin=$&fmin"
if fmax lt 5.04e9 or fmin eq 0
  quit 1
end
quit 0
.endc
.end
