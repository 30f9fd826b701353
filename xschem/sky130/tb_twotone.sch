v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_twotone: two-tone IIP3 of lna, 4.025 and 4.075 GHz from a 50-ohm source into a 50-ohm load (post: hayfet.measure.operating_point, then hayfet.measure.iip3)} -300 -330 0 0 0.4 0.4 {}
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
C {vsource.sym} -350 150 0 0 {name=V1 value="dc 0 sin(0 \{a_v\} 4.025g)"}
N -350 120 -350 90 {lab=src1}
C {lab_pin.sym} -350 90 3 0 {name=l10 sig_type=std_logic lab=src1}
N -350 180 -350 210 {lab=0}
C {lab_pin.sym} -350 210 1 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -350 -40 0 0 {name=V2 value="dc 0 sin(0 \{a_v\} 4.075g)"}
N -350 -70 -350 -100 {lab=src}
C {lab_pin.sym} -350 -100 3 0 {name=l12 sig_type=std_logic lab=src}
N -350 -10 -350 20 {lab=src1}
C {lab_pin.sym} -350 20 1 0 {name=l13 sig_type=std_logic lab=src1}
C {res.sym} -220 -40 0 0 {name=Rsrc value=50 m=1}
N -220 -70 -220 -100 {lab=src}
C {lab_pin.sym} -220 -100 3 0 {name=l14 sig_type=std_logic lab=src}
N -220 -10 -220 20 {lab=in}
C {lab_pin.sym} -220 20 1 0 {name=l15 sig_type=std_logic lab=in}
C {res.sym} 250 150 0 0 {name=Rload value=50 m=1}
N 250 120 250 90 {lab=out}
C {lab_pin.sym} 250 90 3 0 {name=l16 sig_type=std_logic lab=out}
N 250 180 250 210 {lab=0}
C {lab_pin.sym} 250 210 1 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="* tones on odd multiples of 25 MHz: the 40 ns window holds whole periods of both and of 2f1 - f2 and 2f2 - f1, and
* its bins on the 50 MHz grid carry no product, so hayfet.measure.iip3 reads the numerical floor there
* a_v is each tone's EMF amplitude, sqrt(8 x 50 ohm x P): 11.2468 mV for -35 dBm available, then 20 mV for -30 dBm
* 1 ps steps, 81 a period at 3 x 4.125 GHz; half the step moves the lower level's IIP3 by 0.04 dB at tt on both kits
* the window starts at 20 ns: a run starts from its own operating point, so only the tanks (under 1 ns) and the bias
* nets' answer to the rectified tones settle, the slowest Rsh with Cg1 (10 ns on SKY130, 4.4 ns on IHP); windows from
* 10 to 60 ns read the same IIP3 within 0.01 dB at ss_hot on both kits
* the first row of each transient is the operating point it solved; it goes to operating_point.txt and
* operating_point_2.txt for hayfet.measure.operating_point
* files in ngspice's folder, not $SIGNOFF_DIR: signoff runs ngspice in that folder but does not give it that variable
.param a_v=11.2468m
.control
set wr_vecnames

tran 1p 60n 0 1p
set run = $curplot
let cut-tstart = -1
let cut-tstop = 0
cutout
echo plot = $curplotname > operating_point.txt
print all >> operating_point.txt
setplot $run
linearize v(src) v(out)
let cut-tstart = 20n - 0.5p
let cut-tstop = 60n - 0.5p
cutout
wrdata twotone_1.txt v(src) v(out)

alterparam a_v=20m
reset
tran 1p 60n 0 1p
set run = $curplot
let cut-tstart = -1
let cut-tstop = 0
cutout
echo plot = $curplotname > operating_point_2.txt
print all >> operating_point_2.txt
setplot $run
linearize v(src) v(out)
let cut-tstart = 20n - 0.5p
let cut-tstop = 60n - 0.5p
cutout
wrdata twotone_2.txt v(src) v(out)
.endc"}
