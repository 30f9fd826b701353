v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist @model"
template="name=L1
model=lna_ls
spiceprefix=X"
}
V {}
S {}
E {}
T {spiral: hayfet's square spiral as its lumped model, the subcircuit @model (LA LB SUB), which hayfet.spiral_model writes} -160 -70 0 0 0.1 0.1 {layer=8 hide=true}
L 4 7.5 -26.25 7.5 -21.25 {}
L 4 5 -23.75 10 -23.75 {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
L 4 20 30 30 30 {}
L 4 20 25 20 35 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout propag=1 sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout propag=0 sim_pinnumber=2}
B 5 27.5 27.5 32.5 32.5 {name=SUB dir=inout sim_pinnumber=3}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@#0:net_name} 5 -42.5 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} 5 32.5 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#2:net_name} 45 22.5 0 0 0.15 0.15 {layer=15 hide=instance}
T {@name} 15 -38.75 0 0 0.2 0.2 {}
T {@model} 15 -22.5 0 0 0.2 0.2 {}
T {LA} -10 -30 0 1 0.15 0.15 {layer=7}
T {LB} -10 20 0 1 0.15 0.15 {layer=7}
T {SUB} 40 30 0 1 0.15 0.15 {layer=7}
