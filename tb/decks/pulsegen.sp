* pulsegen: width, start delay, edges and bottom level over the 16 width codes, into the injection switch on a tank
.include header.spice
.include ../../xschem/refbuf.spice
.include ../../xschem/pulsegen.spice
.include stdcells.spice

.param period=8n
.param step_at={period*0.7}
.param vct=1.35
.param swing=0.55
* well ties as drawn in the DCO core
.param tie_w=6
.param f_tank={32/period}
* rising zero crossing of the tank placed on the code-7 pulse centre at each corner's own supply
.param tank_at={vdd < 1.75 ? 219p : (vdd > 1.85 ? 90p : 148p)}

* pulsegen alone on vdd
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* 50 ohm reference, 200 ps edges, through the reference buffer
vref src 0 pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
rsrc src ref_in 50
xref vload 0 ref_in ref_b clk_s clk_half refbuf

* stand-in for the delay line at its shortest: two kit inverters and the wire to pulsegen
xmp1 line_mid ref_b vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xmn1 line_mid ref_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmp2 ref_d line_mid vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xmn2 ref_d line_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
cwire ref_d 0 10f

* width code counts up once a reference period, after two periods at code 0
vc0 c0 0 pulse(0 {vdd} {step_at+2*period} 100p 100p {1*period-100p} {2*period})
vc1 c1 0 pulse(0 {vdd} {step_at+3*period} 100p 100p {2*period-100p} {4*period})
vc2 c2 0 pulse(0 {vdd} {step_at+5*period} 100p 100p {4*period-100p} {8*period})
vc3 c3 0 pulse(0 {vdd} {step_at+9*period} 100p 100p {8*period-100p} {16*period})
xb0 c0 0 0 vload vload pw0 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vload vload pw1 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vload vload pw2 sky130_fd_sc_hd__buf_1
xb3 c3 0 0 vload vload pw3 sky130_fd_sc_hd__buf_1
vblank bl 0 0
venable en 0 {vdd}
xbb bl 0 0 vload vload blank sky130_fd_sc_hd__buf_1
xbe en 0 0 vload vload inj_en sky130_fd_sc_hd__buf_1

* the well current is read through vwell_in
xdut vdd 0 ref_d pw0 pw1 pw2 pw3 blank inj_en clk_half inj_n well_pin pulsegen
vwell_in well well_pin 0
cw_inj_n inj_n 0 10f

* tank at V_ct swinging 0.55 V a side, with the core's injection switch and well ties
vtp tank_p 0 sin({vct} {swing} {f_tank} {tank_at} 0 0)
vtn tank_n 0 sin({vct} {-swing} {f_tank} {tank_at} 0 0)
xsw tank_p inj_n tank_n well sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=12
+ ad='int((12+1)/2) * 60/12 * 0.29' as='int((12+2)/2) * 60/12 * 0.29'
+ pd='2*int((12+1)/2) * (60/12 + 0.29)' ps='2*int((12+2)/2) * (60/12 + 0.29)' nrd='0.29 / 60' nrs='0.29 / 60'
xtiep well tank_n tank_p well sky130_fd_pr__pfet_01v8_lvt L=0.35 W={tie_w} nf=1
xtien well tank_p tank_n well sky130_fd_pr__pfet_01v8_lvt L=0.35 W={tie_w} nf=1
.ic v(well)={vct+swing}

.options method=trap
.control
set num_threads=1
tran 1p 146n 0 2p

meas tran vsup avg v(vdd) from=1n to=2n
let bad = 0
let miss = 0
let width_ps = vector(16)
let monotonic = 1
let default = 7

let code = 0
while code lt 16
  let edge = code + 3
  let t_d = -1
  let t_open = -1
  let t_close = -1
  let t_hi = -1
  let t_lo = -1
  let t_lo2 = -1
  let t_hi2 = -1
  meas tran t_d when v(ref_d)=$&vsup/2 rise=$&edge
  let t_before = t_d - 0.1e-9
  let t_stop = t_d + 1.5e-9
  meas tran v_high find v(inj_n) at=$&t_before
  meas tran v_well find v(well) at=$&t_before
  let half = v_high/2
  let lo = 0.2*v_high
  let hi = 0.8*v_high
  meas tran t_open when v(inj_n)=$&half fall=1 td=$&t_d
  meas tran t_close when v(inj_n)=$&half rise=1 td=$&t_d
  meas tran t_hi when v(inj_n)=$&hi fall=1 td=$&t_d
  meas tran t_lo when v(inj_n)=$&lo fall=1 td=$&t_d
  meas tran t_lo2 when v(inj_n)=$&lo rise=1 td=$&t_d
  meas tran t_hi2 when v(inj_n)=$&hi rise=1 td=$&t_d
  meas tran v_floor min v(inj_n) from=$&t_d to=$&t_stop
  if t_d lt 0 or t_open lt 0 or t_close lt 0
    let bad = 1
  end
  if t_open gt t_stop
    let bad = 1
  end
  let width = (t_close - t_open)*1e12
  let start = (t_open - t_d)*1e12
  let centre = start + width/2
  let fall = (t_lo - t_hi)*1e12
  let rise = (t_hi2 - t_lo2)*1e12
  let floor = v_floor
  if floor gt lo
    let fall = 0
    let rise = 0
  end
  let high = v_high
  let well_v = v_well
  let width_ps[code] = width
  if code gt 0
    if width le width_ps[code - 1]
      let monotonic = 0
    end
  end
  echo pulse code $&code width_ps $&width start_ps $&start centre_ps $&centre fall_ps $&fall rise_ps $&rise bottom_v $&floor high_v $&high well_v $&well_v
  if code eq default
    if width lt 45 or width gt 60
      echo PULSEGEN MISS: the default code is $&width ps wide, outside 45 to 60 ps
      let miss = 1
    end
    if floor gt 0.05
      echo PULSEGEN MISS: the default code bottoms at $&floor V, over 50 mV
      let miss = 1
    end
  end
  let code = code + 1
end

meas tran idd avg i(vdd) from=49n to=145n
meas tran iwell avg i(vwell_in) from=49n to=145n
let power_uw = -idd*vsup*1e6
let well_ua = iwell*1e6

print power_uw well_ua monotonic
if bad gt 0
  echo PULSEGEN FAIL: a measurement failed or a pulse is missing
  quit 1
end
if monotonic eq 0
  echo PULSEGEN FAIL: the width does not rise with the code
  quit 1
end
if miss gt 0
  quit 1
end
quit
.endc
.end
