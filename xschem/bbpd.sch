v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd} -400 -300 0 0 0.6 0.6 {}
T {The input gates gain their channel while clk_s is high. MCCP and MCCN hold a channel only while} -400 -240 0 0 0.3 0.3 {}
T {clk_s is low, so the tank sees about the same load in both phases. The gates are AC-coupled and biased} -400 -210 0 0 0.3 0.3 {}
T {at about 0.72 vdd, so they never follow the tank's common mode and peak under 1.9 V.} -400 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=tank_p}
C {ipin.sym} -400 90 0 0 {name=p3 lab=tank_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk_s}
C {opin.sym} -400 150 0 0 {name=p5 lab=bb_a}
C {opin.sym} -400 180 0 0 {name=p6 lab=bb_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l0 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 1 {name=l1 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {strong tail, short aperture, t_s near 30 ps} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MINP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l4 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 400 200 0 1 {name=l5 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 440 230 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {L for matching, 0.7 um2 of gate behind the coupling cap} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MLNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l8 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 820 200 0 1 {name=l9 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 860 230 0 0 {name=l10 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 860 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {long for matching, largest share of the offset} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MLPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l12 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1240 200 0 1 {name=l13 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1280 170 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {regenerates, little effect on offset} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MROP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l16 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1660 200 0 1 {name=l17 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1700 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {output reset, a quarter of the latch PMOS} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l20 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 2080 200 0 1 {name=l21 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 2120 170 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {resets the input drains, no memory} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCCP L=0.35 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l24 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} -20 400 0 1 {name=l25 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 430 0 0 {name=l26 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {cancels the input capacitance step} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MINN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l28 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 400 400 0 1 {name=l29 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 440 430 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {L for matching, 0.7 um2 of gate behind the coupling cap} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MLNN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l32 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 820 400 0 1 {name=l33 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 860 430 0 0 {name=l34 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 860 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {long for matching, largest share of the offset} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MLPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l36 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1240 400 0 1 {name=l37 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1280 370 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {regenerates, little effect on offset} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MRON L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l40 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1660 400 0 1 {name=l41 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1700 370 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 400 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {output reset, a quarter of the latch PMOS} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l44 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 2080 400 0 1 {name=l45 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 2120 370 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 400 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {resets the input drains, no memory} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCCN L=0.35 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l48 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} -20 600 0 1 {name=l49 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 20 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {cancels the input capacitance step} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MSPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l52 sig_type=std_logic lab=decision}
C {lab_pin.sym} 400 600 0 1 {name=l53 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 440 570 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {minimum, pulled by the comparator output} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MSPS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l56 sig_type=std_logic lab=decision}
C {lab_pin.sym} 820 600 0 1 {name=l57 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} 860 570 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {minimum, cross-coupled pull-up} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MSNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l60 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1240 600 0 1 {name=l61 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} 1280 630 0 0 {name=l62 sig_type=std_logic lab=stack_s}
C {lab_pin.sym} 1280 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {minimum, cross-coupled, above the input device} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MSNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l64 sig_type=std_logic lab=stack_s}
C {lab_pin.sym} 1660 600 0 1 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1700 630 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {comparator output on the bottom device} 1720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MSPR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l68 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} 2080 600 0 1 {name=l69 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2120 570 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {minimum, pulled by the comparator output} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSPR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l72 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} -20 800 0 1 {name=l73 sig_type=std_logic lab=decision}
C {lab_pin.sym} 20 770 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {minimum, cross-coupled pull-up} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MSNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l76 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} 400 800 0 1 {name=l77 sig_type=std_logic lab=decision}
C {lab_pin.sym} 440 830 0 0 {name=l78 sig_type=std_logic lab=stack_r}
C {lab_pin.sym} 440 800 0 0 {name=l79 sig_type=std_logic lab=vss}
T {minimum, cross-coupled, above the input device} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MSNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l80 sig_type=std_logic lab=stack_r}
C {lab_pin.sym} 820 800 0 1 {name=l81 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 860 830 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l83 sig_type=std_logic lab=vss}
T {comparator output on the bottom device} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MCP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l84 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1240 800 0 1 {name=l85 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1280 770 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {light load on clk_s} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MCN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l88 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1660 800 0 1 {name=l89 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1700 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l91 sig_type=std_logic lab=vss}
T {light load on clk_s, half the pfet} 1720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MCP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l92 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2080 800 0 1 {name=l93 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 2120 770 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {twice the nfet for even edges into eight flop gates} 2140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l96 sig_type=std_logic lab=clock}
C {lab_pin.sym} -20 1000 0 1 {name=l97 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 1030 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=vss}
T {drives eight flop gates} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MTLATEST1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l100 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} 400 1000 0 1 {name=l101 sig_type=std_logic lab=clock}
C {lab_pin.sym} 440 1030 0 0 {name=l102 sig_type=std_logic lab=decision}
C {lab_pin.sym} 440 1000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {pass gate, takes the latch in well under half a clk_s period} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MTLATEST1P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l104 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} 820 1000 0 1 {name=l105 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 860 970 0 0 {name=l106 sig_type=std_logic lab=decision}
C {lab_pin.sym} 860 1000 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {pass gate, matches the nfet} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1000 0 0 {name=MILATEST1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 0 {name=l108 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 1240 1000 0 1 {name=l109 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} 1280 970 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {master forward inverter, twice the nfet} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MILATEST1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l112 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 1660 1000 0 1 {name=l113 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} 1700 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1000 0 0 {name=l115 sig_type=std_logic lab=vss}
T {master forward inverter} 1720 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MFLATEST1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l116 sig_type=std_logic lab=latest_hold_p1}
C {lab_pin.sym} 2080 1000 0 1 {name=l117 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 2120 970 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {minimum keeper} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFLATEST1PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l120 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} -20 1200 0 1 {name=l121 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 1170 0 0 {name=l122 sig_type=std_logic lab=latest_hold_p1}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {minimum clocked keeper} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MFLATEST1NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l124 sig_type=std_logic lab=latest_master}
C {lab_pin.sym} 400 1200 0 1 {name=l125 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 440 1230 0 0 {name=l126 sig_type=std_logic lab=latest_hold_n1}
C {lab_pin.sym} 440 1200 0 0 {name=l127 sig_type=std_logic lab=vss}
T {minimum clocked keeper} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MFLATEST1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l128 sig_type=std_logic lab=latest_hold_n1}
C {lab_pin.sym} 820 1200 0 1 {name=l129 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 860 1230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l131 sig_type=std_logic lab=vss}
T {minimum keeper} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MTLATEST2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l132 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 1240 1200 0 1 {name=l133 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1280 1230 0 0 {name=l134 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 1280 1200 0 0 {name=l135 sig_type=std_logic lab=vss}
T {pass gate into the slave} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MTLATEST2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l136 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 1660 1200 0 1 {name=l137 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1700 1170 0 0 {name=l138 sig_type=std_logic lab=latest_master_x}
C {lab_pin.sym} 1700 1200 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {pass gate, matches the nfet} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MILATEST2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l140 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} 2080 1200 0 1 {name=l141 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 2120 1170 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1200 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {drives the logic input and its wire} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MILATEST2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l144 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} -20 1400 0 1 {name=l145 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 20 1430 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l147 sig_type=std_logic lab=vss}
T {half the output pfet} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MFLATEST2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l148 sig_type=std_logic lab=latest_hold_p2}
C {lab_pin.sym} 400 1400 0 1 {name=l149 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} 440 1370 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1400 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {minimum keeper} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MFLATEST2PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l152 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 820 1400 0 1 {name=l153 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 860 1370 0 0 {name=l154 sig_type=std_logic lab=latest_hold_p2}
C {lab_pin.sym} 860 1400 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {minimum clocked keeper} 880 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MFLATEST2NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l156 sig_type=std_logic lab=latest_slave}
C {lab_pin.sym} 1240 1400 0 1 {name=l157 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1280 1430 0 0 {name=l158 sig_type=std_logic lab=latest_hold_n2}
C {lab_pin.sym} 1280 1400 0 0 {name=l159 sig_type=std_logic lab=vss}
T {minimum clocked keeper} 1300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MFLATEST2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l160 sig_type=std_logic lab=latest_hold_n2}
C {lab_pin.sym} 1660 1400 0 1 {name=l161 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} 1700 1430 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1400 0 0 {name=l163 sig_type=std_logic lab=vss}
T {minimum keeper} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MTPREVIOUS1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l164 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} 2080 1400 0 1 {name=l165 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2120 1430 0 0 {name=l166 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} 2120 1400 0 0 {name=l167 sig_type=std_logic lab=vss}
T {pass gate, takes the latch in well under half a clk_s period} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MTPREVIOUS1P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l168 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} -20 1600 0 1 {name=l169 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 1570 0 0 {name=l170 sig_type=std_logic lab=bb_b}
C {lab_pin.sym} 20 1600 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {pass gate, matches the nfet} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MIPREVIOUS1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l172 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 400 1600 0 1 {name=l173 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} 440 1570 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1600 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {master forward inverter, twice the nfet} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MIPREVIOUS1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l176 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 820 1600 0 1 {name=l177 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} 860 1630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l179 sig_type=std_logic lab=vss}
T {master forward inverter} 880 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=MFPREVIOUS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l180 sig_type=std_logic lab=previous_hold_p1}
C {lab_pin.sym} 1240 1600 0 1 {name=l181 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 1280 1570 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {minimum keeper} 1300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1600 0 0 {name=MFPREVIOUS1PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 0 {name=l184 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} 1660 1600 0 1 {name=l185 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1700 1570 0 0 {name=l186 sig_type=std_logic lab=previous_hold_p1}
C {lab_pin.sym} 1700 1600 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {minimum clocked keeper} 1720 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MFPREVIOUS1NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l188 sig_type=std_logic lab=previous_master}
C {lab_pin.sym} 2080 1600 0 1 {name=l189 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 2120 1630 0 0 {name=l190 sig_type=std_logic lab=previous_hold_n1}
C {lab_pin.sym} 2120 1600 0 0 {name=l191 sig_type=std_logic lab=vss}
T {minimum clocked keeper} 2140 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MFPREVIOUS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l192 sig_type=std_logic lab=previous_hold_n1}
C {lab_pin.sym} -20 1800 0 1 {name=l193 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 20 1830 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l195 sig_type=std_logic lab=vss}
T {minimum keeper} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MTPREVIOUS2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l196 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} 400 1800 0 1 {name=l197 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 440 1830 0 0 {name=l198 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 440 1800 0 0 {name=l199 sig_type=std_logic lab=vss}
T {pass gate into the slave} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MTPREVIOUS2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l200 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} 820 1800 0 1 {name=l201 sig_type=std_logic lab=clock}
C {lab_pin.sym} 860 1770 0 0 {name=l202 sig_type=std_logic lab=previous_master_x}
C {lab_pin.sym} 860 1800 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {pass gate, matches the nfet} 880 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=MIPREVIOUS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l204 sig_type=std_logic lab=bb_a}
C {lab_pin.sym} 1240 1800 0 1 {name=l205 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} 1280 1770 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1800 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {drives the logic input and its wire} 1300 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MIPREVIOUS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l208 sig_type=std_logic lab=bb_a}
C {lab_pin.sym} 1660 1800 0 1 {name=l209 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} 1700 1830 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1800 0 0 {name=l211 sig_type=std_logic lab=vss}
T {half the output pfet} 1720 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MFPREVIOUS2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 0 {name=l212 sig_type=std_logic lab=previous_hold_p2}
C {lab_pin.sym} 2080 1800 0 1 {name=l213 sig_type=std_logic lab=bb_a}
C {lab_pin.sym} 2120 1770 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1800 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {minimum keeper} 2140 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MFPREVIOUS2PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l216 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} -20 2000 0 1 {name=l217 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 1970 0 0 {name=l218 sig_type=std_logic lab=previous_hold_p2}
C {lab_pin.sym} 20 2000 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {minimum clocked keeper} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2000 0 0 {name=MFPREVIOUS2NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1970 0 0 {name=l220 sig_type=std_logic lab=previous_slave}
C {lab_pin.sym} 400 2000 0 1 {name=l221 sig_type=std_logic lab=clock}
C {lab_pin.sym} 440 2030 0 0 {name=l222 sig_type=std_logic lab=previous_hold_n2}
C {lab_pin.sym} 440 2000 0 0 {name=l223 sig_type=std_logic lab=vss}
T {minimum clocked keeper} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2000 0 0 {name=MFPREVIOUS2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l224 sig_type=std_logic lab=previous_hold_n2}
C {lab_pin.sym} 820 2000 0 1 {name=l225 sig_type=std_logic lab=bb_a}
C {lab_pin.sym} 860 2030 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2000 0 0 {name=l227 sig_type=std_logic lab=vss}
T {minimum keeper} 880 2040 0 0 0.2 0.2 {}
C {capa.sym} 1260 2000 0 0 {name=CW_SET_B value=1f m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l228 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1260 2030 0 0 {name=l229 sig_type=std_logic lab=vss}
T {estimated wire load} 1300 2040 0 0 0.2 0.2 {}
C {capa.sym} 1680 2000 0 0 {name=CW_RESET_B value=1f m=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l230 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1680 2030 0 0 {name=l231 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 2040 0 0 0.2 0.2 {}
C {capa.sym} 2100 2000 0 0 {name=CW_DECISION value=1f m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l232 sig_type=std_logic lab=decision}
C {lab_pin.sym} 2100 2030 0 0 {name=l233 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 2040 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW_DECISION_B value=1f m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l234 sig_type=std_logic lab=decision_b}
C {lab_pin.sym} 0 2230 0 0 {name=l235 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2240 0 0 0.2 0.2 {}
C {capa.sym} 420 2200 0 0 {name=CW_CLOCK value=3f m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l236 sig_type=std_logic lab=clock}
C {lab_pin.sym} 420 2230 0 0 {name=l237 sig_type=std_logic lab=vss}
T {estimated wire load} 460 2240 0 0 0.2 0.2 {}
C {capa.sym} 840 2200 0 0 {name=CW_CLOCK_B value=2f m=1}
C {lab_pin.sym} 840 2170 0 0 {name=l238 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 840 2230 0 0 {name=l239 sig_type=std_logic lab=vss}
T {estimated wire load} 880 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l240 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 0 2630 0 0 {name=l241 sig_type=std_logic lab=in_p}
T {about 53 fF, 7x the gate, passes 0.86 of the tank} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2600 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l242 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 420 2630 0 0 {name=l243 sig_type=std_logic lab=in_n}
T {about 53 fF, 7x the gate, passes 0.86 of the tank} 460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2600 0 0 {name=RBP L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 2570 0 0 {name=l244 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 840 2630 0 0 {name=l245 sig_type=std_logic lab=in_bias}
C {lab_pin.sym} 820 2600 0 1 {name=l246 sig_type=std_logic lab=vss}
T {about 42k, high pass near 60 MHz} 880 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2600 0 0 {name=RBN L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l247 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1260 2630 0 0 {name=l248 sig_type=std_logic lab=in_bias}
C {lab_pin.sym} 1240 2600 0 1 {name=l249 sig_type=std_logic lab=vss}
T {about 42k, high pass near 60 MHz} 1300 2640 0 0 0.2 0.2 {}
C {capa.sym} 1680 2600 0 0 {name=CW_IN_P value=1f m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l250 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1680 2630 0 0 {name=l251 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 2640 0 0 0.2 0.2 {}
C {capa.sym} 2100 2600 0 0 {name=CW_IN_N value=1f m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l252 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2100 2630 0 0 {name=l253 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2800 0 0 {name=RBT L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2830 0 0 {name=l255 sig_type=std_logic lab=in_bias}
C {lab_pin.sym} -20 2800 0 1 {name=l256 sig_type=std_logic lab=vss}
T {top of the input bias, about 0.72 vdd} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2800 0 0 {name=RBB L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2770 0 0 {name=l257 sig_type=std_logic lab=in_bias}
C {lab_pin.sym} 420 2830 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2800 0 1 {name=l259 sig_type=std_logic lab=vss}
T {bottom, about 17 uA through the divider} 460 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2800 0 0 {name=CBIAS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2770 0 0 {name=l260 sig_type=std_logic lab=in_bias}
C {lab_pin.sym} 840 2830 0 0 {name=l261 sig_type=std_logic lab=vss}
T {about 200 fF, takes the common-mode kick} 880 2840 0 0 0.2 0.2 {}
