* mim_20p, the damped decoupling array: capacitance at 10 MHz against the hand value, and the Q of its resonance
* with 1 nH of bond wire in series. Ports of mim_20p: TOP BOT. The parameters mim_20p_c_hand_f (the hand value in
* the kit's corner parameters) and mim_20p_l_wiring_h (a bound on the straps' inductance, which the extraction
* lacks) come from build/KIT/mim_20p.bench.spice, which [spice] include reads.
.param l_bond_h = 1n

* capacitance between the plates, through the damping resistor: 1 V at TOP, the current into BOT's 0 V source
Vtop_c top_c 0 dc 0 ac 1
Vbot_c bot_c 0 dc 0
Xc top_c bot_c mim_20p

* the supply's bond wire and the straps in series, BOT grounded: 1 A into them
Iin 0 in dc 0 ac 1
Lbond in top_z {l_bond_h + mim_20p_l_wiring_h}
Xz top_z 0 mim_20p

* the hand value in pF, read back as a resistance
Rhand hand 0 {mim_20p_c_hand_f * 1e12}

.control
let hand_pf = @rhand[resistance]
let l_h = @lbond[inductance]
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let c_pf = -1e12 / (w * imag(1 / i(vbot_c)))
let c_ratio = c_pf / hand_pf
print c_pf c_ratio
ac dec 400 100meg 10g
let x_ohm = imag(v(in))
let r_ohm = real(v(in))
meas ac f0_hz when x_ohm=0 rise=1
meas ac r0_ohm find r_ohm at=$&f0_hz
let q_bond = 2 * pi * f0_hz * l_h / r0_ohm
let f0_ghz = f0_hz / 1e9
print f0_ghz r0_ohm q_bond
.endc
.end
