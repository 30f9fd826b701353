* mim_1p: capacitance at 10 MHz against the hand value, the bottom plate's parasitic to the substrate, Q at 4.05 GHz
* and the self-resonance. Ports of mim_1p: TOP BOT. The parameters mim_1p_c_hand_f (the hand value in the kit's
* corner parameters) and mim_1p_l_wiring_h (a bound on the straps' inductance, which the extraction lacks) come from
* build/KIT/mim_1p.bench.spice, which [spice] include reads.

* capacitance between the plates: 1 V at TOP, the current into BOT's 0 V source
Vtop_c top_c 0 dc 0 ac 1
Vbot_c bot_c 0 dc 0
Xc top_c bot_c mim_1p

* bottom plate to the substrate: both plates driven alike, so the units carry no current
Vtop_b top_b 0 dc 0 ac 1
Vbot_b bot_b 0 dc 0 ac 1
Xb top_b bot_b mim_1p

* impedance at TOP, BOT grounded, through the straps' inductance: 1 A into it
Iin 0 in dc 0 ac 1
Lwiring in top_z {mim_1p_l_wiring_h}
Xz top_z 0 mim_1p

* the hand value in pF, read back as a resistance
Rhand hand 0 {mim_1p_c_hand_f * 1e12}

.control
let hand_pf = @rhand[resistance]
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let c_pf = -1e12 / (w * imag(1 / i(vbot_c)))
let c_ratio = c_pf / hand_pf
let bottom_fraction = imag(-i(vbot_b)) * 1e12 / w / c_pf
print c_pf c_ratio bottom_fraction
ac lin 1 4.05g 4.05g
let q = -imag(v(in)) / real(v(in))
print q
ac dec 200 1g 500g
let x_ohm = imag(v(in))
meas ac srf_hz when x_ohm=0 rise=1
let srf_ghz = srf_hz / 1e9
print srf_ghz
.endc
.end
