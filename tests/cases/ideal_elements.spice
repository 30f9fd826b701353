* cells for hayfet.checks.ideal, written for its tests (not a kit's or a tool's output)
.subckt kit_devices A B GND
XM1 A B GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
XC1 A GND sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XL1 A B GND spiral_model
.ends
.subckt ideal_capacitor A B GND
XM1 A B GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
C1 A GND 1p
.ends
.subckt model_name_as_node A B GND
R1 spiral_model B 100
.ends
.subckt continued_device A B GND
XM1 A B GND GND
+ sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
.ends
.subckt continued_ideal A B GND
V1 A
+ GND 1.8
.ends
.subckt no_element A B GND
.ends
.subckt unended A B GND
XM1 A B GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
