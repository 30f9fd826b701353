v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_sp_pad: S-parameters of lna with 100 fF from RFIN to ground for the pad and its protection, 50-ohm ports, 3.1 to 5 GHz (post: hayfet.measure.operating_point, then hayfet.measure.sp)} -300 -330 0 0 0.4 0.4 {}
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
C {vsource.sym} -250 150 0 0 {name=Vport1 value="dc 0 ac 1 portnum 1 z0 50"}
N -250 120 -250 90 {lab=in}
C {lab_pin.sym} -250 90 3 0 {name=l10 sig_type=std_logic lab=in}
N -250 180 -250 210 {lab=0}
C {lab_pin.sym} -250 210 1 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 250 150 0 0 {name=Vport2 value="dc 0 ac 1 portnum 2 z0 50"}
N 250 120 250 90 {lab=out}
C {lab_pin.sym} 250 90 3 0 {name=l12 sig_type=std_logic lab=out}
N 250 180 250 210 {lab=0}
C {lab_pin.sym} 250 210 1 0 {name=l13 sig_type=std_logic lab=0}
C {capa.sym} -160 150 0 0 {name=Cpad value=100f m=1}
N -160 120 -160 90 {lab=in}
C {lab_pin.sym} -160 90 3 0 {name=l14 sig_type=std_logic lab=in}
N -160 180 -160 210 {lab=0}
C {lab_pin.sym} -160 210 1 0 {name=l15 sig_type=std_logic lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* sp: 39 points from edge to edge of the band; hayfet.measure.sp reads sp.txt by the vectors' names
* Cpad stands for the pad and its protection, which lna does not draw, so it is an ideal capacitor
* (RFIN's DC level is Ls's ground and RFOUT sits behind Cout, so the ports' 50 ohm at DC move no bias)
* sp.txt, not $SIGNOFF_DIR/sp.txt: signoff runs ngspice in that folder but does not give it that variable
* keepopinfo keeps the operating point that sp solved for itself (plot AC Operating Point), which a separate op
* need not reach; the whole solution goes to operating_point.txt for hayfet.measure.operating_point
.control
option keepopinfo
sp lin 39 3.1g 5g
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1
setplot previous
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
.endc"}
