* sp cross-check: a shunt 1 pF capacitor between two 50-ohm ports; with x = w C 50 ohm, by hand S21 = 2 / (2 + jx) and
* S11 = -jx / (2 + jx): at 4.05 GHz x = 1.2723, S21 = -1.476 dB, S11 = -5.404 dB; S21 least and S11 greatest at 5 GHz.
* 39 points, so 4.05 GHz is on the grid.
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 in 0 dc 0 ac 1 portnum 2 z0 50
Cshunt in 0 1p

.control
sp lin 39 3.1g 5g
set wr_vecnames
set wr_singlescale
wrdata sp.txt s_2_1 s_1_1
.endc
.end
