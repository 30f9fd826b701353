v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {spiral: the IHP SG13G2 square spiral as the kit's inductor2 (LA, LB and the substrate SUB);
d is the inner diameter; sizes from build/ihp/sizes.tcl (python3 -m hayfet sizes ihp)} -160 -220 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=LA}
N 0 -80 100 -80 {lab=LA}
N 0 30 0 80 {lab=LB}
N 0 80 100 80 {lab=LB}
N 30 30 30 50 {lab=SUB}
N 30 50 100 50 {lab=SUB}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=LA sim_pinnumber=1}
C {iopin.sym} 100 80 0 0 {name=p2 lab=LB sim_pinnumber=2}
C {iopin.sym} 100 50 0 0 {name=p3 lab=SUB sim_pinnumber=3}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1
w="tcleval($hayfet(spiral.w_um)u)"
s="tcleval($hayfet(spiral.s_um)u)"
d="tcleval($hayfet(spiral.inner_um)u)"
nr_r="tcleval($hayfet(spiral.turns))"
m=1
device=inductor2
spiceprefix=X}
