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

## Bias (DR-2, DR-11)

Both kits draw the same bias, sized by hayfet/lna/sizing.py (bias, leaf_sizes) and drawn in xschem/KIT/lna.sch:

| part | what | why |
|---|---|---|
| CG reference | a beta multiplier: Mb1 (M1's mirror, M1 : Mb1 = 20) and its 3x twin Mt on the gm-setting poly resistor Rgm, a PMOS mirror on top, a start-up | holds gm1, and so the match and the CG noise, over corners (architecture, section 7) |
| Mb1's drain | lifted to 0.7 VDD by Rsh and Msk | nearer M1's own drain voltage, so the mirror copies at the VDS M1 sees |
| CS reference | VGS/R: Ma's VGS across Rvr, three branches of at most two devices (the stacked form does not fit 1.08 V), a PMOS mirror to Mb2 (M2 : Mb2 = 40), a start-up | a current of bounded spread, independent of the supply; a constant-gm current would grow with heat and low resistance (DR-11) |
| enable | EN low turns the PMOS switches of both references off and pulls g1, the CS bias node and both start-up nodes to ground | the off state draws leakage only (disabled_current) |
| bypass | Cg1 and Cb2 are 6 x the gate capacitance they hold | DR-2: 5 to 8 times, not "large" |

## Record of attempts on the schematic

Each attempt ends with signoff run signoff/lna_KIT.toml on the schematic (2026-12-23). Figures are the rows' worst values.

| attempt | change | SKY130 | IHP |
|---|---|---|---|
| 0 | resistor-fed references ((VDD - VGS) / R into the mirrors) | s11 -6.22 dB (ff_cold), nf 5.85 dB (ss_hot), s21 13.5 dB, current 9.90 mA (ff_cold, -40 C) | s11 -5.69 dB, s21 11.1 dB, current 10.87 mA (ff_cold, 85 C) |
| 1 | beta multiplier for the CG stage with Mb1 a plain diode, corrections for the DC drop across Ls and the body effect; VGS/R for the CS stage | s11 -8.12 dB, nf 5.73 dB, s21 13.16 dB, current 7.96 mA at most | s11 -6.98 dB, s21 10.65 dB, nf 3.90 dB, current 8.16 mA at most |
| 2 (drawn now) | Rsh and Msk lift Mb1's drain to 0.7 VDD | s11 met (-10.82 dB at ff_cold); nf 6.30 dB (ss_hot); s21 11.24 dB on 1 of 30 tt samples | s11 -7.77 dB (ff_cold); s21 10.03 dB (all 30 tt samples under 12); nf met (4.15 dB) |
| 3 | Mb1 sized from the tables' full-VDD rows | refused by the sizing: Rgm of 208 ohm needs a negative length | not simulated |

What the attempts show: the beta multiplier as drawn does not hold M1's gm over corners. An operating-point run (signoff's
settings) gives gm1 of 21.2 / 15.6 / 31.0 mS at tt / ss_hot / ff_cold on SKY130 (the sizing wants 26.6 mS) and
28.0 / 21.7 / 35.6 mS on IHP (31.2 mS wanted); the reference device alone moves -19 % and +26 % on SKY130. Not yet
traced: the poly resistor's spread, the 50 mV across Rgm with the pair in moderate inversion and a ratio of 3, the body
effect. The sizing's small-signal model also reads S21 3 to 5 dB above the schematic at tt on IHP, which is not traced
either. The supply current (7.2 mA at most over corners and temperatures) and the disabled current (0.82 uA at most)
now hold.

## Rows with no bench yet

| row | limit | status on both kits |
|---|---|---|
| enable_settle | 50 ns, at -40 and 85 C at every corner | no enable bench yet; the wake budget (sizes table) is 30.8 ns on SKY130 and 29.9 ns on IHP, estimated at tt |
| stability_k, stability_delta | K above 1, abs(det S) below 1, 0.1 to 20 GHz | no stab bench yet |
| iip3 (stretch) | -10 dBm or better | no two-tone bench yet |

## Results

<!-- sizing results: begin -->
Generated by docs/sizing_table.py from make check on 2026-12-23 after the constant-gm and VGS/R references (attempt 2 of docs/sizing.md's record).

### Sizes

| size | SKY130 | IHP SG13G2 |
|---|---|---|
| M1 width (um), gm/Id (1/V) | 168.0, 14 | 229.0, 12 |
| M1 gm (mS), current (mA) | 26.6, 1.90 | 31.2, 2.61 |
| M2 = M3 width (um), gm (mS), current (mA) | 106.2, 31.9, 4.00 | 98.1, 31.9, 4.00 |
| Ls (nH), outer size (um) | 6.89, 339.25 | 6.54, 331.65 |
| Ld1 (nH), outer size (um), tuned to (GHz) | 3.60, 220, 3.9 | 3.52, 220, 3.9 |
| Cn1 at M1's drain (fF) | 209 | 167 |
| Ld2 (nH), outer size (um), tuned to (GHz) | 2.85, 190.15, 4.3 | 2.82, 191.65, 4.3 |
| Cout (fF): the L-section to 150 ohm (DR-9) | 523 | 523 |
| Cc1 (fF), Rb2 (kohm) | 689, 4 | 655, 4 |
| Cg1, Cb2 bypass (fF): 6 x the gate capacitance (DR-2) | 705, 517 | 933, 491 |
| mirror references Iref1, Iref2 (uA) | 95, 100 | 130, 100 |
| supply current at tt, predicted (mA) | 6.34 | 7.14 |
| wake budget (DR-2): 8 + 10 + 3.5 x the longest time constant (ns) | 30.8 (3.25 ns CS chain) | 29.9 (3.17 ns CS chain) |
| DR-5: M1 halved | not caught: no candidate that keeps the S11 and S21 margins misses S11 by 1 dB with M1 halved | not caught: no candidate that keeps the S11 and S21 margins misses S11 by 1 dB with M1 halved |

### Predicted by the sizing's small-signal model

| figure | kit | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| S21, least in band (dB) | SKY130 | 14.46 | 12.97 | 16.43 | min 12 |
| S21, least in band (dB) | IHP SG13G2 | 15.41 | 14.16 | 16.46 | min 12 |
| S11, greatest in band (dB) | SKY130 | -13.57 | -12.88 | -14.26 | max -9 |
| S11, greatest in band (dB) | IHP SG13G2 | -11.35 | -11.24 | -11.49 | max -9 |
| S11 with M1 halved, greatest in band (dB) | SKY130 | -11.10 | -12.12 | -10.11 | fault: -8 or more |
| S11 with M1 halved, greatest in band (dB) | IHP SG13G2 | -9.65 | -10.86 | -8.48 | fault: -8 or more |
| NF of the common-gate stage at 4.05 GHz (dB) | SKY130 | 2.71 | 3.15 | 2.30 | max 5 (whole LNA) |
| NF of the common-gate stage at 4.05 GHz (dB) | IHP SG13G2 | 2.06 | 2.08 | 2.04 | max 5 (whole LNA) |

### Simulated by signoff on the schematic (every corner)

| row | kit | tt | ss_hot | ff_cold | limit | margin (worst) |
|---|---|---|---|---|---|---|
| s21 | SKY130 | 11.24 | not judged here | not judged here | min 12 dB | -0.76 dB |
| s21_corners | SKY130 | 12.84 | 6.93 | 14.86 | min 12 dB | -5.07 dB |
| s11 | SKY130 | -13.27 | -13.37 | -10.82 | max -9 dB | +1.82 dB |
| nf | SKY130 | 4.16 | 6.30 | 2.47 | max 5 dB | -1.30 dB |
| supply_current | SKY130 | 6.62 | not judged here | not judged here | max 10 mA | +3.38 mA |
| supply_current_temps | SKY130 | 6.07 | 5.51 | 7.02 | max 10 mA | +2.98 mA |
| disabled_current | SKY130 | 0.00 | 0.00 | 0.01 | max 1 uA | +0.99 uA |
| s21 | IHP SG13G2 | 10.03 | not judged here | not judged here | min 12 dB | -1.97 dB |
| s21_corners | IHP SG13G2 | 10.91 | 9.71 | 11.42 | min 12 dB | -2.29 dB |
| s11 | IHP SG13G2 | -9.55 | -10.86 | -7.77 | max -9 dB | -1.23 dB |
| nf | IHP SG13G2 | 3.08 | 4.15 | 2.11 | max 5 dB | +0.85 dB |
| supply_current | IHP SG13G2 | 6.60 | not judged here | not judged here | max 10 mA | +3.40 mA |
| supply_current_temps | IHP SG13G2 | 6.26 | 5.44 | 7.21 | max 10 mA | +2.79 mA |
| disabled_current | IHP SG13G2 | 0.17 | 0.02 | 0.82 | max 1 uA | +0.18 uA |
<!-- sizing results: end -->
