v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mirror_n: IHP SG13G2 NMOS mirror, REF a diode of one unit, OUT n units; sizes from build/ihp/sizes.tcl} -160 -260 0 0 0.3 0.3 {}
N 20 30 20 100 {lab=S}
N 260 30 260 100 {lab=S}
N 20 100 360 100 {lab=S}
N 20 -30 20 -100 {lab=REF}
N -100 -100 20 -100 {lab=REF}
N -60 0 -20 0 {lab=REF}
N -60 0 -60 -100 {lab=REF}
N 200 0 220 0 {lab=REF}
N 260 -30 260 -100 {lab=OUT}
N 260 -100 360 -100 {lab=OUT}
N 20 0 60 0 {lab=B}
N 260 0 300 0 {lab=B}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=REF sim_pinnumber=1}
C {iopin.sym} 360 -100 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {iopin.sym} 360 100 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 360 40 0 0 {name=p4 lab=B sim_pinnumber=4}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 300 0 0 1 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 360 40 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref
l="tcleval($hayfet(mirror_n.l_um)u)"
w="tcleval([expr $hayfet(mirror_n.w_um) * $hayfet(mirror_n.unit_fingers)]u)"
ng="tcleval([expr $hayfet(mirror_n.unit_fingers)])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=Mout
l="tcleval($hayfet(mirror_n.l_um)u)"
w="tcleval([expr $hayfet(mirror_n.w_um) * $hayfet(mirror_n.unit_fingers) * $hayfet(mirror_n.n)]u)"
ng="tcleval([expr $hayfet(mirror_n.unit_fingers) * $hayfet(mirror_n.n)])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
