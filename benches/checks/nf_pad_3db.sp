* noise cross-check: a matched 3 dB T pad of loss L = 2 (R1 = R3 = 50 (3 - 2 sqrt 2), R2 = 100 sqrt 2) at the run's
* temperature T, the source resistor at 290 K, the load noiseless; by hand F = 1 + (L - 1) T / 290 K: 2.562 dB at
* -40 C, 3.086 dB at 27 C, 3.493 dB at 85 C. Same source, load and .control as the LNA's bench.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
R1 in mid 8.578644
R2 mid 0 141.421356
R3 mid out 8.578644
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
