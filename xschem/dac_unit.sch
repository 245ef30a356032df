v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw/dac_unit.py, which is the source to edit. Rebuild with python3 xschem/draw/all.py.} -200 -260 0 0 0.2 0.2 {}
T {DAC unit current sink} -200 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=g}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 4.2/19: 250 nA at 0.6 % current sigma, L below 20 um because ngspice finds no model bin from 20 um up} 60 -50 0 0 0.2 0.2 {}
