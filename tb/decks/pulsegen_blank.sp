* pulsegen: blanking and enable, retimed on the falling ref_d edge, short and long delay line
.include header.spice
.include ../../xschem/refbuf.spice
.include ../../xschem/pulsegen.spice
.include stdcells.spice

.param period=8n

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* 50 ohm reference, 200 ps edges, through the reference buffer
vref src 0 pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
rsrc src ref_in 50
xref vdd 0 ref_in ref_b clk_s clk_half refbuf

* delay-line stand-ins: shortest code, and a chain longer than the line's full range
.subckt stage in out vdd vss
xp mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xn mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
cm mid vss 20f
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
co out vss 20f
.ends
xmp1 short_mid ref_b vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xmn1 short_mid ref_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmp2 ref_d_short short_mid vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xmn2 ref_d_short short_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
cws ref_d_short 0 10f
xs1 ref_b l1 vload 0 stage
xs2 l1 l2 vload 0 stage
xs3 l2 l3 vload 0 stage
xs4 l3 l4 vload 0 stage
xs5 l4 l5 vload 0 stage
xs6 l5 l6 vload 0 stage
xs7 l6 l7 vload 0 stage
xs8 l7 l8 vload 0 stage
xmp3 long_mid l8 vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xmn3 long_mid l8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmp4 ref_d_long long_mid vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xmn4 ref_d_long long_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
cwl ref_d_long 0 10f

* logic: blank and inj_en registered on the rising clk_half edge, then buffered
xck clk_half 0 0 vload vload clk_logic sky130_fd_sc_hd__buf_1
vblank_next blank_next 0 pwl(0 0 60.5n 0 60.6n {vdd} 76.5n {vdd} 76.6n 0 108.5n 0 108.6n {vdd} 140.5n {vdd} 140.6n 0)
venable_next enable_next 0 pwl(0 0 20.5n 0 20.6n {vdd} 156.5n {vdd} 156.6n 0)
xfb clk_logic blank_next 0 0 vload vload blank_q sky130_fd_sc_hd__dfxtp_1
xfe clk_logic enable_next 0 0 vload vload enable_q sky130_fd_sc_hd__dfxtp_1
xbb blank_q 0 0 vload vload blank sky130_fd_sc_hd__buf_1
xbe enable_q 0 0 vload vload inj_en sky130_fd_sc_hd__buf_1

* default width code 7
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0
xb0 c0 0 0 vload vload pw0 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vload vload pw1 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vload vload pw2 sky130_fd_sc_hd__buf_1
xb3 c3 0 0 vload vload pw3 sky130_fd_sc_hd__buf_1

xshort vdd 0 ref_d_short pw0 pw1 pw2 pw3 blank inj_en clk_half inj_short well pulsegen
xlong vdd 0 ref_d_long pw0 pw1 pw2 pw3 blank inj_en clk_half inj_long well pulsegen
* injection switches on a tank held at V_ct, their well at the tank's peak
vct vct 0 {0.75*vdd}
vwell well 0 {0.75*vdd+0.5}
xsw1 vct inj_short vct well sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=12
xsw2 vct inj_long vct well sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=12

.control
set num_threads=1
tran 2p 180n 0 2p

meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let errors = 0
let missing_single = 0
let missing_double = 0

* reference model: the edge after reference edge k carries a pulse unless, half a period
* after edge k, inj_en was low or blank and clk_half were both high
let k = 1
while k lt 22
  let t_k = -1
  let t_next = -1
  let k1 = k + 1
  meas tran t_k when v(ref_in)=$&half rise=$&k
  meas tran t_next when v(ref_in)=$&half rise=$&k1
  if t_k lt 0 or t_next lt 0
    let errors = errors + 1
  end
  let t_mid = t_k + 5e-9
  meas tran b_mid find v(blank) at=$&t_mid
  meas tran h_mid find v(clk_half) at=$&t_mid
  meas tran e_mid find v(inj_en) at=$&t_mid
  let expected = (e_mid gt half) and not ((b_mid gt half) and (h_mid gt half))
  let t_win = t_next + 3.5e-9
  meas tran floor_short min v(inj_short) from=$&t_next to=$&t_win
  meas tran floor_long min v(inj_long) from=$&t_next to=$&t_win
  let seen_short = floor_short lt half
  let seen_long = floor_long lt half
  if seen_short ne expected or seen_long ne expected
    let errors = errors + 1
  end
  if expected eq 0 and e_mid gt half and k1 lt 13
    let missing_single = missing_single + 1
  end
  if expected eq 0 and e_mid gt half and k1 ge 13
    let missing_double = missing_double + 1
  end
  echo edge $&k1 expected $&expected short $&seen_short long $&seen_long blank $&b_mid clk_half $&h_mid inj_en $&e_mid
  let k = k + 1
end

* retiming slack in the single blanked cycle, long line: data settles, ref_d falls, data moves
let t_kill = -1
let t_capture = -1
let t_release = -1
meas tran t_kill when v(xlong.kill_next)=$&half rise=1 td=50n
meas tran t_capture when v(ref_d_long)=$&half fall=1 td=$&t_kill
meas tran t_release when v(xlong.kill_next)=$&half fall=1 td=$&t_kill
let t_kill_s = -1
let t_capture_s = -1
let t_release_s = -1
meas tran t_kill_s when v(xshort.kill_next)=$&half rise=1 td=50n
meas tran t_capture_s when v(ref_d_short)=$&half fall=1 td=$&t_kill_s
meas tran t_release_s when v(xshort.kill_next)=$&half fall=1 td=$&t_kill_s
if t_kill lt 0 or t_capture lt 0 or t_release lt 0 or t_kill_s lt 0 or t_capture_s lt 0 or t_release_s lt 0
  let errors = errors + 1
end
let setup_long_ns = (t_capture - t_kill)*1e9
let hold_long_ns = (t_release - t_capture)*1e9
let setup_short_ns = (t_capture_s - t_kill_s)*1e9
let hold_short_ns = (t_release_s - t_capture_s)*1e9

* line stand-in delays
let t_b = -1
let t_ds = -1
let t_dl = -1
meas tran t_b when v(ref_b)=$&half rise=3
meas tran t_ds when v(ref_d_short)=$&half rise=1 td=$&t_b
meas tran t_dl when v(ref_d_long)=$&half rise=1 td=$&t_b
let line_short_ps = (t_ds - t_b)*1e12
let line_long_ps = (t_dl - t_b)*1e12

print missing_single missing_double errors setup_short_ns hold_short_ns setup_long_ns hold_long_ns line_short_ps line_long_ps
if missing_single ne 1 or missing_double ne 2
  let errors = errors + 1
end
if errors gt 0
  echo PULSEGEN_BLANK FAIL: pulse pattern differs from the retiming rule or a measure failed
  quit 1
end
quit
.endc
.end
