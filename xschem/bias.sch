v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and clamp replicas} -600 -700 0 0 0.4 0.4 {}
T {references} -600 -560 0 0 0.3 0.3 {}
T {low clamp replica} 0 -560 0 0 0.3 0.3 {}
T {high clamp replica} 1100 -560 0 0 0.3 0.3 {}
T {estimated wire load} -100 580 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -600 400 2 0 {name=p2 lab=vss}
C {ipin.sym} -60 0 0 0 {name=p3 lab=vcm}
C {iopin.sym} -280 -60 3 0 {name=p4 lab=ibias}
C {opin.sym} -560 460 2 0 {name=p5 lab=vbn}
C {opin.sym} 480 -210 3 0 {name=p6 lab=vgn}
C {opin.sym} 1990 160 1 0 {name=p7 lab=vgp}
N -600 -400 -140 -400 {lab=vdd}
N -140 -400 40 -400 {lab=vdd}
N 40 -400 280 -400 {lab=vdd}
N 280 -400 420 -400 {lab=vdd}
N 420 -400 560 -400 {lab=vdd}
N 560 -400 1140 -400 {lab=vdd}
N 1140 -400 1380 -400 {lab=vdd}
N 1380 -400 1600 -400 {lab=vdd}
N 1600 -400 1840 -400 {lab=vdd}
N 1840 -400 2100 -400 {lab=vdd}
N -600 400 -280 400 {lab=vss}
N -280 400 -140 400 {lab=vss}
N -140 400 160 400 {lab=vss}
N 160 400 420 400 {lab=vss}
N 420 400 1140 400 {lab=vss}
N 1140 400 1490 400 {lab=vss}
N 1490 400 1840 400 {lab=vss}
N 1840 400 1940 400 {lab=vss}
N 1940 400 2040 400 {lab=vss}
N 2040 400 2100 400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 4/1: 10 uA reference diode,
the preamp copies it} -600 250 0 0 0.2 0.2 {}
N -280 230 -280 400 {lab=vss}
N -280 200 -260 200 {lab=vss}
N -260 200 -260 230 {lab=vss}
N -260 230 -280 230 {lab=vss}
N -280 170 -280 50 {lab=ibias}
N -280 50 -280 -60 {lab=ibias}
N -280 50 -420 50 {lab=ibias}
N -420 50 -420 70 {lab=ibias}
C {sky130_fd_pr/res_high_po.sym} -420 100 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
T {filters vbn against
kicks from the loads} -600 0 0 0 0.2 0.2 {}
N -440 100 -460 100 {lab=vss}
C {lab_pin.sym} -460 100 0 0 {name=l1 sig_type=std_logic lab=vss}
N -420 130 -420 200 {lab=vbn}
N -420 200 -320 200 {lab=vbn}
N -420 200 -420 460 {lab=vbn}
N -560 460 -500 460 {lab=vbn}
N -500 460 -420 460 {lab=vbn}
N -420 460 -300 460 {lab=vbn}
N -300 460 -200 460 {lab=vbn}
N -200 460 100 460 {lab=vbn}
N 100 460 360 460 {lab=vbn}
N 360 460 1430 460 {lab=vbn}
N 1430 460 1880 460 {lab=vbn}
C {lab_wire.sym} -300 460 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 490 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N -500 520 -500 540 {lab=vss}
C {lab_pin.sym} -500 540 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -140 230 -140 400 {lab=vss}
N -140 200 -120 200 {lab=vss}
N -120 200 -120 230 {lab=vss}
N -120 230 -140 230 {lab=vss}
N -180 200 -200 200 {lab=vbn}
N -200 200 -200 460 {lab=vbn}
N -140 170 -140 -230 {lab=vbp}
N -140 -230 -140 -270 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 4/1: 5 uA PMOS reference} -500 -260 0 0 0.2 0.2 {}
N -140 -330 -140 -400 {lab=vdd}
N -140 -300 -120 -300 {lab=vdd}
N -120 -300 -120 -330 {lab=vdd}
N -120 -330 -140 -330 {lab=vdd}
N -180 -300 -200 -300 {lab=vbp}
N -200 -300 -200 -230 {lab=vbp}
N -200 -230 -140 -230 {lab=vbp}
N -200 -300 -200 -460 {lab=vbp}
N -200 -460 0 -460 {lab=vbp}
N 0 -460 360 -460 {lab=vbp}
N 360 -460 2040 -460 {lab=vbp}
C {lab_wire.sym} 0 -460 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 60 -300 0 1 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 40 -330 40 -400 {lab=vdd}
N 40 -300 20 -300 {lab=vdd}
N 20 -300 20 -330 {lab=vdd}
N 20 -330 40 -330 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -330 280 -400 {lab=vdd}
N 280 -300 300 -300 {lab=vdd}
N 300 -300 300 -330 {lab=vdd}
N 300 -330 280 -330 {lab=vdd}
N 80 -300 120 -300 {lab=na}
N 120 -300 240 -300 {lab=na}
N 120 -300 120 -200 {lab=na}
N 40 -200 120 -200 {lab=na}
C {lab_wire.sym} 120 -200 0 0 {name=l5 sig_type=std_logic lab=na}
N 40 -270 40 -200 {lab=na}
N 40 -200 40 -30 {lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {error amplifier
holds xn at vcm} -120 -140 0 0 0.2 0.2 {}
N -60 0 0 0 {lab=vcm}
N 40 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=vss}
N 280 -270 280 -150 {lab=vgn}
N 280 -150 280 -30 {lab=vgn}
N 40 30 40 80 {lab=tn}
N 40 80 160 80 {lab=tn}
N 160 80 280 80 {lab=tn}
N 280 80 280 30 {lab=tn}
N 160 80 160 170 {lab=tn}
C {lab_wire.sym} 160 80 0 0 {name=l8 sig_type=std_logic lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 230 160 400 {lab=vss}
N 160 200 180 200 {lab=vss}
N 180 200 180 230 {lab=vss}
N 180 230 160 230 {lab=vss}
N 120 200 100 200 {lab=vbn}
N 100 200 100 460 {lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -330 420 -400 {lab=vdd}
N 420 -300 440 -300 {lab=vdd}
N 440 -300 440 -330 {lab=vdd}
N 440 -330 420 -330 {lab=vdd}
N 380 -300 360 -300 {lab=vbp}
N 360 -300 360 -460 {lab=vbp}
N 420 -270 420 -60 {lab=xn}
N 420 -60 420 -30 {lab=xn}
N 420 -60 380 -60 {lab=xn}
N 380 -60 340 -60 {lab=xn}
N 340 -60 340 0 {lab=xn}
N 340 0 320 0 {lab=xn}
C {lab_wire.sym} 380 -60 0 0 {name=l9 sig_type=std_logic lab=xn}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 1 {name=R2 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
T {0.2 V shift at 5 uA
sets the clamp onset} 640 -20 0 0 0.2 0.2 {}
N 440 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 2 0 {name=l10 sig_type=std_logic lab=vss}
N 420 30 420 100 {lab=sn}
N 420 100 420 170 {lab=sn}
N 420 100 490 100 {lab=sn}
N 490 100 560 100 {lab=sn}
N 560 100 560 -120 {lab=sn}
C {lab_wire.sym} 490 100 0 0 {name=l11 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M11 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 230 420 400 {lab=vss}
N 420 200 440 200 {lab=vss}
N 440 200 440 230 {lab=vss}
N 440 230 420 230 {lab=vss}
N 380 200 360 200 {lab=vbn}
N 360 200 360 460 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 540 -150 0 0 {name=M9 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the low
clamp at 2.5 uA} 640 -200 0 0 0.2 0.2 {}
N 560 -180 560 -400 {lab=vdd}
N 560 -150 580 -150 {lab=vss}
C {lab_pin.sym} 580 -150 2 0 {name=l12 sig_type=std_logic lab=vss}
N 280 -150 480 -150 {lab=vgn}
N 480 -150 520 -150 {lab=vgn}
N 480 -150 480 -210 {lab=vgn}
N 480 -150 480 -100 {lab=vgn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -70 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {holds vgn against
kicks from the clamp} 640 -110 0 0 0.2 0.2 {}
N 480 -40 480 -20 {lab=vss}
C {lab_pin.sym} 480 -20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -300 0 1 {name=M18 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1140 -330 1140 -400 {lab=vdd}
N 1140 -300 1120 -300 {lab=vdd}
N 1120 -300 1120 -330 {lab=vdd}
N 1120 -330 1140 -330 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1380 -330 1380 -400 {lab=vdd}
N 1380 -300 1400 -300 {lab=vdd}
N 1400 -300 1400 -330 {lab=vdd}
N 1400 -330 1380 -330 {lab=vdd}
N 1180 -300 1260 -300 {lab=qa}
N 1260 -300 1340 -300 {lab=qa}
N 1260 -300 1260 -220 {lab=qa}
N 1260 -220 1320 -220 {lab=qa}
N 1320 -220 1380 -220 {lab=qa}
C {lab_wire.sym} 1320 -220 0 0 {name=l14 sig_type=std_logic lab=qa}
N 1380 -270 1380 -220 {lab=qa}
N 1380 -220 1380 -90 {lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 1 {name=M16 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 -330 1600 -400 {lab=vdd}
N 1600 -300 1580 -300 {lab=vdd}
N 1580 -300 1580 -330 {lab=vdd}
N 1580 -330 1600 -330 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -300 0 0 {name=M17 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1840 -330 1840 -400 {lab=vdd}
N 1840 -300 1860 -300 {lab=vdd}
N 1860 -300 1860 -330 {lab=vdd}
N 1860 -330 1840 -330 {lab=vdd}
N 1640 -300 1720 -300 {lab=qb}
N 1720 -300 1800 -300 {lab=qb}
N 1720 -300 1720 -220 {lab=qb}
N 1600 -220 1660 -220 {lab=qb}
N 1660 -220 1720 -220 {lab=qb}
C {lab_wire.sym} 1660 -220 0 0 {name=l15 sig_type=std_logic lab=qb}
N 1600 -270 1600 -220 {lab=qb}
N 1600 -220 1600 -90 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 1 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirrored output lets vgp go near
vss at the slow cold corner} 1160 -200 0 0 0.2 0.2 {}
N 1380 -60 1360 -60 {lab=vss}
C {lab_pin.sym} 1360 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -60 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -60 1620 -60 {lab=vss}
C {lab_pin.sym} 1620 -60 2 0 {name=l17 sig_type=std_logic lab=vss}
N 1560 -60 1520 -60 {lab=vcm}
C {lab_pin.sym} 1520 -60 0 0 {name=l18 sig_type=std_logic lab=vcm}
N 1380 -30 1380 0 {lab=tp}
N 1380 0 1490 0 {lab=tp}
N 1490 0 1600 0 {lab=tp}
N 1600 0 1600 -30 {lab=tp}
N 1490 0 1490 70 {lab=tp}
C {lab_wire.sym} 1490 0 0 0 {name=l19 sig_type=std_logic lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 1470 100 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1490 130 1490 400 {lab=vss}
N 1490 100 1510 100 {lab=vss}
N 1510 100 1510 130 {lab=vss}
N 1510 130 1490 130 {lab=vss}
N 1450 100 1430 100 {lab=vbn}
N 1430 100 1430 460 {lab=vbn}
N 1140 -270 1140 190 {lab=qc}
N 1140 190 1140 220 {lab=qc}
N 1140 190 1170 190 {lab=qc}
N 1170 190 1200 190 {lab=qc}
N 1200 190 1200 250 {lab=qc}
N 1180 250 1200 250 {lab=qc}
N 1200 250 1800 250 {lab=qc}
C {lab_wire.sym} 1170 190 0 0 {name=l20 sig_type=std_logic lab=qc}
C {sky130_fd_pr/nfet_01v8.sym} 1160 250 0 1 {name=M19 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 8/1: same as M20} 1180 300 0 0 0.2 0.2 {}
N 1140 280 1140 400 {lab=vss}
N 1140 250 1120 250 {lab=vss}
N 1120 250 1120 280 {lab=vss}
N 1120 280 1140 280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 250 0 0 {name=M20 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 8/1: weak inversion, so M20 stays
saturated with vgp near 80 mV at ss_cold} 1560 290 0 0 0.2 0.2 {}
N 1840 280 1840 400 {lab=vss}
N 1840 250 1860 250 {lab=vss}
N 1860 250 1860 280 {lab=vss}
N 1860 280 1840 280 {lab=vss}
N 1840 -270 1840 100 {lab=vgp}
N 1840 100 1840 220 {lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -300 0 0 {name=M22 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -330 2100 -400 {lab=vdd}
N 2100 -300 2120 -300 {lab=vdd}
N 2120 -300 2120 -330 {lab=vdd}
N 2120 -330 2100 -330 {lab=vdd}
N 2060 -300 2040 -300 {lab=vbp}
N 2040 -300 2040 -460 {lab=vbp}
N 2100 -270 2100 -160 {lab=sp}
N 2100 -160 2100 -130 {lab=sp}
N 2030 -160 2070 -160 {lab=sp}
N 2070 -160 2100 -160 {lab=sp}
C {lab_wire.sym} 2070 -160 0 0 {name=l21 sig_type=std_logic lab=sp}
C {sky130_fd_pr/res_high_po.sym} 2000 -160 1 0 {name=R3 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
T {0.2 V shift at 5 uA
sets the clamp onset} 1920 -260 0 0 0.2 0.2 {}
N 2000 -180 2000 -200 {lab=vss}
C {lab_pin.sym} 2000 -200 3 0 {name=l22 sig_type=std_logic lab=vss}
N 1970 -160 1940 -160 {lab=xp}
N 1940 -160 1700 -160 {lab=xp}
N 1700 -160 1460 -160 {lab=xp}
N 1940 -160 1940 -130 {lab=xp}
N 1460 -160 1460 -60 {lab=xp}
N 1460 -60 1420 -60 {lab=xp}
C {lab_wire.sym} 1700 -160 0 0 {name=l23 sig_type=std_logic lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -70 1940 400 {lab=vss}
N 1940 -100 1960 -100 {lab=vss}
N 1960 -100 1960 -70 {lab=vss}
N 1960 -70 1940 -70 {lab=vss}
N 1900 -100 1880 -100 {lab=vbn}
N 1880 -100 1880 460 {lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -100 0 0 {name=M21 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of the high
clamp at 2.5 uA} 2160 -150 0 0 0.2 0.2 {}
N 2100 -70 2100 400 {lab=vss}
N 2100 -100 2120 -100 {lab=vdd}
C {lab_pin.sym} 2120 -100 2 0 {name=l24 sig_type=std_logic lab=vdd}
N 1840 100 1990 100 {lab=vgp}
N 1990 100 2040 100 {lab=vgp}
N 1990 100 1990 160 {lab=vgp}
N 2040 100 2040 -100 {lab=vgp}
N 2040 -100 2060 -100 {lab=vgp}
N 2040 100 2040 170 {lab=vgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 200 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {holds vgp against
kicks from the clamp} 2080 180 0 0 0.2 0.2 {}
N 2040 230 2040 400 {lab=vss}
C {capa.sym} 0 680 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 650 3 0 {name=l25 sig_type=std_logic lab=vbp}
N 0 710 0 730 {lab=vss}
C {lab_pin.sym} 0 730 0 0 {name=l26 sig_type=std_logic lab=vss}
T {DAC gate line start-up} 2400 -560 0 0 0.3 0.3 {}
C {iopin.sym} 2960 100 0 0 {name=p8 lab=dac_vbn}
N 2100 -400 2500 -400 {lab=vdd}
N 2500 -400 2800 -400 {lab=vdd}
N 2040 -460 2440 -460 {lab=vbp}
N 2440 -460 2740 -460 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -300 0 0 {name=M24 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 1/8: 177 to 211 nA over the corners,
below the 250 nA of a unit, so the kick
stops 12 to 20 mV short of the final line} 2240 -260 0 0 0.2 0.2 {}
N 2500 -330 2500 -400 {lab=vdd}
N 2500 -300 2520 -300 {lab=vdd}
N 2520 -300 2520 -330 {lab=vdd}
N 2520 -330 2500 -330 {lab=vdd}
N 2460 -300 2440 -300 {lab=vbp}
N 2440 -300 2440 -460 {lab=vbp}
N 2500 -270 2500 -200 {lab=det}
N 2500 -200 2500 -130 {lab=det}
N 2500 -200 2600 -200 {lab=det}
N 2600 -200 2700 -200 {lab=det}
C {lab_wire.sym} 2600 -200 0 0 {name=l28 sig_type=std_logic lab=det}
N 2700 -200 2700 -100 {lab=det}
N 2700 -100 2760 -100 {lab=det}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -100 0 0 {name=M25 L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 4.2/19: a DAC unit on the
line, so the threshold tracks
the units over corners} 2240 -60 0 0 0.2 0.2 {}
N 2500 -100 2520 -100 {lab=vss}
C {lab_pin.sym} 2520 -100 2 0 {name=l29 sig_type=std_logic lab=vss}
N 2500 -70 2500 -20 {lab=vss}
C {lab_pin.sym} 2500 -20 0 0 {name=l30 sig_type=std_logic lab=vss}
N 2460 -100 2420 -100 {lab=dac_vbn}
N 2420 -100 2420 100 {lab=dac_vbn}
N 2420 100 2800 100 {lab=dac_vbn}
N 2800 100 2960 100 {lab=dac_vbn}
C {capa.sym} 2600 -170 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2600 -140 2600 -120 {lab=vss}
C {lab_pin.sym} 2600 -120 0 0 {name=l31 sig_type=std_logic lab=vss}
T {estimated wire load} 2620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -300 0 0 {name=M26 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 32/1: a kick of about 30 uA charges
the 120 pF line in about 2 us} 2860 -320 0 0 0.2 0.2 {}
N 2800 -330 2800 -400 {lab=vdd}
N 2800 -300 2820 -300 {lab=vdd}
N 2820 -300 2820 -330 {lab=vdd}
N 2820 -330 2800 -330 {lab=vdd}
N 2760 -300 2740 -300 {lab=vbp}
N 2740 -300 2740 -460 {lab=vbp}
N 2800 -270 2800 -200 {lab=kick}
N 2800 -200 2800 -130 {lab=kick}
C {lab_wire.sym} 2800 -200 0 0 {name=l32 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -100 0 0 {name=M27 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/1: switch, its gate near vss
once the line is up, so no current
flows into dac_vbn} 2860 -120 0 0 0.2 0.2 {}
N 2800 -100 2820 -100 {lab=vss}
C {lab_pin.sym} 2820 -100 2 0 {name=l33 sig_type=std_logic lab=vss}
N 2800 -70 2800 100 {lab=dac_vbn}
T {DAC cascode line} 3300 -560 0 0 0.3 0.3 {}
C {iopin.sym} 3660 -200 0 0 {name=p9 lab=dac_vcas}
N 2800 -400 3400 -400 {lab=vdd}
N 2740 -460 3340 -460 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -300 0 0 {name=M28 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 2/1: 2.5 uA} 3440 -320 0 0 0.2 0.2 {}
N 3400 -330 3400 -400 {lab=vdd}
N 3400 -300 3420 -300 {lab=vdd}
N 3420 -300 3420 -330 {lab=vdd}
N 3420 -330 3400 -330 {lab=vdd}
N 3360 -300 3340 -300 {lab=vbp}
N 3340 -300 3340 -460 {lab=vbp}
N 3400 -270 3400 -200 {lab=dac_vcas}
N 3400 -200 3400 -130 {lab=dac_vcas}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -100 0 0 {name=M29 L=2.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 7/2.5: ten DAC cascodes at ten
units' current, so the line sits one
cascode Vgs above the unit drains} 3140 -60 0 0 0.2 0.2 {}
N 3360 -100 3340 -100 {lab=dac_vcas}
N 3340 -100 3340 -200 {lab=dac_vcas}
N 3340 -200 3400 -200 {lab=dac_vcas}
N 3400 -100 3420 -100 {lab=vss}
C {lab_pin.sym} 3420 -100 2 0 {name=l34 sig_type=std_logic lab=vss}
N 3400 -70 3400 0 {lab=cas_src}
C {lab_wire.sym} 3400 -30 0 0 {name=l38 sig_type=std_logic lab=cas_src}
C {sky130_fd_pr/res_high_po.sym} 3400 30 0 0 {name=R4 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {0.42 V at 2.5 uA: the
unit drain voltage} 3440 10 0 0 0.2 0.2 {}
N 3380 30 3360 30 {lab=vss}
C {lab_pin.sym} 3360 30 0 0 {name=l35 sig_type=std_logic lab=vss}
N 3400 60 3400 100 {lab=vss}
C {lab_pin.sym} 3400 100 0 0 {name=l36 sig_type=std_logic lab=vss}
N 3400 -200 3520 -200 {lab=dac_vcas}
N 3520 -200 3660 -200 {lab=dac_vcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -170 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds the line against
the switch nodes' steps} 3560 -150 0 0 0.2 0.2 {}
N 3520 -140 3520 -120 {lab=vss}
C {lab_pin.sym} 3520 -120 0 0 {name=l37 sig_type=std_logic lab=vss}
