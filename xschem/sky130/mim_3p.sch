v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mim_3p: SKY130 MIM array, its units as one cap_mim_m3_1 of m units; sizes from build/sky130/sizes.tcl} -160 -160 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=TOP}
N 0 -80 100 -80 {lab=TOP}
N 0 30 0 80 {lab=BOT}
N 0 80 100 80 {lab=BOT}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} 100 80 0 0 {name=p2 lab=BOT sim_pinnumber=2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($hayfet(mim_3p.side_um))"
L="tcleval($hayfet(mim_3p.side_um))"
MF="tcleval($hayfet(mim_3p.units))"
spiceprefix=X
}
