* cmlbuf: tank drive at the DCO's amplitude and common mode into the serializer-input replica
.include header.spice
.include ../../xschem/bias.spice
.include ../../xschem/cmlbuf.spice
.include ../../../spice/serializer_load.spice
.include terminal_probe.spice
* terminal probe on xbuf

.param freq=4e9
.param amplitude=0.5
.param vct=1.35

* separate supplies so each block's current can be read
Vdd_buf vdd_buf 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vss vss 0 0

* tank as a source: centre-tap common mode, 250 ohm a side, the coil's loss resistance at resonance
Vtank_p drive_p 0 SIN({vct} {amplitude} {freq} 0 0 0)
Vtank_n drive_n 0 SIN({vct} {amplitude} {freq} 0 0 180)
Rtank_p drive_p sense_p 250
Rtank_n drive_n sense_n 250
Vsense_p sense_p tank_p 0
Vsense_n sense_n tank_n 0

xbias vdd_bias vss vbias_dco vbias_cml vct bias
xbuf vdd_buf vss tank_p tank_n vbias_cml out_p out_n cmlbuf
xload vdd_load vss out_p out_n serializer_load

.control
set num_threads=1
let failed = 0
let pi2 = 2 * 3.141592653589793
let vterm = 0
let vterm_passive = 0
let vterm_body = 0

* the DCO's amplitudes at 4 GHz, then the band's ends and the top band at 0.5 V
set amplitudes = ( 0.41 0.5 0.56 0.5 0.5 0.5 )
set frequencies = ( 4e9 4e9 4e9 3.9e9 4.1e9 4.35e9 )
foreach case 1 2 3 4 5 6
  set f = $frequencies[$case]
  set a = $amplitudes[$case]
  alterparam freq = $f
  alterparam amplitude = $a
  reset
  let window = 8 / $f
  let tstop = 10e-9 + window
  let tstart = 10e-9
  tran 0.25p $&tstop $&tstart 1p

  * differential output
  let vdiff = v(out_p) - v(out_n)
  let swing_max = -1
  let swing_min = 1
  meas tran swing_max max vdiff from=$&tstart to=$&tstop
  meas tran swing_min min vdiff from=$&tstart to=$&tstop
  let swing_pp = swing_max - swing_min
  let level20 = swing_min + 0.2 * swing_pp
  let level80 = swing_min + 0.8 * swing_pp

  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  let t20 = -1
  let t80 = -1
  meas tran t_rise when vdiff=0 rise=1 td=$&tstart
  meas tran t_fall when vdiff=0 fall=1 td=$&t_rise
  meas tran t_next when vdiff=0 rise=1 td=$&t_fall
  meas tran t20 when vdiff=$&level20 rise=1 td=$&tstart
  meas tran t80 when vdiff=$&level80 rise=1 td=$&t20
  let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
  let rise_ps = (t80 - t20) * 1e12

  * single-ended crossings through the output common mode
  let out_cm = -1
  meas tran out_cm avg v(out_p) from=$&tstart to=$&tstop
  let t_p_up = -1
  let t_n_down = -1
  meas tran t_p_up when v(out_p)=$&out_cm rise=1 td=$&tstart
  meas tran t_n_down when v(out_n)=$&out_cm fall=1 td=$&t_p_up
  let skew_ps = (t_n_down - t_p_up) * 1e12
  if skew_ps > 0.5e12 / $f
    let skew_ps = skew_ps - 1e12 / $f
  end

  * supply currents
  let i_buf = 1
  let i_bias = 1
  let i_load = 1
  meas tran i_buf avg i(Vdd_buf) from=$&tstart to=$&tstop
  meas tran i_bias avg i(Vdd_bias) from=$&tstart to=$&tstop
  meas tran i_load avg i(Vdd_load) from=$&tstart to=$&tstop
  let buf_ma = -i_buf * 1e3
  let bias_ma = -i_bias * 1e3
  let load_ma = -i_load * 1e3
  let buf_mw = buf_ma * v(vdd_buf)[0]

  echo "frequency $f amplitude $a"
  print swing_pp out_cm duty_pct skew_ps rise_ps buf_ma buf_mw bias_ma load_ma
  if swing_max < 0 or swing_min > 0 or t_rise < 0 or t_fall < 0 or t_next < 0 or t20 < 0 or t80 < 0
    echo "FAIL: an output measure did not run at $f"
    let failed = 1
  end
  if out_cm < 0 or t_p_up < 0 or t_n_down < 0 or i_buf > 0 or i_bias > 0 or i_load > 0
    echo "FAIL: a crossing or supply measure did not run at $f"
    let failed = 1
  end

  * design targets: full steering of the replica, symmetric crossings, edges well inside a half period
  if swing_pp < 0.5 or duty_pct < 48 or duty_pct > 52 or rise_ps > 60
    echo "FAIL: swing, duty cycle or rise time missed at $f, $a V"
    let failed = 1
  end

  * largest terminal voltages of the buffer's devices over the measuring window
  let probe_from = tstart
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
  let gate_peak = vecmax(v(xbuf.gate_p))
  echo "amplitude $a frequency $f vterm_v = $&peak vterm_body_v = $&peak_body vterm_passive_v = $&peak_passive worst $worst gate_peak_v = $&gate_peak"

  set peak = "$&peak"
  set peak_passive = "$&peak_passive"
  set peak_body = "$&peak_body"
  set failed_now = "$&failed"

  * input admittance of each tank node from the fundamental
  linearize v(tank_p) v(tank_n) i(Vsense_p) i(Vsense_n)
  let phase = pi2 * $f * time
  let ac_p = v(tank_p) - mean(v(tank_p))
  let ac_n = v(tank_n) - mean(v(tank_n))
  let vp_c = mean(ac_p * cos(phase))
  let vp_s = mean(ac_p * sin(phase))
  let ip_c = mean(i(Vsense_p) * cos(phase))
  let ip_s = mean(i(Vsense_p) * sin(phase))
  let vn_c = mean(ac_n * cos(phase))
  let vn_s = mean(ac_n * sin(phase))
  let in_c = mean(i(Vsense_n) * cos(phase))
  let in_s = mean(i(Vsense_n) * sin(phase))
  let vp_mag = 2 * sqrt(vp_c * vp_c + vp_s * vp_s)
  let cin_p_ff = (ip_c * vp_s - ip_s * vp_c) / (vp_c * vp_c + vp_s * vp_s) / (pi2 * $f) * 1e15
  let gin_p_us = (ip_c * vp_c + ip_s * vp_s) / (vp_c * vp_c + vp_s * vp_s) * 1e6
  let cin_n_ff = (in_c * vn_s - in_s * vn_c) / (vn_c * vn_c + vn_s * vn_s) / (pi2 * $f) * 1e15
  let gin_n_us = (in_c * vn_c + in_s * vn_s) / (vn_c * vn_c + vn_s * vn_s) * 1e6

  print vp_mag cin_p_ff cin_n_ff gin_p_us gin_n_us

  destroy all
  let failed = $failed_now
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
end

echo "vterm_max_v = $&vterm worst $worst_overall"
echo "vterm_body_max_v = $&vterm_body"
echo "vterm_passive_max_v = $&vterm_passive"
if vterm > 1.95 or vterm = 0
  echo "FAIL: a transistor sees $&vterm V between two terminals"
  let failed = 1
end
if failed > 0
  echo "CMLBUF CHECK FAILED"
  quit 1
end
echo "CMLBUF CHECK PASSED"
quit 0
.endc
.end
