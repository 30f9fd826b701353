* a model file for the tests of hayfet.checks.ideal, written here
.subckt spiral_model LA LB SUB
L1 LA LB 1n
.ends
