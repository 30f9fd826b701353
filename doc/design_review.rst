Design review
=============

The design was reviewed in two rounds, recorded in *hayfet: design review of the plan*. The first round (DR-1 to
DR-11) covered the plan before any work was filed. The second round (DR-12 to DR-20) covered the first build (the
primitives, the spiral and the LNA's schematic) and the plan's change for the LNA's redesign. The second round rated
each of its findings. The first round did not, so its findings are rated here from the failing case: high where a row
of the specification would pass falsely or a block would fail, and medium where the cost is time, margin or schedule.

A status is one of the following. A closed or open status names the test or run that showed it.

- **closed**: the named test or run passed.
- **open**: the fix is missing or incomplete in the repository.
- **not built yet**: the part that the finding concerns does not exist.

Runs are named by command, date and commit. The figures of the current LNA design are in the generated tables of
*LNA sizing*, section Results.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 6 22 13 15

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - DR-1
     - Spirals are not LVS devices.
     - Magic reads a spiral drawn with klayout.db as plain metal, so Ls shorts RFIN to GND and Ld1 and Ld2 short their
       drains to VDD. LVS fails, and the enable-open fault can no longer turn a pass into a fail. SKY130's Magic tech
       extracts no inductor, and on IHP Magic knows only the kit's octagonal inductor cell.
     - high
     - On SKY130 the coil is marked as a met5 resistor segment, which keeps its ends apart, and the spiral_z bench puts
       the lumped model in place of the stand-in. On IHP the coil is matched as the kit's inductor2 and simulated
       through its own extracted netlist with the inductor2 model.
     - lvs of the spiral instance in prims_sky130 and prims_ihp; tests/test_spiral_swap.py; on IHP
       tests/test_spiral_check.py stands in for the geometry.
     - Closed on SKY130 (make check, 2026-12-23, commit 8a46079: prims_sky130 lvs spiral passes). Open on IHP on the
       tool row prims_ihp:lvs:spiral, where nets and terminals match and the kit's deck misreads d and the turns of a
       square coil (same run: fails on w, s, d and nr_r only). pex, spiral_l and spiral_q pass on both kits in that
       run.
   * - DR-2
     - The wake budget does not close.
     - With the reference up at 20 ns, a 0.6 V bias node of 10 ns time constant needs 3.5 to 4 time constants to come
       within 1 dB (12 to 23 mV of VGS at gm/Id 8 to 10), which gives 53 to 60 ns against the 50 ns limit. Two poles
       in cascade reach 73 ns, and a 2 pF bypass slewed 1.1 V by 100 uA takes 22 ns.
     - high
     - A budget of reference start (8 ns), the longest slew (10 ns) and 3.5 times the time constants along each chain
       (5 ns or less), 40 ns or less at ss_hot. Bypass capacitors are 5 to 8 times the gate capacitance they hold, and
       an enable-timed fast charge is allowed. The locked enable_settle row holds at -40 and 85 C at every corner.
     - enable_settle: the enable bench on the schematic, cold and hot.
     - Open. The enable bench is not built yet. The sizing's budget is 38.6 ns on SKY130 (the CG chain's time
       constant the longest) and 25.7 ns on IHP (the CS chain's), estimated at tt and not at ss_hot
       (python -m hayfet.lna.sizing in make all, 2026-12-24, commit 93fd8dd). DR-17 shows that it leaves nodes out.
   * - DR-3
     - Settling is judged against the run's own end.
     - At ss and -40 C the reference never starts while .op elsewhere finds the on state. The flat dead envelope is
       its own settled value, so settle_ns reads about 0 and passes.
     - high
     - The enable deck also runs with the enable held high from .op. settle.py takes the settled gain from that run
       and fails if the stepped run never enters the 1 dB window or ends more than 0.1 dB from it.
     - Tests of RC envelopes that cross 1 dB at 49 and 51 ns, and of a flat -40 dB envelope, which must fail.
     - Closed (pytest tests/test_settle.py, 2026-12-24, on commit ada0657 with the enable bench added). RC envelopes
       read 49.02 and 51.02 ns against 49 and 51 ns by hand, and a flat -40 dB envelope, a run that ends 0.2 dB off
       and a reference that has not settled all fail. In the signoff runs of lna_sky130 and lna_ihp (same date and
       tree), the enable bench runs the stepped and the held transient in one deck, and every run is judged against
       its own held run.
   * - DR-4
     - The spiral model is fixed at typical sheet resistance.
     - At SKY130 ss_hot, met5 is 36 instead of 28.5 mOhm/sq and 19 % higher at 85 C, so the coil has 1.40 times the
       model's resistance (0.62 times at ff_cold). The CG tank loses up to 2.9 dB of gain, and S21 at ss_hot falls
       to about 11.2 dB while the model hides it.
     - high
     - The coil's resistance follows the kit's corner parameters and temperature coefficients, and its oxide and
       substrate capacitance the cap corner. On IHP the metal spread follows the kit's resistor corner index. The LNA's
       spirals use the same corner-following models.
     - tests/test_spiral_model.py: the resistance at 85 C with high R and at -40 C with low R against hand values on
       both kits, and the subcircuit in ngspice against the Python model at each corner.
     - Closed (pytest tests/test_spiral_model.py, 2026-12-24, commit 5124933). The hand values held within 0.1 % are
       7.636 ohm at ss_hot and 3.171 ohm at ff_cold on SKY130, and 3.724 and 1.169 ohm on IHP.
   * - DR-5
     - The halved input width need not fail S11.
     - Halving W1 halves gm1 at fixed gate bias (only by the square root of 2 at fixed current). Re(Zin) rises to 85
       to 100 ohm, so S11 reads -9.5 to -11.7 dB, inside the limit, and the band-edge susceptance of about -7 mS at
       3.1 GHz is short of the 11 mS needed. The fault entry then fails sign-off on both kits.
     - high
     - The sizing predicts S11 with M1 halved across the band at every corner, and searches M1's inversion level for
       a width whose halving misses -9 dB by 1 dB while the nominal keeps its margin. Where no sound width catches the
       fault, the entry stays as a listed miss with this analysis, because narrowing the input match to catch it
       would weaken the design.
     - The fault entry input_width_halved, which must fail spec:s11 on each kit.
     - Open. On attempt 6 the sizing predicts the greatest S11 in band with M1 halved at -11.39 / -11.15 / -11.59 dB on
       SKY130 and -9.62 / -8.41 / -11.08 dB on IHP at tt / ss_hot / ff_cold (python -m hayfet.lna.sizing in make all,
       2026-12-24, attempt 6). The fault would pass the s11 row on SKY130 at every corner and fail it on IHP at
       ss_hot only. The search ranks margins and never trades one for the fault. The fault entry is not built yet.
   * - DR-6
     - NF is referred to the wrong temperature.
     - At ss_hot the 50 ohm source sits at 358 K in ngspice. Referring F to it reads a true 5.4 dB as 4.8 dB, a pass,
       and dividing by k x 290 K instead reads 0.3 dB high. A pad check at 27 C cannot tell the forms apart (0.08 dB).
     - high
     - The noise bench holds its source resistor at 290 K, and hayfet/measure/nf.py takes F as the total output noise
       over the source's share and refuses a source that does not read 290 K within 1 K. ngspice 45 adds 27 C to an
       instance temp= in its resistor noise (temp=16.85 reads 317.0 K), so the deck sets dtemp after op instead.
     - tests/test_measure_nf.py: a 3 dB pad (loss 2) at -40, 27 and 85 C, a noiseless through, and each wrong form
       refused (no instance temperature, temp=16.85, the alter before op).
     - Closed (pytest tests/test_measure_nf.py, 2026-12-23: 2.5623, 3.0856 and 3.4928 dB at -40, 27 and 85 C against
       F = 1 + (L - 1) T / 290 K, and 0.0000 dB for the through). Passed again on 2026-12-24 at commit 5124933.
   * - DR-7
     - The stability grid is too coarse, and the spirals are uncoupled.
     - 60 log points over 0.1 to 20 GHz are 9.3 % steps, and a Q = 15 resonance between points reads a true K of 0.7
       as 1.2. With no mutual inductance, k = 0.02 between Ld2 and Ls (about -25 dB of reverse path, 20 dB above the
       cascode's S12) is never simulated.
     - high
     - 400 points a decade with exact ends. rollett.py fails on a short span, a step over 1 % or a NaN. The mutual
       inductance of every spiral pair comes from the drawn segments into the extracted netlist
       (hayfet.spiral_model.mutual_nh).
     - stability_k and stability_delta; a test of each refusal; tests/test_spiral_model.py holds mutual_nh against
       Grover's formula for two coaxial squares.
     - Open. The mutual inductance is built and tested (pytest tests/test_spiral_model.py, 2026-12-24, commit
       5124933: two 100 um squares 20 um apart give 82.68 pH by both methods). The stab bench sweeps 0.1 to 20 GHz at
       2136 points a decade (0.108 % steps, both ends on the grid). rollett.py refuses a span short of either end, a
       step over 1 %, a NaN or infinity and a file it cannot read (pytest tests/test_rollett.py, 2026-12-24, on commit
       ada0657 with the stab bench added). No extracted netlist exists yet to carry the coupling.
   * - DR-8
     - The ring fault is caught on the wrong kit or not at all.
     - One patch of the shared layout code drops rings on both kits while one shared check catches it on SKY130
       only. A check that asks only whether each device lies in some ring passes when M1's ring goes and the block's
       outer ring stays, and a check that reads the generator's list loses the ring with the list.
     - high
     - Fault entries per kit (make KIT=k lna, make KIT=k check-rings) whose messages name the kit and the device. The
       expected rings come from hayfet/lna/design.py, each matched to its device at the primitive's clearance.
     - Ring-check tests with the inner ring gone and the outer kept, a one-grid gap and a missing GDS, each of which
       must fail.
     - Not built yet. The LNA has no layout and no ring fault. The ring check exists for the primitives, and
       tests/test_rings.py covers a gap, an uncontacted side, an open strap, a missing label and a missing or garbled
       GDS (pytest, 2026-12-24, commit 5124933).
   * - DR-9
     - SKY130 S21 is short at the band edges.
     - The cascode, driving the 50 ohm port through a coupling capacitor, sees 45 ohm at most, so its tank has a Q of
       about 0.3 and all band shaping falls on the CG drain tank (about 0.45 pF). That tank reaches 186 ohm at both
       edges, which gives S21 of 12.2 dB lossless, 11.7 dB with a met5 Q of 8 and 11.2 dB at ss_hot.
     - high
     - An output L-section of Ld2 and Cout presents about 150 ohm at the cascode drain, which gives 4.5 to 7 dB more
       at no extra current (hayfet/lna/sizing.py).
     - S21 on the schematic at every corner on both kits (the locked row s21_every_corner); K checked again
       (stability_k, stability_delta).
     - Open on SKY130, closed on IHP (signoff runs of 2026-12-24: s21_every_corner reads 11.29 dB on SKY130 at
       ss_hot, against 12, and 12.17 dB on IHP). The locked s21 row samples tt alone and had shown the row as met.
   * - DR-10
     - CI runs over its hour.
     - On 2 cores one LNA run holds three faults (13 to 20 min, each make rebuilding both kits), DRC, LVS and
       extraction (4 to 7 min), two transient benches at three corners (12 min) and mismatch runs (8 min). With tests,
       primitive runs and installs that is 55 to 65 min. A 10 MHz tone spacing alone means 22,000 time points, 4 min a
       corner.
     - medium
     - Each run is measured at ss_hot on the extracted netlist, and a core-minute budget is kept in the documents. A
       fault build remakes only its own kit and view, ring and enable faults need no extraction, tones are at least
       50 MHz apart, enable runs last 100 ns or less, and .ci/run schedules the runs over the cores.
     - CI's timing of each run (.ci/run on 2 cores).
     - Open. The runs that exist are timed (clean-clone .ci/run, 2026-12-24, commit 4b27b1d: 5 min 21 s in all,
       tests 99 s, prims_sky130 46 s, prims_ihp 101 s, lna_sky130 83 s and lna_ihp 130 s wall, two at a time, with
       the stab, enable (two 511 ns transients a run, six runs a kit) and two-tone benches). No LNA layout,
       extraction or fault run exists yet, and no core-minute budget is kept.
   * - DR-11
     - Constant-gm bias overruns 10 mA at a crossing.
     - With gm held at 1/R, the current grows as gm squared over mobility, so hot with low resistance 7 mA becomes 9.5
       to 11.8 mA (11 to 17 mA with the highest-resistance poly). The three corners pair heat with high resistance, so
       CI would never see it.
     - high
     - A constant-gm reference for the CG stage only and a VGS/R reference for the CS stage, set by M2's current at
       ss_hot, with Mpx adding a share of the CG reference's current, sized for the least worst supply current
       (xschem/KIT/lna.sch). The sizing predicts the supply current at the corners and crossings (*LNA sizing*,
       section Supply current).
     - supply_current_temps on the schematic; supply_current_crossing (signoff/lna_KIT_crossings.toml).
     - Closed (signoff runs of 2026-12-25: supply_current_temps 8.98 and 9.10 mA, supply_current_crossing 9.89 and
       9.81 mA on SKY130 and IHP).
   * - DR-12
     - M1's gate is not at RF ground.
     - Cg1 = 6 x Cgs1 = 530 fF on SKY130 is 74 ohm at 4.05 GHz, about twice 1/gm1, and Cgd1 lifts g1 with M1's drain.
       Zin at 4.05 GHz reads 82 - j9 ohm on the schematic (86.6 + j4.5 in the sizing's model, 51.8 - j1.9 with Cg1
       at 100 pF). S11 meets -9 dB as a 1.65:1 mismatch, and equation (10) sizes another circuit than the one drawn.
     - high
     - Cg1 sized so that g1 follows RFIN by 10 % or less ((Cgs1 + Av1 Cgd1) / (Cg1 + Cgg1), about 1.8 to 3.7 pF on
       SKY130), the rest carried into equation (10) by the small-signal model and capped by the wake. A reactance
       under a tenth of 1/(gm1 + gmb1) (about 16 pF) is ruled out, because Mb1 holds g1 at gm1/20, so its time constant
       would be 12 to 15 ns whatever gm1 is and the wake would reach 66 to 69 ns.
     - Zin at 4.05 GHz from the sp bench against the sizing's prediction, within 10 %, on both kits.
     - Partly fixed (attempt 6, 2026-12-24). The sizing sizes Cg1 by the 10 % rule with M1's gain from its model,
       held at 4 pF, the largest the wake allows: g1 follows RFIN by 19.6 % on SKY130 and 20.1 % on IHP
       (hayfet:miss:g1_follow). The own row zin_prediction compares Zin at 4.05 GHz from the sp bench with the
       sizing's model at every corner (make check, 2026-12-24, attempt 6): 4.35 / 4.73 / 4.82 % on SKY130, met, and
       8.69 / 7.85 / 11.01 % on IHP at tt / ss_hot / ff_cold, missed at ff_cold (signoff/pending).
   * - DR-13
     - The gain is peaked, not stagger-tuned.
     - Ld1 is tuned to 4.2 GHz and Ld2 to 4.3 GHz. S21 reads 14.9 / 25.2 / 18.4 dB at 3.1 / 4.0 / 5.0 GHz (SKY130,
       tt) and 16.2 / 30.2 / 23.9 dB at ff_cold. No row sees 10 to 14 dB of ripple, the search rewards it, and the
       chosen point sits on both ends of its ranges. A flat band matters for impulse-radio pulses.
     - medium
     - The search aims at flat gain, over ranges that it does not sit on, with an own stretch row s21_ripple (3 dB or
       less over 3.1 to 5 GHz).
     - s21_ripple at every corner.
     - Partly fixed (attempt 6, signoff run on the schematic, 2026-12-24). The search ranks every margin it keeps,
       the ripple included, frees the spirals' turns (2 to 5, the hole at least 0.4 of the outer size), adds Rld1 and
       the output L-section's resistance to its ranges, and lowers Ld1's tuning to 3.0 to 3.4 GHz and raises Ld2's to
       5.2 GHz. s21_ripple meets on IHP (1.05 / 1.96 / 1.41 dB) and misses on SKY130 (2.90 / 4.07 / 4.31 dB). The
       search still ends on some range ends (hayfet:miss:search_range_ends).
   * - DR-14
     - There is no supply decoupling.
     - M3's gate, Ld1 and Ld2 go straight to VDD. With 1 nH in series with VDD, S11 reads +4 dB in band, the S21 peak
       37.7 dB and K down to -18 (schematic, SKY130). With an ideal supply, K is at least 12.7 (SKY130) and 13.3
       (IHP). Any decap from 63 fF to 2.5 nF resonates with 1 nH inside 0.1 to 20 GHz, so the decap must be damped.
     - high
     - An on-chip MIM decap on VDD with a series resistance, and M3's gate decoupled at M3. The stab bench feeds VDD
       through 1 nH.
     - stability_k and stability_delta.
     - Closed on the schematic (signoff run, 2026-12-24, attempt 6). A damped array alone does not do it: the output
       stage's current returns through the bond wire into Ld1 (20 pF with 7 ohm left K at -1.4 and 100 pF at 0.75
       on SKY130). Each stage's spiral takes its own feed from VDD (16 ohm and 20 pF), M3's gate sits on 5 pF fed by
       2 kohm, and a 20 pF array with 10 ohm (Q of 0.7 with 1 nH) holds VDD. K reads at least 9.80 (SKY130) and 8.32
       (IHP) and abs(det S) at most 0.84 and 0.90, all at ff_cold.
   * - DR-15
     - RFIN holds no pad or wiring capacitance.
     - C_PAD_F is 0. With the sizes held, the model's S11 at SKY130 ff_cold goes from -8.64 to -7.92 dB at 50 fF and
       -7.29 dB at 100 fF (it fails from 25 to 30 fF), and IHP fails at 80 to 100 fF. A pad with protection is 100 to
       200 fF. One Ls can hold S11 at 3.1 and 5 GHz for up to 1.1 pF.
     - high
     - A 100 fF allowance in the sizing with an own stretch row s11_pad, and the extracted RFIN wiring counted once
       the layout exists.
     - s11_pad; spec s11 on the extracted netlist.
     - Partly fixed (attempt 6, signoff run on the schematic, 2026-12-24). Ls tunes out a 100 fF allowance, and the
       search holds S11 with and without it. s11_pad meets on IHP (-14.76 / -17.85 / -11.22 dB) and misses on SKY130
       at ff_cold by 0.06 dB (-8.94 dB). The extracted RFIN wiring waits for the layout.
   * - DR-16
     - Benches accept any operating point.
     - IHP, ff_cold, mismatch sample 17 (run outside CI): the sp deck converged to idd 356 mA, v(vb2) -9.2 V and
       v(g2) -4.7e15 V, while the op deck's sample 17 read 8.0 mA. The post script printed S21 -356 dB and S11
       -9.39 dB, so the s11 row read as met on a dead circuit.
     - high
     - Every bench of the enabled circuit (op, sp, noise) records the operating point that its own analysis used and
       fails the run unless the supply current lies within 0.5 to 1.5 times the design's and every net of the cell
       lies inside the rails (hayfet.measure.operating_point). The off bench checks the rails alone. The diverged
       point is no solution of the circuit: a DC sweep of VDD from 0 V, a 1 us power-up and the op and noise decks
       all find 8.0 mA, and a nodeset or option noopiter escapes it. No second state was found.
     - tests/test_measure_operating_point.py: each edge of the window from both sides, a net 1 mV past either rail,
       missing and garbled records, the wrong analysis's record, and the diverged sample kept as a case.
     - Closed (signoff sim signoff/lna_ihp.toml sp --corner ff_cold --samples 17, 2026-12-24, commit eeb397e: sample
       17 fails on its supply current of 356 mA and on g2 and vb2 outside the rails; every other run of 30 samples at
       every corner on both kits passes the check). The false solution itself stands in signoff/pending
       (hayfet:bench:sp_false_convergence_ihp).
   * - DR-17
     - The wake is 2.5 times the limit.
     - Enable from 0 to VDD at 10 ns with a -40 dBm tone, the envelope against a run held enabled: 127 ns (SKY130) and
       111 ns (IHP) at tt. The CS reference (vb2 and its start-up node) lags, with Idd near 2.8 mA until 120 ns. The
       sizing's budget (38.6 ns) leaves out the CG reference's PMOS mirror gates (about 5.3 pF pulled by 138 uA over
       V_SG 0.72 to 0.87 V, 26 to 32 ns of slew alone). A 100 ns enable bench with the edge at 10 ns would end before
       SKY130 settles.
     - high
     - The budget counts every node that moves, with the reference start as C V_SG / I. Enable-timed charges that draw
       nothing asleep are allowed on g1 and the references' mirror gates, and the mirrors are shortened where
       matching allows.
     - enable_settle at -40 and 85 C at every corner.
     - Closed on the schematic (signoff run of lna_sky130 and lna_ihp, 2026-12-24, attempt 6 first half). An NMOS
       diode Mcl from d1 to g1 passes the CG mirror's whole current to Cg1 while it slews and is off at the operating
       point. The CS start-up injects into vb2 from VDD through a PMOS until the mirror's own gate falls. The PMOS
       mirrors are shorter (6 and 2 times the least length). The wake reads 13.7 / 16.6 ns at tt (-40 / 85 C), 19.3 /
       21.8 ns at ss_hot and 10.4 / 12.4 ns at ff_cold on SKY130, and 18.5 / 23.7, 27.6 / 36.4 and 14.8 / 15.6 ns on
       IHP. The disabled current stays at 0.11 uA (SKY130) and 0.77 uA (IHP) at worst. The sizing's budget counts
       both mirrors' gates as C V_SG / I (32.7 ns on SKY130, 22.9 ns on IHP). Cg1 grows in the RF re-sizing, so the
       row is judged again there.
   * - DR-18
     - IHP devices are simulated without the kit's RF mode.
     - The kit's MOS subcircuits default to rfmode=0 (no gate resistance, bulk network or NQS). With rfmode=1 on M1 to
       M3 at tt, NF reads 5.85 dB, S11 -7.5 dB and the least S21 11.4 dB, so all three fail.
     - high
     - Every device in the signal path uses the kit's RF mode, in the characterisation tables, the schematic and the
       extracted netlist. On SKY130 the fingers' gate resistance is estimated from the poly sheet resistance and
       counted where it matters.
     - The rows on both kits with the RF mode in place.
     - Fixed on the tables and the schematic (attempt 6 first half, 2026-12-24). The IHP NMOS table is swept with
       rfmode=1, and M1 to M3 carry rfmode=1 in the schematic. The RF model adds a 40-ohm gate offset once an
       instance, so M1 drawn as one instance of 63 fingers saw 42 ohm at its gate (NF 5.90 dB at tt), and the signal
       path is drawn as parallel units of 10 fingers at most (about 4.5 ohm for M1). The sizing's model counts that
       resistance. The IHP rows s21, s11 and nf miss with it in place (s21 11.45 dB on tt sample 25, s11 -8.29 dB at
       ff_cold, nf 5.30 dB at ss_hot), and the RF re-sizing takes them up. signoff's LVS ignores rfmode and its
       extraction writes none (hayfet:lna:rfmode_extraction in signoff/pending). On SKY130 the drawn gate resistance
       is 1.6 ohm for M1 and 2.5 ohm for M2 and M3 by the kit's poly and contact resistances. The sizing's model
       counts M3's, which exceeds a tenth of its gate's path to VDD, and leaves M1's out, which is under a tenth of
       Cg1's 55.6 ohm. The kit's models carry none (hayfet:miss:sky130_gate_resistance).
   * - DR-19
     - The bias is fitted to the LNA's own runs.
     - M1 runs at 18.3 uA/um and 1.8 V VDS, Mb1 at 6.5 uA/um and 0.9 to 1.26 V, so the ratio of currents (20) is not
       that of widths (7.1). gm1 tracks only through constants read off the schematic's own runs (Rgm trim 0.716 /
       0.858, the gm1 spread, junction capacitance per um), and gmb/gm was measured at VSB 0.06 V and used for M1 and
       M3. Dropping those constants alone raises Rgm 1.4 times on SKY130 and NF at ss_hot to about 5.6 dB. A replica
       at M1's own drain voltage leaves the reference's PMOS feed 13.5 mV at IHP ss (1.08 V).
     - high
     - Mb1 at M1's current density with its drain at 0.7 VDD, and M1 : Mb1 corrected from the tables at both drain
       voltages. A source-body sweep and junction columns in the characterisation, Rgm from a run of the bias cell
       alone, and the match equation with gm + gmb.
     - gm1 from .op at every corner against the sizing's prediction, within 5 %.
     - Closed on the schematic (signoff run of lna_sky130 and lna_ihp, 2026-12-24, attempt 6 first half). The four
       constants are gone. Rsb on both kits drops at the reference's current what Ls and the 50-ohm port drop at M1's,
       so Mb1 sits at M1's VGS and VSB. The tables carry gmb and the junctions at each VSB, Rgm is set by runs of the
       CG reference alone, and those runs predict gm1 at every corner. The own row gm1_tracking reads 0.19 / 0.08 /
       0.13 % on SKY130 and 1.38 / 1.57 / 0.95 % on IHP at tt / ss_hot / ff_cold. The match takes gm + gmb.
   * - DR-20
     - A fault switch is in the product.
     - The sizing held W1_SCALE = 1.0 for the width fault's patch and applied it before Cg1 and the bias were
       derived, so a fault build would move Cg1 with M1 and predict gm1 unchanged.
     - medium
     - No constant for a fault's sake. The fault's patch halves M1 in the built views alone.
     - The fault entry input_width_halved, when built, and a test that the built views differ from the nominal in M1's
       width only.
     - Open. W1_SCALE is gone from the sizing and no fault constant remains in hayfet/ (commit 93fd8dd). The
       halved-width S11 stays an analysis of the sizes. The fault entry and its test are not built yet.
