v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen} -400 -300 0 0 0.6 0.6 {}
T {The width bank sits on the rising edge of late because nfet switches pass a rising node in full up} -400 -240 0 0 0.3 0.3 {}
T {to about 1.1 V. On a falling node they would engage only below the NOR's threshold.} -400 -210 0 0 0.3 0.3 {}
T {The retiming flop powers up in either state, so the first edge after power-up may lose its pulse.} -400 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=ref_d}
C {ipin.sym} -400 90 0 0 {name=p3 lab=pw0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pw1}
C {ipin.sym} -400 150 0 0 {name=p5 lab=pw2}
C {ipin.sym} -400 180 0 0 {name=p6 lab=pw3}
C {ipin.sym} -400 210 0 0 {name=p7 lab=blank}
C {ipin.sym} -400 240 0 0 {name=p8 lab=inj_en}
C {ipin.sym} -400 270 0 0 {name=p9 lab=clk_half}
C {opin.sym} -400 300 0 0 {name=p10 lab=inj_n}
C {iopin.sym} -400 330 0 0 {name=p11 lab=vwell}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l0 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} -20 200 0 1 {name=l1 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {input load promised to the delay line, 6 um of gate; skewed for the rising edge} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNIN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l4 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 400 200 0 1 {name=l5 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 440 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {input load promised to the delay line, 6 um of gate; skewed for the rising edge} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPEA L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l8 sig_type=std_logic lab=early}
C {lab_pin.sym} 820 200 0 1 {name=l9 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 860 170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {opens the pulse; only the rising edge is timed} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MNEA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l12 sig_type=std_logic lab=early}
C {lab_pin.sym} 1240 200 0 1 {name=l13 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1280 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {resets early; small to spare ref_bar} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPLA L=0.15 W=28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l16 sig_type=std_logic lab=late}
C {lab_pin.sym} 1660 200 0 1 {name=l17 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1700 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {pull-up sets the shortest width} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNLA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l20 sig_type=std_logic lab=late}
C {lab_pin.sym} 2080 200 0 1 {name=l21 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 2120 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {resets late} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSW0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l24 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 400 0 1 {name=l25 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 20 430 0 0 {name=l26 sig_type=std_logic lab=width0}
C {lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {bank switch, weight 1} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MCW0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l29 sig_type=std_logic lab=width0}
C {lab_pin.sym} 440 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {gate capacitor, weight 1} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MSW1 L=0.15 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l32 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 400 0 1 {name=l33 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 860 430 0 0 {name=l34 sig_type=std_logic lab=width1}
C {lab_pin.sym} 860 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {bank switch, weight 2} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MCW1 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 400 0 1 {name=l37 sig_type=std_logic lab=width1}
C {lab_pin.sym} 1280 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l39 sig_type=std_logic lab=vss}
T {gate capacitor, weight 2} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MSW2 L=0.15 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l40 sig_type=std_logic lab=late}
C {lab_pin.sym} 1660 400 0 1 {name=l41 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1700 430 0 0 {name=l42 sig_type=std_logic lab=width2}
C {lab_pin.sym} 1700 400 0 0 {name=l43 sig_type=std_logic lab=vss}
T {bank switch, weight 4} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MCW2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 400 0 1 {name=l45 sig_type=std_logic lab=width2}
C {lab_pin.sym} 2120 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {gate capacitor, weight 4} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSW3 L=0.15 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l48 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 600 0 1 {name=l49 sig_type=std_logic lab=pw3}
C {lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=width3}
C {lab_pin.sym} 20 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {bank switch, weight 8} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MCW3 L=0.5 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 600 0 1 {name=l53 sig_type=std_logic lab=width3}
C {lab_pin.sym} 440 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {gate capacitor, weight 8} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPGT1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l56 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 820 600 0 1 {name=l57 sig_type=std_logic lab=late}
C {lab_pin.sym} 860 570 0 0 {name=l58 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} 860 600 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {restores late_bar within 0.5 ns at ss} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MPGT2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l60 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} 1240 600 0 1 {name=l61 sig_type=std_logic lab=kill}
C {lab_pin.sym} 1280 570 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {restores late_bar within 0.5 ns at ss} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=MNGT1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l64 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 1660 600 0 1 {name=l65 sig_type=std_logic lab=late}
C {lab_pin.sym} 1700 630 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {lvt: late to late_bar, ends the pulse} 1720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNGT2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l68 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 2080 600 0 1 {name=l69 sig_type=std_logic lab=kill}
C {lab_pin.sym} 2120 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {static} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPOE L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l72 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} -20 800 0 1 {name=l73 sig_type=std_logic lab=early}
C {lab_pin.sym} 20 770 0 0 {name=l74 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 20 800 0 0 {name=l75 sig_type=std_logic lab=vwell}
T {holds inj_n at vwell between pulses} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPOL L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l76 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 400 800 0 1 {name=l77 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 440 770 0 0 {name=l78 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 440 800 0 0 {name=l79 sig_type=std_logic lab=vwell}
T {trailing edge from vdd through MPT, well on vwell} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 800 0 0 {name=MNOE L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l80 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 820 800 0 1 {name=l81 sig_type=std_logic lab=early}
C {lab_pin.sym} 860 830 0 0 {name=l82 sig_type=std_logic lab=out_stack}
C {lab_pin.sym} 860 800 0 0 {name=l83 sig_type=std_logic lab=vss}
T {lvt: leading edge, pulls inj_n to ground} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 800 0 0 {name=MNOL L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l84 sig_type=std_logic lab=out_stack}
C {lab_pin.sym} 1240 800 0 1 {name=l85 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 1280 830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l87 sig_type=std_logic lab=vss}
T {lvt: in series, released at the trailing edge} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MPABK L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l88 sig_type=std_logic lab=blank_bar}
C {lab_pin.sym} 1660 800 0 1 {name=l89 sig_type=std_logic lab=blank}
C {lab_pin.sym} 1700 770 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 800 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {static, minimum} 1720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MPBBK L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l92 sig_type=std_logic lab=blank_bar}
C {lab_pin.sym} 2080 800 0 1 {name=l93 sig_type=std_logic lab=clk_half}
C {lab_pin.sym} 2120 770 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {static, minimum} 2140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNABK L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l96 sig_type=std_logic lab=blank_bar}
C {lab_pin.sym} -20 1000 0 1 {name=l97 sig_type=std_logic lab=blank}
C {lab_pin.sym} 20 1030 0 0 {name=l98 sig_type=std_logic lab=bk_stack}
C {lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=vss}
T {static, minimum} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MNBBK L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l100 sig_type=std_logic lab=bk_stack}
C {lab_pin.sym} 400 1000 0 1 {name=l101 sig_type=std_logic lab=clk_half}
C {lab_pin.sym} 440 1030 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {static, minimum} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MPAEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l104 sig_type=std_logic lab=kill_next}
C {lab_pin.sym} 820 1000 0 1 {name=l105 sig_type=std_logic lab=blank_bar}
C {lab_pin.sym} 860 970 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {static, minimum} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1000 0 0 {name=MPBEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 0 {name=l108 sig_type=std_logic lab=kill_next}
C {lab_pin.sym} 1240 1000 0 1 {name=l109 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1280 970 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {static, minimum} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MNAEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l112 sig_type=std_logic lab=kill_next}
C {lab_pin.sym} 1660 1000 0 1 {name=l113 sig_type=std_logic lab=blank_bar}
C {lab_pin.sym} 1700 1030 0 0 {name=l114 sig_type=std_logic lab=en_stack}
C {lab_pin.sym} 1700 1000 0 0 {name=l115 sig_type=std_logic lab=vss}
T {static, minimum} 1720 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNBEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l116 sig_type=std_logic lab=en_stack}
C {lab_pin.sym} 2080 1000 0 1 {name=l117 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 2120 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l119 sig_type=std_logic lab=vss}
T {static, minimum} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPCK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l120 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} -20 1200 0 1 {name=l121 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 20 1170 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {light load keeps the clock overlap short} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MNCK L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l124 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 400 1200 0 1 {name=l125 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 440 1230 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l127 sig_type=std_logic lab=vss}
T {light load keeps the clock overlap short} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MNM1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l128 sig_type=std_logic lab=kill_next}
C {lab_pin.sym} 820 1200 0 1 {name=l129 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 860 1230 0 0 {name=l130 sig_type=std_logic lab=master}
C {lab_pin.sym} 860 1200 0 0 {name=l131 sig_type=std_logic lab=vss}
T {open while ref_d high} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MPM1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l132 sig_type=std_logic lab=kill_next}
C {lab_pin.sym} 1240 1200 0 1 {name=l133 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1280 1170 0 0 {name=l134 sig_type=std_logic lab=master}
C {lab_pin.sym} 1280 1200 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {open while ref_d high} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l136 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 1660 1200 0 1 {name=l137 sig_type=std_logic lab=master}
C {lab_pin.sym} 1700 1170 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1200 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {latch forward} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l140 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 2080 1200 0 1 {name=l141 sig_type=std_logic lab=master}
C {lab_pin.sym} 2120 1230 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l143 sig_type=std_logic lab=vss}
T {latch forward} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l144 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} -20 1400 0 1 {name=l145 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 20 1370 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {weak keeper} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l148 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 400 1400 0 1 {name=l149 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 440 1430 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1400 0 0 {name=l151 sig_type=std_logic lab=vss}
T {weak keeper} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l152 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 820 1400 0 1 {name=l153 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 860 1430 0 0 {name=l154 sig_type=std_logic lab=master}
C {lab_pin.sym} 860 1400 0 0 {name=l155 sig_type=std_logic lab=vss}
T {keeper gate} 880 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1400 0 0 {name=MPM4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 0 {name=l156 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1240 1400 0 1 {name=l157 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 1280 1370 0 0 {name=l158 sig_type=std_logic lab=master}
C {lab_pin.sym} 1280 1400 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {keeper gate} 1300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MNS1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l160 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 1660 1400 0 1 {name=l161 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1700 1430 0 0 {name=l162 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1700 1400 0 0 {name=l163 sig_type=std_logic lab=vss}
T {open while ref_d low} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MPS1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l164 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 2080 1400 0 1 {name=l165 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 2120 1370 0 0 {name=l166 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2120 1400 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {open while ref_d low} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l168 sig_type=std_logic lab=kill}
C {lab_pin.sym} -20 1600 0 1 {name=l169 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 1570 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {drives the gating NOR} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=MNS2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l172 sig_type=std_logic lab=kill}
C {lab_pin.sym} 400 1600 0 1 {name=l173 sig_type=std_logic lab=slave}
C {lab_pin.sym} 440 1630 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1600 0 0 {name=l175 sig_type=std_logic lab=vss}
T {drives the gating NOR} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l176 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 820 1600 0 1 {name=l177 sig_type=std_logic lab=kill}
C {lab_pin.sym} 860 1570 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {weak keeper} 880 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l180 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1240 1600 0 1 {name=l181 sig_type=std_logic lab=kill}
C {lab_pin.sym} 1280 1630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
T {weak keeper} 1300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l184 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1660 1600 0 1 {name=l185 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 1700 1630 0 0 {name=l186 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1700 1600 0 0 {name=l187 sig_type=std_logic lab=vss}
T {keeper gate} 1720 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l188 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 2080 1600 0 1 {name=l189 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 2120 1570 0 0 {name=l190 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2120 1600 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {keeper gate} 2140 1640 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CWI value=20f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l192 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 0 1830 0 0 {name=l193 sig_type=std_logic lab=vss}
T {estimated wire to the injection switch} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1800 0 0 {name=CWELL model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l194 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 420 1830 0 0 {name=l195 sig_type=std_logic lab=vss}
T {9.8 pF: holds vwell while a pulse recharges inj_n} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MPWS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l196 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 820 1800 0 1 {name=l197 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 860 1770 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1800 0 0 {name=l199 sig_type=std_logic lab=vwell}
T {start-up clamp: vwell at least vdd - |Vth| before the tank swings} 880 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=MPT L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1800 0 1 {name=l201 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 1280 1830 0 0 {name=l202 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 1280 1800 0 0 {name=l203 sig_type=std_logic lab=vwell}
T {opens to vdd for the trailing edge} 1300 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1800 0 0 {name=MPHD L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l204 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 1660 1800 0 1 {name=l205 sig_type=std_logic lab=hold_on_n}
C {lab_pin.sym} 1700 1830 0 0 {name=l206 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 1700 1800 0 0 {name=l207 sig_type=std_logic lab=vwell}
T {holds inj_n at vwell once MPT is off} 1720 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MPST L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1800 0 1 {name=l209 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 2120 1830 0 0 {name=l210 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2120 1800 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {stop rises at the trailing edge} 2140 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNST L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l212 sig_type=std_logic lab=stop}
C {lab_pin.sym} -20 2000 0 1 {name=l213 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 20 2030 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l215 sig_type=std_logic lab=vss}
T {stop inverter} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=MPD1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1970 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2000 0 1 {name=l217 sig_type=std_logic lab=stop}
C {lab_pin.sym} 440 2030 0 0 {name=l218 sig_type=std_logic lab=stop_d1}
C {lab_pin.sym} 440 2000 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {delay 1, L 0.3} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2000 0 0 {name=MND1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l220 sig_type=std_logic lab=stop_d1}
C {lab_pin.sym} 820 2000 0 1 {name=l221 sig_type=std_logic lab=stop}
C {lab_pin.sym} 860 2030 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2000 0 0 {name=l223 sig_type=std_logic lab=vss}
T {delay 1} 880 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2000 0 0 {name=MPD2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2000 0 1 {name=l225 sig_type=std_logic lab=stop_d1}
C {lab_pin.sym} 1280 2030 0 0 {name=l226 sig_type=std_logic lab=stop_d2}
C {lab_pin.sym} 1280 2000 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {delay 2, L 0.3} 1300 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=MND2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l228 sig_type=std_logic lab=stop_d2}
C {lab_pin.sym} 1660 2000 0 1 {name=l229 sig_type=std_logic lab=stop_d1}
C {lab_pin.sym} 1700 2030 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2000 0 0 {name=l231 sig_type=std_logic lab=vss}
T {delay 2} 1720 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2000 0 1 {name=l233 sig_type=std_logic lab=stop_d2}
C {lab_pin.sym} 2120 2030 0 0 {name=l234 sig_type=std_logic lab=hold_on_n}
C {lab_pin.sym} 2120 2000 0 0 {name=l235 sig_type=std_logic lab=vdd}
T {delay 3, drives MPHD} 2140 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l236 sig_type=std_logic lab=hold_on_n}
C {lab_pin.sym} -20 2200 0 1 {name=l237 sig_type=std_logic lab=stop_d2}
C {lab_pin.sym} 20 2230 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l239 sig_type=std_logic lab=vss}
T {delay 3} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2200 0 0 {name=MPD4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2200 0 1 {name=l241 sig_type=std_logic lab=hold_on_n}
C {lab_pin.sym} 440 2230 0 0 {name=l242 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 440 2200 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {delay 4, drives MPT} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=MND4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l244 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 820 2200 0 1 {name=l245 sig_type=std_logic lab=hold_on_n}
C {lab_pin.sym} 860 2230 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2200 0 0 {name=l247 sig_type=std_logic lab=vss}
T {delay 4} 880 2240 0 0 0.2 0.2 {}
