* rf_mos_p: transit frequency fT (|h21| = 1) at 0.5 mA, the bias and reference budget (architecture section 8)
* Prints ft_ghz, gm_ms (at 10 MHz), vsg_v; id_ma shows the forced current. Ports of rf_mos_p: D G S B (B is the n-well).
.param id_a = 0.5m

Vsupply vdd 0 {vdd}
* Source and n-well at the supply, drain held at ground: |VDS| = vdd as in the NMOS bench; this source is the drain's AC short.
Vdrain d 0 0
Xdut d g vdd vdd rf_mos_p

* Current-forcing bias: nx integrates Id - Iref on 1 Meg, so Id = 0.5 mA less VSG/1 Meg at every corner; 1 F grounds nx at AC.
Iref nx 0 {id_a}
Fsense 0 nx Vdrain 1
Rservo nx vdd 1meg
Cservo nx vdd 1
* Diodes keep nx within -0.6 V and vdd + 0.6 V, so Newton can't settle where the gate's model breaks down.
Dservo_lo 0 nx dservo
Dservo_hi nx vdd dservo
.model dservo d
* 100 H feeds the bias but opens above 1 MHz, so all of the AC test current enters the gate.
Lbias nx g 100
Iin 0 g dc 0 ac 1

.nodeset v(nx)={vdd-0.6}

.control
op
let id_ma = 1000*i(vdrain)
let vsg_v = v(vdd)-v(g)
print id_ma
print vsg_v
ac dec 40 10meg 1t
* h21 = id/ig with ig = 1 A; the real part of -id/vg at 10 MHz is gm, Cgd adding only an imaginary part
let h21 = mag(i(vdrain))
let gm_s = real(-i(vdrain)/v(g))
let gm_ms = 1000*gm_s[0]
meas ac ft_hz when h21=1 fall=1
let ft_ghz = ft_hz/1e9
print gm_ms
print ft_ghz
.endc
.end
