v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {opin.sym} -400 60 0 0 {name=p2 lab=vbias_dco}
C {opin.sym} -400 90 0 0 {name=p3 lab=vbias_cml}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l0 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -20 200 0 1 {name=l1 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {core diode, L=1 for low CLM} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M2 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 400 200 0 1 {name=l5 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 440 230 0 0 {name=l6 sig_type=std_logic lab=degen}
C {lab_pin.sym} 440 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {K=4 against M1} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 200 0 0 {name=R1 L=34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l8 sig_type=std_logic lab=degen}
C {lab_pin.sym} 840 230 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sets 25 uA core current, about 8.1k} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M3 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1240 200 0 1 {name=l12 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1280 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {lvt keeps M2 out of triode at 1.71 V} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=M4 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l15 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1660 200 0 1 {name=l16 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1700 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {matches M3} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 230 0 0 {name=l20 sig_type=std_logic lab=gate_p}
T {holds VSG against supply ripple} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} 400 400 0 1 {name=l26 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 440 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {releases the kick once the core runs} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 820 400 0 1 {name=l30 sig_type=std_logic lab=kick}
C {lab_pin.sym} 860 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pulls the PMOS gates down at power-up} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 400 0 0 {name=M8 L=2 W=24 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l33 sig_type=std_logic lab=vbias_dco}
C {lab_pin.sym} 1240 400 0 1 {name=l34 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1280 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4x core current} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l37 sig_type=std_logic lab=vbias_dco}
C {lab_pin.sym} 1660 400 0 1 {name=l38 sig_type=std_logic lab=vbias_dco}
C {lab_pin.sym} 1700 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {unit diode of the DCO tail} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l41 sig_type=std_logic lab=vbias_dco}
C {lab_pin.sym} 2100 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {about 1.8 pF against tank ripple} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M10 L=2 W=25 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=vbias_cml}
C {lab_pin.sym} -20 600 0 1 {name=l44 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {4% wider than M8 for the tail drain at 0.6 V} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l47 sig_type=std_logic lab=vbias_cml}
C {lab_pin.sym} 400 600 0 1 {name=l48 sig_type=std_logic lab=vbias_cml}
C {lab_pin.sym} 440 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {unit diode of the CML tail} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l51 sig_type=std_logic lab=vbias_cml}
C {lab_pin.sym} 840 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {about 1.8 pF against CML ripple} 880 640 0 0 0.2 0.2 {}
