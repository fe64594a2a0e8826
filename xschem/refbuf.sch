v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf} -400 -300 0 0 0.6 0.6 {}
T {The hold chain keeps the pulse of each edge 60 ps or more behind t_s at ff and its centre well short} -400 -240 0 0 0.3 0.3 {}
T {of T_dco at ss. Retune its length when the delay line's code-0 delay moves.} -400 -210 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=ref_in}
C {opin.sym} -400 90 0 0 {name=p3 lab=ref_b}
C {opin.sym} -400 120 0 0 {name=p4 lab=clk_s}
C {opin.sym} -400 150 0 0 {name=p5 lab=clk_half}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPIN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l0 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} -20 200 0 1 {name=l1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {sized for 50 ohm drive and fanout 4} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l4 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 400 200 0 1 {name=l5 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 440 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {sized for 50 ohm drive and fanout 4} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPRB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l8 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 820 200 0 1 {name=l9 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 860 170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {drives one 1/2 um inverter and wire} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MNRB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l12 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1240 200 0 1 {name=l13 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1280 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {drives one 1/2 um inverter and wire} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPHB0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l16 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 1660 200 0 1 {name=l17 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1700 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNHB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l20 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 2080 200 0 1 {name=l21 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 2120 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPHB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -20 400 0 1 {name=l25 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 20 370 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNHB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l28 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 400 400 0 1 {name=l29 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 440 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MPHB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l32 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 820 400 0 1 {name=l33 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 860 370 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MNHB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l36 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1240 400 0 1 {name=l37 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1280 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l39 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MPHB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l40 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1660 400 0 1 {name=l41 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1700 370 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 400 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNHB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l44 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2080 400 0 1 {name=l45 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2120 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPHB4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l48 sig_type=std_logic lab=hold4}
C {lab_pin.sym} -20 600 0 1 {name=l49 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 20 570 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNHB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l52 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 400 600 0 1 {name=l53 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 440 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPHB5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l56 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 820 600 0 1 {name=l57 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 860 570 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MNHB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l60 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 1240 600 0 1 {name=l61 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 1280 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MPHB6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l64 sig_type=std_logic lab=hold6}
C {lab_pin.sym} 1660 600 0 1 {name=l65 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 1700 570 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 600 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 1720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNHB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l68 sig_type=std_logic lab=hold6}
C {lab_pin.sym} 2080 600 0 1 {name=l69 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 2120 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPHB7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l72 sig_type=std_logic lab=hold7}
C {lab_pin.sym} -20 800 0 1 {name=l73 sig_type=std_logic lab=hold6}
C {lab_pin.sym} 20 770 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {matches the delay line at code 0} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNHB7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l76 sig_type=std_logic lab=hold7}
C {lab_pin.sym} 400 800 0 1 {name=l77 sig_type=std_logic lab=hold6}
C {lab_pin.sym} 440 830 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l79 sig_type=std_logic lab=vss}
T {matches the delay line at code 0} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPCS1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l80 sig_type=std_logic lab=clk_s_pre}
C {lab_pin.sym} 820 800 0 1 {name=l81 sig_type=std_logic lab=hold7}
C {lab_pin.sym} 860 770 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {taper to the clk_s driver} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MNCS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l84 sig_type=std_logic lab=clk_s_pre}
C {lab_pin.sym} 1240 800 0 1 {name=l85 sig_type=std_logic lab=hold7}
C {lab_pin.sym} 1280 830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l87 sig_type=std_logic lab=vss}
T {taper to the clk_s driver} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MPCS2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l88 sig_type=std_logic lab=clk_s_bar}
C {lab_pin.sym} 1660 800 0 1 {name=l89 sig_type=std_logic lab=clk_s_pre}
C {lab_pin.sym} 1700 770 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 800 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {taper to the clk_s driver} 1720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNCS2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l92 sig_type=std_logic lab=clk_s_bar}
C {lab_pin.sym} 2080 800 0 1 {name=l93 sig_type=std_logic lab=clk_s_pre}
C {lab_pin.sym} 2120 830 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l95 sig_type=std_logic lab=vss}
T {taper to the clk_s driver} 2140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPCS3 L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l96 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} -20 1000 0 1 {name=l97 sig_type=std_logic lab=clk_s_bar}
C {lab_pin.sym} 20 970 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {under 40 ps edge into 25 fF at ss} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MNCS3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l100 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 400 1000 0 1 {name=l101 sig_type=std_logic lab=clk_s_bar}
C {lab_pin.sym} 440 1030 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {under 40 ps edge into 25 fF at ss} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MPCK L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l104 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 1000 0 1 {name=l105 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 860 970 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {in-phase clock for the toggle flop} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MNCK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l108 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1240 1000 0 1 {name=l109 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1280 1030 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l111 sig_type=std_logic lab=vss}
T {in-phase clock for the toggle flop} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MNM1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l112 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1660 1000 0 1 {name=l113 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1700 1030 0 0 {name=l114 sig_type=std_logic lab=master}
C {lab_pin.sym} 1700 1000 0 0 {name=l115 sig_type=std_logic lab=vss}
T {minimum pass gate} 1720 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MPM1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l116 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2080 1000 0 1 {name=l117 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2120 970 0 0 {name=l118 sig_type=std_logic lab=master}
C {lab_pin.sym} 2120 1000 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {minimum pass gate} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPM2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l120 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} -20 1200 0 1 {name=l121 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 1170 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {latch forward} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MNM2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l124 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 400 1200 0 1 {name=l125 sig_type=std_logic lab=master}
C {lab_pin.sym} 440 1230 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l127 sig_type=std_logic lab=vss}
T {latch forward} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l128 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 820 1200 0 1 {name=l129 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 860 1170 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {weak keeper} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l132 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1240 1200 0 1 {name=l133 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 1280 1230 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l135 sig_type=std_logic lab=vss}
T {weak keeper} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l136 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1660 1200 0 1 {name=l137 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1700 1230 0 0 {name=l138 sig_type=std_logic lab=master}
C {lab_pin.sym} 1700 1200 0 0 {name=l139 sig_type=std_logic lab=vss}
T {keeper gate} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPM4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l140 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 2080 1200 0 1 {name=l141 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 2120 1170 0 0 {name=l142 sig_type=std_logic lab=master}
C {lab_pin.sym} 2120 1200 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {keeper gate} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNS1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l144 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} -20 1400 0 1 {name=l145 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1430 0 0 {name=l146 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 1400 0 0 {name=l147 sig_type=std_logic lab=vss}
T {minimum pass gate} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MPS1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l148 sig_type=std_logic lab=master_bar}
C {lab_pin.sym} 400 1400 0 1 {name=l149 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 440 1370 0 0 {name=l150 sig_type=std_logic lab=slave}
C {lab_pin.sym} 440 1400 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {minimum pass gate} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l152 sig_type=std_logic lab=slave_bar}
C {lab_pin.sym} 820 1400 0 1 {name=l153 sig_type=std_logic lab=slave}
C {lab_pin.sym} 860 1370 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1400 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {latch forward} 880 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MNS2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l156 sig_type=std_logic lab=slave_bar}
C {lab_pin.sym} 1240 1400 0 1 {name=l157 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 1430 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=l159 sig_type=std_logic lab=vss}
T {latch forward} 1300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 0 {name=l160 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1660 1400 0 1 {name=l161 sig_type=std_logic lab=slave_bar}
C {lab_pin.sym} 1700 1370 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1400 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {keeper, also feeds the master} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l164 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2080 1400 0 1 {name=l165 sig_type=std_logic lab=slave_bar}
C {lab_pin.sym} 2120 1430 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l167 sig_type=std_logic lab=vss}
T {keeper, also feeds the master} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l168 sig_type=std_logic lab=toggle}
C {lab_pin.sym} -20 1600 0 1 {name=l169 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 20 1630 0 0 {name=l170 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 1600 0 0 {name=l171 sig_type=std_logic lab=vss}
T {keeper gate} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l172 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 400 1600 0 1 {name=l173 sig_type=std_logic lab=ck}
C {lab_pin.sym} 440 1570 0 0 {name=l174 sig_type=std_logic lab=slave}
C {lab_pin.sym} 440 1600 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {keeper gate} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=MPHO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l176 sig_type=std_logic lab=clk_half}
C {lab_pin.sym} 820 1600 0 1 {name=l177 sig_type=std_logic lab=slave}
C {lab_pin.sym} 860 1570 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {drives the logic bridge and pulsegen} 880 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MNHO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l180 sig_type=std_logic lab=clk_half}
C {lab_pin.sym} 1240 1600 0 1 {name=l181 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 1630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
T {drives the logic bridge and pulsegen} 1300 1640 0 0 0.2 0.2 {}
C {capa.sym} 1680 1600 0 0 {name=CWB value=5f m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l184 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1680 1630 0 0 {name=l185 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 1640 0 0 0.2 0.2 {}
C {capa.sym} 2100 1600 0 0 {name=CWS value=10f m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l186 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 2100 1630 0 0 {name=l187 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1640 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CWH value=10f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l188 sig_type=std_logic lab=clk_half}
C {lab_pin.sym} 0 1830 0 0 {name=l189 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1840 0 0 0.2 0.2 {}
