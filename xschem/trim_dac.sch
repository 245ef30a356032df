v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Signed trim DAC} -200 -680 0 0 0.4 0.4 {}
T {Bias leg} -190 -590 0 0 0.3 0.3 {}
T {Binary sources steered to sum or to vss} 520 -590 0 0 0.3 0.3 {}
T {Fixed sink of 16 steps} 180 -320 0 0 0.3 0.3 {}
T {estimated wire load} -190 -420 0 0 0.2 0.2 {}
T {W/L 0.5/10: eight diode
units of 31.25 nA, repeated
because nf=1 and nf=8
carry 4 % apart} -190 -330 0 0 0.2 0.2 {}
T {W/L 0.7/2.5: DAC
cascode density} -190 -200 0 0 0.2 0.2 {}
T {W/L 4.2/19: DAC unit
copy, 250 nA} -190 -40 0 0 0.2 0.2 {}
T {W/L 1.4/2.5: DAC
cascode density} 330 -110 0 0 0.2 0.2 {}
T {W/L 4.2/19: two DAC
units, 500 nA} 320 80 0 0 0.2 0.2 {}
T {bit 0: 1 source unit, 31.25 nA
minimum switches} 490 -170 0 0 0.2 0.2 {}
T {bit 1: 2 source units, 62.5 nA
minimum switches} 840 -170 0 0 0.2 0.2 {}
T {bit 2: 4 source units, 125 nA
minimum switches} 1190 -170 0 0 0.2 0.2 {}
T {bit 3: 8 source units, 250 nA
minimum switches} 1540 -170 0 0 0.2 0.2 {}
T {bit 4: 16 source units, 500 nA
minimum switches} 1890 -170 0 0 0.2 0.2 {}
N -200 -500 -40 -500 {lab=vdd}
N -40 -500 100 -500 {lab=vdd}
N 100 -500 600 -500 {lab=vdd}
N 600 -500 950 -500 {lab=vdd}
N 950 -500 1300 -500 {lab=vdd}
N 1300 -500 1650 -500 {lab=vdd}
N 1650 -500 2000 -500 {lab=vdd}
N 60 -460 560 -460 {lab=vbp}
N 560 -460 910 -460 {lab=vbp}
N 910 -460 1260 -460 {lab=vbp}
N 1260 -460 1610 -460 {lab=vbp}
N 1610 -460 1960 -460 {lab=vbp}
N 300 -200 550 -200 {lab=sum}
N 550 -200 900 -200 {lab=sum}
N 900 -200 1250 -200 {lab=sum}
N 1250 -200 1600 -200 {lab=sum}
N 1600 -200 1950 -200 {lab=sum}
N 1950 -200 2250 -200 {lab=sum}
N 100 -400 100 -430 {lab=vdd}
N 100 -430 100 -500 {lab=vdd}
N 60 -400 60 -460 {lab=vbp}
N 60 -400 60 -350 {lab=vbp}
N 60 -350 100 -350 {lab=vbp}
N 100 -370 100 -350 {lab=vbp}
N 100 -350 100 -180 {lab=vbp}
N -40 -430 -40 -500 {lab=vdd}
N -40 -370 -40 -350 {lab=vbp}
N -40 -350 60 -350 {lab=vbp}
N 100 -120 100 -30 {lab=ncopy}
N 100 0 100 30 {lab=vss}
N 100 30 100 200 {lab=vss}
N -200 -100 60 -100 {lab=vcasc}
N 60 -150 60 -100 {lab=vcasc}
N 60 -100 260 -100 {lab=vcasc}
N 260 -100 260 -150 {lab=vcasc}
N -200 60 60 60 {lab=vbn}
N 60 0 60 60 {lab=vbn}
N 60 60 260 60 {lab=vbn}
N 260 60 260 0 {lab=vbn}
N 300 -180 300 -200 {lab=sum}
N 300 -120 300 -30 {lab=nsink}
N 300 0 300 30 {lab=vss}
N 300 30 300 200 {lab=vss}
N -200 200 100 200 {lab=vss}
N 100 200 300 200 {lab=vss}
N 600 -400 600 -430 {lab=vdd}
N 600 -430 600 -500 {lab=vdd}
N 560 -400 560 -460 {lab=vbp}
N 600 -370 600 -330 {lab=p0}
N 550 -330 600 -330 {lab=p0}
N 600 -330 650 -330 {lab=p0}
N 550 -330 550 -310 {lab=p0}
N 650 -330 650 -310 {lab=p0}
N 550 -250 550 -200 {lab=sum}
N 650 -250 650 -230 {lab=vss}
N 510 -280 480 -280 {lab=t0_n}
N 690 -280 720 -280 {lab=t0}
N 950 -400 950 -430 {lab=vdd}
N 950 -430 950 -500 {lab=vdd}
N 910 -400 910 -460 {lab=vbp}
N 950 -370 950 -330 {lab=p1}
N 900 -330 950 -330 {lab=p1}
N 950 -330 1000 -330 {lab=p1}
N 900 -330 900 -310 {lab=p1}
N 1000 -330 1000 -310 {lab=p1}
N 900 -250 900 -200 {lab=sum}
N 1000 -250 1000 -230 {lab=vss}
N 860 -280 830 -280 {lab=t1_n}
N 1040 -280 1070 -280 {lab=t1}
N 1300 -400 1300 -430 {lab=vdd}
N 1300 -430 1300 -500 {lab=vdd}
N 1260 -400 1260 -460 {lab=vbp}
N 1300 -370 1300 -330 {lab=p2}
N 1250 -330 1300 -330 {lab=p2}
N 1300 -330 1350 -330 {lab=p2}
N 1250 -330 1250 -310 {lab=p2}
N 1350 -330 1350 -310 {lab=p2}
N 1250 -250 1250 -200 {lab=sum}
N 1350 -250 1350 -230 {lab=vss}
N 1210 -280 1180 -280 {lab=t2_n}
N 1390 -280 1420 -280 {lab=t2}
N 1650 -400 1650 -430 {lab=vdd}
N 1650 -430 1650 -500 {lab=vdd}
N 1610 -400 1610 -460 {lab=vbp}
N 1650 -370 1650 -330 {lab=p3}
N 1600 -330 1650 -330 {lab=p3}
N 1650 -330 1700 -330 {lab=p3}
N 1600 -330 1600 -310 {lab=p3}
N 1700 -330 1700 -310 {lab=p3}
N 1600 -250 1600 -200 {lab=sum}
N 1700 -250 1700 -230 {lab=vss}
N 1560 -280 1530 -280 {lab=t3_n}
N 1740 -280 1770 -280 {lab=t3}
N 2000 -400 2000 -430 {lab=vdd}
N 2000 -430 2000 -500 {lab=vdd}
N 1960 -400 1960 -460 {lab=vbp}
N 2000 -370 2000 -330 {lab=p4}
N 1950 -330 2000 -330 {lab=p4}
N 2000 -330 2050 -330 {lab=p4}
N 1950 -330 1950 -310 {lab=p4}
N 2050 -330 2050 -310 {lab=p4}
N 1950 -250 1950 -200 {lab=sum}
N 2050 -250 2050 -230 {lab=vss}
N 1910 -280 1880 -280 {lab=t4}
N 2090 -280 2120 -280 {lab=t4_n}
C {iopin.sym} -200 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {iopin.sym} 2250 -200 0 0 {name=p3 lab=sum}
C {ipin.sym} 1880 -280 0 0 {name=p4 lab=t4}
C {ipin.sym} 1770 -280 0 1 {name=p5 lab=t3}
C {ipin.sym} 1420 -280 0 1 {name=p6 lab=t2}
C {ipin.sym} 1070 -280 0 1 {name=p7 lab=t1}
C {ipin.sym} 720 -280 0 1 {name=p8 lab=t0}
C {ipin.sym} 2120 -280 0 1 {name=p9 lab=t4_n}
C {ipin.sym} 1530 -280 0 0 {name=p10 lab=t3_n}
C {ipin.sym} 1180 -280 0 0 {name=p11 lab=t2_n}
C {ipin.sym} 830 -280 0 0 {name=p12 lab=t1_n}
C {ipin.sym} 480 -280 0 0 {name=p13 lab=t0_n}
C {ipin.sym} -200 60 0 0 {name=p14 lab=vbn}
C {ipin.sym} -200 -100 0 0 {name=p15 lab=vcasc}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=M1 L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -150 0 0 {name=M2 L=2.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -400 0 0 {name=M3[7:0] L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -40 -400 2 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=M4[1:0] L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -150 0 0 {name=M5 L=2.5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -400 0 0 {name=M10 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 530 -280 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 670 -280 0 1 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 930 -400 0 0 {name=M13[1:0] L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -280 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -280 0 1 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=M16[3:0] L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 -280 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1370 -280 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1630 -400 0 0 {name=M19[7:0] L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -280 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -280 0 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -400 0 0 {name=M22[15:0] L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1930 -280 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2070 -280 0 1 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -150 2 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -150 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -80 0 0 {name=l3 sig_type=std_logic lab=ncopy}
C {lab_wire.sym} 300 -50 0 0 {name=l4 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 160 -460 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 550 -280 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -280 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -230 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 625 -330 0 0 {name=l9 sig_type=std_logic lab=p0}
C {lab_pin.sym} 900 -280 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -230 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 975 -330 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1250 -280 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 -280 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 -230 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1325 -330 0 0 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1600 -280 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -280 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -230 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1675 -330 0 0 {name=l21 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1950 -280 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 -280 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 -230 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2025 -330 0 0 {name=l25 sig_type=std_logic lab=p4}
