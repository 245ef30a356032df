v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/latch.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -400 -1260 0 0 0.2 0.2 {}
T {StrongARM latch} -400 -1200 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -980 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -900 0 0 {name=p6 lab=cmp}
C {opin.sym} -400 -860 0 0 {name=p7 lab=rdy}
T {Regenerative core} 0 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -970 2 0 {name=l1 sig_type=std_logic lab=latn}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -1030 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1000 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 1/0.15: resets the outputs well within the low phase} 60 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -970 2 0 {name=l5 sig_type=std_logic lab=latn}
C {lab_pin.sym} 180 -1000 0 0 {name=l6 sig_type=std_logic lab=latp}
C {lab_pin.sym} 220 -1030 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1000 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 2/0.15: restores the winning side to vdd} 260 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1000 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -970 2 0 {name=l9 sig_type=std_logic lab=latp}
C {lab_pin.sym} 480 -1000 0 0 {name=l10 sig_type=std_logic lab=latn}
C {lab_pin.sym} 520 -1030 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -1000 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {matches M5} 560 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -970 2 0 {name=l13 sig_type=std_logic lab=latp}
C {lab_pin.sym} 680 -1000 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 -1030 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -1000 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {as M7} 760 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 2 0 {name=l17 sig_type=std_logic lab=latn}
C {lab_pin.sym} 180 -800 0 0 {name=l18 sig_type=std_logic lab=latp}
C {lab_pin.sym} 220 -770 2 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 -800 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L 2/0.15: regeneration} 260 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -830 2 0 {name=l21 sig_type=std_logic lab=latp}
C {lab_pin.sym} 480 -800 0 0 {name=l22 sig_type=std_logic lab=latn}
C {lab_pin.sym} 520 -770 2 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 520 -800 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 560 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 2 0 {name=l25 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 -700 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -730 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -700 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {as M7} 60 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -670 2 0 {name=l29 sig_type=std_logic lab=dp}
C {lab_pin.sym} 680 -700 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 -730 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {as M7} 760 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -550 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -580 2 0 {name=l33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 -550 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -520 2 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -550 2 0 {name=l36 sig_type=std_logic lab=vss}
T {W/L 4/0.15: offset and input load} 260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -550 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -580 2 0 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} 480 -550 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -520 2 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -550 2 0 {name=l40 sig_type=std_logic lab=vss}
T {matches M1} 560 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -350 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -380 2 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 330 -350 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 370 -320 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -350 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 2/0.15: a small tail lengthens integration and cuts kickback} 410 -400 0 0 0.2 0.2 {}
T {Output buffers} 1100 -1500 0 0 0.2 0.2 {}
T {Two inverters on each side keep the state of the set-reset latch off the regenerating nodes, which would otherwise see a load that depends on the last decision.} 1100 -1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1350 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1320 2 0 {name=l45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1080 -1350 0 0 {name=l46 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1120 -1380 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -1350 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {minimum inverters with equal loads} 1160 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1250 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1280 2 0 {name=l49 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1080 -1250 0 0 {name=l50 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1120 -1220 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -1250 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1350 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1320 2 0 {name=l53 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 -1350 0 0 {name=l54 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1320 -1380 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -1350 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1250 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1280 2 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 -1250 0 0 {name=l58 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1320 -1220 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -1250 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1350 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1320 2 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1580 -1350 0 0 {name=l62 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1620 -1380 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1350 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1250 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1280 2 0 {name=l65 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1580 -1250 0 0 {name=l66 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1620 -1220 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1250 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1350 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1320 2 0 {name=l69 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 -1350 0 0 {name=l70 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 -1380 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -1350 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1250 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1280 2 0 {name=l73 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 -1250 0 0 {name=l74 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 -1220 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -1250 2 0 {name=l76 sig_type=std_logic lab=vss}
T {NAND set-reset latch} 1100 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -970 2 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1080 -1000 0 0 {name=l78 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 -1030 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -1000 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {minimum NAND gates} 1160 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -970 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 -1000 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 -1030 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -1000 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 2 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -800 0 0 {name=l86 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 -770 2 0 {name=l87 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1220 -800 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -680 2 0 {name=l89 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1180 -650 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -620 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -650 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -970 2 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 -1000 0 0 {name=l94 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1620 -1030 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1000 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -970 2 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -1000 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -1030 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -1000 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -830 2 0 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 -800 0 0 {name=l102 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1720 -770 2 0 {name=l103 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1720 -800 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -680 2 0 {name=l105 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1680 -650 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 -620 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -650 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -970 2 0 {name=l109 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2080 -1000 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -1030 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -1000 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {drives about 10 fF} 2160 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -830 2 0 {name=l113 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2080 -800 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -770 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -800 2 0 {name=l116 sig_type=std_logic lab=vss}
T {Mutual exclusion filter} 0 -200 0 0 0.2 0.2 {}
T {Each inverter is supplied from the opposite latch output, so its output rises only once the two outputs differ by a pfet threshold.} 0 -170 0 0 0.2 0.2 {}
T {A near-balanced fall leaves both outputs low and gives no rdy edge.} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l117 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 0 0 0 {name=l118 sig_type=std_logic lab=latn}
C {lab_pin.sym} 20 -30 2 0 {name=l119 sig_type=std_logic lab=latp}
C {lab_pin.sym} 20 0 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {minimum size, so the filter barely loads the latch outputs} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l121 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 200 0 0 {name=l122 sig_type=std_logic lab=latn}
C {lab_pin.sym} 20 230 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 2 0 {name=l125 sig_type=std_logic lab=fp}
C {lab_pin.sym} 280 0 0 0 {name=l126 sig_type=std_logic lab=latp}
C {lab_pin.sym} 320 -30 2 0 {name=l127 sig_type=std_logic lab=latn}
C {lab_pin.sym} 320 0 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 2 0 {name=l129 sig_type=std_logic lab=fp}
C {lab_pin.sym} 280 200 0 0 {name=l130 sig_type=std_logic lab=latp}
C {lab_pin.sym} 320 230 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 2 0 {name=l132 sig_type=std_logic lab=vss}
T {Ready gate and delay} 700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 2 0 {name=l133 sig_type=std_logic lab=rnor}
C {lab_pin.sym} 680 0 0 0 {name=l134 sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 -30 2 0 {name=l135 sig_type=std_logic lab=snor}
C {lab_pin.sym} 720 0 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {W 2: series pfets of the NOR} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 2 0 {name=l137 sig_type=std_logic lab=snor}
C {lab_pin.sym} 680 150 0 0 {name=l138 sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 120 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 150 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l141 sig_type=std_logic lab=rnor}
C {lab_pin.sym} 880 300 0 0 {name=l142 sig_type=std_logic lab=fn}
C {lab_pin.sym} 920 330 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l145 sig_type=std_logic lab=rnor}
C {lab_pin.sym} 1080 300 0 0 {name=l146 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1120 330 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 2 0 {name=l148 sig_type=std_logic lab=vss}
T {three inverters hold rdy back until cmp has settled} 1400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M29 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 2 0 {name=l149 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1380 0 0 0 {name=l150 sig_type=std_logic lab=rnor}
C {lab_pin.sym} 1420 -30 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {L 1: delays rdy about 1 ns behind cmp} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M30 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 2 0 {name=l153 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1380 200 0 0 {name=l154 sig_type=std_logic lab=rnor}
C {lab_pin.sym} 1420 230 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M31 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 2 0 {name=l157 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1680 0 0 0 {name=l158 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1720 -30 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M32 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 2 0 {name=l161 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1680 200 0 0 {name=l162 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1720 230 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 2 0 {name=l165 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1980 0 0 0 {name=l166 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2020 -30 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {drives about 10 fF} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 2 0 {name=l169 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1980 200 0 0 {name=l170 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2020 230 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 2 0 {name=l172 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 450 0 0 0.2 0.2 {}
C {capa.sym} 0 550 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 520 2 0 {name=l173 sig_type=std_logic lab=latn}
C {lab_pin.sym} 0 580 2 0 {name=l174 sig_type=std_logic lab=vss}
T {estimated wire load} 60 500 0 0 0.2 0.2 {}
C {capa.sym} 200 550 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 520 2 0 {name=l175 sig_type=std_logic lab=latp}
C {lab_pin.sym} 200 580 2 0 {name=l176 sig_type=std_logic lab=vss}
T {estimated wire load} 260 500 0 0 0.2 0.2 {}
C {capa.sym} 400 550 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 520 2 0 {name=l177 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 580 2 0 {name=l178 sig_type=std_logic lab=vss}
T {estimated wire load} 460 500 0 0 0.2 0.2 {}
C {capa.sym} 600 550 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 520 2 0 {name=l179 sig_type=std_logic lab=dp}
C {lab_pin.sym} 600 580 2 0 {name=l180 sig_type=std_logic lab=vss}
T {estimated wire load} 660 500 0 0 0.2 0.2 {}
C {capa.sym} 800 550 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 520 2 0 {name=l181 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 580 2 0 {name=l182 sig_type=std_logic lab=vss}
T {estimated wire load} 860 500 0 0 0.2 0.2 {}
C {capa.sym} 1000 550 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 520 2 0 {name=l183 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1000 580 2 0 {name=l184 sig_type=std_logic lab=vss}
T {estimated wire load} 1060 500 0 0 0.2 0.2 {}
C {capa.sym} 1200 550 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 520 2 0 {name=l185 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1200 580 2 0 {name=l186 sig_type=std_logic lab=vss}
T {estimated wire load} 1260 500 0 0 0.2 0.2 {}
C {capa.sym} 1400 550 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 520 2 0 {name=l187 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1400 580 2 0 {name=l188 sig_type=std_logic lab=vss}
T {estimated wire load} 1460 500 0 0 0.2 0.2 {}
