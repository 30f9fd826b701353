v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_noise: noise figure of lna at 4.05 GHz, 50-ohm source at 290 K (post: hayfet.measure.operating_point, then hayfet.measure.nf)} -300 -330 0 0 0.4 0.4 {}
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
C {vsource.sym} 420 -200 0 0 {name=Ven value=\{vdd\}}
N 420 -230 420 -260 {lab=en}
C {lab_pin.sym} 420 -260 3 0 {name=l8 sig_type=std_logic lab=en}
N 420 -170 420 -140 {lab=0}
C {lab_pin.sym} 420 -140 1 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -350 150 0 0 {name=Vsrc value="dc 0 ac 1"}
N -350 120 -350 90 {lab=src}
C {lab_pin.sym} -350 90 3 0 {name=l10 sig_type=std_logic lab=src}
N -350 180 -350 210 {lab=0}
C {lab_pin.sym} -350 210 1 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} -220 -40 0 0 {name=Rsrc value=50 m=1}
N -220 -70 -220 -100 {lab=src}
C {lab_pin.sym} -220 -100 3 0 {name=l12 sig_type=std_logic lab=src}
N -220 -10 -220 20 {lab=in}
C {lab_pin.sym} -220 20 1 0 {name=l13 sig_type=std_logic lab=in}
C {res.sym} 250 150 0 0 {name=Rload value="50 noisy=0" m=1}
N 250 120 250 90 {lab=out}
C {lab_pin.sym} 250 90 3 0 {name=l14 sig_type=std_logic lab=out}
N 250 180 250 210 {lab=0}
C {lab_pin.sym} 250 210 1 0 {name=l15 sig_type=std_logic lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* noise: F = total output noise over the source resistor's share (hayfet.measure.nf); the source at 290 K by
* dtemp (ngspice 45 adds the nominal temperature to an instance temp=), after op, as @rsrc[temp] needs it
* noise.txt, not $SIGNOFF_DIR/noise.txt: signoff runs ngspice in that folder but does not give it that variable
* keepopinfo keeps the operating point that noise solved for itself (plot NOISE Operating Point), not the op's
* above; the whole solution goes to operating_point.txt for hayfet.measure.operating_point
.control
option keepopinfo
op
let dtemp_src = 16.85 - @rsrc[temp]
alter rsrc dtemp = dtemp_src
noise v(out) vsrc lin 1 4.05g 4.05g 1
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum onoise_rsrc
setplot previous
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
.endc"}
