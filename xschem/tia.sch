v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/tia.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -400 -760 0 0 0.2 0.2 {}
T {Transimpedance stage} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inm}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=sum}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vgn}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vgp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inm}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 40/1: 20 uA near weak inversion, offset and tail headroom} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 2 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 32/1: d1 about 1.1 V below vdd, area for offset} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 2 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L 16/1: 40 uA from vbn} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6 L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 270 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {W/L 128/0.5: about 160 uA, short L keeps the gate capacitance low} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 330 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {W/L 64/1: 160 uA, covers the 100 uA sink case} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 2 0 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 330 2 0 {name=l30 sig_type=std_logic lab=zero}
T {Cc about 0.6 pF} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1 W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 2 0 {name=l31 sig_type=std_logic lab=zero}
C {lab_pin.sym} 900 330 2 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Rz about 9 kOhm, far above 1/gm of M6. The left-half-plane zero near 30 MHz adds the phase that the loop needs while a clamp conducts.} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2 W=1 L=122 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 2 0 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 630 2 0 {name=l35 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Rf 40 kOhm} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 2 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 630 2 0 {name=l38 sig_type=std_logic lab=sum}
T {Cf 0.8 pF} 360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C8 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 2 0 {name=l39 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1800 630 2 0 {name=l40 sig_type=std_logic lab=vss}
T {Cin about 1.5 pF. The DAC puts only its eight steering drains on sum, so without this the feedback factor nears Cf / (Cf + 2 pF) and the margin at ss_cold falls to 25 degrees.} 1860 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M8 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l41 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 630 2 0 {name=l43 sig_type=std_logic lab=clampn}
C {lab_pin.sym} 620 600 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 20/0.5: low clamp, gate from the bias replica} 660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M9 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 2 0 {name=l45 sig_type=std_logic lab=sum}
C {lab_pin.sym} 880 600 0 0 {name=l46 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 920 570 2 0 {name=l47 sig_type=std_logic lab=clampp}
C {lab_pin.sym} 920 600 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {W/L 60/0.5: high clamp, wide for rail margin at 1.71 V} 960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R3 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 2 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 630 2 0 {name=l50 sig_type=std_logic lab=clampp}
C {lab_pin.sym} 1180 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {degeneration keeps the loop stable with current in the clamp} 1260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R4 W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 2 0 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 630 2 0 {name=l53 sig_type=std_logic lab=clampn}
C {lab_pin.sym} 1480 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {more degeneration than the high clamp because M8 has the higher gm} 1560 550 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 2 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 930 2 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 60 850 0 0 0.2 0.2 {}
C {capa.sym} 300 900 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 870 2 0 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 300 930 2 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 360 850 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 870 2 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 930 2 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 660 850 0 0 0.2 0.2 {}
C {capa.sym} 900 900 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 870 2 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 930 2 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load} 960 850 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 870 2 0 {name=l63 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1200 930 2 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 1260 850 0 0 0.2 0.2 {}
