* Behavioural pulse generator, development decks only
.subckt pulsegen vdd vss ref_d pw0 pw1 pw2 pw3 blank inj_en clk_half inj_n vwell
.param lead=15p narrow=35p width_step=2.667p

Cin ref_d vss 10f

* Width code held from the rising ref_d edge, 1 mV per ps
Bcode code vss V = 1e9 * ({narrow} + {width_step} * (v(pw0, vss) + 2 * v(pw1, vss)
+ + 4 * v(pw2, vss) + 8 * v(pw3, vss)) / v(vdd, vss))
Btrack held vss I = -2.5e-3 * (v(code) - v(held)) * (1 - tanh((v(ref_d, vss) - 0.5 * v(vdd, vss)) / 0.05))
Cheld held vss 1p

* Ramp of 1 mV per ps from the rising ref_d edge
Bramp ramp vss I = -0.5e-3 * (1 + tanh((v(ref_d, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ + 0.025 * v(ramp) * (1 - tanh((v(ref_d, vss) - 0.5 * v(vdd, vss)) / 0.05))
Cramp ramp vss 1p

* Blank and clk_half retimed on the falling ref_d edge
Ain [blank clk_half ref_d inj_en] [blank_d half_d ref_dd enable_d] pulsegen_adc
Agate [blank_d half_d] gate_d pulsegen_and
Afall ref_dd ref_fall pulsegen_inv
Aretime gate_d ref_fall null null skip_d skip_bd pulsegen_dff
Aallow [skip_bd enable_d] allow_d pulsegen_and
Aout [allow_d] [allow] pulsegen_dac

* Pulse from lead to lead plus width after the rising ref_d edge, high at vwell. The ref_d
* term keeps the ramp's fall through the window from firing a second pulse.
Bout inj_n vss V = v(vwell, vss) * (1 - v(allow, vss)
+ * 0.125 * (1 + tanh((v(ramp) - {lead} * 1e9) / 0.005))
+ * (1 + tanh(({lead} * 1e9 + v(held) - v(ramp)) / 0.005))
+ * (1 + tanh((v(ref_d, vss) - 0.5 * v(vdd, vss)) / 0.05)))
.model pulsegen_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pulsegen_and d_and (rise_delay=10p fall_delay=10p input_load=1e-15)
.model pulsegen_inv d_inverter (rise_delay=10p fall_delay=10p input_load=1e-15)
.model pulsegen_dff d_dff (clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
.model pulsegen_dac dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
.ends pulsegen
