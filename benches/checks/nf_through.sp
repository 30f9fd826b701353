* noise cross-check: a noiseless 50-ohm through (50-ohm input, a VCVS of gain 2, 50 ohm out), the source resistor at
* 290 K; by hand F = 1 (0 dB) at any temperature: nothing but the source makes noise.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Rin in 0 50 noisy=0
Ebuffer drive 0 in 0 2
Rout drive out 50 noisy=0
Rload out 0 50 noisy=0

.control
op
* ngspice 45 adds the nominal temperature to an instance temp= in resistor noise; dtemp is exact (hayfet.measure.nf)
let dtemp_src = 16.85 - @rsrc[temp]
alter rsrc dtemp = dtemp_src
noise v(out) vsrc lin 1 4.05g 4.05g 1
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum onoise_rsrc
.endc
.end
