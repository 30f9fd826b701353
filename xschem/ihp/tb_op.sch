v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_op: supply current of lna, enabled, ports terminated in 50 ohm (prints idd_ma; post: hayfet.measure.operating_point)} -300 -330 0 0 0.4 0.4 {}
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
C {res.sym} -250 150 0 0 {name=Rin value=50 m=1}
N -250 120 -250 90 {lab=in}
C {lab_pin.sym} -250 90 3 0 {name=l10 sig_type=std_logic lab=in}
N -250 180 -250 210 {lab=0}
C {lab_pin.sym} -250 210 1 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} 250 150 0 0 {name=Rout value=50 m=1}
N 250 120 250 90 {lab=out}
C {lab_pin.sym} 250 90 3 0 {name=l12 sig_type=std_logic lab=out}
N 250 180 250 210 {lab=0}
C {lab_pin.sym} 250 210 1 0 {name=l13 sig_type=std_logic lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* op: the supply current with the enable high, bias included; the bias nodes and the cascode node for the log
* whole solution for hayfet.measure.operating_point
.control
op
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
let idd_ma = -1000 * i(vdd)
let vg1_v = v(xdut.g1)
let vb2_v = v(xdut.vb2)
let vr_v = v(xdut.vr)
let vx_v = v(xdut.x)
print idd_ma
print vg1_v
print vb2_v
print vr_v
print vx_v
* M1 by its schematic name: signoff renumbers devices only in an extracted netlist
let gm1_ms = 1000 * @n.xdut.xmm1.nsg13_lv_nmos[gm]
print gm1_ms > m1_op.txt
.endc"}
