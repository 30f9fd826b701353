# LNA sizing

The LNA is sized on each kit by hayfet/lna/sizing.py from the design description (hayfet/lna/design.py), the reference
paper's equations and the kits' characterisation tables (characterisation/). The sizes and predictions of the current
design, and the rows simulated on its schematic, are given once, in the generated tables under Results, which name the
runs that made them.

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

M1's output conductance go1 and its body effect carry the same argument one step further. The source moves against
the grounded body, so with the drain at AC ground the transconductance into the source is gm1 + gmb1 + go1:

    F = 1 + gamma gm1 / (gm1 + gmb1 + go1)^2 / Rs |1 + Rs Ys|^2 + Re(Ys) Rs

### The gate held by Cg1 and the bias network

In the LNA the gate g1 is not grounded. It is held by Cg1 and by the constant-gm reference, and it moves with RFIN
through Cgs1. The nodal analysis of the source node s and the gate node g, with the drain at AC ground, uses these
admittances and sources:

| symbol | between | contains |
|---|---|---|
| Ys | s and ground or g | Ls, Cgs1, M1's source junction and the pad, as above |
| Ygs | s and g | Cgs1, a part of Ys |
| Yg | g and ground | Cg1, Cgb1, Cgd1 and the bias network's admittance |
| Ygd | g and the drain | Cgd1, a part of Yg |
| ig | into g | the bias network's noise current, with abs(ig)^2 = 4kT0 Gn |

The two node equations are

    (Gs + Ys + gm1 + gmb1 + go1) vs - (gm1 + Ygs) vg = is + in
    -Ygs vs + (Yg + Ygs) vg = ig

and the drain current is in + (gm1 - Ygd) vg - (gm1 + gmb1 + go1) vs. The gate follows a share k = Ygs / (Yg + Ygs)
of the source voltage. Eliminating vg gives an effective transconductance ge and source admittance Ys'

    ge  = gm1 + gmb1 + go1 - k (gm1 - Ygd)
    Ys' = Ys - k (Ygs + Ygd)

and the noise factor

    F = 1 + gamma gm1 / |ge|^2 / Rs |1 + Rs Ys'|^2 + Re(Ys - Ygs) Rs
          + Gn / Rs |(gm1 - Ygd) (1 + Rs Ys') - Rs ge (Ygs + Ygd)|^2 / |ge (Yg + Ygs)|^2

For a grounded gate k is zero and the last term vanishes, which leaves the form above, and with gmb1 = 0 the
grounded-gate result. With Cg1 at 6 Cgs1, k is about 0.12 on both kits. It takes that share of gm1 off the effective
transconductance, while gmb1 (0.16 gm1 on SKY130, 0.10 gm1 on IHP, from the tables at M1's own VSB) adds to it.
cg_noise_factor in hayfet/lna/sizing.py computes F. nf_cg_db feeds it the tables' Cgs1, Cgd1, Cgb1, Csb1 and gmb1 at
M1's bias, Cg1 as sized and the bias network from bias_gate (hayfet/lna/bias.py).

The gate resistance Rg sits between M1's gate and everything that holds it. With Yo the admittance outside it (Cg1 and
the bias network) and io its noise current, the gate sees Yg = Ycgb + Ycgd + Yo / (1 + Yo Rg) and the noise current
io / (1 + Yo Rg) plus Rg's own, whose Norton current has abs(.)^2 = 4kT Rg abs(Yo / (1 + Yo Rg))^2. IHP's RF model
(rfmode=1) carries a gate offset rgo of 40 ohm once an instance and rshg of 3 ohm a square over the instance's fingers
(.model sg13g2_lv_nmos_psp_rf). A device drawn as one instance of 63 fingers therefore sees 42 ohm, so the signal path
is drawn as parallel units of 10 fingers at most, the size the tables are swept at: about 4.5 ohm for M1.

At the band centre the beta multiplier's loop is open. The PMOS mirror's gates are held at AC ground by their own
capacitance, and Mb1's drain reaches g1 only through Rsh. bias_gate takes what is left at g1 from the devices as
bias() sizes them at tt, with the tables' gamma at each device's inversion level:

| part | admittance at g1 | noise current at g1 |
|---|---|---|
| Msk, a diode into s1, which Mb1 and Rsb share | gm_sk a, with a = 1 / (1 + (1 + eta) (gm_b1 + gm_sk) Rsb) | Msk's channel noise times (1 + (1 + eta) gm_b1 Rsb) a, Mb1's and Rsb's times (1 + eta) gm_sk Rsb a |
| Rsh to Mb1's drain | 1 / Rsh | Rsh's thermal noise |
| gates of Mb1, Msk and the twin | Cgs of Mb1 and Msk times a, and their Cgd and Cgb | none |
| the twin's Cgs into its source node, held by Gr = 1 / (Rgm + Rsb) and (1 + eta) gm_t | Ycgs (Gr + eta gm_t) / (Gr + (1 + eta) gm_t + Ycgs) | the twin's and Gr's noise times Ycgs / (Gr + (1 + eta) gm_t + Ycgs) |

Here eta is Mb1's own gmb / gm from the tables at its VSB. The seven-node model (stage_models, nf_db) holds g1 by Cg1
through M1's gate resistance and Cgb1, and gives the bias network neither admittance nor noise.

tests/test_sizing.py holds cg_noise_factor against ngspice's `.noise` on a bare common-gate stage on each kit. M1 has
its sized width, drawn in units as the schematic draws it, and Ls its sized value (ideal). The drain is held at VDD by a voltage source, whose current is the
output. The gate is held by the kit's MIM at Cg1's sized side and biased by a diode-connected Mb1 of M1's width over
cg_n, fed by a current. The source resistor is at 290 K. The formula takes M1's and Mb1's operating-point values from
the same run and gamma from the tables at each device's own gm/Id, scaled by T/T0. Flicker is taken out of the
measured noise by generator, because the tables' gamma leaves it out. The figures of that test on the sizes under
Results are:

| kit | formula (dB) | .noise without flicker (dB) | flicker (dB) | formula with the gate grounded and no gmb1 (dB) |
|---|---|---|---|---|
| SKY130 | 2.472 | 2.570 | 0.207 | 2.450 |
| IHP SG13G2 | 2.704 | 2.791 | 0.003 | 2.458 |

The figures are from the test's bench on the sizes of 2026-12-24 (attempt 6, first half). The tolerance is 0.1 dB, so a
formula 0.2 dB off in either direction fails on both kits, as does the grounded-gate formula, and the test checks both.
On SKY130 the formula reads 0.098 dB low, at the edge of the tolerance: ngspice's channel and body-resistor generators
read about 5 % above the tables' gamma times the model's gm. On IHP the formula counts the RF model's gate resistance
(4.5 ohm on this M1); without it the formula reads 2.62 dB against 4.86 dB for M1 drawn as one instance.

## Width of M1

The match fixes gm1, so every inversion level gives the same centre noise factor to first order (gamma varies a
little): M1's width is free. Halving it at a fixed current density halves gm1 and Cgs1: Re(Yin) falls to about 10 mS
(S11 about -9.5 dB at the centre, inside the limit) and the susceptance of the detuned input adds at the band edges. The
sizing searches gm/Id from 6 to 20 per volt and takes the least width for which the halved-width S11 is at least -8 dB
(the limit missed by 1 dB) somewhere in the band at every corner, while the nominal S11 keeps 2 dB of margin
everywhere; where no width does both, it says so and the fault stands as a listed miss. The halved case is a
prediction only, and the sizes that the sizing writes are never scaled for it.

## Bias

Both kits draw the same bias, sized by hayfet/lna/bias.py and hayfet/lna/sizing.py (leaf_sizes) and drawn in
xschem/KIT/lna.sch; a part that the sizing gives no size (Mpx, Rld1) is left out of that kit's netlist.

| part | what | why |
|---|---|---|
| CG reference | a beta multiplier: Mb1 shares M1's gate, its 5x twin Mt sits on the gm-setting poly resistor Rgm (two in parallel), a PMOS mirror at 6 x the least length on top | holds gm1, and so the match and the CG noise, over corners |
| Rsb | a resistor under Mb1 and Msk, and its twin under Rgm, each dropping at the reference's current what Ls (with the 50-ohm port across it) drops at M1's: metal 1 on SKY130, four rppd in parallel on IHP | Mb1 sits at M1's VGS and VSB, so at M1's current density |
| Mb1's drain | at 0.7 VDD, lifted by Rsh and Msk | leaves the PMOS feed its headroom at the low supply; M1 : Mb1 takes the tables' rows at 0.7 VDD and at VDD |
| Rgm | set by runs of the bias deck at tt (hayfet/lna/bias.py, tune_rgm) until g1 sits at M1's design gate voltage | the tables' estimate reads the twin at its own VSB and lands within 10 %; the run removes the rest |
| CS reference | VGS/R: Ma's VGS across Rvr, a PMOS mirror at 2 x the least length to Mb2 | a current that grows with cold, slow devices and low resistance, and falls as the supply rises; Ma at gm/Id 8.5, where its VGS moves less over temperature than at 12 |
| Mpx | a PMOS on the beta multiplier's mirror gate (vp1) into Mb2's drain, in that mirror's fingers (27 of its 84 on SKY130; none on IHP, whose netlist leaves it out): the count at which the bias deck's worst supply current over design.SUPPLY_CONDITIONS, with design.MISMATCH_IDD_MA added at the locked corners, is least, Rvr trimmed at each (hayfet/lna/sizing.py, finish) | the beta multiplier's current grows with heat and with the supply, so Mb2's current spreads less between fast devices, hot, with high resistance, where S21 is least of the fast conditions, and slow devices, cold, with low resistance, where the supply current is greatest (section Supply current) |
| Mb2 | drawn in M2's own fingers, M2's finger count over cs_n of them, so that M2 : Mb2 is a ratio of finger counts | fingers of another width carry another current per um: 1.66 um fingers against M2's 2.01 um read 8 % apart on SKY130 at ss and -40 C (ngspice, both at 0.95 V VGS and 0.8 V VDS, 2026-12-24) |
| Rvr | set by runs of the bias deck at ss_hot (hayfet/lna/bias.py, tune_rvr) until M2's unit carries BUDGET_MA["cs_ss_hot"], Mpx in place | S21 is least at ss_hot; M2 and Mb2 sit at different drain voltages (M2 under M3, Mb2 on the PMOS diode), which the run takes in |
| start-ups | CG: a weak PMOS load that enable turns on, sensed off by g1, pulling the mirror's gate down. CS: a weak NMOS load on enable pulls st2 low, so PMOS devices inject into vb2 (Msi2) and into g2 (Msi2b, sized to Cc1 and Cgs2 against Cb2) until the mirror's own gate falls and the sense PMOS (0.6 of Mp3) pulls st2 back up | each lands its reference near the operating point and draws nothing asleep |
| Mcl | an NMOS diode from d1 to g1, a finger per 0.25 pF of Cg1, at 4 x the least length | off at the operating point (d1 - g1 under its threshold); while the CG mirror slews it passes Mp2's whole current to Cg1, past Rsh |
| enable | EN low turns the PMOS switches of both references off and pulls g1, vb2 and the start-up nodes to their off rails | the off state draws leakage only (disabled_current) |
| bypass | Cb2 at 6 times the gate capacitance it holds; Cg1 so that g1 follows RFIN by 10 % or less, at most 4 pF | holds the bias nodes without stretching the wake |
| supply | a 20 pF MIM array with 10 ohm of poly in series on VDD (Q of 0.7 with 1 nH of bond wire); each stage's spiral on its own feed (16 ohm from VDD, the larger stage's 80 mV drop, and 20 pF); M3's gate on 5 pF fed by 2 kohm | the output stage's current no longer returns through the bond wire into Ld1, so the LNA is stable with 1 nH in VDD |
| Rld1 | a poly resistor across Ld1 where the search keeps it (750 ohm on SKY130 and 1.5 kohm on IHP today) | lowers Ld1's tank Q |

The LNA takes VDD through 1 nH of bond wire (design.BOND_WIRE_NH) into the supply's damped array and feeds. Every
figure is simulated with GND on an ideal ground. On SKY130, inductance in GND, such as a bond wire, takes K below 1
and can make the LNA oscillate.

gm1 at every corner is predicted without a run of the LNA. Runs of the bias deck (section Supply current) give g1 at
each corner, and M1 is read from the tables at g1 less its own source drop, at its VSB. The op bench prints M1's gm,
and the own row gm1_tracking holds it within 5 % of the prediction at every corner.

The wake budget (sizing record, wake_ns) is the longer of the two references' chains: the start, C V_SG / I of the
PMOS mirror's gates on its branch current, the slew of the bias node's capacitance by the mirror's output, and 3.5 times
the chain's time constant.

## Supply current

The supply current is predicted without a run of the LNA, by the bias deck (hayfet/lna/bias.py, bias_deck). It holds
both references as the schematic draws them, start-ups included, and one unit each of M1, M2 and M3 at their own drain
voltages, M1's on its share of Ls's DC resistance with the 50-ohm port across it. The deck runs at the conditions of
design.SUPPLY_CONDITIONS: the locked corners at -40 and 85 C, and slow and fast devices with low resistance and
capacitance at 1.1 VDD, cold and hot. The sizing record keeps every figure and the worst.

The CS reference is set by its current at ss_hot, where S21 is least, BUDGET_MA["cs_ss_hot"] (4.45 mA), and its spread
from there decides the current at the other conditions. The VGS/R current peaks with slow devices, low resistance and
cold, where VGS is highest and Rvr lowest: between ss_hot and ss at -40 C with low resistance it grows 1.42 times with
Rvr alone on SKY130 (high_po) and 1.24 times on IHP (rppd), by ngspice runs of each resistor at the kits' corners
(2026-12-24). The beta multiplier's current, of which Mpx adds a share, peaks hot with low resistance and high supply
instead. More of Mpx's fingers lower the first peak and raise the second, and the sizing takes the count at which the
worst condition is least, a locked corner's current counted with design.MISMATCH_IDD_MA (0.9 mA) on top, as the
specification's rows and the mismatch runs sample those corners. On SKY130 the count is 27, and the two worst
conditions are slow devices with low resistance at 1.1 VDD, -40 C and 85 C (sizing record, supply_conditions). On IHP
every finger raises the current at ff_cold, where 30 mismatch samples already reach 9.97 mA, so the count is none: with
1, 2 and 4 fingers they reached 10.04, 10.08 and 10.15 mA (signoff runs, 2026-12-25), and S21 at fast devices with
high resistance and capacitance, 85 C and VDD stays 0.01 dB short of 12 dB (signoff/pending, lna_ihp-crossings).

On SKY130 the deck reads the worst condition 0.3 % above the whole LNA's schematic simulated at the same condition
(tests/test_bias.py, test_supply_prediction_against_the_whole_lna: 9.92 against 9.89 mA on the sizes under Results).
The signoff configurations signoff/lna_sky130_crossings.toml and signoff/lna_ihp_crossings.toml hold the
specification's 10 mA at three crossings that the locked corners do not pair, each at 0.9, 1.0 and 1.1 VDD: slow
devices with low resistance and capacitance at -40 and 85 C, and fast devices with them at 85 C. They hold its 12 dB
of S21 at fast devices with high resistance and capacitance at 85 C, at VDD and 1.1 VDD (s21_crossing), and apart at
0.9 VDD (s21_crossing_low_supply). S21 misses there at 0.9 VDD on both kits and at VDD on IHP (signoff/pending).
Their figures are under Results.

## Record of attempts on the schematic

Each attempt was judged by signoff on the schematic (signoff/lna_KIT.toml), except attempt 3, which the sizing refused.
The figures are the rows' worst values in the run named on each row.

| attempt | change | run | SKY130 | IHP |
|---|---|---|---|---|
| 0 | resistor-fed references ((VDD - VGS) / R into the mirrors) | signoff on the schematic, 2026-12-23 | s11 -6.22 dB (ff_cold), nf 5.85 dB (ss_hot), s21 13.5 dB, current 9.90 mA (ff_cold, -40 C) | s11 -5.69 dB, s21 11.1 dB, current 10.87 mA (ff_cold, 85 C) |
| 1 | beta multiplier for the CG stage with Mb1 a plain diode, corrections for the DC drop across Ls and the body effect; VGS/R for the CS stage | signoff on the schematic, 2026-12-23 | s11 -8.12 dB, nf 5.73 dB, s21 13.16 dB, current 7.96 mA at most | s11 -6.98 dB, s21 10.65 dB, nf 3.90 dB, current 8.16 mA at most |
| 2 | Rsh and Msk lift Mb1's drain to 0.7 VDD | make check, 2026-12-23, commit 9969b95 | s11 met (-10.82 dB at ff_cold); nf 6.30 dB (ss_hot); s21 11.24 dB on 1 of 30 tt samples | s11 -7.77 dB (ff_cold); s21 10.03 dB (all 30 tt samples under 12); nf met (4.15 dB) |
| 3 | Mb1 sized from the tables' full-VDD rows | python -m hayfet.lna.sizing, 2026-12-23 | refused by the sizing: Rgm of 208 ohm needs a negative length | not simulated |
| 4 | the sizing's small-signal model corrected (below), which moves the search's choice (SKY130 M1 144.3 um at gm/Id 12, IHP 134.8 um at gm/Id 10); twin ratio 5, PMOS mirror at 9 x least length, Rgm as two in parallel, Rsb on SKY130, Rgm trimmed at tt | make check, 2026-12-24, commit 02e0f6b | s21 13.89 dB, met; nf 4.87 dB (ss_hot), met; s11 -8.28 dB (ff_cold), missed; current 8.44 mA at most; disabled 0.017 uA | s21 12.63 dB, met; nf 4.27 dB, met; s11 -8.36 dB (ff_cold), missed; current 7.89 mA at most; disabled 0.617 uA |
| 5 | the sizing's corners take gm1 from the reference's measured spread (LNA_GM1_SPREAD, from attempt 4's operating points); a noise figure of the whole LNA in the search, which keeps only candidates holding their NF margin at every corner; Ld1's ranges widened (outer size to 260 um, tuning to 4.2 GHz); on IHP a 1.5 kohm rppd across Ld1 (Rld1), which lowers its tank's Q; SKY130's Rgm trim measured again (0.716) | make check, 2026-12-24, commit d661510 | every row with a bench met: s21 14.14 dB, s11 -9.33 dB (ff_cold), nf 4.81 dB (ss_hot), current 7.70 mA at most, disabled 0.015 uA, s21_corners 13.13 dB | every row with a bench met: s21 13.79 dB, s11 -9.56 dB (ff_cold), nf 4.40 dB (ss_hot), current 7.86 mA at most, disabled 0.61 uA, s21_corners 12.59 dB |
| 6, first half | the bias by construction: Mb1 at M1's VGS and VSB through Rsb on both kits, M1 : Mb1 from the tables at 0.7 VDD and VDD, Rgm from runs of the reference alone, gm1 at each corner predicted from those runs; tables with body-effect and junction columns; IHP's RF model on M1 to M3, drawn in units of 10 fingers at most; the wake circuit (Mcl, the CS start-up by injection, shorter PMOS mirrors); Rld1 chosen by the search; LNA_RGM_TRIM, LNA_GM1_SPREAD, LNA_JUNCTION_F_PER_UM and LNA_GMB_GM gone | signoff run on the schematic, 2026-12-24, after make all on the working tree of this attempt | enable_settle met, 21.76 ns at worst (ss_hot, 85 C); gm1 within 0.19 % of the prediction; s21 15.24 dB; s11 -8.12 dB (ff_cold) and nf 5.07 dB (ss_hot), missed; current 7.67 mA at most; disabled 0.11 uA | enable_settle met, 36.40 ns at worst (ss_hot, 85 C); gm1 within 1.57 %; s21 11.45 dB (12 of 30 tt samples under 12), s11 -8.29 dB (ff_cold) and nf 5.30 dB (ss_hot), missed with the RF model; current 7.02 mA at most; disabled 0.77 uA |
| 6, second half | Cg1 by the 10 % rule, held at 4 pF for the wake, and Mcl scaled to it; a 100 fF pad allowance; each stage's spiral on its own RC feed, M3's gate on its own capacitor and a damped 20 pF array on VDD; a search over gm/Id, Ld1 (2 to 5 turns), both tunings, Rld1, the output L-section and a match factor (gm1 up to 1.45 times the match), ranked on the specification's limits, then on every margin with the ripple; M2 and M3 at each corner from runs of the CS reference alone; 5 mA for the cascode | signoff run on the schematic, 2026-12-24, before the commit of this attempt | s21 15.2 dB, s11 -9.39 dB, met; nf 5.30 dB at ss_hot, missed; K 9.80 and abs(det S) 0.84 at worst, met; enable 18.2 ns, current 9.25 mA, iip3 -9.30 dBm, met; s21_ripple 4.31 dB and s11_pad -8.94 dB, missed | every locked row met: s11 -11.79 dB, nf 4.78 dB, K 8.32, abs(det S) 0.90, enable 27.6 ns, current 9.11 mA; s21_ripple 1.96 dB and s11_pad -11.22 dB met; iip3 at ff_cold not measured |

Attempt 6's second half meets every locked row on IHP and every one but nf and s21_every_corner at ss_hot on SKY130
(5.30 dB and 11.33 dB). Attempt 6 is sized in two halves. Its first half, drawn now, builds the bias and enable path and puts the kits' devices
in as the RF circuit sees them. The wake meets 50 ns at every corner and temperature on both kits, and gm1 lands within
2 % of the sizing's prediction everywhere. The RF rows it moved past their limits (listed above, and in
signoff/pending with their figures) are left to the second half, which re-sizes the RF path against the same model.
On IHP, with M1 to M3 each drawn as one instance in the RF model, an earlier sizing of this attempt read S21 10.91 dB, S11 -7.73 dB and NF 5.90 dB at tt (signoff sim, 2026-12-24), the 40-ohm gate offset of one instance standing at M1's gate; drawn in units the sizes above read 12.15 dB, -9.77 dB and 4.06 dB.

Attempt 5 met every row that had a bench on the schematic of both kits. The margins on SKY130 are thin in nf and s11,
the sizing's model reads S11 at ff_cold worse than the schematic there (the last table under Results), and no candidate
of the search keeps the sizing's own 2 dB margins. M1's new width moved gm1 at every corner (26.30 / 23.27 / 33.35 mS on
SKY130 and 26.92 / 21.08 / 34.37 mS on IHP at tt / ss_hot / ff_cold, from attempt 5's operating points), but its spread,
ff_cold over ss_hot, stayed where attempt 4 left it: 1.43 against 1.45 on SKY130, and 1.63 in both attempts on IHP. The
sizing now carries that spread into its corners, and the match tolerates it.

Attempt 4 found the reference's gm1 spread to be the binding trade. After it, gm1 was 31.36 / 27.60 / 39.94 mS at tt /
ss_hot / ff_cold on SKY130 (31.52 wanted) and 27.17 / 21.27 / 34.69 mS on IHP (27.34 wanted). Rgm itself moves +14 / -14
% on SKY130 and +8 / -7 % on IHP (rppd). No poly or diffusion resistor of SKY130 does better at these corners (high_po
+16 / -16 %, xhigh_po +14 / -15 %, generic_nd +14 / -15 %, generic_po +25 / -19 %). On SKY130 the nf row at ss_hot (4.87
dB, 0.13 dB inside) and the s11 row at ff_cold pull gm1 in opposite directions. A probe with gm1 lowered to 33.5 mS at
ff_cold met s11 (-9.6 dB) but read nf 5.29 dB at ss_hot, so the window needs a gm1 spread (ff_cold over ss_hot) of 1.3
or less, where attempt 4 reached 1.45. On IHP, s11 at ff_cold stayed between -7.3 and -8.4 dB for any gm1 from 24 to 42
mS, because the match, not the bias, set it. Attempt 2 had met SKY130's s11 on the schematic and missed its s21 and nf.
Attempt 4 traded that s11 for those two rows on SKY130 and met s21 and nf on IHP too, and the two s11/schematic items
stood in signoff/pending until attempt 5. The ss-cold and ff-hot crossings were not tried, because the Rsb compensation
leans on signoff's pairing of resistance with temperature.

### The sizing's small-signal model (attempt 4)

The first model read S21 3 to 5 dB above the schematic. An element-by-element comparison with ngspice on the schematic's
own devices (each element's Y matrix at its operating point, solved as a network; it reproduces the full simulation to 4
digits) found: the cascode's M2 Cgd feeding back from the x node (-2.9 dB on SKY130), M1's gate held by Cg1 and the bias
network rather than grounded (S21 -2.3 / -3.6 dB, S11 +7.5 / +8.0 dB), M1's drain junction taken as Cgd (+1.05 dB), M1's
body effect (gmb 16 % of gm on SKY130), M1's Csb at RFIN, the spirals' Cunder and (IHP) the substrate network in series
with Cox, Rb2, and M2's and M3's output conductances. stage_models is now a six-node admittance network (RFIN, g1, n1,
g2, x, n2) with these elements. At attempt 4's sizes it read S21 0.5 to 1.8 dB above the schematic at tt, most of it
M1's bias at the time. Attempt 6 takes every device's gmb and junction capacitances from the tables at its own VDS and
VSB (M3's source voltage is solved from its current), draws M3 apart from M2, and adds M3's gate as a seventh node
behind its gate resistance. Attempt 5 added a
noise figure of the whole LNA on the same network (nf_db: the three devices' channel noise, the spirals, Rb2 and Rld1,
the source at 290 K), which the search uses. Its difference from the schematic's .noise is in the last table under
Results. No test holds nf_db.

## Crossings, outside CI

Each bench ran once on the schematic drawn now at nine crossings of the corners (signoff run of a configuration that
defines them, 2026-12-25):

| process | supply | temperature | R and C |
|---|---|---|---|
| ss | 0.9 VDD and VDD | -40 C | typical |
| ff | 0.9 VDD | 85 C | typical |
| ss | VDD | 85 C | high |
| ff | 0.9 VDD | 85 C | high |
| ff | 1.1 VDD | -40 C | high |
| ss | 0.9 VDD and 1.1 VDD | 85 C | low |
| ss | 1.1 VDD | -40 C | low |

These rows fail at them. Every other row holds at every one of these crossings on both kits.

| kit | row | figure | crossing |
|---|---|---|---|
| SKY130 | S21 | 11.51 dB | ff, 0.9 VDD, 85 C, high R and C (the row s21_crossing_low_supply) |
| SKY130 | NF | 5.03 dB | ff, 0.9 VDD, 85 C, high R and C |
| SKY130 | S21 | 11.96 dB | ss, VDD, 85 C, high R and C |
| SKY130 | s21_ripple (stretch) | 3.04 to 4.72 dB | eight of the nine |
| IHP SG13G2 | S21 | 11.61 dB | ff, 0.9 VDD, 85 C, high R and C (the row s21_crossing_low_supply) |
| IHP SG13G2 | iip3 (stretch) | not measured (IM3 slope 3.53) | ff, 1.1 VDD, -40 C, high R and C |

The supply current at three crossings and S21 at one, at 0.9, 1.0 and 1.1 VDD each, are judged in CI (section Supply
current).

Thirty mismatch samples at ss_hot and ff_cold (signoff run of a configuration with those samples, 2026-12-25) miss on
both kits: on SKY130 S21 reads 10.69 dB and NF 5.54 dB at ss_hot (all 30 samples out) and S11 -8.18 dB at ff_cold
(11 of 30), on IHP S21 11.35 dB (7 of 30) and NF 5.18 dB (1 of 30) at ss_hot. The supply current holds at ff_cold
(9.70 mA on SKY130 and 9.97 mA on IHP at worst). They stand in signoff/pending (hayfet:miss:mismatch_at_corners).

## Rows measured on the schematic only

Every row of the specification has a bench on both kits, and no layout is built yet, so every figure is the
schematic's. The own rows gm1_tracking and zin_prediction hold the sizing's predictions of gm1 and of Zin at 4.05 GHz
against the op and sp benches.

## Results

<!-- sizing results: begin -->
Generated by doc/sizing_table.py from signoff runs of signoff/lna_KIT.toml and signoff/lna_KIT_crossings.toml on the schematic, 2026-12-25, on the design with Mpx sized for the least worst supply current. Sizes and predictions are those of python -m hayfet.lna.sizing in build/sky130/lna_sizes.json (2026-12-25 03:09 UTC), build/ihp/lna_sizes.json (2026-12-25 03:09 UTC). A simulated cell is the worst value at its corner, over the mismatch samples or temperatures there.

### Sizes

| size | SKY130 | IHP SG13G2 |
|---|---|---|
| M1 width (um), gm/Id (1/V) | 173.0, 14 | 134.2, 10 |
| M1 gm (mS), current (mA) | 27.5, 1.96 | 27.1, 2.72 |
| M2 = M3 width (um), gm (mS), current (mA) | 132.8, 40.1, 5.06 | 122.6, 38.2, 4.66 |
| Ls (nH), outer size (um) | 4.16, 170.15 | 5.75, 200.65 |
| Ld1 (nH), outer size (um), tuned to (GHz) | 6.50, 212.85, 3.4 | 7.50, 230.85, 3 |
| Cn1 at M1's drain (fF) | 16 | 84 |
| Ld2 (nH), outer size (um), tuned to (GHz) | 2.34, 141.75, 5.2 | 2.73, 154.35, 5.2 |
| Cout (fF), the L-section to 150 ohm | 433 | 306 |
| Cc1 (fF), Rb2 (kohm) | 861, 4 | 885, 4 |
| Cg1, Cb2 bypass (fF), 6 x the gate capacitance | 4000, 646 | 4000, 664 |
| mirror references Iref1, Iref2 (uA) | 98, 153 | 136, 148 |
| M2 : Mb2 (fingers) | 33 | 31.5 |
| Mpx, of the CG reference's PMOS mirror (fingers) | 27 of 84 | 0 of 49 |
| supply current at tt, predicted (mA) | 7.54 | 8.02 |
| supply current at the worst supply condition, predicted by the bias deck (mA) | 9.92 (ss_low_-40C_1.1vdd) | 9.86 (ss_low_-40C_1.1vdd) |
| wake budget at tt (ns): the longer chain's start C V_SG / I + slew + 3.5 x its time constant | 99.8: CG 15.9 + 25.4 + 3.5 x 16.72 = 99.8, CS 1.1 + 10.1 + 3.5 x 4.04 = 25.3 | 73.0: CG 4.8 + 14.1 + 3.5 x 15.48 = 73.0, CS 0.6 + 6.0 + 3.5 x 4.22 = 21.4 |
| M1 gm predicted at tt, ss_hot, ff_cold (mS) | 27.48, 21.61, 38.50 | 27.11, 20.98, 34.81 |
| M1 halved (the width fault) | not caught: S11 with M1 halved misses the limit by less than 1 dB at some corner | not caught: S11 with M1 halved misses the limit by less than 1 dB at some corner |

### Predicted by the sizing's small-signal model

| figure | kit | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| S21, least in band (dB) | SKY130 | 16.32 | 12.55 | 19.98 | min 12 |
| S21, least in band (dB) | IHP SG13G2 | 16.34 | 13.91 | 18.53 | min 12 |
| S11, greatest in band (dB) | SKY130 | -12.66 | -15.54 | -9.11 | max -9 |
| S11, greatest in band (dB) | IHP SG13G2 | -14.60 | -15.22 | -10.71 | max -9 |
| S11 with M1 halved, greatest in band (dB) | SKY130 | -11.39 | -11.15 | -11.59 | fault: -8 or more |
| S11 with M1 halved, greatest in band (dB) | IHP SG13G2 | -9.63 | -8.42 | -11.09 | fault: -8 or more |
| NF of the whole LNA at 4.05 GHz (dB) | SKY130 | 3.44 | 5.06 | 1.99 | max 5 |
| NF of the whole LNA at 4.05 GHz (dB) | IHP SG13G2 | 3.67 | 4.78 | 2.62 | max 5 |
| NF of the common-gate stage at 4.05 GHz (dB) | SKY130 | 2.37 | 3.14 | 1.58 | max 5 (whole LNA) |
| NF of the common-gate stage at 4.05 GHz (dB) | IHP SG13G2 | 2.55 | 3.00 | 2.14 | max 5 (whole LNA) |

### Simulated by signoff on SKY130

signoff 1.6c, run lna_sky130 (report of 2026-12-25 03:10 UTC).

| row | tt | ss_hot | ff_cold | limit | margin (worst) | netlist |
|---|---|---|---|---|---|---|
| s21 | 15.47 | tt only | tt only | min 12 dB | +3.47 dB | schematic |
| s21_every_corner | 16.03 | 11.29 | 17.88 | min 12 dB | -0.71 dB | schematic |
| s11 | -13.05 | -16.45 | -9.39 | max -9 dB | +0.39 dB | schematic |
| nf | 3.72 | 5.30 | 2.35 | max 5 dB | -0.30 dB | schematic |
| supply_current | 8.18 | tt only | tt only | max 10 mA | +1.82 mA | schematic |
| supply_current_temps | 7.51 | 6.70 | 8.98 | max 10 mA | +1.02 mA | schematic |
| enable_settle | 19.87 | 16.84 | 15.52 | max 50 ns | +30.13 ns | schematic |
| stability_k | 28.98 | 83.59 | 10.06 | min 1  | +9.06  | schematic |
| stability_delta | 0.75 | 0.68 | 0.84 | max 1  | +0.16  | schematic |
| iip3 (stretch) | -6.94 | -4.59 | -9.59 | min -10 dBm | +0.41 dBm | schematic |
| disabled_current (stretch) | 0.033 | 0.0041 | 0.30 | max 1 uA | +0.70 uA | schematic |
| gm1_tracking | 0.31 | 0.16 | 0.29 | max 5 % | +4.69 % | schematic |
| zin_prediction | 4.37 | 4.75 | 4.82 | max 10 % | +5.18 % | schematic |
| stability_k_ideal_supply (stretch) | 73.97 | 217.14 | 27.43 | min 1  | +26.43  | schematic |
| s21_ripple (stretch) | 2.89 | 4.07 | 4.34 | max 3 dB | -1.34 dB | schematic |
| s11_pad (stretch) | -12.02 | -14.16 | -8.95 | max -9 dB | -0.05 dB | schematic |

### Simulated by signoff on IHP SG13G2

signoff 1.6c, run lna_ihp (report of 2026-12-25 03:12 UTC).

| row | tt | ss_hot | ff_cold | limit | margin (worst) | netlist |
|---|---|---|---|---|---|---|
| s21 | 14.53 | tt only | tt only | min 12 dB | +2.53 dB | schematic |
| s21_every_corner | 15.27 | 12.16 | 16.80 | min 12 dB | +0.16 dB | schematic |
| s11 | -16.10 | -15.61 | -11.79 | max -9 dB | +2.79 dB | schematic |
| nf | 3.59 | 4.78 | 2.51 | max 5 dB | +0.22 dB | schematic |
| supply_current | 8.64 | tt only | tt only | max 10 mA | +1.36 mA | schematic |
| supply_current_temps | 8.11 | 7.31 | 9.10 | max 10 mA | +0.90 mA | schematic |
| enable_settle | 7.91 | 27.83 | 11.09 | max 50 ns | +22.17 ns | schematic |
| stability_k | 15.30 | 30.87 | 8.39 | min 1  | +7.39  | schematic |
| stability_delta | 0.84 | 0.77 | 0.90 | max 1  | +0.10  | schematic |
| iip3 (stretch) | not measured | not measured | not measured | min -10 dBm | not measured | |
| disabled_current (stretch) | 0.14 | 0.014 | 0.69 | max 1 uA | +0.31 uA | schematic |
| gm1_tracking | 1.94 | 2.15 | 1.70 | max 5 % | +2.85 % | schematic |
| zin_prediction | 8.60 | 7.77 | 10.95 | max 10 % | -0.95 % | schematic |
| stability_k_ideal_supply (stretch) | 17.28 | 34.35 | 9.70 | min 1  | +8.70  | schematic |
| s21_ripple (stretch) | 1.04 | 1.96 | 1.43 | max 3 dB | +1.04 dB | schematic |
| s11_pad (stretch) | -14.76 | -17.84 | -11.22 | max -9 dB | +2.22 dB | schematic |

Not measured: 1 of 3 runs gave no value: at ff_cold, the post of bench twotone exited with 1: hayfet.measure.iip3: IM3 at 3.975 GHz rises 3.817 dB/dB from -35.00 to -30.00 dBm, outside 2.5 to 3.5, so the figure would be no small-signal intercept; see build/signoff/lna_ihp/spec/twotone/ff_cold/post.log

### The sizing's model less the simulation

| figure | kit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least in band (dB) | SKY130 | +0.30 | +1.26 | +2.10 |
| S21, least in band (dB) | IHP SG13G2 | +1.08 | +1.75 | +1.73 |
| S11, greatest in band (dB) | SKY130 | +0.39 | +0.90 | +0.28 |
| S11, greatest in band (dB) | IHP SG13G2 | +1.50 | +0.40 | +1.08 |
| NF of the whole LNA at 4.05 GHz (dB) | SKY130 | -0.28 | -0.24 | -0.36 |
| NF of the whole LNA at 4.05 GHz (dB) | IHP SG13G2 | +0.08 | -0.00 | +0.11 |

### Rows at the crossings on SKY130

signoff 1.6c, run lna_sky130-crossings (report of 2026-12-25 03:09 UTC).

| supply_current_crossing (mA) | 1.62 V | 1.8 V | 1.98 V | limit |
|---|---|---|---|---|
| ss_cold_low_rc | 9.07 | 9.48 | 9.89 | max 10 mA |
| ss_hot_low_rc | 8.96 | 9.41 | 9.85 | max 10 mA |
| ff_hot_low_rc | 7.95 | 8.47 | 8.98 | max 10 mA |

| s21_crossing (dB) | 1.8 V | 1.98 V | limit |
|---|---|---|---|
| ff_hot_high_rc | 12.27 | 12.89 | min 12 dB |

| s21_crossing_low_supply (dB) | 1.62 V | limit |
|---|---|---|
| ff_hot_high_rc | 11.51 | min 12 dB |

### Rows at the crossings on IHP SG13G2

signoff 1.6c, run lna_ihp-crossings (report of 2026-12-25 03:09 UTC).

| supply_current_crossing (mA) | 1.08 V | 1.2 V | 1.32 V | limit |
|---|---|---|---|---|
| ss_cold_bcs | 9.27 | 9.57 | 9.81 | max 10 mA |
| ss_hot_bcs | 8.90 | 9.28 | 9.61 | max 10 mA |
| ff_hot_bcs | 8.27 | 8.69 | 9.09 | max 10 mA |

| s21_crossing (dB) | 1.2 V | 1.32 V | limit |
|---|---|---|---|
| ff_hot_wcs | 11.99 | 12.29 | min 12 dB |

| s21_crossing_low_supply (dB) | 1.08 V | limit |
|---|---|---|
| ff_hot_wcs | 11.61 | min 12 dB |
<!-- sizing results: end -->
