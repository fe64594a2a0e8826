* bbpd: input-referred offset, memory and resolution from a binary search on a dc input

.include header.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice

.param tref=8n
.csparam half={vdd/2}
.csparam tref={tref}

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

* differential input around vdd: the first edge sees prior, the second sees test
vtest test 0 dc 0
vprior prior 0 dc 0
vwindow window 0 pwl(0 1 5.6n 1 6.6n 0)
btankp tank_p 0 v = {vdd} + (v(test)*(1 - v(window)) + v(prior)*v(window))/2
btankn tank_n 0 v = {vdd} - (v(test)*(1 - v(window)) + v(prior)*v(window))/2

xdut vdd vss tank_p tank_n clk_s bb_a bb_b bbpd

* logic inputs and their wire (estimate)
xloada bb_a vss vss vdrive vdrive logic_a sky130_fd_sc_hd__buf_1
xloadb bb_b vss vss vdrive vdrive logic_b sky130_fd_sc_hd__buf_1
cwire_a bb_a 0 10f
cwire_b bb_b 0 10f

* tight tolerances, the search ends at a fraction of a microvolt
.options method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
let failures = 0
let iterations = 16
let range = 0.1
let slowest = 0
let threshold_after_one = 0
let threshold_after_zero = 0
let width = 0

* search once after a 1 and once after a 0, the prior decision pulling the other way
let pass = 0
while pass < 2
  let prior_input = 0.06 - 0.12*pass
  alter vprior dc = $&prior_input
  let low = -range
  let high = range
  let iteration = 0
  while iteration < iterations
    let middle = (low + high)/2
    alter vtest dc = $&middle
    tran 1p 16n 0 5p

    let tedge = -1
    meas tran tedge when v(clk_s)=$&half rise=2
    let tread = tedge + 6e-9
    let vb = -1
    let va = -1
    meas tran vb find v(bb_b) at=$&tread
    meas tran va find v(bb_a) at=$&tread
    if tedge < 0 or vb < -0.5 or va < -0.5
      echo "FAIL: search run $&pass $&iteration not measured"
      quit 1
    end
    let errors = 0

    * both outputs at a rail before the logic reads them, the prior decision in bb_a
    if (va > 0.2*half and va < 1.8*half) or (vb > 0.2*half and vb < 1.8*half)
      echo "FAIL: unresolved output at $&middle V (bb_a $&va, bb_b $&vb)"
      let errors = errors + 1
    end
    if (va > half) ne (pass = 0)
      echo "FAIL: prior decision wrong in pass $&pass"
      let errors = errors + 1
    end

    * decision time, from the clk_s edge to the comparator outputs half a supply apart
    let tdecide = -1
    let decided = 0
    let split = v(xdut.set_b) - v(xdut.reset_b)
    if vb > half
      let decided = 1
      let split = -split
    end
    meas tran tdecide when split=$&half rise=1 td=$&tedge
    if tdecide < 0
      echo "FAIL: no decision time at $&middle V"
      let errors = errors + 1
    end
    let delay_ps = (tdecide - tedge)*1e12
    echo "search $&pass $&iteration input $&middle V decision $&decided delay $&delay_ps ps"

    * results into the constant plot, which outlives the runs
    set decided = "$&decided"
    set delay_ps = "$&delay_ps"
    set errors = "$&errors"
    setplot const
    destroy all
    if $decided
      let high = middle
    else
      let low = middle
    end
    if $delay_ps > slowest
      let slowest = $delay_ps
    end
    let failures = failures + $errors
    let iteration = iteration + 1
  end

  if pass = 0
    let threshold_after_one = (low + high)/2
  else
    let threshold_after_zero = (low + high)/2
  end
  let width = high - low
  let pass = pass + 1
end

let offset_mv = (threshold_after_one + threshold_after_zero)/2*1e3
let memory_uv = (threshold_after_one - threshold_after_zero)*1e6
let resolution_uv = width*1e6
echo "offset_mv = $&offset_mv"
echo "memory_uv = $&memory_uv"
echo "search_resolution_uv = $&resolution_uv"
echo "slowest_decision_ps = $&slowest"
echo "failures = $&failures"
if failures > 0
  echo "BBPD OFFSET CHECK FAILED"
  quit 1
end
echo "BBPD OFFSET CHECK PASSED"
quit 0
.endc
.end
