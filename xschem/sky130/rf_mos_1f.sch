v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rf_mos_1f: one SKY130 NMOS of one finger; sizes from build/sky130/sizes.tcl (python3 -m hayfet sizes sky130)} -120 -220 0 0 0.3 0.3 {}
N 20 -30 20 -80 {lab=D}
N 20 -80 100 -80 {lab=D}
N -100 0 -20 0 {lab=G}
N 20 30 20 80 {lab=S}
N 20 80 100 80 {lab=S}
N 20 0 100 0 {lab=B}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -100 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 100 80 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 100 0 0 0 {name=p4 lab=B sim_pinnumber=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L="tcleval($hayfet(rf_mos_1f.l_um))"
W="tcleval($hayfet(rf_mos_1f.w_total_um))"
nf="tcleval($hayfet(rf_mos_1f.fingers))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
