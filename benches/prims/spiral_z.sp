* spiral: inductance, series resistance and Q at 4.05 GHz (band centre), from the impedance at LA with LB and the
* substrate grounded: 1 A AC into LA, so Z = V(LA); L = Im Z / w, R = Re Z, Q = Im Z / Re Z. Ports: LA LB SUB.
* Used where the simulated netlist holds the coil (IHP: the own extracted netlist with the inductor2 model);
* on SKY130 hayfet.measure.spiral_bench runs the same circuit with the model in place of the stand-in.
Iin 0 la dc 0 ac 1
Xdut la 0 0 spiral

.control
ac lin 1 4.05g 4.05g
let z = v(la)
let l_nh = imag(z) / (2 * pi * 4.05e9) * 1e9
let r_ohm = real(z)
let q = imag(z) / real(z)
print l_nh r_ohm q
.endc
.end
