v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transimpedance stage} -200 -1240 0 0 0.4 0.4 {}
T {feedback network and clamps} -200 -1080 0 0 0.3 0.3 {}
T {input stage} -200 -500 0 0 0.3 0.3 {}
T {output stage} 880 -500 0 0 0.3 0.3 {}
C {iopin.sym} -200 -420 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 320 2 0 {name=p2 lab=vss}
C {ipin.sym} 500 -160 2 0 {name=p3 lab=vcm}
C {ipin.sym} 20 -160 0 0 {name=p4 lab=inm}
C {iopin.sym} -200 -1000 2 0 {name=p5 lab=sum}
C {opin.sym} 1300 -100 0 0 {name=p6 lab=out}
C {ipin.sym} 600 290 3 0 {name=p7 lab=vbn}
C {ipin.sym} 440 -880 0 0 {name=p8 lab=vgn}
C {ipin.sym} 740 -880 0 0 {name=p9 lab=vgp}
N -200 -420 120 -420 {lab=vdd}
N 120 -420 140 -420 {lab=vdd}
N 140 -420 380 -420 {lab=vdd}
N 380 -420 400 -420 {lab=vdd}
N 400 -420 1020 -420 {lab=vdd}
N 1020 -420 1040 -420 {lab=vdd}
N -200 320 200 320 {lab=vss}
N 200 320 220 320 {lab=vss}
N 220 320 1020 320 {lab=vss}
N 1020 320 1040 320 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -340 0 1 {name=M3 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 32/1: d1 about 1.1 V
below vdd, area for offset} -160 -370 0 0 0.2 0.2 {}
N 140 -420 140 -370 {lab=vdd}
N 140 -340 120 -340 {lab=vdd}
N 120 -340 120 -420 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -340 0 0 {name=M4 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 -420 380 -370 {lab=vdd}
N 380 -340 400 -340 {lab=vdd}
N 400 -340 400 -420 {lab=vdd}
N 180 -340 220 -340 {lab=d1}
N 220 -340 340 -340 {lab=d1}
N 220 -340 220 -250 {lab=d1}
N 140 -250 220 -250 {lab=d1}
C {lab_wire.sym} 220 -250 0 0 {name=l19 sig_type=std_logic lab=d1}
N 140 -310 140 -250 {lab=d1}
N 140 -250 140 -190 {lab=d1}
N 380 -310 380 -250 {lab=d2}
N 380 -250 380 -190 {lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 120 -160 0 0 {name=M1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 40/1: 20 uA near weak inversion,
offset and tail headroom} -160 -120 0 0 0.2 0.2 {}
N 20 -160 100 -160 {lab=inm}
N 140 -160 160 -160 {lab=vss}
C {lab_pin.sym} 160 -160 2 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 1 {name=M2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -160 500 -160 {lab=vcm}
N 380 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 0 {name=l2 sig_type=std_logic lab=vss}
N 140 -130 140 -100 {lab=tail}
N 140 -100 220 -100 {lab=tail}
N 220 -100 380 -100 {lab=tail}
N 380 -100 380 -130 {lab=tail}
N 220 -100 220 170 {lab=tail}
C {lab_wire.sym} 220 -100 0 0 {name=l21 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 1 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 16/1: 40 uA from vbn} 320 150 0 0 0.2 0.2 {}
N 220 230 220 320 {lab=vss}
N 220 200 200 200 {lab=vss}
N 200 200 200 320 {lab=vss}
N 260 200 300 200 {lab=vbn}
N 300 200 300 260 {lab=vbn}
N 300 260 600 260 {lab=vbn}
N 600 260 960 260 {lab=vbn}
N 600 260 600 290 {lab=vbn}
N 960 260 960 200 {lab=vbn}
N 960 200 980 200 {lab=vbn}
N 380 -250 600 -250 {lab=d2}
N 600 -250 940 -250 {lab=d2}
N 940 -250 940 -340 {lab=d2}
N 940 -340 980 -340 {lab=d2}
N 600 -250 600 -40 {lab=d2}
C {lab_wire.sym} 600 -250 0 0 {name=l20 sig_type=std_logic lab=d2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -40 3 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
T {Cc about 0.75 pF: GBW over 50 MHz at ss_hot_highrc} 660 -110 0 0 0.2 0.2 {}
N 600 -40 670 -40 {lab=d2}
N 730 -40 770 -40 {lab=zero}
N 770 -40 810 -40 {lab=zero}
C {lab_wire.sym} 770 -40 0 0 {name=l16 sig_type=std_logic lab=zero}
C {sky130_fd_pr/res_high_po.sym} 840 -40 3 0 {name=R1 W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {Rz about 2.3 kOhm, a few times 1/gm of M6.
The zero sits near the second pole, so the
gain rolls off above it with no shelf.} 620 40 0 0 0.2 0.2 {}
N 840 -20 840 0 {lab=vss}
C {lab_pin.sym} 840 0 2 0 {name=l3 sig_type=std_logic lab=vss}
N 870 -40 1020 -40 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=M6 L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 40/0.3: about 160 uA. The width raises
gm for the second pole, the short gate keeps
the pole of Rz and d2 far above it, and L sets
its gate voltage near d1 for a small offset.} 1080 -390 0 0 0.2 0.2 {}
N 1020 -420 1020 -370 {lab=vdd}
N 1020 -340 1040 -340 {lab=vdd}
N 1040 -340 1040 -420 {lab=vdd}
N 1020 -310 1020 -100 {lab=out}
N 1020 -100 1020 -40 {lab=out}
N 1020 -40 1020 170 {lab=out}
N 1020 -100 1200 -100 {lab=out}
N 1200 -100 1300 -100 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 64/1: 160 uA, covers
the 100 uA sink case} 1080 170 0 0 0.2 0.2 {}
N 1020 230 1020 320 {lab=vss}
N 1020 200 1040 200 {lab=vss}
N 1040 200 1040 320 {lab=vss}
N -200 -1000 100 -1000 {lab=sum}
N 100 -1000 300 -1000 {lab=sum}
N 300 -1000 680 -1000 {lab=sum}
C {sky130_fd_pr/res_high_po.sym} 680 -970 2 0 {name=R5 W=1 L=34 model=res_high_po spiceprefix=X mult=1}
N 700 -970 720 -970 {lab=vss}
C {lab_pin.sym} 720 -970 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -910 0 0 {name=C3 model=cap_mim_m3_1 W=29 L=19 MF=1 spiceprefix=X}
N 660 -880 660 -860 {lab=vss}
C {lab_pin.sym} 660 -860 0 0 {name=l10 sig_type=std_logic lab=vss}
T {R5 11 kOhm, C3 1.1 pF: the clamp current
reaches sum through a 12 ns low-pass, so
a conducting clamp adds little to the
feedback near the 20 to 30 MHz crossover} 500 -1120 0 0 0.2 0.2 {}
N 520 -940 660 -940 {lab=clampd}
N 660 -940 680 -940 {lab=clampd}
N 680 -940 820 -940 {lab=clampd}
C {lab_wire.sym} 520 -940 0 0 {name=l22 sig_type=std_logic lab=clampd}
C {sky130_fd_pr/res_high_po.sym} 100 -800 2 0 {name=R2 W=1 L=52 model=res_high_po spiceprefix=X mult=1}
T {Rf about 17 kOhm} 150 -850 0 0 0.2 0.2 {}
N 100 -1000 100 -830 {lab=sum}
N 100 -770 100 -600 {lab=out}
N 120 -800 140 -800 {lab=vss}
C {lab_pin.sym} 140 -800 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -800 2 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {Cf about 1.7 pF: Rf Cf near 30 ns for settling,
and Cf / (Cf + Csum) near 0.4} 320 -850 0 0 0.2 0.2 {}
N 300 -1000 300 -830 {lab=sum}
N 300 -770 300 -600 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 500 -880 0 0 {name=M8 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 20/0.5: low clamp,
gate from the bias replica} 560 -960 0 0 0.2 0.2 {}
N 520 -940 520 -910 {lab=clampd}
N 440 -880 480 -880 {lab=vgn}
N 520 -880 540 -880 {lab=vss}
C {lab_pin.sym} 540 -880 2 0 {name=l6 sig_type=std_logic lab=vss}
N 520 -850 520 -800 {lab=clampn}
N 520 -800 520 -750 {lab=clampn}
C {lab_wire.sym} 520 -800 0 0 {name=l17 sig_type=std_logic lab=clampn}
C {sky130_fd_pr/res_high_po.sym} 520 -720 2 0 {name=R4 W=1 L=28 model=res_high_po spiceprefix=X mult=1}
T {about 9 kOhm: more degeneration
than the high clamp, because M8
has the higher gm} 380 -680 0 0 0.2 0.2 {}
N 520 -690 520 -600 {lab=out}
N 540 -720 560 -720 {lab=vss}
C {lab_pin.sym} 560 -720 2 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -880 2 1 {name=M9 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 60/0.5: high clamp,
wide for rail margin at 1.71 V} 860 -960 0 0 0.2 0.2 {}
N 820 -940 820 -910 {lab=clampd}
N 740 -880 780 -880 {lab=vgp}
N 820 -880 840 -880 {lab=vdd}
C {lab_pin.sym} 840 -880 2 0 {name=l8 sig_type=std_logic lab=vdd}
N 820 -850 820 -800 {lab=clampp}
N 820 -800 820 -750 {lab=clampp}
C {lab_wire.sym} 820 -800 0 0 {name=l18 sig_type=std_logic lab=clampp}
C {sky130_fd_pr/res_high_po.sym} 820 -720 2 0 {name=R3 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
T {about 4.3 kOhm: keeps the loop stable
with current in the clamp, and the
output 0.15 V from vdd at 64 uA} 880 -760 0 0 0.2 0.2 {}
N 820 -690 820 -600 {lab=out}
N 840 -720 860 -720 {lab=vss}
C {lab_pin.sym} 860 -720 2 0 {name=l9 sig_type=std_logic lab=vss}
N 100 -600 300 -600 {lab=out}
N 300 -600 520 -600 {lab=out}
N 520 -600 820 -600 {lab=out}
N 820 -600 1200 -600 {lab=out}
N 1200 -600 1200 -100 {lab=out}
