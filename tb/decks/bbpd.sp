* bbpd: decisions and shift-register order with the clk_s edge swept through a 4 GHz tank

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice
.include terminal_probe.spice

* tank: 4 GHz around the regulated centre tap, exactly 32 cycles a reference period
.param fdco=4e9 amp=0.5 vct=1.35 tref=8n
* coarse pass (ps): rising crossings at coarse_start + coarse_step*k after the edge, to place the sweep
.param coarse=0 coarse_start=4 coarse_step=8 ncoarse=12
* sweep (ps): the tank crossing sits at center-span .. center+span after the clk_s edge
.param center=48 span=8 step=0.5
* first npattern edges carry the bits of pattern at +-62.5 ps, LSB first
.param npattern=12 pattern=1209 nsweep=33
* first rising tank crossing after the unshifted clk_s edge, ps, set by the first pass
.param base=0
.csparam half={vdd/2}
.csparam fdco={fdco}
.csparam coarse_start={coarse_start}
.csparam coarse_step={coarse_step}
.csparam ncoarse={ncoarse}
.csparam npattern={npattern}
.csparam pattern={pattern}
.csparam nsweep={nsweep}
.csparam tref={tref}

.func bit(k) {floor(pattern/pow(2, k)) - 2*floor(pattern/pow(2, k + 1))}
.func target(k) {coarse > 0.5 ? coarse_start + coarse_step*max(k - 1, 0) : sweep(k)}
.func sweep(k) {k < npattern - 0.5 ? center + 62.5 - 125*bit(k) : (k < npattern + nsweep - 0.5 ? center - span + step*(k - npattern) : center - 125 - span + step*(k - npattern - nsweep))}
.func cycle(t) {floor((t - 1n)/tref)}
.func blend(t) {min(max(((t - 1n)/tref - cycle(t) - 0.75)/0.2, 0), 1)}
.func phase(t) {(t - 1n)/tref - floor((t - 1n)/tref)}

vdd vdd 0 {vdd}
vss vss 0 0
vdrive vdrive 0 {vdd}

* Edge k of the reference moves by shift, changed only while the reference is low. The tank keeps
* one phase, because moving it would leave a step of several mV on the coupling caps.
bshift shift 0 v = {base} - target(max(cycle(time), 0))*(1 - blend(time)) - target(max(cycle(time), 0) + 1)*blend(time)
bref source 0 v = {vdd}*(min(phase(time - v(shift)*1e-12)*tref/200p, 1) - min(max((phase(time - v(shift)*1e-12) - 0.5)*tref/200p, 0), 1))
rref source ref_in 50
xsquare ref_in vss vss vdrive vdrive clk_pre sky130_fd_sc_hd__inv_2
xdrvp clk_s clk_pre vdrive vdrive sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
xdrvn clk_s clk_pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
cwire_clk clk_s 0 10f

* tank from a zero crossing, full amplitude after 1 ns
btankp source_p 0 v = {vct} + {amp}*min(time/1n, 1)*sin(2*pi*{fdco}*time)
btankn source_n 0 v = {vct} - {amp}*min(time/1n, 1)*sin(2*pi*{fdco}*time)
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
let vterm_passive = 0
let vterm_body = 0

* first pass: where the unshifted clk_s edge falls, and the next rising tank crossing after it
tran 1p 3n 0 2p
let tfirst = -1
meas tran tfirst when v(clk_s)=$&half rise=1
if tfirst < 0
  echo "FAIL: no clk_s edge in the first pass"
  quit 1
end
* the first pass already carries the first cycle's shift, which is taken back out
let shift_first = 0
meas tran shift_first find v(shift) at=$&tfirst
let tfirst = tfirst - shift_first*1e-12
let base_ps = ceil(tfirst*fdco)/fdco*1e12 - tfirst*1e12
set base_ps = "$&base_ps"
setplot const
destroy all

* second pass at 0.5 V a side: a coarse staircase finds the sweep centre at this corner
let tcoarse = 1e-9 + (ncoarse + 0.5)*tref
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
setplot const
destroy all

* fine sweeps, one for each amplitude of the DCO
let amps = vector(3)
let amps[0] = 0.41
let amps[1] = 0.5
let amps[2] = 0.56
let ncycles = npattern + 2*nsweep
let tstop = 1e-9 + (ncycles + 0.5)*tref
set tstop = "$&tstop"
alterparam coarse=0
alterparam center=$center_ps
let run = 0
while run < 3
  let amp_v = amps[run]
  set amp_v = "$&amp_v"
  alterparam amp=$amp_v
  reset
  tran 1p $tstop 0 2p

  let runfail = 0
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

    * Tank crossing within half a crossing interval of the sweep centre after the edge, and its
    * direction (rising ones at whole tank periods). Taken around the edge itself, a sampling
    * instant past 62.5 ps (ss) would fold onto the crossing before it.
    let x = -tclk*1e12 - $center_ps
    let x = x - 250*floor(x/250)
    let j = floor(x/125 + 0.5)
    let offset[k] = x - 125*j + $center_ps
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
      let runfail = runfail + 1
    end
    if vb > half
      let latest[k] = 1
    end
    if va > half
      let previous[k] = 1
    end
    let k = k + 1
  end

  * shift-register order
  let k = 1
  while k < ncycles
    if previous[k] ne latest[k - 1]
      echo "FAIL: bb_a after edge $&k is not the decision of the edge before"
      let runfail = runfail + 1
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
      let runfail = runfail + 1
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
      let runfail = runfail + 1
    end
    if direction ne 1 - segment
      echo "FAIL: sweep $&segment did not sit on the intended crossing"
      let runfail = runfail + 1
    end
    if start ne 1 - segment
      echo "FAIL: sweep $&segment starts with the wrong decision"
      let runfail = runfail + 1
    end
    if segment = 0
      let flip_rise = flip
    else
      let flip_fall = flip
    end
    let segment = segment + 1
  end

  let ts_delay = (flip_rise + flip_fall)/2
  let offset_time = (flip_fall - flip_rise)/2
  let sweep_step = abs(offset[npattern + 1] - offset[npattern])
  echo "amp $&amp_v flip_rise_ps = $&flip_rise flip_fall_ps = $&flip_fall"
  echo "amp $&amp_v ts_delay_ps = $&ts_delay offset_ps = $&offset_time sweep_step_ps = $&sweep_step"

  * input capacitance at 4 GHz from the in-phase part of the input current, edge 4
  let quadrature = cos(2*pi*fdco*time)
  let current_p = i(vsensep)*quadrature
  let current_n = -i(vsensen)*quadrature
  let tcycle = tclk - (ncycles - 4)*tref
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
    let cin_ff[index] = 2*charge/($amp_v*2*pi*fdco*window)*1e15
    let index = index + 1
  end
  let cin_evaluate_p = cin_ff[0]
  let cin_evaluate_n = cin_ff[1]
  let cin_reset_p = cin_ff[2]
  let cin_reset_n = cin_ff[3]
  echo "amp $&amp_v cin_evaluate_ff = $&cin_evaluate_p $&cin_evaluate_n"
  echo "amp $&amp_v cin_reset_ff = $&cin_reset_p $&cin_reset_n"

  * supply power of the cell, and its largest terminal voltages
  let tfrom = 1e-9 + tref
  let ivdd = 1
  meas tran ivdd avg i(vdd) from=$&tfrom to=$&tstop
  * terminal voltages after the first reference period, past the start from the operating point
  let probe_from = 1e-9 + tref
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
  if ivdd > 0 or peak = 0
    echo "FAIL: supply current or terminal voltages not measured"
    quit 1
  end
  let power_uw = -ivdd*2*half*1e6
  echo "amp $&amp_v power_uw = $&power_uw"
  echo "amp $&amp_v vterm_v = $&peak vterm_body_v = $&peak_body vterm_passive_v = $&peak_passive worst $worst"

  set runfail = "$&runfail"
  set peak = "$&peak"
  set peak_passive = "$&peak_passive"
  set peak_body = "$&peak_body"
  setplot const
  destroy all
  let failures = failures + $runfail
  if $peak > vterm
    let vterm = $peak
    set worst_overall = "$worst"
  end
  if $peak_passive > vterm_passive
    let vterm_passive = $peak_passive
  end
  if $peak_body > vterm_body
    let vterm_body = $peak_body
  end
  let run = run + 1
end

echo "vterm_max_v = $&vterm worst $worst_overall"
echo "vterm_body_max_v = $&vterm_body"
echo "vterm_passive_max_v = $&vterm_passive"
if vterm > 1.95
  echo "FAIL: a transistor sees $&vterm V between two terminals"
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  echo "BBPD CHECK FAILED"
  quit 1
end
echo "BBPD CHECK PASSED"
quit 0
.endc
.end
