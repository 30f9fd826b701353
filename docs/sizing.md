# LNA sizing

How hayfet/lna/sizing.py sizes the LNA on each kit from the design description (hayfet/lna/design.py), the reference
paper's equations and the kits' characterisation tables (characterisation/). The sizes and predictions per kit are in
the tables below, each naming its run.

## Input match: equations (9) and (10) with the output-load correction

The reference paper's equation (9) gives the common-gate input admittance with the source network
Zs = jwLs || 1/(jwCgs1) and M1's output network Zo; equation (10) keeps only its real and imaginary parts, and the text
asks for Gm1 "slightly greater than 20 mS" because of M1's output resistance. Written out for a common-gate device with
output resistance ro1 and drain load ZL1, the admittance looking into its source is

    Y_cg = (1 + gm1 ro1) / (ro1 + ZL1)

so the real part is 1 / Rs at the band centre when

    gm1 = 1 / Rs + (Re ZL1 - Rs) / (Rs ro1)

With ZL1 of a few hundred ohms and gm1 ro1 of 5 to 10 this is 10 to 40 % above 20 mS: the correction that the paper
names. The imaginary part of (10) vanishes when Ls resonates with Cin = Cgs1 + C_pad (+ Ls's own oxide capacitance) at
4.05 GHz: Ls = 1 / (w0^2 Cin).

## Noise factor of the common-gate stage: the corrected equation (17)

Equation (17) as printed adds (S^2 Ls Cgs1 + 1)^2 Rs / Ls, 2 (S^2 Ls Cgs1 + 1) / Ls and 1 / Rs inside one bracket: the
terms have the units of ohm per henry, 1 per henry and siemens, so the printed form cannot be evaluated. hayfet derives
it again.

M1's source node carries the source conductance Gs = 1/Rs and the admittance Ys = 1/(jwLs) + jwCin. A current in
into the source node from the signal source (its Norton current is = vs/Rs, with |is|^2 = 4kT/Rs) divides between
M1 (gm1) and Gs + Ys, so the drain current is is gm1 / (gm1 + Gs + Ys). M1's channel noise current (|in|^2 = 4kT
gamma gm1, drain to source) is partly returned through the source node: the part reaching the drain is
in (Gs + Ys) / (gm1 + Gs + Ys). The noise factor is the ratio of the two at the drain, plus one:

    F = 1 + (|in|^2 / |is|^2) |Gs + Ys|^2 / gm1^2
      = 1 + (gamma / (gm1 Rs)) |1 + Rs Ys|^2
      = 1 + (gamma / (gm1 Rs)) [1 + Rs^2 (1 - w^2 Ls Cin)^2 / (w Ls)^2]

At resonance (w^2 Ls Cin = 1) the bracket is 1 and F = 1 + gamma / (gm1 Rs): the reference paper's equation (8)
(gamma / alpha there, with alpha = gm / gd0). The bracket is the band-edge penalty of a large Cin. The loss of a real
Ls adds Re(Ys) Rs to F (its parallel resistance is a second noisy conductance at the source). The printed (17) is cited,
not used.

M1's output conductance go1 carries the same argument one step further: with a drain load GL, KCL at both nodes gives
the drain current's signal part (gm1 + go1) is / (Gs + Ys) against its noise part in, so

    F = 1 + gamma gm1 / (gm1 + go1)^2 / Rs |1 + Rs Ys|^2 + Re(Ys) Rs

which is what hayfet/lna/sizing.py computes (cg_noise_factor). tests/test_sizing.py holds it against ngspice's
`.noise` on a bare common-gate stage at about the matched 25 mS on each kit (an ideal Ls resonant with the table's Cgs,
the source resistor at 290 K, a noiseless load), within 0.5 dB; without go1 the IHP case read 0.56 dB high.

## Width of M1 (DR-5)

The match fixes gm1, so every inversion level gives the same centre noise factor to first order (gamma varies a
little): M1's width is free. Halving it at a fixed current density halves gm1 and Cgs1: Re(Yin) falls to about 10 mS
(S11 about -9.5 dB at the centre, inside the limit) and the susceptance of the detuned input adds at the band edges. The
sizing searches gm/Id from 6 to 20 per volt and takes the least width for which the halved-width S11 is at least -8 dB
(the limit missed by 1 dB) somewhere in the band at every corner, while the nominal S11 keeps 2 dB of margin
everywhere; where no width does both, it says so and the fault stands as a listed miss.

## Results

Not run yet: the characterisation tables are being built.
