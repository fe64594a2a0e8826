* refbuf: delays, clk_s edge and divide-by-2 from a 50 ohm reference
.include header.spice
.include ../../xschem/refbuf.spice
.include stdcells.spice

.param period=8n

* supplies, loads on their own rail
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* 50 ohm reference, 200 ps edges
vref src 0 pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
rsrc src ref_in 50

xdut vdd 0 ref_in ref_b clk_s clk_half refbuf

* delay-line input
xmpl line_in ref_b vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xmnl line_in ref_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
cline line_in 0 2f

* StrongARM clock devices
xmps vload clk_s vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xmns 0 clk_s 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1

* logic bridge and pulsegen input
xbridge clk_half 0 0 vload vload bridge_out sky130_fd_sc_hd__buf_1
xmph pg_in clk_half vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xmnh pg_in clk_half 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

.control
set num_threads=1
tran 1p 60n 0 1p

meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let bad = 0

* rising reference edge 5, falling edge 5
let t_in_r = -1
let t_in_f = -1
meas tran t_in_r when v(ref_in)=$&half rise=5
meas tran t_in_f when v(ref_in)=$&half fall=5
if t_in_r lt 0 or t_in_f lt 0
  let bad = 1
end

* ref_b and clk_s
let t_b_r = -1
let t_b_f = -1
let t_s_r = -1
let t_s_f = -1
meas tran t_b_r when v(ref_b)=$&half rise=1 td=$&t_in_r
meas tran t_b_f when v(ref_b)=$&half fall=1 td=$&t_in_f
meas tran t_s_r when v(clk_s)=$&half rise=1 td=$&t_in_r
meas tran t_s_f when v(clk_s)=$&half fall=1 td=$&t_in_f
if t_b_r lt 0 or t_b_f lt 0 or t_s_r lt 0 or t_s_f lt 0
  let bad = 1
end
let ref_b_rise_ps = (t_b_r - t_in_r)*1e12
let ref_b_fall_ps = (t_b_f - t_in_f)*1e12
let clk_s_rise_ps = (t_s_r - t_in_r)*1e12
let clk_s_fall_ps = (t_s_f - t_in_f)*1e12
let skew_s_b_ps = clk_s_rise_ps - ref_b_rise_ps

* clk_s edge 10-90
let t_s10 = -1
let t_s90 = -1
meas tran t_s10 when v(clk_s)=$&lo rise=1 td=$&t_in_r
meas tran t_s90 when v(clk_s)=$&hi rise=1 td=$&t_in_r
if t_s10 lt 0 or t_s90 lt 0
  let bad = 1
end
let clk_s_edge_ps = (t_s90 - t_s10)*1e12
let t_s10f = -1
let t_s90f = -1
meas tran t_s90f when v(clk_s)=$&hi fall=1 td=$&t_in_f
meas tran t_s10f when v(clk_s)=$&lo fall=1 td=$&t_in_f
if t_s10f lt 0 or t_s90f lt 0
  let bad = 1
end
let clk_s_fall_edge_ps = (t_s10f - t_s90f)*1e12

* clk_half: both edges follow rising reference edges
let t_in_r6 = -1
let t_h_r5 = -1
let t_h_r6 = -1
let t_h_f5 = -1
let t_h_f6 = -1
meas tran t_in_r6 when v(ref_in)=$&half rise=6
meas tran t_h_r5 when v(clk_half)=$&half rise=1 td=$&t_in_r
meas tran t_h_f5 when v(clk_half)=$&half fall=1 td=$&t_in_r
meas tran t_h_r6 when v(clk_half)=$&half rise=1 td=$&t_in_r6
meas tran t_h_f6 when v(clk_half)=$&half fall=1 td=$&t_in_r6
if t_in_r6 lt 0 or t_h_r5 lt 0 or t_h_f5 lt 0 or t_h_r6 lt 0 or t_h_f6 lt 0
  let bad = 1
end
let rise5 = t_h_r5 - t_in_r
let rise6 = t_h_r6 - t_in_r6
let fall5 = t_h_f5 - t_in_r
let fall6 = t_h_f6 - t_in_r6
let clk_half_rise_ps = rise5*1e12
if rise6 lt rise5
  let clk_half_rise_ps = rise6*1e12
end
let clk_half_fall_ps = fall5*1e12
if fall6 lt fall5
  let clk_half_fall_ps = fall6*1e12
end

* divide-by-2 check: clk_half period is two reference periods
let t_h_r7 = -1
meas tran t_h_r7 when v(clk_half)=$&half rise=2
let t_h_r8 = -1
meas tran t_h_r8 when v(clk_half)=$&half rise=3
if t_h_r7 lt 0 or t_h_r8 lt 0
  let bad = 1
end
let clk_half_period_ns = (t_h_r8 - t_h_r7)*1e9
meas tran half_high max v(clk_half) from=20n to=60n
meas tran half_low min v(clk_half) from=20n to=60n

* supply current over two reference periods
meas tran idd avg i(vdd) from=40n to=56n
let power_uw = -idd*vsup*1e6

print ref_b_rise_ps ref_b_fall_ps clk_s_rise_ps clk_s_fall_ps skew_s_b_ps
print clk_s_edge_ps clk_s_fall_edge_ps clk_half_rise_ps clk_half_fall_ps
print clk_half_period_ns half_high half_low power_uw
if clk_half_period_ns lt 15.95 or clk_half_period_ns gt 16.05
  echo REFBUF FAIL: clk_half is not the reference divided by 2
  let bad = 1
end
if half_high lt 0.95*vsup or half_low gt 0.05*vsup
  echo REFBUF FAIL: clk_half is not rail to rail
  let bad = 1
end
if clk_s_edge_ps gt 40
  echo REFBUF FAIL: clk_s rising edge slower than 40 ps
  let bad = 1
end
if bad gt 0
  echo REFBUF FAIL
  quit 1
end
quit
.endc
.end
