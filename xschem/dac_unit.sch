v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit current sink} -200 -220 0 0 0.4 0.4 {}
T {W/L 4.2/19: 250 nA at 0.6 % current sigma,
L below 20 um because ngspice finds
no model bin from 20 um up} 120 -40 0 0 0.2 0.2 {}
N 20 -30 20 -120 {lab=d}
N -20 0 -200 0 {lab=g}
N 20 0 20 30 {lab=vss}
N 20 30 20 120 {lab=vss}
C {iopin.sym} 20 -120 3 0 {name=p1 lab=d}
C {ipin.sym} -200 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 120 1 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=19 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
