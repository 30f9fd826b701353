* mirror_p: ratio and output resistance of the 1 : 2 PMOS mirror, 50 uA out of REF, OUT at VDD / 2
.param iref_a = 50u

Vsupply vdd 0 {vdd}
* sources and n-well at the supply
Xdut ref out vdd vdd mirror_p
* a 0 V source in the reference's path, so the ratio is taken over the current that REF really gives
Vsense ref refx 0
Iref refx 0 {iref_a}
* OUT held at half the supply, near the VGS/R core's drains, with AC for the output resistance
Vout out 0 dc {vdd/2} ac 1

.control
op
let ratio = i(vout)/i(vsense)
let vsg_v = v(vdd) - v(ref)
let vsd_v = v(vdd) - v(out)
print ratio
print vsg_v
print vsd_v
ac lin 1 1k 1k
let rout_kohm = 1/real(-i(vout))/1000
print rout_kohm
.endc
.end
