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
C {opin.sym} -400 120 0 0 {name=p4 lab=vct}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=RREFT L=8.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l54 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 800 0 1 {name=l55 sig_type=std_logic lab=vss}
T {with RREFB sets V_ct to 0.74 vdd, 9 uA} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 800 0 0 {name=RREFB L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 770 0 0 {name=l56 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 800 0 1 {name=l58 sig_type=std_logic lab=vss}
T {lower leg of the V_ct reference} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 800 0 0 {name=CREF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 840 830 0 0 {name=l60 sig_type=std_logic lab=vss}
T {filters the reference, 0.8 pF} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l61 sig_type=std_logic lab=reg_mirror}
C {lab_pin.sym} 1240 800 0 1 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 830 0 0 {name=l63 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 1280 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {amplifier input, reference side} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l65 sig_type=std_logic lab=reg_gate}
C {lab_pin.sym} 1660 800 0 1 {name=l66 sig_type=std_logic lab=vct}
C {lab_pin.sym} 1700 830 0 0 {name=l67 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 1700 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {amplifier input, fed back from V_ct} 1720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MA3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l69 sig_type=std_logic lab=reg_mirror}
C {lab_pin.sym} 2080 800 0 1 {name=l70 sig_type=std_logic lab=reg_mirror}
C {lab_pin.sym} 2120 830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {lvt load keeps MA1 out of triode} 2140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MA4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l73 sig_type=std_logic lab=reg_gate}
C {lab_pin.sym} -20 1000 0 1 {name=l74 sig_type=std_logic lab=reg_mirror}
C {lab_pin.sym} 20 1030 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {matches MA3} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MA5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l77 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 400 1000 0 1 {name=l78 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 440 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {25 uA amplifier tail, copy of M1} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 0 0 {name=CCOMP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 970 0 0 {name=l81 sig_type=std_logic lab=reg_gate}
C {lab_pin.sym} 840 1030 0 0 {name=l82 sig_type=std_logic lab=vss}
T {dominant pole, far below the follower's} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1260 1000 0 0 {name=MVCT L=0.5 W=10 nf=2 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1000 0 1 {name=l84 sig_type=std_logic lab=reg_gate}
C {lab_pin.sym} 1280 1030 0 0 {name=l85 sig_type=std_logic lab=vct}
C {lab_pin.sym} 1280 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {native follower: 2 mA at under 0.2 V of VGS, gate below vdd at 1.71 V} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1000 0 0 {name=CVCT model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l87 sig_type=std_logic lab=vct}
C {lab_pin.sym} 1680 1030 0 0 {name=l88 sig_type=std_logic lab=vss}
T {11 pF holds the centre tap at 2 f_dco} 1720 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MBLEED L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l89 sig_type=std_logic lab=vct}
C {lab_pin.sym} 2080 1000 0 1 {name=l90 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2120 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
T {25 uA floor keeps the follower's gm with the tail off} 2140 1040 0 0 0.2 0.2 {}
