* mirror_n: ratio and output resistance of the 1 : 40 NMOS mirror, 100 uA into REF, OUT at VDD / 2
.param iref_a = 100u

Vsupply vdd 0 {vdd}
Iref vdd refx {iref_a}
* a 0 V source in the reference's path, so the ratio is taken over the current that REF really draws
Vsense refx ref 0
* OUT held at half the supply, where the sizing places M2's drain, with AC for the output resistance
Vout out 0 dc {vdd/2} ac 1
Xdut ref out 0 0 mirror_n

.control
op
let ratio = -i(vout)/i(vsense)
let vgs_v = v(ref)
let vds_v = v(out)
print ratio
print vgs_v
print vds_v
ac lin 1 1k 1k
let rout_kohm = 1/real(-i(vout))/1000
print rout_kohm
.endc
.end
