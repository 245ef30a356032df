v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -200 -900 0 0 0.4 0.4 {}
T {Regenerative core} 0 -800 0 0 0.3 0.3 {}
T {W/L 1/0.15: resets the outputs
well within the low phase} -190 -660 0 0 0.2 0.2 {}
T {W/L 2/0.15: restores
the winning side to vdd} 330 -692 0 0 0.2 0.2 {}
T {matches M5} 520 -680 0 0 0.2 0.2 {}
T {as M7} 660 -620 0 0 0.2 0.2 {}
T {W/L 2/0.15:
regeneration} 170 -460 0 0 0.2 0.2 {}
T {matches M3} 530 -440 0 0 0.2 0.2 {}
T {as M7} 70 -310 0 0 0.2 0.2 {}
T {as M7} 660 -310 0 0 0.2 0.2 {}
T {W/L 4/0.15: offset
and input load} 90 -200 0 0 0.2 0.2 {}
T {matches M1} 560 -200 0 0 0.2 0.2 {}
T {W/L 2/0.15: a small tail lengthens
integration and cuts kickback} 440 -110 0 0 0.2 0.2 {}
T {Output buffers} 940 -820 0 0 0.3 0.3 {}
T {Two inverters on each side keep the state of the
set-reset latch off the regenerating nodes, which would
otherwise see a load that depends on the last decision.} 940 -780 0 0 0.2 0.2 {}
T {minimum inverters
with equal loads} 790 -620 0 0 0.2 0.2 {}
T {NAND set-reset latch} 1300 -850 0 0 0.3 0.3 {}
T {minimum NAND gates} 1360 -690 0 0 0.2 0.2 {}
T {cmp driver} 1640 -400 0 0 0.3 0.3 {}
T {drives about 10 fF} 1720 -308 0 0 0.2 0.2 {}
T {Mutual exclusion filter} 0 40 0 0 0.3 0.3 {}
T {Each inverter is supplied from the opposite
latch output, so its output rises only once the
two outputs differ by a pfet threshold. A near-
balanced fall leaves both outputs low and gives
no rdy edge.} 0 80 0 0 0.2 0.2 {}
T {minimum size, so the
filter barely loads
the latch outputs} 120 590 0 0 0.2 0.2 {}
T {Ready NOR} 520 100 0 0 0.3 0.3 {}
T {W 2: series pfets
of the NOR} 740 280 0 0 0.2 0.2 {}
T {Delay chain} 940 60 0 0 0.3 0.3 {}
T {three inverters hold rdy back
until cmp has settled} 940 100 0 0 0.2 0.2 {}
T {L 1: delays rdy about
1 ns behind cmp} 1010 600 0 0 0.2 0.2 {}
T {drives about 10 fF} 1310 600 0 0 0.2 0.2 {}
N -200 -700 200 -700 {lab=vdd}
N 200 -700 300 -700 {lab=vdd}
N 300 -700 500 -700 {lab=vdd}
N 500 -700 600 -700 {lab=vdd}
N 600 -700 1000 -700 {lab=vdd}
N 1000 -700 1150 -700 {lab=vdd}
N 1150 -700 1350 -700 {lab=vdd}
N 1350 -700 1450 -700 {lab=vdd}
N 200 -580 200 -610 {lab=vdd}
N 200 -610 200 -700 {lab=vdd}
N 300 -580 300 -610 {lab=vdd}
N 300 -610 300 -700 {lab=vdd}
N 500 -580 500 -610 {lab=vdd}
N 500 -610 500 -700 {lab=vdd}
N 600 -580 600 -610 {lab=vdd}
N 600 -610 600 -700 {lab=vdd}
N 200 -550 300 -550 {lab=latn}
N 500 -550 600 -550 {lab=latp}
N 300 -550 300 -480 {lab=latn}
N 300 -480 300 -450 {lab=latn}
N 500 -550 500 -520 {lab=latp}
N 500 -520 500 -450 {lab=latp}
N 340 -580 340 -520 {lab=latp}
N 340 -520 340 -420 {lab=latp}
N 340 -520 500 -520 {lab=latp}
N 460 -580 460 -480 {lab=latn}
N 460 -480 460 -420 {lab=latn}
N 460 -480 300 -480 {lab=latn}
N 300 -390 300 -300 {lab=dn}
N 300 -300 300 -250 {lab=dn}
N 200 -300 300 -300 {lab=dn}
N 200 -330 200 -360 {lab=vdd}
N 200 -360 200 -380 {lab=vdd}
N 500 -390 500 -300 {lab=dp}
N 500 -300 500 -250 {lab=dp}
N 600 -300 500 -300 {lab=dp}
N 600 -330 600 -360 {lab=vdd}
N 600 -360 600 -380 {lab=vdd}
N 300 -190 300 -150 {lab=tail}
N 300 -150 400 -150 {lab=tail}
N 400 -150 500 -150 {lab=tail}
N 500 -150 500 -190 {lab=tail}
N 400 -150 400 -110 {lab=tail}
N 400 -80 400 -50 {lab=vss}
N 400 -50 400 0 {lab=vss}
N -200 0 400 0 {lab=vss}
N 400 0 1000 0 {lab=vss}
N 1000 0 1150 0 {lab=vss}
N 1150 0 1400 0 {lab=vss}
N 1400 0 1700 0 {lab=vss}
N -200 -80 40 -80 {lab=clk}
N 40 -80 360 -80 {lab=clk}
N 40 -80 40 -330 {lab=clk}
N 40 -330 40 -580 {lab=clk}
N 40 -330 160 -330 {lab=clk}
N 40 -580 160 -580 {lab=clk}
N 40 -80 40 -20 {lab=clk}
N 40 -20 760 -20 {lab=clk}
N 760 -20 760 -330 {lab=clk}
N 760 -330 760 -580 {lab=clk}
N 640 -330 760 -330 {lab=clk}
N 640 -580 760 -580 {lab=clk}
N -200 -220 260 -220 {lab=inp}
N 540 -220 700 -220 {lab=inn}
N 1000 -620 1000 -650 {lab=vdd}
N 1000 -650 1000 -700 {lab=vdd}
N 1000 -450 1000 -420 {lab=vss}
N 1000 -420 1000 -380 {lab=vss}
N 1000 -590 1000 -530 {lab=bn}
N 1000 -530 1000 -480 {lab=bn}
N 960 -620 960 -530 {lab=latn}
N 960 -530 960 -450 {lab=latn}
N 920 -530 960 -530 {lab=latn}
N 1000 -530 1110 -530 {lab=bn}
N 1150 -620 1150 -650 {lab=vdd}
N 1150 -650 1150 -700 {lab=vdd}
N 1150 -450 1150 -420 {lab=vss}
N 1150 -420 1150 -380 {lab=vss}
N 1150 -590 1150 -530 {lab=sn}
N 1150 -530 1150 -480 {lab=sn}
N 1110 -620 1110 -530 {lab=bn}
N 1110 -530 1110 -450 {lab=bn}
N 1150 -530 1290 -530 {lab=sn}
N 940 -380 1000 -380 {lab=vss}
N 1000 -380 1150 -380 {lab=vss}
N 1150 -380 1400 -380 {lab=vss}
N 1350 -620 1350 -650 {lab=vdd}
N 1350 -650 1350 -700 {lab=vdd}
N 1450 -620 1450 -650 {lab=vdd}
N 1450 -650 1450 -700 {lab=vdd}
N 1350 -590 1350 -570 {lab=q}
N 1350 -570 1400 -570 {lab=q}
N 1400 -570 1450 -570 {lab=q}
N 1450 -590 1450 -570 {lab=q}
N 1450 -570 1570 -570 {lab=q}
N 1400 -570 1400 -560 {lab=q}
N 1400 -500 1400 -480 {lab=sq}
N 1400 -450 1400 -420 {lab=vss}
N 1400 -420 1400 -380 {lab=vss}
N 1290 -620 1290 -530 {lab=sn}
N 1290 -620 1310 -620 {lab=sn}
N 1290 -530 1360 -530 {lab=sn}
N 1530 -200 1530 -450 {lab=qb}
N 1530 -450 1530 -620 {lab=qb}
N 1530 -620 1490 -620 {lab=qb}
N 1530 -450 1440 -450 {lab=qb}
N 940 -320 1000 -320 {lab=vdd}
N 1000 -320 1150 -320 {lab=vdd}
N 1150 -320 1350 -320 {lab=vdd}
N 1350 -320 1450 -320 {lab=vdd}
N 1450 -320 1700 -320 {lab=vdd}
N 1000 -250 1000 -280 {lab=vdd}
N 1000 -280 1000 -320 {lab=vdd}
N 1000 -80 1000 -50 {lab=vss}
N 1000 -50 1000 0 {lab=vss}
N 1000 -220 1000 -160 {lab=bp}
N 1000 -160 1000 -110 {lab=bp}
N 960 -250 960 -160 {lab=latp}
N 960 -160 960 -80 {lab=latp}
N 920 -160 960 -160 {lab=latp}
N 1000 -160 1110 -160 {lab=bp}
N 1150 -250 1150 -280 {lab=vdd}
N 1150 -280 1150 -320 {lab=vdd}
N 1150 -80 1150 -50 {lab=vss}
N 1150 -50 1150 0 {lab=vss}
N 1150 -220 1150 -160 {lab=sp}
N 1150 -160 1150 -110 {lab=sp}
N 1110 -250 1110 -160 {lab=bp}
N 1110 -160 1110 -80 {lab=bp}
N 1150 -160 1290 -160 {lab=sp}
N 1350 -250 1350 -280 {lab=vdd}
N 1350 -280 1350 -320 {lab=vdd}
N 1450 -250 1450 -280 {lab=vdd}
N 1450 -280 1450 -320 {lab=vdd}
N 1350 -220 1350 -200 {lab=qb}
N 1350 -200 1400 -200 {lab=qb}
N 1400 -200 1450 -200 {lab=qb}
N 1450 -220 1450 -200 {lab=qb}
N 1400 -200 1400 -190 {lab=qb}
N 1450 -200 1530 -200 {lab=qb}
N 1530 -200 1660 -200 {lab=qb}
N 1400 -130 1400 -110 {lab=sqb}
N 1400 -80 1400 -50 {lab=vss}
N 1400 -50 1400 0 {lab=vss}
N 1290 -250 1290 -160 {lab=sp}
N 1290 -250 1310 -250 {lab=sp}
N 1290 -160 1360 -160 {lab=sp}
N 1570 -570 1570 -250 {lab=q}
N 1570 -250 1570 -80 {lab=q}
N 1570 -250 1490 -250 {lab=q}
N 1570 -80 1440 -80 {lab=q}
N 1700 -250 1700 -280 {lab=vdd}
N 1700 -280 1700 -320 {lab=vdd}
N 1700 -80 1700 -50 {lab=vss}
N 1700 -50 1700 0 {lab=vss}
N 1660 -250 1660 -200 {lab=qb}
N 1660 -200 1660 -80 {lab=qb}
N 1700 -220 1700 -160 {lab=cmp}
N 1700 -160 1700 -110 {lab=cmp}
N 1700 -160 1800 -160 {lab=cmp}
N 560 200 600 200 {lab=vdd}
N 600 200 1000 200 {lab=vdd}
N 1000 200 1150 200 {lab=vdd}
N 1150 200 1300 200 {lab=vdd}
N 60 700 100 700 {lab=vss}
N 100 700 300 700 {lab=vss}
N 300 700 600 700 {lab=vss}
N 600 700 720 700 {lab=vss}
N 720 700 1000 700 {lab=vss}
N 1000 700 1150 700 {lab=vss}
N 1150 700 1300 700 {lab=vss}
N 100 300 100 260 {lab=latp}
N 100 360 100 440 {lab=fn}
N 100 440 100 490 {lab=fn}
N 100 520 100 550 {lab=vss}
N 100 550 100 700 {lab=vss}
N 60 330 60 420 {lab=latn}
N 60 420 60 520 {lab=latn}
N 20 420 60 420 {lab=latn}
N 300 300 300 260 {lab=latn}
N 300 360 300 400 {lab=fp}
N 300 400 300 490 {lab=fp}
N 300 520 300 550 {lab=vss}
N 300 550 300 700 {lab=vss}
N 260 330 260 420 {lab=latp}
N 260 420 260 520 {lab=latp}
N 220 420 260 420 {lab=latp}
N 100 440 540 440 {lab=fn}
N 300 400 520 400 {lab=fp}
N 600 260 600 230 {lab=vdd}
N 600 230 600 200 {lab=vdd}
N 600 290 600 330 {lab=snor}
N 600 390 600 440 {lab=rnor}
N 600 440 600 490 {lab=rnor}
N 600 440 720 440 {lab=rnor}
N 720 440 720 490 {lab=rnor}
N 720 440 960 440 {lab=rnor}
N 600 520 600 550 {lab=vss}
N 600 550 600 700 {lab=vss}
N 720 520 720 550 {lab=vss}
N 720 550 720 700 {lab=vss}
N 520 260 520 400 {lab=fp}
N 520 400 520 620 {lab=fp}
N 520 260 560 260 {lab=fp}
N 520 620 660 620 {lab=fp}
N 660 620 660 520 {lab=fp}
N 660 520 680 520 {lab=fp}
N 540 360 540 440 {lab=fn}
N 540 440 540 520 {lab=fn}
N 540 360 560 360 {lab=fn}
N 540 520 560 520 {lab=fn}
N 1000 330 1000 300 {lab=vdd}
N 1000 300 1000 200 {lab=vdd}
N 1000 520 1000 550 {lab=vss}
N 1000 550 1000 700 {lab=vss}
N 1000 360 1000 440 {lab=rd1}
N 1000 440 1000 490 {lab=rd1}
N 960 330 960 440 {lab=rnor}
N 960 440 960 520 {lab=rnor}
N 1000 440 1110 440 {lab=rd1}
N 1150 330 1150 300 {lab=vdd}
N 1150 300 1150 200 {lab=vdd}
N 1150 520 1150 550 {lab=vss}
N 1150 550 1150 700 {lab=vss}
N 1150 360 1150 440 {lab=rd2}
N 1150 440 1150 490 {lab=rd2}
N 1110 330 1110 440 {lab=rd1}
N 1110 440 1110 520 {lab=rd1}
N 1150 440 1260 440 {lab=rd2}
N 1300 330 1300 300 {lab=vdd}
N 1300 300 1300 200 {lab=vdd}
N 1300 520 1300 550 {lab=vss}
N 1300 550 1300 700 {lab=vss}
N 1300 360 1300 440 {lab=rdy}
N 1300 440 1300 490 {lab=rdy}
N 1260 330 1260 440 {lab=rd2}
N 1260 440 1260 520 {lab=rd2}
N 1300 440 1420 440 {lab=rdy}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=inp}
C {ipin.sym} 700 -220 0 1 {name=p5 lab=inn}
C {opin.sym} 1800 -160 0 0 {name=p6 lab=cmp}
C {opin.sym} 1420 440 0 0 {name=p7 lab=rdy}
C {sky130_fd_pr/pfet_01v8.sym} 180 -580 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -580 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -580 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -580 0 1 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -420 0 1 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -330 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -330 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -220 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 1 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -80 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -620 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -450 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -620 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -450 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -250 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -80 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -250 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -80 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -620 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1470 -620 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -530 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -450 0 1 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -250 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1470 -250 0 1 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -160 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -80 0 1 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -250 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 330 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 520 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 330 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 520 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 360 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 260 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 330 0 0 {name=M29 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=M30 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1130 330 0 0 {name=M31 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1130 520 0 0 {name=M32 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 330 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -420 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -420 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -380 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -380 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -220 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 250 -550 0 0 {name=l7 sig_type=std_logic lab=latn}
C {lab_wire.sym} 550 -550 0 0 {name=l8 sig_type=std_logic lab=latp}
C {lab_wire.sym} 250 -300 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_wire.sym} 550 -300 0 0 {name=l10 sig_type=std_logic lab=dp}
C {lab_wire.sym} 350 -150 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -530 0 0 {name=l12 sig_type=std_logic lab=latn}
C {lab_pin.sym} 920 -160 0 0 {name=l13 sig_type=std_logic lab=latp}
C {lab_pin.sym} 940 -380 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -320 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1050 -530 0 0 {name=l16 sig_type=std_logic lab=bn}
C {lab_wire.sym} 1220 -530 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_wire.sym} 1050 -160 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_wire.sym} 1220 -160 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1510 -570 0 0 {name=l20 sig_type=std_logic lab=q}
C {lab_wire.sym} 1500 -200 0 0 {name=l21 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1400 -490 0 0 {name=l22 sig_type=std_logic lab=sq}
C {lab_wire.sym} 1400 -120 0 0 {name=l23 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1400 -530 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -160 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 700 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 260 2 0 {name=l28 sig_type=std_logic lab=latp}
C {lab_pin.sym} 300 260 2 0 {name=l29 sig_type=std_logic lab=latn}
C {lab_pin.sym} 20 420 0 0 {name=l30 sig_type=std_logic lab=latn}
C {lab_pin.sym} 220 420 0 0 {name=l31 sig_type=std_logic lab=latp}
C {lab_pin.sym} 100 330 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 330 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 360 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 160 440 0 0 {name=l35 sig_type=std_logic lab=fn}
C {lab_wire.sym} 400 400 0 0 {name=l36 sig_type=std_logic lab=fp}
C {lab_wire.sym} 600 310 0 0 {name=l37 sig_type=std_logic lab=snor}
C {lab_wire.sym} 820 440 0 0 {name=l38 sig_type=std_logic lab=rnor}
C {lab_wire.sym} 1050 440 0 0 {name=l39 sig_type=std_logic lab=rd1}
C {lab_wire.sym} 1200 440 0 0 {name=l40 sig_type=std_logic lab=rd2}
