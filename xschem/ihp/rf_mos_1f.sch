v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rf_mos_1f: one IHP SG13G2 NMOS of one finger; sizes from build/ihp/sizes.tcl (python3 -m hayfet sizes ihp)} -120 -220 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l="tcleval($hayfet(rf_mos_1f.l_um)u)"
w="tcleval($hayfet(rf_mos_1f.w_total_um)u)"
ng="tcleval($hayfet(rf_mos_1f.fingers))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
