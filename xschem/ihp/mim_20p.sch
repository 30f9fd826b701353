v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mim_20p: IHP SG13G2 damped MIM array, its units as one cap_cmim of m units in series with rppd;
sizes from build/ihp/sizes.tcl} -160 -220 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=TOP}
N 0 -80 100 -80 {lab=TOP}
N 0 30 0 70 {lab=PLATE}
N 0 70 0 110 {lab=PLATE}
N 0 170 0 220 {lab=BOT}
N 0 220 100 220 {lab=BOT}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} 100 220 0 0 {name=p2 lab=BOT sim_pinnumber=2}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=PLATE}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w="tcleval($hayfet(mim_20p.side_um)u)"
l="tcleval($hayfet(mim_20p.side_um)u)"
m="tcleval($hayfet(mim_20p.units))"
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R1
w="tcleval($hayfet(mim_20p.damp_w_um)u)"
l="tcleval($hayfet(mim_20p.damp_l_um)u)"
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value="tcleval($hayfet(mim_20p.damp_r_ohm))"
}
