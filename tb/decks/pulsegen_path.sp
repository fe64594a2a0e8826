* injection path: refbuf, delay line at code 0 and pulsegen against the sampling clock
.include header.spice
.include ../../xschem/refbuf.spice
.include ../../xschem/dcdl.spice
.include ../../xschem/pulsegen.spice
.include ../../xschem/bbpd.spice
.include stdcells.spice

.param period=8n

vdd vdd 0 {vdd}
vload vload 0 {vdd}

vref src 0 pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
rsrc src ref_in 50
xref vdd 0 ref_in ref_b clk_s clk_half refbuf

* delay line held at code 0 by the logic's buffers
vzero zero 0 0
xbz zero 0 0 vload vload code_low sky130_fd_sc_hd__buf_1
xline vdd 0 ref_b code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low ref_d dcdl

* comparator on a tank held at its common mode, slightly unbalanced
vtp tank_p 0 {vdd+0.01}
vtn tank_n 0 {vdd}
xpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd
xla bb_a 0 0 vload vload la sky130_fd_sc_hd__buf_1
xlb bb_b 0 0 vload vload lb sky130_fd_sc_hd__buf_1

* width code 0 on edges 1 and 2, 7 on edge 3, 15 from edge 4
vc0 c0 0 pwl(0 0 {1n+period*1.6} 0 {1n+period*1.6+0.1n} {vdd})
vc1 c1 0 pwl(0 0 {1n+period*1.6} 0 {1n+period*1.6+0.1n} {vdd})
vc2 c2 0 pwl(0 0 {1n+period*1.6} 0 {1n+period*1.6+0.1n} {vdd})
vc3 c3 0 pwl(0 0 {1n+period*2.6} 0 {1n+period*2.6+0.1n} {vdd})
xb0 c0 0 0 vload vload pw0 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vload vload pw1 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vload vload pw2 sky130_fd_sc_hd__buf_1
xb3 c3 0 0 vload vload pw3 sky130_fd_sc_hd__buf_1
vblank bl 0 0
venable en 0 {vdd}
xbb bl 0 0 vload vload blank sky130_fd_sc_hd__buf_1
xbe en 0 0 vload vload inj_en sky130_fd_sc_hd__buf_1

xpg vdd 0 ref_d pw0 pw1 pw2 pw3 blank inj_en clk_half inj_n well pulsegen
* injection switch on a tank held at V_ct, its well at the tank's peak
vct vct 0 {0.75*vdd}
vwell well 0 {0.75*vdd+0.5}
xsw vct inj_n vct well sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=12

.control
set num_threads=1
tran 2p 30n 0 2p

meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let bad = 0
* edge 1 is skipped because the retiming flop powers up in either state
let edge = 2
while edge le 4
  let t_in = -1
  let t_s = -1
  let t_b = -1
  let t_d = -1
  let t_open = -1
  let t_close = -1
  meas tran t_in when v(ref_in)=$&half rise=$&edge
  meas tran t_s when v(clk_s)=$&half rise=1 td=$&t_in
  meas tran t_b when v(ref_b)=$&half rise=1 td=$&t_in
  meas tran t_d when v(ref_d)=$&half rise=1 td=$&t_in
  meas tran t_open when v(inj_n)=$&half fall=1 td=$&t_in
  meas tran t_close when v(inj_n)=$&half rise=1 td=$&t_in
  if t_in lt 0 or t_s lt 0 or t_b lt 0 or t_d lt 0 or t_open lt 0 or t_close lt 0
    let bad = 1
  end
  if t_open gt t_in + 3e-9
    let bad = 1
  end
  let line_ps = (t_d - t_b)*1e12
  let start_after_ts_ps = (t_open - t_s)*1e12
  let centre_after_ts_ps = (t_open + t_close)/2*1e12 - t_s*1e12
  let width_ps = (t_close - t_open)*1e12
  let ref_d_to_start_ps = (t_open - t_d)*1e12
  echo path edge $&edge line_code0_ps $&line_ps ref_d_to_start_ps $&ref_d_to_start_ps width_ps $&width_ps start_after_ts_ps $&start_after_ts_ps centre_after_ts_ps $&centre_after_ts_ps
  if start_after_ts_ps lt 60
    let bad = 1
  end
  let edge = edge + 1
end
if bad gt 0
  echo PULSEGEN_PATH FAIL: a measure failed or the pulse starts less than 60 ps after clk_s
  quit 1
end
quit
.endc
.end
