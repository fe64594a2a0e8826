* bbpd: decisions and shift-register order against a 4 GHz tank swept through the clk_s edge

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice

* tank: 4 GHz, 0.3 V peak a side around vdd, exactly 32 cycles a reference period
.param fdco=4e9 amp=0.3 tref=8n
* coarse pass (ps): rising crossings at coarse_start + coarse_step*k, to place the sweep
.param coarse=0 coarse_start=4 coarse_step=8 ncoarse=12
* sweep (ps): the tank crossing sits at center-span .. center+span from the clk_s edge
.param center=30 span=12 step=0.5
* first npattern edges carry the bits of pattern at +-62.5 ps, LSB first
.param npattern=12 pattern=1209 nsweep=49
* clk_s edge in ps from the start of the run, set by the first pass of the control block
.param base=0
.csparam half={vdd/2}
.csparam fdco={fdco}
.csparam amp={amp}
.csparam coarse_start={coarse_start}
.csparam coarse_step={coarse_step}
.csparam ncoarse={ncoarse}
.csparam npattern={npattern}
.csparam pattern={pattern}
.csparam nsweep={nsweep}

.func bit(k) {floor(pattern/pow(2, k)) - 2*floor(pattern/pow(2, k + 1))}
.func target(k) {coarse > 0.5 ? coarse_start + coarse_step*max(k - 1, 0) : sweep(k)}
.func sweep(k) {k < npattern - 0.5 ? center + 62.5 - 125*bit(k) : (k < npattern + nsweep - 0.5 ? center - span + step*(k - npattern) : center - 125 - span + step*(k - npattern - nsweep))}
.func cycle(t) {floor((t - 1n)/tref)}
.func blend(t) {min(max(((t - 1n)/tref - cycle(t) - 0.75)/0.2, 0), 1)}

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

* tank phase in ps, moved only while clk_s is low
bshift shift 0 v = {base} + target(max(cycle(time), 0))*(1 - blend(time)) + target(max(cycle(time), 0) + 1)*blend(time)
btankp source_p 0 v = {vdd} + {amp}*sin(2*pi*{fdco}*(time - v(shift)*1e-12))
btankn source_n 0 v = {vdd} - {amp}*sin(2*pi*{fdco}*(time - v(shift)*1e-12))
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

* first pass: where the clk_s edge falls
tran 1p 3n 0 2p
let tfirst = -1
meas tran tfirst when v(clk_s)=$&half rise=1
if tfirst < 0
  echo "FAIL: no clk_s edge in the first pass"
  quit 1
end
let base_ps = tfirst*1e12
set base_ps = "$&base_ps"
set tfirst = "$&tfirst"

* second pass: a coarse staircase of rising crossings finds the sweep centre at this corner
let tcoarse = tfirst + (ncoarse + 0.5)*8e-9
set tcoarse = "$&tcoarse"
alterparam base=$base_ps
alterparam coarse=1
reset
tran 1p $tcoarse 0 2p
let center_ps = -1
let k = 1
while k < ncoarse
  let edge = k + 1
  let tclk = -1
  meas tran tclk when v(clk_s)=$&half rise=$&edge
  let tread = tclk + 6e-9
  let vb = -1
  meas tran vb find v(bb_b) at=$&tread
  if tclk < 0 or vb < -0.5
    echo "FAIL: coarse pass not measured at edge $&edge"
    quit 1
  end
  if vb < half and center_ps < 0
    let center_ps = coarse_start + coarse_step*(k - 1.5)
  end
  let k = k + 1
end
if center_ps < 0
  echo "FAIL: coarse pass found no change of decision"
  quit 1
end
echo "coarse_center_ps = $&center_ps"
set center_ps = "$&center_ps"

* third pass: the fine sweep
alterparam coarse=0
alterparam center=$center_ps
reset
let ncycles = npattern + 2*nsweep
let tstop = $tfirst + (ncycles + 0.5)*8e-9
set tstop = "$&tstop"
tran 1p $tstop 0 2p

* vectors of the earlier passes stay in their own plots
let tfirst = $tfirst
let tstop = $tstop
let ncycles = npattern + 2*nsweep

let offset = vector(ncycles)*0
let latest = vector(ncycles)*0
let previous = vector(ncycles)*0
let rising = vector(ncycles)*0
let k = 0
while k < ncycles
  let edge = k + 1
  let tclk = -1
  meas tran tclk when v(clk_s)=$&half rise=$&edge
  if tclk < 0
    echo "FAIL: clk_s edge $&edge missing"
    quit 1
  end

  * nearest tank crossing to the edge, and its direction
  let phase = -1e9
  meas tran phase find v(shift) at=$&tclk
  if phase < -1e8
    echo "FAIL: no tank phase at edge $&edge"
    quit 1
  end
  let x = phase - tclk*1e12
  let x = x - 250*floor(x/250)
  let j = floor(x/125 + 0.5)
  let offset[k] = x - 125*j
  let rising[k] = 1 - (j - 2*floor(j/2))

  * outputs 6 ns after the edge, after the falling-edge retiming
  let tread = tclk + 6e-9
  let va = -1
  let vb = -1
  meas tran va find v(bb_a) at=$&tread
  meas tran vb find v(bb_b) at=$&tread
  if va < -0.5 or vb < -0.5
    echo "FAIL: outputs not read at edge $&edge"
    quit 1
  end
  if (va > 0.1*2*half and va < 0.9*2*half) or (vb > 0.1*2*half and vb < 0.9*2*half)
    echo "FAIL: output not at a rail after edge $&edge (bb_a $&va, bb_b $&vb)"
    let failures = failures + 1
  end
  if vb > half
    let latest[k] = 1
  end
  if va > half
    let previous[k] = 1
  end
  let dk = offset[k]
  let rk = rising[k]
  let bk = latest[k]
  let ak = previous[k]
  echo "edge $&k offset_ps $&dk rising $&rk bb_b $&bk bb_a $&ak"
  let k = k + 1
end

* shift-register order
let k = 1
while k < ncycles
  if previous[k] ne latest[k - 1]
    echo "FAIL: bb_a after edge $&k is not the decision of the edge before"
    let failures = failures + 1
  end
  let k = k + 1
end

* known bits, far from the crossing
let k = 2
while k < npattern
  let expected = floor(pattern/2^k) - 2*floor(pattern/2^(k + 1))
  if latest[k] ne expected
    let dk = offset[k]
    echo "FAIL: edge $&k at $&dk ps decided wrong"
    let failures = failures + 1
  end
  let k = k + 1
end

* each sweep must change its decision exactly once
let flip_rise = 0
let flip_fall = 0
let segment = 0
while segment < 2
  let first = npattern + segment*nsweep
  let changes = 0
  let flip = 0
  let k = first + 1
  while k < first + nsweep
    if latest[k] ne latest[k - 1]
      let changes = changes + 1
      let flip = (offset[k] + offset[k - 1])/2
    end
    let k = k + 1
  end
  let start = latest[first]
  let direction = rising[first]
  if changes ne 1
    echo "FAIL: sweep $&segment changed its decision $&changes times"
    let failures = failures + 1
  end
  if direction ne 1 - segment
    echo "FAIL: sweep $&segment did not sit on the intended crossing"
    let failures = failures + 1
  end
  if start ne 1 - segment
    echo "FAIL: sweep $&segment starts with the wrong decision"
    let failures = failures + 1
  end
  if segment = 0
    let flip_rise = flip
  else
    let flip_fall = flip
  end
  let segment = segment + 1
end

* sampling instant and offset, at the tank's slope
let slope = 2*pi*fdco*2*amp*1e-12
let ts_delay = (flip_rise + flip_fall)/2
let offset_time = (flip_fall - flip_rise)/2
let offset_mv = offset_time*slope*1e3
let resolution = abs(offset[npattern + 1] - offset[npattern])
echo "flip_rise_ps = $&flip_rise"
echo "flip_fall_ps = $&flip_fall"
echo "ts_delay_ps = $&ts_delay"
echo "offset_ps = $&offset_time"
echo "offset_mv = $&offset_mv"
echo "sweep_step_ps = $&resolution"

* input capacitance at 4 GHz from the in-phase part of the input current, edge 4
let quadrature = cos(2*pi*fdco*(time - v(shift)*1e-12))
let current_p = i(vsensep)*quadrature
let current_n = -i(vsensen)*quadrature
let tcycle = tfirst + 4*8e-9
let window = 1e-9
let cin_ff = vector(4)*0
let index = 0
while index < 4
  * evaluating from 1.5 ns after the edge, in reset from 0.6 ns after the falling edge
  let tfrom = tcycle + 1.5e-9 + 3.1e-9*floor(index/2)
  let tto = tfrom + window
  let charge = 0
  if index - 2*floor(index/2) = 0
    meas tran charge integ current_p from=$&tfrom to=$&tto
  else
    meas tran charge integ current_n from=$&tfrom to=$&tto
  end
  if charge = 0
    echo "FAIL: input current not measured"
    quit 1
  end
  let cin_ff[index] = 2*charge/(amp*2*pi*fdco*window)*1e15
  let index = index + 1
end
let cin_evaluate_p = cin_ff[0]
let cin_evaluate_n = cin_ff[1]
let cin_reset_p = cin_ff[2]
let cin_reset_n = cin_ff[3]
echo "cin_evaluate_ff = $&cin_evaluate_p $&cin_evaluate_n"
echo "cin_reset_ff = $&cin_reset_p $&cin_reset_n"

* supply power of the cell
let tfrom = tfirst + 8e-9
let ivdd = 1
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tstop
if ivdd > 0
  echo "FAIL: no supply current"
  quit 1
end
let power_uw = -ivdd*2*half*1e6
echo "power_uw = $&power_uw"

echo "failures = $&failures"
if failures > 0
  echo "BBPD CHECK FAILED"
  quit 1
end
echo "BBPD CHECK PASSED"
quit 0
.endc
.end
