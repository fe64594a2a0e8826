* bbpd: sampling instant and offset from a binary search on the clk_s edge against a 4 GHz tank

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice
.include terminal_probe.spice

.param tref=8n fdco=4e9
.csparam half={vdd/2}
.csparam fdco={fdco}
.csparam tref={tref}

vdd vdd 0 {vdd}
vss vss 0 0
vdrive vdrive 0 {vdd}

* run parameters as dc sources, so alter needs no reset
vamp amp 0 dc 0.5
vvct vct 0 dc 1.35
vfirst first 0 dc 1n
vsecond second 0 dc 9n

* reference from 50 ohm with 200 ps edges, its two rising edges placed independently
.func edge_ramp(t) {min(max(t/200p, 0), 1)}
bref source 0 v = {vdd}*(edge_ramp(time - v(first)) - edge_ramp(time - v(first) - 4n)
+ + edge_ramp(time - v(second)) - edge_ramp(time - v(second) - 4n))
rref source ref_in 50
xsquare ref_in vss vss vdrive vdrive clk_pre sky130_fd_sc_hd__inv_2
xdrvp clk_s clk_pre vdrive vdrive sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
xdrvn clk_s clk_pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
cwire_clk clk_s 0 10f

* The tank keeps one phase and starts from a zero crossing with a 1 ns envelope. Moving its phase
* instead of the clock would leave a step of several mV on the coupling caps.
btankp source_p 0 v = v(vct) + v(amp)*min(time/1n, 1)*sin(2*pi*{fdco}*time)
btankn source_n 0 v = v(vct) - v(amp)*min(time/1n, 1)*sin(2*pi*{fdco}*time)
vsensep source_p tank_p 0
vsensen source_n tank_n 0

xdut vdd vss tank_p tank_n clk_s bb_a bb_b bbpd

* logic inputs and their wire (estimate)
xloada bb_a vss vss vdrive vdrive logic_a sky130_fd_sc_hd__buf_1
xloadb bb_b vss vss vdrive vdrive logic_b sky130_fd_sc_hd__buf_1
cwire_a bb_a 0 10f
cwire_b bb_b 0 10f

* The tank is an ideal source, not an LC tank, so a 5 ps step costs no frequency error. The
* tolerances are ten times tighter than the defaults, so the search can end at a few tens of fs.
.options method=trap reltol=1e-4 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
let failures = 0
let period_ps = 1e12/fdco

* first pass: delay from the reference edge to clk_s
tran 1p 3n 0 5p
let tclk = -1
meas tran tclk when v(clk_s)=$&half rise=1
if tclk < 0
  echo "FAIL: no clk_s edge in the first pass"
  quit 1
end
let delay = tclk - 1e-9
set delay = "$&delay"
setplot const
destroy all

* cases: amplitude a side and common mode
let amps = vector(5)
let vcts = vector(5)
let amps[0] = 0.5
let vcts[0] = 1.35
let amps[1] = 0.41
let vcts[1] = 1.35
let amps[2] = 0.56
let vcts[2] = 1.35
let amps[3] = 0.5
let vcts[3] = 1.25
let amps[4] = 0.5
let vcts[4] = 1.45
let ncases = 5
let iterations = 11
* search window for the crossing after the clk_s edge, ps
let window_low = 0
let window_high = 100
let guess = 50

let ts_ps = vector(5)*0
let offset_ps = vector(5)*0
let thresholds = vector(2)*0
let slowest = 0
let vterm = 0
let vterm_passive = 0
let vterm_body = 0

let case = 0
while case < ncases
  let amp_v = amps[case]
  let vct_v = vcts[case]
  alter vamp dc = $&amp_v
  alter vvct dc = $&vct_v
  let search = 0
  while search < 2
    * search 0 on a rising crossing, 1 on a falling one, both after a prior 1
    let falling = search
    let prior_one = 1
    let low = window_low
    let high = window_high
    let iteration = 0
    while iteration < iterations
      let middle = (low + high)/2
      * the tested crossing sits middle ps after the second clk_s edge; the prior crossing a
      * quarter period either side of the guessed sampling instant
      let crossing2 = 9e-9 + 5*period_ps*1e-12 + falling*period_ps/2*1e-12
      let edge2 = crossing2 - middle*1e-12 - $delay
      let prior_offset = guess + (1 - 2*prior_one)*period_ps/4
      let edge1 = 1.5e-9 + 4*period_ps*1e-12 - prior_offset*1e-12 - $delay
      alter vfirst dc = $&edge1
      alter vsecond dc = $&edge2
      let tstop = edge2 + $delay + 2.5e-9
      set tstop = "$&tstop"
      tran 1p $tstop 0 5p

      let t1 = -1
      let t2 = -1
      meas tran t1 when v(clk_s)=$&half rise=1
      meas tran t2 when v(clk_s)=$&half rise=2
      let tread1 = t1 + 2e-9
      let tread2 = t2 + 2e-9
      let v1 = -1
      let v2 = -1
      meas tran v1 find v(xdut.decision) at=$&tread1
      meas tran v2 find v(xdut.decision) at=$&tread2
      * terminal voltages from 1 ns before the prior edge, past the start from the operating point
      let probe_from = t1 - 1e-9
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
      if t1 < 0 or t2 < 0 or v1 < -0.5 or v2 < -0.5 or peak = 0
        echo "FAIL: case $&case search $&search run $&iteration not measured"
        quit 1
      end
      let errors = 0
      if (v1 > 0.1*2*half and v1 < 0.9*2*half) or (v2 > 0.1*2*half and v2 < 0.9*2*half)
        echo "FAIL: unresolved decision in case $&case search $&search run $&iteration"
        let errors = errors + 1
      end
      if (v1 > half) ne (prior_one = 1)
        echo "FAIL: prior decision wrong in case $&case search $&search"
        let errors = errors + 1
      end

      * crossing actually reached after the measured edge
      let offset = crossing2*1e12 - t2*1e12
      let decided = 0
      if v2 > half
        let decided = 1
      end
      let split = v(xdut.set_b) - v(xdut.reset_b)
      if decided
        let split = -split
      end
      let tdecide = -1
      meas tran tdecide when split=$&half rise=1 td=$&t2
      if tdecide < 0
        echo "FAIL: no decision time in case $&case search $&search run $&iteration"
        let errors = errors + 1
      end
      let delay_ps = (tdecide - t2)*1e12
      echo "case $&case search $&search offset_ps $&offset decision $&decided delay_ps $&delay_ps"

      * carry results past destroy; echo keeps four digits, so whole ps and femtoseconds apart
      let whole = floor(offset)
      let part_fs = (offset - whole)*1e3
      set whole = "$&whole"
      set part_fs = "$&part_fs"
      set decided = "$&decided"
      set delay_ps = "$&delay_ps"
      set errors = "$&errors"
      set peak = "$&peak"
      set peak_passive = "$&peak_passive"
      set peak_body = "$&peak_body"
      setplot const
      destroy all
      * a crossing before the sampling instant leaves tank_p high if rising, low if falling
      let decided_now = $decided
      if $delay_ps > slowest
        let slowest = $delay_ps
      end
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
      * the search runs on the intended offset, the threshold is read on the one reached
      let bias = $whole + $part_fs*1e-3 - middle
      if decided_now = 1 - falling
        let low = middle
      else
        let high = middle
      end
      let failures = failures + $errors
      let iteration = iteration + 1
    end
    let thresholds[search] = (low + high)/2 + bias
    let width_fs = (high - low)*1e3
    let threshold = thresholds[search]
    echo "case $&case search $&search threshold_ps $&threshold width_fs $&width_fs"
    let search = search + 1
  end

  * rising threshold t_s - V_th/S, falling t_s + V_th/S, V_th the input-referred threshold
  let ts_ps[case] = (thresholds[0] + thresholds[1])/2
  let offset_ps[case] = (thresholds[1] - thresholds[0])/2
  let slope = 2*pi*fdco*2*amp_v*1e-12
  let ts_case = ts_ps[case]
  let offset_case = offset_ps[case]
  let offset_mv = offset_case*slope*1e3
  echo "amp $&amp_v vct $&vct_v ts_ps = $&ts_case offset_ps = $&offset_case offset_mv = $&offset_mv"
  let case = case + 1
end

* sampling instant against common mode and amplitude, per 100 mV
let shift_vct = (ts_ps[4] - ts_ps[3])/(vcts[4] - vcts[3])*0.1
let shift_amp = (ts_ps[2] - ts_ps[1])/(amps[2] - amps[1])*0.1
let search_fs = (window_high - window_low)/2^iterations*1e3
echo "ts_shift_ps_per_100mv_vct = $&shift_vct"
echo "ts_shift_ps_per_100mv_amp = $&shift_amp"
echo "search_resolution_fs = $&search_fs"
echo "slowest_decision_ps = $&slowest"
echo "vterm_max_v = $&vterm worst $worst_overall"
echo "vterm_body_max_v = $&vterm_body"
echo "vterm_passive_max_v = $&vterm_passive"

* the AC-coupled input must hold the sampling instant within 1 ps per 100 mV of common mode
if abs(shift_vct) > 1
  echo "FAIL: sampling instant moves $&shift_vct ps per 100 mV of common mode"
  let failures = failures + 1
end
if vterm > 1.95
  echo "FAIL: a transistor sees $&vterm V between two terminals"
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  echo "BBPD OFFSET CHECK FAILED"
  quit 1
end
echo "BBPD OFFSET CHECK PASSED"
quit 0
.endc
.end
