v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mim_3p: IHP SG13G2 MIM array, its units as one cap_cmim of m units; sizes from build/ihp/sizes.tcl} -160 -160 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=TOP}
N 0 -80 100 -80 {lab=TOP}
N 0 30 0 80 {lab=BOT}
N 0 80 100 80 {lab=BOT}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} 100 80 0 0 {name=p2 lab=BOT sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w="tcleval($hayfet(mim_3p.side_um)u)"
l="tcleval($hayfet(mim_3p.side_um)u)"
m="tcleval($hayfet(mim_3p.units))"
spiceprefix=X
}
