* sp cross-check: a series 25-ohm resistor between two 50-ohm ports; by hand S11 = 25 / 125 = 0.2 (-13.98 dB) and
* S21 = 100 / 125 = 0.8 (-1.94 dB) at every frequency. All four S-parameters written: hayfet.measure.sp reads two.
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50
Rseries in out 25

.control
sp lin 20 3.1g 5g
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
