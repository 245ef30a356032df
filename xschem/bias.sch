v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/bias.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -400 -760 0 0 0.2 0.2 {}
T {Bias and clamp replicas} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vgn}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vgp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 4/1: 10 uA reference diode, the preamp copies it} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 2 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 30 2 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {filters vbn against kicks from the loads} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 2 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {W/L 4/1: 5 uA PMOS reference} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l18 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 330 2 0 {name=l20 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 300 2 0 {name=l21 sig_type=std_logic lab=vss}
T {error amplifier holds xn at vcm} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l22 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 280 300 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 330 2 0 {name=l24 sig_type=std_logic lab=tn}
C {lab_pin.sym} 320 300 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l26 sig_type=std_logic lab=tn}
C {lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 330 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 2 0 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 880 300 0 0 {name=l31 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 270 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 2 0 {name=l34 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1180 300 0 0 {name=l35 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 270 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 630 2 0 {name=l40 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 600 2 0 {name=l41 sig_type=std_logic lab=vss}
T {replica of the low clamp at 2.5 uA} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 2 0 {name=l42 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 600 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 570 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R2 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 2 0 {name=l46 sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 630 2 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.2 V shift at 5 uA sets the clamp onset} 660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M11 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 880 600 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 630 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 2 0 {name=l53 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1200 630 2 0 {name=l54 sig_type=std_logic lab=vss}
T {holds vgn against kicks from the clamp} 1260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l55 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 900 0 0 {name=l56 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 930 2 0 {name=l57 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 900 2 0 {name=l58 sig_type=std_logic lab=vss}
T {mirrored output lets vgp go near vss at the slow cold corner} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 2 0 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 900 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 930 2 0 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 900 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 2 0 {name=l63 sig_type=std_logic lab=tp}
C {lab_pin.sym} 580 900 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 930 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 2 0 {name=l67 sig_type=std_logic lab=qa}
C {lab_pin.sym} 880 900 0 0 {name=l68 sig_type=std_logic lab=qa}
C {lab_pin.sym} 920 870 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 900 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 2 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 900 0 0 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 870 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M17 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 2 0 {name=l75 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 1200 0 0 {name=l76 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1170 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M18 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 2 0 {name=l79 sig_type=std_logic lab=qc}
C {lab_pin.sym} 280 1200 0 0 {name=l80 sig_type=std_logic lab=qa}
C {lab_pin.sym} 320 1170 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1200 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l83 sig_type=std_logic lab=qc}
C {lab_pin.sym} 580 1200 0 0 {name=l84 sig_type=std_logic lab=qc}
C {lab_pin.sym} 620 1230 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 2 0 {name=l87 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 880 1200 0 0 {name=l88 sig_type=std_logic lab=qc}
C {lab_pin.sym} 920 1230 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l92 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1470 2 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1500 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {replica of the high clamp at 2.5 uA} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M22 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1530 2 0 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 1500 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1470 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1500 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R3 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 2 0 {name=l99 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 1530 2 0 {name=l100 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 1500 0 0 {name=l101 sig_type=std_logic lab=vss}
T {0.2 V shift at 5 uA sets the clamp onset} 660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 2 0 {name=l102 sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 1500 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1530 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 2 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 2 0 {name=l106 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1200 1530 2 0 {name=l107 sig_type=std_logic lab=vss}
T {holds vgp against kicks from the clamp} 1260 1450 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 2 0 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 1830 2 0 {name=l109 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1750 0 0 0.2 0.2 {}
