v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_enable: wake of lna from the enable's rising edge, -40 dBm tone at 4.05 GHz, against the same deck held enabled (prints settle_ns; post: hayfet.measure.operating_point, then hayfet.measure.settle)} -300 -330 0 0 0.4 0.4 {}
C {../symbols/lna.sym} 0 0 0 0 {name=dut}
N -70 0 -120 0 {lab=in}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=in}
N 70 0 120 0 {lab=out}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=out}
N 0 -60 0 -100 {lab=vdd}
C {lab_pin.sym} 0 -100 3 0 {name=l3 sig_type=std_logic lab=vdd}
N -30 -60 -30 -100 {lab=en}
C {lab_pin.sym} -30 -100 3 0 {name=l4 sig_type=std_logic lab=en}
N 0 60 0 100 {lab=0}
C {lab_pin.sym} 0 100 1 0 {name=l5 sig_type=std_logic lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vdd value=\{vdd\}}
N 300 -230 300 -260 {lab=vdd}
C {lab_pin.sym} 300 -260 3 0 {name=l6 sig_type=std_logic lab=vdd}
N 300 -170 300 -140 {lab=0}
C {lab_pin.sym} 300 -140 1 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} 420 -200 0 0 {name=Ven value="pulse(\{en_held*vdd\} \{vdd\} 10n 98.765432p 98.765432p 1 2)"}
N 420 -230 420 -260 {lab=en}
C {lab_pin.sym} 420 -260 3 0 {name=l8 sig_type=std_logic lab=en}
N 420 -170 420 -140 {lab=0}
C {lab_pin.sym} 420 -140 1 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -350 150 0 0 {name=Vrf value="dc 0 sin(0 6.32456m 4.05g)"}
N -350 120 -350 90 {lab=src}
C {lab_pin.sym} -350 90 3 0 {name=l10 sig_type=std_logic lab=src}
N -350 180 -350 210 {lab=0}
C {lab_pin.sym} -350 210 1 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} -220 -40 0 0 {name=Rsrc value=50 m=1}
N -220 -70 -220 -100 {lab=src}
C {lab_pin.sym} -220 -100 3 0 {name=l12 sig_type=std_logic lab=src}
N -220 -10 -220 20 {lab=in}
C {lab_pin.sym} -220 20 1 0 {name=l13 sig_type=std_logic lab=in}
C {res.sym} 250 150 0 0 {name=Rload value=50 m=1}
N 250 120 250 90 {lab=out}
C {lab_pin.sym} 250 90 3 0 {name=l14 sig_type=std_logic lab=out}
N 250 180 250 210 {lab=0}
C {lab_pin.sym} 250 210 1 0 {name=l15 sig_type=std_logic lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* enable: two transients of 511 ns, the enable rising at 10 ns in the first and held high from the operating
* point in the second (en_held); hayfet.measure.settle times the wake of the first against the second
* 500 ns after the edge: settle.py needs 200 ns and the last 50 ns in the window, so wakes up to 450 ns are measured
* the tone is -40 dBm available: 6.32456 mV peak behind 50 ohm
* step and tmax 12.345679 ps, 20 points a period of the tone; option interp writes the samples on that grid, which
* settle.py requires. The edge (98.765432 ps) is 8 steps, so both its corners fall on the grid
* the files land in ngspice's working folder, the run's own: signoff does not give ngspice $SIGNOFF_DIR
* a tran keeps no operating-point plot, so the held run's first sample, the point that its tran solved for
* itself, is cut out (plot Transient Analysis (cut out)) and written to operating_point.txt
.param en_held=0
.control
option interp
tran 12.345679p 511n 0 12.345679p
set wr_vecnames
set wr_singlescale
wrdata enable_stepped.txt v(out) v(src) v(en)
alterparam en_held=1
reset
tran 12.345679p 511n 0 12.345679p
wrdata enable_held.txt v(out) v(src) v(en)
let cut-tstop = 1f
cutout
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
.endc"}
