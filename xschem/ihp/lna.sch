v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lna: wideband LNA on IHP SG13G2 (its low-voltage CMOS): common-gate M1 (Ls, Ld1 tuned by Cn1), cascode M2/M3 (Ld2, Cout); M1 biased by a beta multiplier (constant gm), M2 by a VGS/R reference (bounded spread); enable EN} -400 -480 0 0 0.4 0.4 {}
T {sizes: build/ihp/lna_sizes.tcl (python3 -m hayfet.lna.sizing ihp); spirals: the kit's inductor2 (d its inner diameter), modelled by hayfet} -400 -440 0 0 0.3 0.3 {}
T {every size is hayfet(lna.KEY) from hayfet.lna.sizing.leaf_sizes: MOS widths, lengths and fingers; MIM sides; resistor lengths; the spirals' inner diameters} -400 -410 0 0 0.25 0.25 {}
T {input stage} -140 -120 0 0 0.3 0.3 {}
T {cascode gain stage} 460 -330 0 0 0.3 0.3 {}
T {CG reference: beta multiplier (twin Mt K x Mb1); gm(Mb1) = gm1 / N by Rgm (two in parallel); Mb1's gate is M1's; Rsh and Msk lift Mb1's drain toward M1's VDS} 1000 -500 0 0 0.3 0.3 {}
T {CS reference: VGS/R; Ma's VGS across Rvr, Mb2 (in M2's fingers) mirrors M2} 1000 160 0 0 0.3 0.3 {}
T {start-ups: a load that enable turns on, sensed off by the reference's own diode gate; enable low: PMOS gates to VDD, bias nodes to ground} 1000 -540 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=RFOUT sim_pinnumber=2}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=GND sim_pinnumber=4}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=EN sim_pinnumber=5}
C {sg13g2_pr/inductor.sym} -100 0 0 0 {name=Ls
w="tcleval($hayfet(lna.ls.w_um)u)"
s="tcleval($hayfet(lna.ls.s_um)u)"
d="tcleval($hayfet(lna.ls.d_inner_um)u)"
nr_r="tcleval($hayfet(lna.ls.turns))"
device=inductor2
spiceprefix=X
}
N -100 -30 -100 -60 {lab=RFIN}
C {lab_pin.sym} -100 -60 3 0 {name=l1 sig_type=std_logic lab=RFIN}
N -100 30 -100 60 {lab=GND}
C {lab_pin.sym} -100 60 1 0 {name=l2 sig_type=std_logic lab=GND}
N -70 30 -40 30 {lab=GND}
C {lab_pin.sym} -40 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l="tcleval($hayfet(lna.m1.l_um)u)"
w="tcleval($hayfet(lna.m1.unit_w_um)u)"
ng="tcleval($hayfet(lna.m1.unit_fingers))"
m="tcleval($hayfet(lna.m1.units))"
model=sg13_lv_nmos
rfmode=1
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
spiceprefix=X
}
N 120 -30 120 -60 {lab=n1}
C {lab_pin.sym} 120 -60 3 0 {name=l4 sig_type=std_logic lab=n1}
N 80 0 50 0 {lab=g1}
C {lab_pin.sym} 50 0 0 0 {name=l5 sig_type=std_logic lab=g1}
N 120 30 120 60 {lab=RFIN}
C {lab_pin.sym} 120 60 1 0 {name=l6 sig_type=std_logic lab=RFIN}
N 120 0 150 0 {lab=GND}
C {lab_pin.sym} 150 0 0 1 {name=l7 sig_type=std_logic lab=GND}
C {sg13g2_pr/inductor.sym} 300 -250 0 0 {name=Ld1
w="tcleval($hayfet(lna.ld1.w_um)u)"
s="tcleval($hayfet(lna.ld1.s_um)u)"
d="tcleval($hayfet(lna.ld1.d_inner_um)u)"
nr_r="tcleval($hayfet(lna.ld1.turns))"
device=inductor2
spiceprefix=X
}
N 300 -280 300 -310 {lab=vd1}
C {lab_pin.sym} 300 -310 3 0 {name=l8 sig_type=std_logic lab=vd1}
N 300 -220 300 -190 {lab=n1}
C {lab_pin.sym} 300 -190 1 0 {name=l9 sig_type=std_logic lab=n1}
N 330 -220 360 -220 {lab=GND}
C {lab_pin.sym} 360 -220 0 1 {name=l10 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=Cg1
model=cap_cmim
w="tcleval($hayfet(lna.cg1.side_um)u)"
l="tcleval($hayfet(lna.cg1.side_um)u)"
m="tcleval($hayfet(lna.cg1.units))"
spiceprefix=X
}
N -100 270 -100 240 {lab=g1}
C {lab_pin.sym} -100 240 3 0 {name=l11 sig_type=std_logic lab=g1}
N -100 330 -100 360 {lab=GND}
C {lab_pin.sym} -100 360 1 0 {name=l12 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 150 -250 0 0 {name=Cn1
model=cap_cmim
w="tcleval($hayfet(lna.cn1.side_um)u)"
l="tcleval($hayfet(lna.cn1.side_um)u)"
m="tcleval($hayfet(lna.cn1.units))"
spiceprefix=X
}
N 150 -280 150 -310 {lab=n1}
C {lab_pin.sym} 150 -310 3 0 {name=l13 sig_type=std_logic lab=n1}
N 150 -220 150 -190 {lab=GND}
C {lab_pin.sym} 150 -190 1 0 {name=l14 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cc1
model=cap_cmim
w="tcleval($hayfet(lna.cc1.side_um)u)"
l="tcleval($hayfet(lna.cc1.side_um)u)"
m="tcleval($hayfet(lna.cc1.units))"
spiceprefix=X
}
N 300 -30 300 -60 {lab=g2}
C {lab_pin.sym} 300 -60 3 0 {name=l15 sig_type=std_logic lab=g2}
N 300 30 300 60 {lab=n1}
C {lab_pin.sym} 300 60 1 0 {name=l16 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M3
l="tcleval($hayfet(lna.m2.l_um)u)"
w="tcleval($hayfet(lna.m2.unit_w_um)u)"
ng="tcleval($hayfet(lna.m2.unit_fingers))"
m="tcleval($hayfet(lna.m2.units))"
model=sg13_lv_nmos
rfmode=1
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
spiceprefix=X
}
N 520 -180 520 -210 {lab=n2}
C {lab_pin.sym} 520 -210 3 0 {name=l17 sig_type=std_logic lab=n2}
N 480 -150 450 -150 {lab=g3}
C {lab_pin.sym} 450 -150 0 0 {name=l18 sig_type=std_logic lab=g3}
N 520 -120 520 -90 {lab=x}
C {lab_pin.sym} 520 -90 1 0 {name=l19 sig_type=std_logic lab=x}
N 520 -150 550 -150 {lab=GND}
C {lab_pin.sym} 550 -150 0 1 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M2
l="tcleval($hayfet(lna.m2.l_um)u)"
w="tcleval($hayfet(lna.m2.unit_w_um)u)"
ng="tcleval($hayfet(lna.m2.unit_fingers))"
m="tcleval($hayfet(lna.m2.units))"
model=sg13_lv_nmos
rfmode=1
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
spiceprefix=X
}
N 520 120 520 90 {lab=x}
C {lab_pin.sym} 520 90 3 0 {name=l21 sig_type=std_logic lab=x}
N 480 150 450 150 {lab=g2}
C {lab_pin.sym} 450 150 0 0 {name=l22 sig_type=std_logic lab=g2}
N 520 180 520 210 {lab=GND}
C {lab_pin.sym} 520 210 1 0 {name=l23 sig_type=std_logic lab=GND}
N 520 150 550 150 {lab=GND}
C {lab_pin.sym} 550 150 0 1 {name=l24 sig_type=std_logic lab=GND}
C {sg13g2_pr/inductor.sym} 700 -250 0 0 {name=Ld2
w="tcleval($hayfet(lna.ld2.w_um)u)"
s="tcleval($hayfet(lna.ld2.s_um)u)"
d="tcleval($hayfet(lna.ld2.d_inner_um)u)"
nr_r="tcleval($hayfet(lna.ld2.turns))"
device=inductor2
spiceprefix=X
}
N 700 -280 700 -310 {lab=vd2}
C {lab_pin.sym} 700 -310 3 0 {name=l25 sig_type=std_logic lab=vd2}
N 700 -220 700 -190 {lab=n2}
C {lab_pin.sym} 700 -190 1 0 {name=l26 sig_type=std_logic lab=n2}
N 730 -220 760 -220 {lab=GND}
C {lab_pin.sym} 760 -220 0 1 {name=l27 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cout
model=cap_cmim
w="tcleval($hayfet(lna.cout.side_um)u)"
l="tcleval($hayfet(lna.cout.side_um)u)"
m="tcleval($hayfet(lna.cout.units))"
spiceprefix=X
}
N 700 -30 700 -60 {lab=RFOUT}
C {lab_pin.sym} 700 -60 3 0 {name=l28 sig_type=std_logic lab=RFOUT}
N 700 30 700 60 {lab=n2}
C {lab_pin.sym} 700 60 1 0 {name=l29 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rb2
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rb2.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rb2.ohm))"
}
N 300 270 300 240 {lab=vb2}
C {lab_pin.sym} 300 240 3 0 {name=l30 sig_type=std_logic lab=vb2}
N 300 330 300 360 {lab=g2}
C {lab_pin.sym} 300 360 1 0 {name=l31 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=Cb2
model=cap_cmim
w="tcleval($hayfet(lna.cb2.side_um)u)"
l="tcleval($hayfet(lna.cb2.side_um)u)"
m="tcleval($hayfet(lna.cb2.units))"
spiceprefix=X
}
N 700 270 700 240 {lab=vb2}
C {lab_pin.sym} 700 240 3 0 {name=l32 sig_type=std_logic lab=vb2}
N 700 330 700 360 {lab=GND}
C {lab_pin.sym} 700 360 1 0 {name=l33 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=Minvp
l="tcleval($hayfet(lna.logic_p.l_um)u)"
w="tcleval($hayfet(lna.logic_p.w_um)u)"
ng="tcleval($hayfet(lna.logic_p.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -670 1020 -640 {lab=enb}
C {lab_pin.sym} 1020 -640 1 0 {name=l34 sig_type=std_logic lab=enb}
N 980 -700 950 -700 {lab=EN}
C {lab_pin.sym} 950 -700 0 0 {name=l35 sig_type=std_logic lab=EN}
N 1020 -730 1020 -760 {lab=VDD}
C {lab_pin.sym} 1020 -760 3 0 {name=l36 sig_type=std_logic lab=VDD}
N 1020 -700 1050 -700 {lab=VDD}
C {lab_pin.sym} 1050 -700 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=Minvn
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -630 1020 -660 {lab=enb}
C {lab_pin.sym} 1020 -660 3 0 {name=l38 sig_type=std_logic lab=enb}
N 980 -600 950 -600 {lab=EN}
C {lab_pin.sym} 950 -600 0 0 {name=l39 sig_type=std_logic lab=EN}
N 1020 -570 1020 -540 {lab=GND}
C {lab_pin.sym} 1020 -540 1 0 {name=l40 sig_type=std_logic lab=GND}
N 1020 -600 1050 -600 {lab=GND}
C {lab_pin.sym} 1050 -600 0 1 {name=l41 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=Mp1
l="tcleval($hayfet(lna.mp_cg.l_um)u)"
w="tcleval($hayfet(lna.mp_cg.w_um)u)"
ng="tcleval($hayfet(lna.mp_cg.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -320 1020 -290 {lab=vp1}
C {lab_pin.sym} 1020 -290 1 0 {name=l42 sig_type=std_logic lab=vp1}
N 980 -350 950 -350 {lab=vp1}
C {lab_pin.sym} 950 -350 0 0 {name=l43 sig_type=std_logic lab=vp1}
N 1020 -380 1020 -410 {lab=VDD}
C {lab_pin.sym} 1020 -410 3 0 {name=l44 sig_type=std_logic lab=VDD}
N 1020 -350 1050 -350 {lab=VDD}
C {lab_pin.sym} 1050 -350 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=Mp2
l="tcleval($hayfet(lna.mp_cg.l_um)u)"
w="tcleval($hayfet(lna.mp_cg.w_um)u)"
ng="tcleval($hayfet(lna.mp_cg.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -320 1220 -290 {lab=d1}
C {lab_pin.sym} 1220 -290 1 0 {name=l46 sig_type=std_logic lab=d1}
N 1180 -350 1150 -350 {lab=vp1}
C {lab_pin.sym} 1150 -350 0 0 {name=l47 sig_type=std_logic lab=vp1}
N 1220 -380 1220 -410 {lab=VDD}
C {lab_pin.sym} 1220 -410 3 0 {name=l48 sig_type=std_logic lab=VDD}
N 1220 -350 1250 -350 {lab=VDD}
C {lab_pin.sym} 1250 -350 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mt
l="tcleval($hayfet(lna.mt.l_um)u)"
w="tcleval($hayfet(lna.mt.w_um)u)"
ng="tcleval($hayfet(lna.mt.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -230 1020 -260 {lab=vp1}
C {lab_pin.sym} 1020 -260 3 0 {name=l50 sig_type=std_logic lab=vp1}
N 980 -200 950 -200 {lab=g1}
C {lab_pin.sym} 950 -200 0 0 {name=l51 sig_type=std_logic lab=g1}
N 1020 -170 1020 -140 {lab=vr}
C {lab_pin.sym} 1020 -140 1 0 {name=l52 sig_type=std_logic lab=vr}
N 1020 -200 1050 -200 {lab=GND}
C {lab_pin.sym} 1050 -200 0 1 {name=l53 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mb1
l="tcleval($hayfet(lna.mb1.l_um)u)"
w="tcleval($hayfet(lna.mb1.w_um)u)"
ng="tcleval($hayfet(lna.mb1.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -230 1220 -260 {lab=d1}
C {lab_pin.sym} 1220 -260 3 0 {name=l54 sig_type=std_logic lab=d1}
N 1180 -200 1150 -200 {lab=g1}
C {lab_pin.sym} 1150 -200 0 0 {name=l55 sig_type=std_logic lab=g1}
N 1220 -170 1220 -140 {lab=s1}
C {lab_pin.sym} 1220 -140 1 0 {name=l56 sig_type=std_logic lab=s1}
N 1220 -200 1250 -200 {lab=GND}
C {lab_pin.sym} 1250 -200 0 1 {name=l57 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1200 -50 0 0 {name=Rsh
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rsh.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsh.ohm))"
}
N 1200 -80 1200 -110 {lab=d1}
C {lab_pin.sym} 1200 -110 3 0 {name=l58 sig_type=std_logic lab=d1}
N 1200 -20 1200 10 {lab=g1}
C {lab_pin.sym} 1200 10 1 0 {name=l59 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=Msk
l="tcleval($hayfet(lna.msk.l_um)u)"
w="tcleval($hayfet(lna.msk.w_um)u)"
ng="tcleval($hayfet(lna.msk.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -80 1420 -110 {lab=g1}
C {lab_pin.sym} 1420 -110 3 0 {name=l60 sig_type=std_logic lab=g1}
N 1380 -50 1350 -50 {lab=g1}
C {lab_pin.sym} 1350 -50 0 0 {name=l61 sig_type=std_logic lab=g1}
N 1420 -20 1420 10 {lab=s1}
C {lab_pin.sym} 1420 10 1 0 {name=l62 sig_type=std_logic lab=s1}
N 1420 -50 1450 -50 {lab=GND}
C {lab_pin.sym} 1450 -50 0 1 {name=l63 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1000 -50 0 0 {name=Rgm
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rgm.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rgm.ohm))"
}
N 1000 -80 1000 -110 {lab=vr}
C {lab_pin.sym} 1000 -110 3 0 {name=l64 sig_type=std_logic lab=vr}
N 1000 -20 1000 10 {lab=vq}
C {lab_pin.sym} 1000 10 1 0 {name=l65 sig_type=std_logic lab=vq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=Msw1
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -320 1420 -290 {lab=vp1}
C {lab_pin.sym} 1420 -290 1 0 {name=l66 sig_type=std_logic lab=vp1}
N 1380 -350 1350 -350 {lab=EN}
C {lab_pin.sym} 1350 -350 0 0 {name=l67 sig_type=std_logic lab=EN}
N 1420 -380 1420 -410 {lab=VDD}
C {lab_pin.sym} 1420 -410 3 0 {name=l68 sig_type=std_logic lab=VDD}
N 1420 -350 1450 -350 {lab=VDD}
C {lab_pin.sym} 1450 -350 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Mpd1
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -230 1420 -260 {lab=g1}
C {lab_pin.sym} 1420 -260 3 0 {name=l70 sig_type=std_logic lab=g1}
N 1380 -200 1350 -200 {lab=enb}
C {lab_pin.sym} 1350 -200 0 0 {name=l71 sig_type=std_logic lab=enb}
N 1420 -170 1420 -140 {lab=GND}
C {lab_pin.sym} 1420 -140 1 0 {name=l72 sig_type=std_logic lab=GND}
N 1420 -200 1450 -200 {lab=GND}
C {lab_pin.sym} 1450 -200 0 1 {name=l73 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=Mst1
l="tcleval($hayfet(lna.startup_p.l_um)u)"
w="tcleval($hayfet(lna.startup_p.w_um)u)"
ng="tcleval($hayfet(lna.startup_p.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -320 1620 -290 {lab=st1}
C {lab_pin.sym} 1620 -290 1 0 {name=l74 sig_type=std_logic lab=st1}
N 1580 -350 1550 -350 {lab=enb}
C {lab_pin.sym} 1550 -350 0 0 {name=l75 sig_type=std_logic lab=enb}
N 1620 -380 1620 -410 {lab=VDD}
C {lab_pin.sym} 1620 -410 3 0 {name=l76 sig_type=std_logic lab=VDD}
N 1620 -350 1650 -350 {lab=VDD}
C {lab_pin.sym} 1650 -350 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Msn1
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -230 1620 -260 {lab=st1}
C {lab_pin.sym} 1620 -260 3 0 {name=l78 sig_type=std_logic lab=st1}
N 1580 -200 1550 -200 {lab=g1}
C {lab_pin.sym} 1550 -200 0 0 {name=l79 sig_type=std_logic lab=g1}
N 1620 -170 1620 -140 {lab=GND}
C {lab_pin.sym} 1620 -140 1 0 {name=l80 sig_type=std_logic lab=GND}
N 1620 -200 1650 -200 {lab=GND}
C {lab_pin.sym} 1650 -200 0 1 {name=l81 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Msi1
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -230 1820 -260 {lab=vp1}
C {lab_pin.sym} 1820 -260 3 0 {name=l82 sig_type=std_logic lab=vp1}
N 1780 -200 1750 -200 {lab=st1}
C {lab_pin.sym} 1750 -200 0 0 {name=l83 sig_type=std_logic lab=st1}
N 1820 -170 1820 -140 {lab=GND}
C {lab_pin.sym} 1820 -140 1 0 {name=l84 sig_type=std_logic lab=GND}
N 1820 -200 1850 -200 {lab=GND}
C {lab_pin.sym} 1850 -200 0 1 {name=l85 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=Mspd1
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -380 1820 -410 {lab=st1}
C {lab_pin.sym} 1820 -410 3 0 {name=l86 sig_type=std_logic lab=st1}
N 1780 -350 1750 -350 {lab=enb}
C {lab_pin.sym} 1750 -350 0 0 {name=l87 sig_type=std_logic lab=enb}
N 1820 -320 1820 -290 {lab=GND}
C {lab_pin.sym} 1820 -290 1 0 {name=l88 sig_type=std_logic lab=GND}
N 1820 -350 1850 -350 {lab=GND}
C {lab_pin.sym} 1850 -350 0 1 {name=l89 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=Mp3
l="tcleval($hayfet(lna.mp3.l_um)u)"
w="tcleval($hayfet(lna.mp3.w_um)u)"
ng="tcleval($hayfet(lna.mp3.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 280 1020 310 {lab=vp2}
C {lab_pin.sym} 1020 310 1 0 {name=l90 sig_type=std_logic lab=vp2}
N 980 250 950 250 {lab=vp2}
C {lab_pin.sym} 950 250 0 0 {name=l91 sig_type=std_logic lab=vp2}
N 1020 220 1020 190 {lab=VDD}
C {lab_pin.sym} 1020 190 3 0 {name=l92 sig_type=std_logic lab=VDD}
N 1020 250 1050 250 {lab=VDD}
C {lab_pin.sym} 1050 250 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mp4
l="tcleval($hayfet(lna.mp_core.l_um)u)"
w="tcleval($hayfet(lna.mp_core.w_um)u)"
ng="tcleval($hayfet(lna.mp_core.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 280 1220 310 {lab=vb2}
C {lab_pin.sym} 1220 310 1 0 {name=l94 sig_type=std_logic lab=vb2}
N 1180 250 1150 250 {lab=vp2}
C {lab_pin.sym} 1150 250 0 0 {name=l95 sig_type=std_logic lab=vp2}
N 1220 220 1220 190 {lab=VDD}
C {lab_pin.sym} 1220 190 3 0 {name=l96 sig_type=std_logic lab=VDD}
N 1220 250 1250 250 {lab=VDD}
C {lab_pin.sym} 1250 250 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=Mp5
l="tcleval($hayfet(lna.mp_core.l_um)u)"
w="tcleval($hayfet(lna.mp_core.w_um)u)"
ng="tcleval($hayfet(lna.mp_core.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 280 1420 310 {lab=vr2}
C {lab_pin.sym} 1420 310 1 0 {name=l98 sig_type=std_logic lab=vr2}
N 1380 250 1350 250 {lab=vp2}
C {lab_pin.sym} 1350 250 0 0 {name=l99 sig_type=std_logic lab=vp2}
N 1420 220 1420 190 {lab=VDD}
C {lab_pin.sym} 1420 190 3 0 {name=l100 sig_type=std_logic lab=VDD}
N 1420 250 1450 250 {lab=VDD}
C {lab_pin.sym} 1450 250 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mb2
l="tcleval($hayfet(lna.mb2.l_um)u)"
w="tcleval($hayfet(lna.mb2.w_um)u)"
ng="tcleval($hayfet(lna.mb2.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 370 1020 340 {lab=vp2}
C {lab_pin.sym} 1020 340 3 0 {name=l102 sig_type=std_logic lab=vp2}
N 980 400 950 400 {lab=vb2}
C {lab_pin.sym} 950 400 0 0 {name=l103 sig_type=std_logic lab=vb2}
N 1020 430 1020 460 {lab=GND}
C {lab_pin.sym} 1020 460 1 0 {name=l104 sig_type=std_logic lab=GND}
N 1020 400 1050 400 {lab=GND}
C {lab_pin.sym} 1050 400 0 1 {name=l105 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Ma
l="tcleval($hayfet(lna.ma.l_um)u)"
w="tcleval($hayfet(lna.ma.w_um)u)"
ng="tcleval($hayfet(lna.ma.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 370 1220 340 {lab=vb2}
C {lab_pin.sym} 1220 340 3 0 {name=l106 sig_type=std_logic lab=vb2}
N 1180 400 1150 400 {lab=vr2}
C {lab_pin.sym} 1150 400 0 0 {name=l107 sig_type=std_logic lab=vr2}
N 1220 430 1220 460 {lab=GND}
C {lab_pin.sym} 1220 460 1 0 {name=l108 sig_type=std_logic lab=GND}
N 1220 400 1250 400 {lab=GND}
C {lab_pin.sym} 1250 400 0 1 {name=l109 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=Rvr
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rvr.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rvr.ohm))"
}
N 1400 370 1400 340 {lab=vr2}
C {lab_pin.sym} 1400 340 3 0 {name=l110 sig_type=std_logic lab=vr2}
N 1400 430 1400 460 {lab=GND}
C {lab_pin.sym} 1400 460 1 0 {name=l111 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=Msw2
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 280 1620 310 {lab=vp2}
C {lab_pin.sym} 1620 310 1 0 {name=l112 sig_type=std_logic lab=vp2}
N 1580 250 1550 250 {lab=EN}
C {lab_pin.sym} 1550 250 0 0 {name=l113 sig_type=std_logic lab=EN}
N 1620 220 1620 190 {lab=VDD}
C {lab_pin.sym} 1620 190 3 0 {name=l114 sig_type=std_logic lab=VDD}
N 1620 250 1650 250 {lab=VDD}
C {lab_pin.sym} 1650 250 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mpd2
l="tcleval($hayfet(lna.logic_n.l_um)u)"
w="tcleval($hayfet(lna.logic_n.w_um)u)"
ng="tcleval($hayfet(lna.logic_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 370 1620 340 {lab=vb2}
C {lab_pin.sym} 1620 340 3 0 {name=l116 sig_type=std_logic lab=vb2}
N 1580 400 1550 400 {lab=enb}
C {lab_pin.sym} 1550 400 0 0 {name=l117 sig_type=std_logic lab=enb}
N 1620 430 1620 460 {lab=GND}
C {lab_pin.sym} 1620 460 1 0 {name=l118 sig_type=std_logic lab=GND}
N 1620 400 1650 400 {lab=GND}
C {lab_pin.sym} 1650 400 0 1 {name=l119 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 800 -50 0 0 {name=Rgm2
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rgm.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rgm.ohm))"
}
N 800 -80 800 -110 {lab=vr}
C {lab_pin.sym} 800 -110 3 0 {name=l200 sig_type=std_logic lab=vr}
N 800 -20 800 10 {lab=vq}
C {lab_pin.sym} 800 10 1 0 {name=l201 sig_type=std_logic lab=vq}
T {Rld1 across Ld1: lowers the tank's Q, so that M1 passes less of its swing to RFIN} 380 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 450 -250 0 0 {name=Rld1
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rld1.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rld1.ohm))"
spice_ignore="tcleval($hayfet(lna.rld1.ignore))"
lvs_ignore="tcleval($hayfet(lna.rld1.ignore))"
}
N 450 -280 450 -310 {lab=vd1}
C {lab_pin.sym} 450 -310 3 0 {name=l202 sig_type=std_logic lab=vd1}
N 450 -220 450 -190 {lab=n1}
C {lab_pin.sym} 450 -190 1 0 {name=l203 sig_type=std_logic lab=n1}
T {Rsb under Mb1 and Msk and under Rgm: each drops at the reference current what Ls drops at M1, so Mb1 has M1 gate and body voltages} 900 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 150 0 0 {name=Rsb1a
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 900 120 900 90 {lab=s1}
C {lab_pin.sym} 900 90 3 0 {name=l300 sig_type=std_logic lab=s1}
N 900 180 900 210 {lab=GND}
C {lab_pin.sym} 900 210 1 0 {name=l301 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1000 150 0 0 {name=Rsb1b
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1000 120 1000 90 {lab=s1}
C {lab_pin.sym} 1000 90 3 0 {name=l302 sig_type=std_logic lab=s1}
N 1000 180 1000 210 {lab=GND}
C {lab_pin.sym} 1000 210 1 0 {name=l303 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1100 150 0 0 {name=Rsb1c
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1100 120 1100 90 {lab=s1}
C {lab_pin.sym} 1100 90 3 0 {name=l304 sig_type=std_logic lab=s1}
N 1100 180 1100 210 {lab=GND}
C {lab_pin.sym} 1100 210 1 0 {name=l305 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=Rsb1d
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1200 120 1200 90 {lab=s1}
C {lab_pin.sym} 1200 90 3 0 {name=l306 sig_type=std_logic lab=s1}
N 1200 180 1200 210 {lab=GND}
C {lab_pin.sym} 1200 210 1 0 {name=l307 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=Rsb2a
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 900 270 900 240 {lab=vq}
C {lab_pin.sym} 900 240 3 0 {name=l308 sig_type=std_logic lab=vq}
N 900 330 900 360 {lab=GND}
C {lab_pin.sym} 900 360 1 0 {name=l309 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rsb2b
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1000 270 1000 240 {lab=vq}
C {lab_pin.sym} 1000 240 3 0 {name=l310 sig_type=std_logic lab=vq}
N 1000 330 1000 360 {lab=GND}
C {lab_pin.sym} 1000 360 1 0 {name=l311 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=Rsb2c
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1100 270 1100 240 {lab=vq}
C {lab_pin.sym} 1100 240 3 0 {name=l312 sig_type=std_logic lab=vq}
N 1100 330 1100 360 {lab=GND}
C {lab_pin.sym} 1100 360 1 0 {name=l313 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rsb2d
w="tcleval($hayfet(lna.rsb.w_um)u)"
l="tcleval($hayfet(lna.rsb.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rsb.each_ohm))"
}
N 1200 270 1200 240 {lab=vq}
C {lab_pin.sym} 1200 240 3 0 {name=l314 sig_type=std_logic lab=vq}
N 1200 330 1200 360 {lab=GND}
C {lab_pin.sym} 1200 360 1 0 {name=l315 sig_type=std_logic lab=GND}
T {CS start-up: a weak NMOS load on enable pulls st2 low, so Msi2 feeds vb2 from VDD until the mirror's own gate vp2 falls and Msn2 pulls st2 back up} 1750 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mst2
l="tcleval($hayfet(lna.startup_n.l_um)u)"
w="tcleval($hayfet(lna.startup_n.w_um)u)"
ng="tcleval($hayfet(lna.startup_n.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 370 1820 340 {lab=st2}
C {lab_pin.sym} 1820 340 3 0 {name=l400 sig_type=std_logic lab=st2}
N 1780 400 1750 400 {lab=EN}
C {lab_pin.sym} 1750 400 0 0 {name=l401 sig_type=std_logic lab=EN}
N 1820 430 1820 460 {lab=GND}
C {lab_pin.sym} 1820 460 1 0 {name=l402 sig_type=std_logic lab=GND}
N 1820 400 1850 400 {lab=GND}
C {lab_pin.sym} 1850 400 0 1 {name=l403 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Msn2
l="tcleval($hayfet(lna.cs_sense.l_um)u)"
w="tcleval($hayfet(lna.cs_sense.w_um)u)"
ng="tcleval($hayfet(lna.cs_sense.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 220 1820 190 {lab=VDD}
C {lab_pin.sym} 1820 190 3 0 {name=l404 sig_type=std_logic lab=VDD}
N 1780 250 1750 250 {lab=vp2}
C {lab_pin.sym} 1750 250 0 0 {name=l405 sig_type=std_logic lab=vp2}
N 1820 280 1820 310 {lab=st2}
C {lab_pin.sym} 1820 310 1 0 {name=l406 sig_type=std_logic lab=st2}
N 1820 250 1850 250 {lab=VDD}
C {lab_pin.sym} 1850 250 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=Msi2
l="tcleval($hayfet(lna.inject_p.l_um)u)"
w="tcleval($hayfet(lna.inject_p.w_um)u)"
ng="tcleval($hayfet(lna.inject_p.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 220 2020 190 {lab=VDD}
C {lab_pin.sym} 2020 190 3 0 {name=l408 sig_type=std_logic lab=VDD}
N 1980 250 1950 250 {lab=st2}
C {lab_pin.sym} 1950 250 0 0 {name=l409 sig_type=std_logic lab=st2}
N 2020 280 2020 310 {lab=vb2}
C {lab_pin.sym} 2020 310 1 0 {name=l410 sig_type=std_logic lab=vb2}
N 2020 250 2050 250 {lab=VDD}
C {lab_pin.sym} 2050 250 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=Mspd2
l="tcleval($hayfet(lna.logic_p.l_um)u)"
w="tcleval($hayfet(lna.logic_p.w_um)u)"
ng="tcleval($hayfet(lna.logic_p.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 2220 220 2220 190 {lab=VDD}
C {lab_pin.sym} 2220 190 3 0 {name=l412 sig_type=std_logic lab=VDD}
N 2180 250 2150 250 {lab=EN}
C {lab_pin.sym} 2150 250 0 0 {name=l413 sig_type=std_logic lab=EN}
N 2220 280 2220 310 {lab=st2}
C {lab_pin.sym} 2220 310 1 0 {name=l414 sig_type=std_logic lab=st2}
N 2220 250 2250 250 {lab=VDD}
C {lab_pin.sym} 2250 250 0 1 {name=l415 sig_type=std_logic lab=VDD}
T {Mcl: off at the operating point (d1 - g1 under its threshold); while the mirror slews it carries Mp2's current straight to g1, past Rsh} 1150 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=Mcl
l="tcleval($hayfet(lna.clamp.l_um)u)"
w="tcleval($hayfet(lna.clamp.w_um)u)"
ng="tcleval($hayfet(lna.clamp.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 -530 1320 -560 {lab=d1}
C {lab_pin.sym} 1320 -560 3 0 {name=l416 sig_type=std_logic lab=d1}
N 1280 -500 1250 -500 {lab=d1}
C {lab_pin.sym} 1250 -500 0 0 {name=l417 sig_type=std_logic lab=d1}
N 1320 -470 1320 -440 {lab=g1}
C {lab_pin.sym} 1320 -440 1 0 {name=l418 sig_type=std_logic lab=g1}
N 1320 -500 1350 -500 {lab=GND}
C {lab_pin.sym} 1350 -500 0 1 {name=l419 sig_type=std_logic lab=GND}
T {supply: a damped MIM array on VDD, an RC feed to each stage's spiral, M3's gate held by Cg3 at M3} -400 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 700 0 0 {name=Cdec
model=cap_cmim
w="tcleval($hayfet(lna.cdec.side_um)u)"
l="tcleval($hayfet(lna.cdec.side_um)u)"
m="tcleval($hayfet(lna.cdec.units))"
spiceprefix=X
}
N -300 670 -300 640 {lab=VDD}
C {lab_pin.sym} -300 640 3 0 {name=l500 sig_type=std_logic lab=VDD}
N -300 730 -300 760 {lab=vdec}
C {lab_pin.sym} -300 760 1 0 {name=l501 sig_type=std_logic lab=vdec}
C {sg13g2_pr/rppd.sym} -300 850 0 0 {name=Rdec
w="tcleval($hayfet(lna.rdec.w_um)u)"
l="tcleval($hayfet(lna.rdec.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rdec.ohm))"
}
N -300 820 -300 790 {lab=vdec}
C {lab_pin.sym} -300 790 3 0 {name=l502 sig_type=std_logic lab=vdec}
N -300 880 -300 910 {lab=GND}
C {lab_pin.sym} -300 910 1 0 {name=l503 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} -100 700 0 0 {name=Rvd1
w="tcleval($hayfet(lna.rvd.w_um)u)"
l="tcleval($hayfet(lna.rvd.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rvd.ohm))"
}
N -100 670 -100 640 {lab=VDD}
C {lab_pin.sym} -100 640 3 0 {name=l504 sig_type=std_logic lab=VDD}
N -100 730 -100 760 {lab=vd1}
C {lab_pin.sym} -100 760 1 0 {name=l505 sig_type=std_logic lab=vd1}
C {sg13g2_pr/cap_cmim.sym} -100 850 0 0 {name=Cvd1
model=cap_cmim
w="tcleval($hayfet(lna.cvd.side_um)u)"
l="tcleval($hayfet(lna.cvd.side_um)u)"
m="tcleval($hayfet(lna.cvd.units))"
spiceprefix=X
}
N -100 820 -100 790 {lab=vd1}
C {lab_pin.sym} -100 790 3 0 {name=l506 sig_type=std_logic lab=vd1}
N -100 880 -100 910 {lab=GND}
C {lab_pin.sym} -100 910 1 0 {name=l507 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=Rvd2
w="tcleval($hayfet(lna.rvd.w_um)u)"
l="tcleval($hayfet(lna.rvd.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rvd.ohm))"
}
N 100 670 100 640 {lab=VDD}
C {lab_pin.sym} 100 640 3 0 {name=l508 sig_type=std_logic lab=VDD}
N 100 730 100 760 {lab=vd2}
C {lab_pin.sym} 100 760 1 0 {name=l509 sig_type=std_logic lab=vd2}
C {sg13g2_pr/cap_cmim.sym} 100 850 0 0 {name=Cvd2
model=cap_cmim
w="tcleval($hayfet(lna.cvd.side_um)u)"
l="tcleval($hayfet(lna.cvd.side_um)u)"
m="tcleval($hayfet(lna.cvd.units))"
spiceprefix=X
}
N 100 820 100 790 {lab=vd2}
C {lab_pin.sym} 100 790 3 0 {name=l510 sig_type=std_logic lab=vd2}
N 100 880 100 910 {lab=GND}
C {lab_pin.sym} 100 910 1 0 {name=l511 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=Rg3
w="tcleval($hayfet(lna.res.w_um)u)"
l="tcleval($hayfet(lna.rg3.l_um)u)"
model=rppd
body=GND
spiceprefix=X
value="tcleval($hayfet(lna.rg3.ohm))"
}
N 300 670 300 640 {lab=VDD}
C {lab_pin.sym} 300 640 3 0 {name=l512 sig_type=std_logic lab=VDD}
N 300 730 300 760 {lab=g3}
C {lab_pin.sym} 300 760 1 0 {name=l513 sig_type=std_logic lab=g3}
C {sg13g2_pr/cap_cmim.sym} 300 850 0 0 {name=Cg3
model=cap_cmim
w="tcleval($hayfet(lna.cg3.side_um)u)"
l="tcleval($hayfet(lna.cg3.side_um)u)"
m="tcleval($hayfet(lna.cg3.units))"
spiceprefix=X
}
N 300 820 300 790 {lab=g3}
C {lab_pin.sym} 300 790 3 0 {name=l515 sig_type=std_logic lab=g3}
N 300 880 300 910 {lab=GND}
C {lab_pin.sym} 300 910 1 0 {name=l516 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=Msi2b
l="tcleval($hayfet(lna.inject_g2.l_um)u)"
w="tcleval($hayfet(lna.inject_g2.w_um)u)"
ng="tcleval($hayfet(lna.inject_g2.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 220 2420 190 {lab=VDD}
C {lab_pin.sym} 2420 190 3 0 {name=l520 sig_type=std_logic lab=VDD}
N 2380 250 2350 250 {lab=st2}
C {lab_pin.sym} 2350 250 0 0 {name=l521 sig_type=std_logic lab=st2}
N 2420 280 2420 310 {lab=g2}
C {lab_pin.sym} 2420 310 1 0 {name=l522 sig_type=std_logic lab=g2}
N 2420 250 2450 250 {lab=VDD}
C {lab_pin.sym} 2450 250 0 1 {name=l523 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=Mpx
l="tcleval($hayfet(lna.mpx.l_um)u)"
w="tcleval($hayfet(lna.mpx.w_um)u)"
ng="tcleval($hayfet(lna.mpx.fingers))"
model=sg13_lv_pmos
spiceprefix=X
spice_ignore="tcleval($hayfet(lna.mpx.ignore))"
lvs_ignore="tcleval($hayfet(lna.mpx.ignore))"
}
N 2620 280 2620 310 {lab=vp2}
C {lab_pin.sym} 2620 310 1 0 {name=l524 sig_type=std_logic lab=vp2}
N 2580 250 2550 250 {lab=vp1}
C {lab_pin.sym} 2550 250 0 0 {name=l525 sig_type=std_logic lab=vp1}
N 2620 220 2620 190 {lab=VDD}
C {lab_pin.sym} 2620 190 3 0 {name=l526 sig_type=std_logic lab=VDD}
N 2620 250 2650 250 {lab=VDD}
C {lab_pin.sym} 2650 250 0 1 {name=l527 sig_type=std_logic lab=VDD}
