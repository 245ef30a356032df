v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/preamp.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -400 -960 0 0 0.2 0.2 {}
T {Preamplifier} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=vbn}
T {First stage} 0 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R1 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -670 2 0 {name=l2 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 -700 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W/L 0.69/107: 0.5 V drop at 10 uA} 60 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -700 0 0 {name=R2 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -730 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -670 2 0 {name=l5 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches R1} 360 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l7 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 -500 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -470 2 0 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 -500 2 0 {name=l10 sig_type=std_logic lab=vss}
T {W/L 20/1: offset sigma 1.5 mV, weak inversion leaves tail headroom} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 2 0 {name=l11 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 280 -500 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -470 2 0 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 320 -500 2 0 {name=l14 sig_type=std_logic lab=vss}
T {matches M1} 360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l15 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -270 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 2 0 {name=l18 sig_type=std_logic lab=vss}
T {W/L 4/1: mirrors 10 uA from vbn} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 2 0 {name=l19 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 280 -300 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -270 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -300 2 0 {name=l22 sig_type=std_logic lab=vss}
T {second 10 uA unit} 360 -350 0 0 0.2 0.2 {}
T {Second stage} 800 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=R3 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -730 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -670 2 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -700 0 0 {name=l25 sig_type=std_logic lab=vss}
T {as R1, output 0.5 V below vdd} 860 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -700 0 0 {name=R4 W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -730 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -670 2 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -700 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches R3} 1160 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 2 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -500 0 0 {name=l30 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 820 -470 2 0 {name=l31 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 820 -500 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W/L 4/0.5: light load on the first stage} 860 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 2 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -500 0 0 {name=l34 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1120 -470 2 0 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1120 -500 2 0 {name=l36 sig_type=std_logic lab=vss}
T {matches M3} 1160 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 2 0 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 780 -300 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -270 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {as M5} 860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 2 0 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 -270 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {as M5} 1160 -350 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 -100 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=C1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -30 2 0 {name=l45 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 0 30 2 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 60 -50 0 0 0.2 0.2 {}
C {capa.sym} 300 0 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 2 0 {name=l47 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 300 30 2 0 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 360 -50 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -30 2 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 2 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 860 -50 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -30 2 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 30 2 0 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 -50 0 0 0.2 0.2 {}
