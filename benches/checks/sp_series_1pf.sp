* sp cross-check: a series 1 pF capacitor between two 50-ohm ports; with Z = 1 / (j w C), by hand S21 = 100 / (Z + 100)
* and S11 = Z / (Z + 100): S21 least and S11 greatest at 3.1 GHz (the first point), -1.016 dB and -6.807 dB.
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50
Cseries in out 1p

.control
sp lin 20 3.1g 5g
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1
.endc
.end
