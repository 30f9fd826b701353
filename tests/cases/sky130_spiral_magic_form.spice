* written here in the form of Magic's extraction of the SKY130 spiral instance (values rounded, not Magic's output)
.subckt spiral LA LB
R0 LB LA sky130_fd_pr__res_generic_m5 w=8 l=4
Cw0 LA untied_substrate 1.0e-15
Cw1 LB untied_substrate 1.32e-13
Cw2 net_n75_n88_m5 untied_substrate 5.0e-16
Rfloat0 net_n75_n88_m5 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends spiral
