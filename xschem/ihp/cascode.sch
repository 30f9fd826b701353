v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cascode: IHP SG13G2 NMOS M3 (gate VCAS) on M2 (gate G); sizes from build/ihp/sizes.tcl} -120 -220 0 0 0.3 0.3 {}
N 20 -70 20 -120 {lab=D}
N 20 -120 160 -120 {lab=D}
N -100 -40 -20 -40 {lab=VCAS}
N 20 -10 20 10 {lab=X}
N 20 10 20 30 {lab=X}
N -100 60 -20 60 {lab=G}
N 20 90 20 140 {lab=S}
N 20 140 160 140 {lab=S}
N 20 -40 100 -40 {lab=B}
N 20 60 100 60 {lab=B}
N 100 -40 100 10 {lab=B}
N 100 10 100 60 {lab=B}
N 100 10 160 10 {lab=B}
C {iopin.sym} 160 -120 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -100 -40 0 0 {name=p2 lab=VCAS sim_pinnumber=2}
C {ipin.sym} -100 60 0 0 {name=p3 lab=G sim_pinnumber=3}
C {iopin.sym} 160 140 0 0 {name=p4 lab=S sim_pinnumber=4}
C {iopin.sym} 160 10 0 0 {name=p5 lab=B sim_pinnumber=5}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3
l="tcleval($hayfet(cascode.l_um)u)"
w="tcleval($hayfet(cascode.w_total_um)u)"
ng="tcleval($hayfet(cascode.fingers))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2
l="tcleval($hayfet(cascode.l_um)u)"
w="tcleval($hayfet(cascode.w_total_um)u)"
ng="tcleval($hayfet(cascode.fingers))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
