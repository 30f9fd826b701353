v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mim_20p: SKY130 damped MIM array, its units as one cap_mim_m3_1 of m units in series with the n+ poly
resistor; sizes from build/sky130/sizes.tcl} -160 -220 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=TOP}
N 0 -80 100 -80 {lab=TOP}
N 0 30 0 70 {lab=PLATE}
N 0 70 0 110 {lab=PLATE}
N 0 170 0 220 {lab=BOT}
N 0 220 100 220 {lab=BOT}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} 100 220 0 0 {name=p2 lab=BOT sim_pinnumber=2}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=PLATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($hayfet(mim_20p.side_um))"
L="tcleval($hayfet(mim_20p.side_um))"
MF="tcleval($hayfet(mim_20p.units))"
spiceprefix=X
}
C {sky130_fd_pr/res_generic_po.sym} 0 140 0 0 {name=R1
W="tcleval($hayfet(mim_20p.damp_w_um))"
L="tcleval($hayfet(mim_20p.damp_l_um))"
model=res_generic_po
spiceprefix=X
mult=1
}
