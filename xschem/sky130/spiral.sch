v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {spiral: the SKY130 square spiral as LVS sees it, the marked met5 stretch of its outer lead (res_generic_m5);
sizes from build/sky130/sizes.tcl (python3 -m hayfet sizes sky130)} -160 -220 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=LA}
N 0 -80 100 -80 {lab=LA}
N 0 30 0 80 {lab=LB}
N 0 80 100 80 {lab=LB}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=LA sim_pinnumber=1}
C {iopin.sym} 100 80 0 0 {name=p2 lab=LB sim_pinnumber=2}
C {sky130_fd_pr/res_generic_m5.sym} 0 0 0 0 {name=XR1
W="tcleval($hayfet(spiral.w_um))"
L="tcleval($hayfet(spiral.res_len_um))"
model=res_generic_m5
mult=1}
