v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_stab: Rollett K of lna from 0.1 to 20 GHz, VDD through a 1 nH bond wire, 50-ohm ports (post: hayfet.measure.operating_point, then hayfet.measure.rollett)} -300 -330 0 0 0.4 0.4 {}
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
N 300 -230 300 -260 {lab=supply}
C {lab_pin.sym} 300 -260 3 0 {name=l6 sig_type=std_logic lab=supply}
N 300 -170 300 -140 {lab=0}
C {lab_pin.sym} 300 -140 1 0 {name=l7 sig_type=std_logic lab=0}
C {ind.sym} 180 -200 0 0 {name=Lbond value=1n m=1}
N 180 -230 180 -260 {lab=supply}
C {lab_pin.sym} 180 -260 3 0 {name=l16 sig_type=std_logic lab=supply}
N 180 -170 180 -140 {lab=vdd}
C {lab_pin.sym} 180 -140 1 0 {name=l17 sig_type=std_logic lab=vdd}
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
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* stab: S-parameters from 0.1 to 20 GHz with the bond wire, then again with Lbond set to 0 H (an ideal supply)
* dec 2136, not dec 400: a decade count whose grid lands on 20 GHz (0.08 ppm short), where dec 400 stops at 19.95 GHz
* Touchstone by wrdata after the option line, in the 2-port order S11 S21 S12 S22: wrs2p prints 7 digits, too few
* for K near 1 when S12 is small
* the option line is echoed without quotes: a double quote would end xschem's value attribute and cut the deck there
* stab.s2p, not $SIGNOFF_DIR/stab.s2p: signoff runs ngspice in that folder but does not give it that variable
* keepopinfo keeps the operating point that each sp solved for itself (plot AC Operating Point); each goes to its
* own record for hayfet.measure.operating_point
.control
option keepopinfo
set numdgt=12
set wr_singlescale
set appendwrite
sp dec 2136 0.1g 20g
echo # Hz S RI R 50 > stab.s2p
wrdata stab.s2p s_1_1 s_2_1 s_1_2 s_2_2
setplot previous
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
alter lbond 0
sp dec 2136 0.1g 20g
echo # Hz S RI R 50 > stab_ideal_supply.s2p
wrdata stab_ideal_supply.s2p s_1_1 s_2_1 s_1_2 s_2_2
setplot previous
echo plot = $curplotname > operating_point_ideal_supply.txt
print all >> operating_point_ideal_supply.txt
.endc"}
