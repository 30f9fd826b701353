* cascode: transconductance, output resistance and intrinsic gain gm x Rout at the CS stage's current, 4 mA
* Prints gm_ms, rout_kohm, av_db (at 100 kHz), vgs_v, vds2_v (M2's drain, inner net X); id_ma shows the forced current.
* Ports of cascode: D VCAS G S B. Copy A: gate driven, drain AC-shorted (gm). Copy B: drain driven, gate AC-grounded (Rout).
.param id_a = 4m

Vsupply vdd 0 {vdd}
* Cascode gate at the supply, as in the LNA: M2's VDS is then vdd - VGS3, the most that the supply allows.
Evcas vcas 0 vdd 0 1
* Diodes keep each servo node within -0.6 V and vdd + 0.6 V, so Newton can't settle where the gate's model breaks down.
.model dservo d

* Drains held at the supply, as the LNA's (Ld2 to VDD); gm x Rout is then the gain into an ideal current-source load.
Vdrain_a da 0 {vdd}
Xgm da vcas ga 0 0 cascode
* Current-forcing bias: nxa integrates Iref - Id on 1 Meg, so Id = 4 mA less VGS/1 Meg at every corner; 1 F grounds nxa at AC.
Iref_a 0 nxa {id_a}
Fsense_a 0 nxa Vdrain_a 1
Rservo_a nxa 0 1meg
Cservo_a nxa 0 1
Dservo_lo_a 0 nxa dservo
Dservo_hi_a nxa vdd dservo
Vin_a ga nxa dc 0 ac 1

Vdrain_b db 0 dc {vdd} ac 1
Xrout db vcas nxb 0 0 cascode
* The same bias for copy B, whose gate is nxb itself and so grounded at AC.
Iref_b 0 nxb {id_a}
Fsense_b 0 nxb Vdrain_b 1
Rservo_b nxb 0 1meg
Cservo_b nxb 0 1
Dservo_lo_b 0 nxb dservo
Dservo_hi_b nxb vdd dservo

.nodeset v(nxa)=0.6 v(nxb)=0.6

.control
op
let id_ma = -1000*i(vdrain_a)
let vgs_v = v(ga)
let vds2_v = v(xgm.x)
print id_ma
print vgs_v
print vds2_v
ac lin 1 100k 100k
* Real parts: the drain's capacitance adds only an imaginary part at 100 kHz.
let gm_s = real(-i(vdrain_a))
let gds_s = real(-i(vdrain_b))
let gm_ms = 1000*gm_s
let rout_kohm = 1/gds_s/1000
let av_db = 20*log10(gm_s/gds_s)
print gm_ms
print rout_kohm
print av_db
.endc
.end
