v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist lna"
template="name=dut
spiceprefix=X"
}
V {}
S {}
E {}
T {lna: hayfet's wideband LNA, netlisted by name; signoff supplies the cell (build/KIT/lna.spice)} -70 -90 0 0 0.1 0.1 {layer=8 hide=true}
L 4 -50 -40 -50 40 {}
L 4 -50 40 50 0 {}
L 4 -50 -40 50 0 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -30 -60 -30 -32 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=RFIN dir=inout sim_pinnumber=1}
B 5 67.5 -2.5 72.5 2.5 {name=RFOUT dir=inout sim_pinnumber=2}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 -2.5 57.5 2.5 62.5 {name=GND dir=inout sim_pinnumber=4}
B 5 -32.5 -62.5 -27.5 -57.5 {name=EN dir=in sim_pinnumber=5}
T {@name} 55 -30 0 0 0.2 0.2 {}
T {lna} -40 -5 0 0 0.2 0.2 {}
T {RFIN} -65 -15 0 0 0.15 0.15 {layer=7}
T {RFOUT} 40 -15 0 0 0.15 0.15 {layer=7}
T {VDD} 5 -55 0 0 0.15 0.15 {layer=7}
T {GND} 5 45 0 0 0.15 0.15 {layer=7}
T {EN} -45 -55 0 0 0.15 0.15 {layer=7}
