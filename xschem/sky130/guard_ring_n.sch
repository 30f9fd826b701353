v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {guard_ring_n: SKY130 ring of n-well tap, no device: only its port B} -120 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=B sim_pinnumber=1}
