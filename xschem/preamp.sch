v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -200 -620 0 0 0.4 0.4 {}
T {First stage} 40 -520 0 0 0.3 0.3 {}
T {Second stage} 700 -520 0 0 0.3 0.3 {}
T {W/L 0.69/107:
0.5 V drop at 10 uA} 120 -445 0 0 0.2 0.2 {}
T {matches R1} 380 -430 0 0 0.2 0.2 {}
T {W/L 20/1: offset sigma 1.5 mV,
weak inversion leaves
tail headroom} -170 -180 0 0 0.2 0.2 {}
T {matches M1} 420 -180 0 0 0.2 0.2 {}
T {2.9 pF on vcm, 1 kOhm at the pin:
3 ns, and a tenth of the kick
at each strobe} -190 -440 0 0 0.2 0.2 {}
T {as C1} 0 -300 0 0 0.2 0.2 {}
T {W/L 4/1: mirrors
10 uA from vbn} 20 -20 0 0 0.2 0.2 {}
T {second 10 uA unit} 310 20 0 0 0.2 0.2 {}
T {as R1, output
0.5 V below vdd} 780 -445 0 0 0.2 0.2 {}
T {matches R3} 1040 -430 0 0 0.2 0.2 {}
T {W/L 4/0.5: light load
on the first stage} 560 -160 0 0 0.2 0.2 {}
T {matches M3} 1040 -180 0 0 0.2 0.2 {}
T {as M5} 760 30 0 0 0.2 0.2 {}
T {as M5} 970 20 0 0 0.2 0.2 {}
N -200 -460 100 -460 {lab=vdd}
N 100 -460 360 -460 {lab=vdd}
N 360 -460 760 -460 {lab=vdd}
N 760 -460 1020 -460 {lab=vdd}
N 100 -460 100 -370 {lab=vdd}
N 360 -460 360 -370 {lab=vdd}
N 760 -460 760 -370 {lab=vdd}
N 1020 -460 1020 -370 {lab=vdd}
N -200 300 170 300 {lab=vss}
N 170 300 290 300 {lab=vss}
N 290 300 830 300 {lab=vss}
N 830 300 950 300 {lab=vss}
N -200 -200 -120 -200 {lab=inp}
N -120 -200 -40 -200 {lab=inp}
N -40 -200 60 -200 {lab=inp}
N -120 -270 -120 -200 {lab=inp}
N -40 -270 -40 -200 {lab=inp}
N 400 -200 520 -200 {lab=inn}
N 100 -310 100 -290 {lab=mid_n}
N 100 -290 100 -230 {lab=mid_n}
N 100 -290 920 -290 {lab=mid_n}
N 920 -290 920 -200 {lab=mid_n}
N 920 -200 980 -200 {lab=mid_n}
N 360 -310 360 -270 {lab=mid_p}
N 360 -270 360 -230 {lab=mid_p}
N 360 -270 700 -270 {lab=mid_p}
N 700 -270 700 -200 {lab=mid_p}
N 700 -200 720 -200 {lab=mid_p}
N 100 -170 100 -120 {lab=tail1}
N 100 -120 230 -120 {lab=tail1}
N 230 -120 360 -120 {lab=tail1}
N 360 -120 360 -170 {lab=tail1}
N 230 -120 230 -80 {lab=tail1}
N 170 -80 230 -80 {lab=tail1}
N 230 -80 290 -80 {lab=tail1}
N 170 -80 170 -30 {lab=tail1}
N 290 -80 290 -30 {lab=tail1}
N 210 0 230 0 {lab=vbn}
N 230 0 250 0 {lab=vbn}
N 230 0 230 240 {lab=vbn}
N 170 0 170 30 {lab=vss}
N 290 0 290 30 {lab=vss}
N 170 30 170 300 {lab=vss}
N 290 30 290 300 {lab=vss}
N -200 240 230 240 {lab=vbn}
N 230 240 890 240 {lab=vbn}
N 760 -310 760 -270 {lab=outn}
N 760 -270 760 -230 {lab=outn}
N 760 -270 1160 -270 {lab=outn}
N 1020 -310 1020 -230 {lab=outp}
N 1020 -230 1160 -230 {lab=outp}
N 760 -170 760 -120 {lab=tail2}
N 760 -120 890 -120 {lab=tail2}
N 890 -120 1020 -120 {lab=tail2}
N 1020 -120 1020 -170 {lab=tail2}
N 890 -120 890 -80 {lab=tail2}
N 830 -80 890 -80 {lab=tail2}
N 890 -80 950 -80 {lab=tail2}
N 830 -80 830 -30 {lab=tail2}
N 950 -80 950 -30 {lab=tail2}
N 870 0 890 0 {lab=vbn}
N 890 0 910 0 {lab=vbn}
N 890 0 890 240 {lab=vbn}
N 830 0 830 30 {lab=vss}
N 950 0 950 30 {lab=vss}
N 830 30 830 300 {lab=vss}
N 950 30 950 300 {lab=vss}
C {iopin.sym} -200 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} 520 -200 0 1 {name=p4 lab=inn}
C {opin.sym} 1160 -230 0 0 {name=p5 lab=outp}
C {opin.sym} 1160 -270 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 100 -340 0 0 {name=R1 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -340 0 0 {name=R2 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=M1 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -200 0 1 {name=M2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 190 0 0 1 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 270 0 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 -340 0 0 {name=R3 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 -340 0 0 {name=R4 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 1 {name=M7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 930 0 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -300 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -300 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -340 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -340 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -340 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -200 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -200 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 -290 0 0 {name=l9 sig_type=std_logic lab=mid_n}
C {lab_wire.sym} 560 -270 0 0 {name=l10 sig_type=std_logic lab=mid_p}
C {lab_wire.sym} 230 -120 0 0 {name=l11 sig_type=std_logic lab=tail1}
C {lab_wire.sym} 890 -120 0 0 {name=l12 sig_type=std_logic lab=tail2}
