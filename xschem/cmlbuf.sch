v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmlbuf} -400 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=tank_p}
C {ipin.sym} -400 90 0 0 {name=p3 lab=tank_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbias}
C {opin.sym} -400 150 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 180 0 0 {name=p6 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l0 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 0 230 0 0 {name=l1 sig_type=std_logic lab=gate_p}
T {about 43 fF, with CSP passes 0.54 of the tank} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l2 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 420 230 0 0 {name=l3 sig_type=std_logic lab=gate_n}
T {about 43 fF, with CSN passes 0.54 of the tank} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 200 0 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 840 230 0 0 {name=l5 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 820 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {about 20k, corner near 100 MHz with C1} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 200 0 0 {name=R2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 170 0 0 {name=l7 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1260 230 0 0 {name=l8 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 1240 200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {about 20k, corner near 100 MHz with C2} 1300 240 0 0 0.2 0.2 {}
C {capa.sym} 1680 200 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1680 230 0 0 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 240 0 0 0.2 0.2 {}
C {capa.sym} 2100 200 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l12 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2100 230 0 0 {name=l13 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l15 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} -20 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {top, puts the gates near 0.85 vdd} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 400 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 370 0 0 {name=l17 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 420 430 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {bottom, about 27 uA through the divider} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l20 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 840 430 0 0 {name=l21 sig_type=std_logic lab=vss}
T {about 450 fF, quiet common mode} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 400 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l22 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1240 400 0 1 {name=l23 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1280 430 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {lvt leaves the tail 0.6 V despite body effect} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 400 0 0 {name=M2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l26 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1660 400 0 1 {name=l27 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1700 430 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {lvt leaves the tail 0.6 V despite body effect} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M3 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 400 0 1 {name=l31 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2120 430 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {16 bias units, 1.6 mA} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R5 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l35 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {about 240 ohm, 0.38 V swing a side} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 600 0 0 {name=R6 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l38 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 400 600 0 1 {name=l39 sig_type=std_logic lab=vss}
T {about 240 ohm, 0.38 V swing a side} 460 640 0 0 0.2 0.2 {}
C {capa.sym} 840 600 0 0 {name=CW3 value=5f m=1}
C {lab_pin.sym} 840 570 0 0 {name=l40 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 840 630 0 0 {name=l41 sig_type=std_logic lab=vss}
T {estimated wire load} 880 640 0 0 0.2 0.2 {}
C {capa.sym} 1260 600 0 0 {name=CW4 value=5f m=1}
C {lab_pin.sym} 1260 570 0 0 {name=l42 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1260 630 0 0 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 600 0 0 {name=CSP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l44 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1680 630 0 0 {name=l45 sig_type=std_logic lab=vss}
T {about 20 fF, gates peak at most 1.91 V at 0.56 V a side} 1720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CSN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l46 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2100 630 0 0 {name=l47 sig_type=std_logic lab=vss}
T {about 20 fF, gates peak at most 1.91 V at 0.56 V a side} 2140 640 0 0 0.2 0.2 {}
