v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/trim_dac.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -1600 -760 0 0 0.2 0.2 {}
T {Signed trim DAC} -1600 -700 0 0 0.4 0.4 {}
C {iopin.sym} -1600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -1600 -520 0 0 {name=p3 lab=sum}
C {ipin.sym} -1600 -480 0 0 {name=p4 lab=t4}
C {ipin.sym} -1600 -440 0 0 {name=p5 lab=t3}
C {ipin.sym} -1600 -400 0 0 {name=p6 lab=t2}
C {ipin.sym} -1600 -360 0 0 {name=p7 lab=t1}
C {ipin.sym} -1600 -320 0 0 {name=p8 lab=t0}
C {ipin.sym} -1600 -280 0 0 {name=p9 lab=t4_n}
C {ipin.sym} -1600 -240 0 0 {name=p10 lab=t3_n}
C {ipin.sym} -1600 -200 0 0 {name=p11 lab=t2_n}
C {ipin.sym} -1600 -160 0 0 {name=p12 lab=t1_n}
C {ipin.sym} -1600 -120 0 0 {name=p13 lab=t0_n}
C {ipin.sym} -1600 -80 0 0 {name=p14 lab=vbn}
C {ipin.sym} -1600 -40 0 0 {name=p15 lab=vcasc}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l1 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 4.2/19: DAC unit copy, 250 nA} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=2.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {W/L 0.7/2.5: DAC cascode density} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3a L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 2 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -330 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 0.5/10: eight diode units of 31.25 nA, repeated because nf=1 and nf=8 carry 4 % apart} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -300 0 0 {name=M3b L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -270 2 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -170 -300 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -130 -330 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -130 -300 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M3c L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 2 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -320 -300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -330 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -300 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -450 -300 0 0 {name=M3d L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -270 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -470 -300 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -430 -330 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -430 -300 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M3e L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -270 2 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -620 -300 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -330 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -300 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -750 -300 0 0 {name=M3f L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -730 -270 2 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -770 -300 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -730 -330 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -730 -300 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 0 {name=M3g L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -270 2 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -920 -300 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -880 -330 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -300 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1050 -300 0 0 {name=M3h L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1030 -270 2 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1070 -300 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1030 -330 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1030 -300 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {capa.sym} -100 0 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 -30 2 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 30 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {estimated wire load} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4a L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 2 0 {name=l43 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 380 200 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l46 sig_type=std_logic lab=vss}
T {W/L 4.2/19: two DAC units, 500 nA} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4b L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 2 0 {name=l47 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 380 300 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 330 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=2.5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l51 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 100 0 0 {name=l52 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 420 130 2 0 {name=l53 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 420 100 2 0 {name=l54 sig_type=std_logic lab=vss}
T {W/L 1.4/2.5: DAC cascode density} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M10_0 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -120 2 0 {name=l55 sig_type=std_logic lab=p0}
C {lab_pin.sym} 780 -150 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -180 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -150 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {bit 0: 1 source units, 31.25 nA} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 2 0 {name=l59 sig_type=std_logic lab=sum}
C {lab_pin.sym} 680 150 0 0 {name=l60 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 720 120 2 0 {name=l61 sig_type=std_logic lab=p0}
C {lab_pin.sym} 720 150 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {minimum switch} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 180 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l64 sig_type=std_logic lab=t0}
C {lab_pin.sym} 920 120 2 0 {name=l65 sig_type=std_logic lab=p0}
C {lab_pin.sym} 920 150 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {minimum switch} 960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M13_0 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -120 2 0 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1180 -150 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -180 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -150 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {bit 1: 2 source units, 62.5 nA} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M13_1 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 2 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1180 -300 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -330 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 180 2 0 {name=l75 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1080 150 0 0 {name=l76 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 1120 120 2 0 {name=l77 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 150 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {minimum switch} 1160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 180 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 150 0 0 {name=l80 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1320 120 2 0 {name=l81 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 150 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {minimum switch} 1360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M16_0 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -120 2 0 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 -150 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -180 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -150 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {bit 2: 4 source units, 125 nA} 1660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M16_1 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 2 0 {name=l87 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 -300 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -330 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=M16_2 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -420 2 0 {name=l91 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 -450 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -480 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -450 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M16_3 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -570 2 0 {name=l95 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 -600 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -630 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -600 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 180 2 0 {name=l99 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1480 150 0 0 {name=l100 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 1520 120 2 0 {name=l101 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1520 150 2 0 {name=l102 sig_type=std_logic lab=vdd}
T {minimum switch} 1560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 180 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 150 0 0 {name=l104 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1720 120 2 0 {name=l105 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 150 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {minimum switch} 1760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M19_0 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -120 2 0 {name=l107 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -150 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -180 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -150 2 0 {name=l110 sig_type=std_logic lab=vdd}
T {bit 3: 8 source units, 250 nA} 2060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M19_1 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 2 0 {name=l111 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -300 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -330 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -300 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=M19_2 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -420 2 0 {name=l115 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -450 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -480 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -450 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M19_3 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -570 2 0 {name=l119 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -600 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -630 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -600 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -750 0 0 {name=M19_4 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -720 2 0 {name=l123 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -750 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -780 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -750 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=M19_5 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -870 2 0 {name=l127 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -900 0 0 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -930 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -900 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1050 0 0 {name=M19_6 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1020 2 0 {name=l131 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -1050 0 0 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -1080 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1050 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=M19_7 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1170 2 0 {name=l135 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1980 -1200 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -1230 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1200 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 150 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 180 2 0 {name=l139 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1880 150 0 0 {name=l140 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 1920 120 2 0 {name=l141 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1920 150 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {minimum switch} 1960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 180 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 150 0 0 {name=l144 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2120 120 2 0 {name=l145 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2120 150 2 0 {name=l146 sig_type=std_logic lab=vdd}
T {minimum switch} 2160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=M22_0 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -120 2 0 {name=l147 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -150 0 0 {name=l148 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -180 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -150 2 0 {name=l150 sig_type=std_logic lab=vdd}
T {bit 4: 16 source units, 500 nA} 2460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M22_1 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 2 0 {name=l151 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -300 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -330 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -300 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=M22_2 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -420 2 0 {name=l155 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -450 0 0 {name=l156 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -480 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -450 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M22_3 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -570 2 0 {name=l159 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -600 0 0 {name=l160 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -630 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -600 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -750 0 0 {name=M22_4 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -720 2 0 {name=l163 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -750 0 0 {name=l164 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -780 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -750 2 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=M22_5 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -870 2 0 {name=l167 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -900 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -930 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -900 2 0 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1050 0 0 {name=M22_6 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1020 2 0 {name=l171 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1050 0 0 {name=l172 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1080 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1050 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1200 0 0 {name=M22_7 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1170 2 0 {name=l175 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1200 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1230 2 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1200 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1350 0 0 {name=M22_8 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1320 2 0 {name=l179 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1350 0 0 {name=l180 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1380 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1350 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1500 0 0 {name=M22_9 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1470 2 0 {name=l183 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1500 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1530 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1500 2 0 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1650 0 0 {name=M22_10 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1620 2 0 {name=l187 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1650 0 0 {name=l188 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1680 2 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1650 2 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1800 0 0 {name=M22_11 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1770 2 0 {name=l191 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1800 0 0 {name=l192 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1830 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1800 2 0 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1950 0 0 {name=M22_12 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1920 2 0 {name=l195 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -1950 0 0 {name=l196 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -1980 2 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1950 2 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -2100 0 0 {name=M22_13 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -2070 2 0 {name=l199 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -2100 0 0 {name=l200 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -2130 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -2100 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -2250 0 0 {name=M22_14 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -2220 2 0 {name=l203 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -2250 0 0 {name=l204 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -2280 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -2250 2 0 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -2400 0 0 {name=M22_15 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -2370 2 0 {name=l207 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2380 -2400 0 0 {name=l208 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -2430 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -2400 2 0 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 180 2 0 {name=l211 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2280 150 0 0 {name=l212 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2320 120 2 0 {name=l213 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2320 150 2 0 {name=l214 sig_type=std_logic lab=vdd}
T {minimum switch} 2360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 150 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 180 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 150 0 0 {name=l216 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 2520 120 2 0 {name=l217 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2520 150 2 0 {name=l218 sig_type=std_logic lab=vdd}
T {minimum switch} 2560 100 0 0 0.2 0.2 {}
