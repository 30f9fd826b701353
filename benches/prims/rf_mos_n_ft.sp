* rf_mos_n: transit frequency fT (|h21| = 1) at the LNA's common-gate current, 2.5 mA
* Prints ft_ghz, gm_ms (at 10 MHz), vgs_v; id_ma shows the forced current. Ports of rf_mos_n: D G S B.
.param id_a = 2.5m

Vsupply vdd 0 {vdd}
* Drain held at the supply, as the CG stage's (Ld1 to VDD, Ls to ground); this source is the drain's AC short.
Vdrain d 0 {vdd}
Xdut d g 0 0 rf_mos_n

* Current-forcing bias: nx integrates Iref - Id on 1 Meg, so Id = 2.5 mA less VGS/1 Meg at every corner; 1 F grounds nx at AC.
Iref 0 nx {id_a}
Fsense 0 nx Vdrain 1
Rservo nx 0 1meg
Cservo nx 0 1
* Diodes keep nx within -0.6 V and vdd + 0.6 V, so Newton can't settle where the gate's model breaks down.
Dservo_lo 0 nx dservo
Dservo_hi nx vdd dservo
.model dservo d
* 100 H feeds the bias but opens above 1 MHz, so all of the AC test current enters the gate.
Lbias nx g 100
Iin 0 g dc 0 ac 1

.nodeset v(nx)=0.6

.control
op
let id_ma = -1000*i(vdrain)
let vgs_v = v(g)
print id_ma
print vgs_v
ac dec 40 10meg 1t
* h21 = id/ig with ig = 1 A; the real part of id/vg at 10 MHz is gm, Cgd adding only an imaginary part
let h21 = mag(i(vdrain))
let gm_s = real(-i(vdrain)/v(g))
let gm_ms = 1000*gm_s[0]
meas ac ft_hz when h21=1 fall=1
let ft_ghz = ft_hz/1e9
print gm_ms
print ft_ghz
.endc
.end
