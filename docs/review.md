# Review table

A row for each finding of the design review of the plan (*hayfet: design review of the plan*), with the test or run that
closes it, its status and the run that made the result. Status words: **not built yet** (the part that the finding concerns
does not exist), **open**, **closed** (the named test or run passed).

| id | finding | closed by | status | run |
|---|---|---|---|---|
| DR-1 | spirals are not LVS devices | the spiral instance in prims_sky130 and prims_ihp: SKY130 passes lvs through a marked met5 resistor segment, and its bench spiral_z puts the model in place of the stand-in (tests/test_spiral_swap.py); IHP is matched as the kit's inductor2, whose deck misreads d and turns of a square coil (the tool: row prims_ihp:lvs:spiral; tests/test_spiral_check.py stands in for the geometry), simulated through the own extracted netlist with the inductor2 model | closed on SKY130; on IHP open on the tool: row, nets and terminals matching | make check, 2026-12-23 at commit 8a46079: prims_sky130 lvs spiral pass; prims_ihp lvs spiral fail on w/s/d/nr_r only (pending); both pex and spiral_l, spiral_q pass |
| DR-2 | the wake budget does not close | the sizing computes the wake budget (reference start 8 ns + the longest slew + 3.5 x the longest bias time constant) with bypass capacitors 6 x the gate capacitance they hold; the enable bench at -40 and 85 C at every corner (not built yet) closes it | open: budget computed, not simulated | python -m hayfet.lna.sizing, 2026-12-24 (attempt 5): 38.6 ns on SKY130 and 25.7 ns on IHP, against 40 ns; estimates at tt, not at ss_hot |
| DR-3 | settling judged against the run's own end | settle.py takes the settled gain from a run held enabled from .op; tests: RC envelopes crossing 1 dB at 49 and 51 ns, a flat -40 dB envelope that must fail | not built yet | — |
| DR-4 | spiral model fixed at typical sheet resistance | the spiral model's resistance follows the corner's sheet resistance and temperature coefficient, and its capacitance the cap corner; tests/test_spiral_model.py: resistance at 85 C and high R and at -40 C and low R against hand values on both kits, and the subcircuit in ngspice against the Python model at each corner | closed for the spiral primitive (IHP's metal spread follows the kit's resistor corner index, as hayfet/spiral_model.py says) | pytest tests/test_spiral_model.py, 2026-12-23: SKY130 R 7.636 ohm at ss_hot against 7.636 by hand, 3.171 at ff_cold; IHP 3.724 and 1.169 ohm |
| DR-5 | the halved input width need not fail S11 | the sizing predicts S11 with M1 halved across the band at every corner and searches M1's inversion level for a width that misses -9 dB by 1 dB while the nominal keeps its margin; the fault entry (not built yet) then fails spec:s11, or stands as a listed miss with this analysis | open: no candidate width catches the fault on either kit | python -m hayfet.lna.sizing, 2026-12-24 (attempt 5): with M1 halved the greatest S11 in band is -9.2 / -9.7 / -9.0 dB (SKY130) and -9.6 / -8.4 / -10.8 dB (IHP) at tt / ss_hot / ff_cold, against -8 dB wanted at every corner; docs/sizing.md |
| DR-6 | NF referred to the wrong temperature | the noise bench holds its source resistor at 290 K and hayfet/measure/nf.py takes F as the total output noise over the source's share, refusing a source that does not read 290 K within 1 K; tests/test_measure_nf.py: a 3 dB (loss 2) pad at -40, 27 and 85 C and a noiseless through, and the wrong forms (no instance temperature, temp=16.85, the alter before op) each refused. ngspice 45 adds 27 C to an instance temp= in its resistor noise (temp=16.85 reads 317.0 K), so the deck sets dtemp after op instead | closed | pytest tests/test_measure_nf.py, 2026-12-23: 2.5623, 3.0856 and 3.4928 dB at -40, 27 and 85 C against the same by hand calculation (F = 1 + (L - 1) T / 290 K); the through 0.0000 dB |
| DR-7 | stability grid too coarse; spirals uncoupled | stab bench at 400 points a decade with exact ends and rollett.py's refusals (not built yet); mutual inductance of spiral pairs from their drawn segments (hayfet.spiral_model.mutual_nh), tested against Grover's formula for two coaxial squares | open: the mutual inductance is built and tested; the stability bench is not built yet | pytest tests/test_spiral_model.py, 2026-12-23: two 100 um squares 20 um apart, 82.68 pH by the segment method and by Grover's formula |
| DR-8 | the ring fault caught on the wrong kit or not at all | per-kit fault entries, expected rings from lna/design.py; ring-check tests: inner ring gone with the outer kept, a one-grid gap, a missing GDS | not built yet (the ring check exists for the primitives: tests/test_rings.py covers a gap, an uncontacted side, an open strap, a missing label, a missing or garbled GDS) | — |
| DR-9 | SKY130 S21 short at the band edges | the output L-section of Ld2 and Cout presents 150 ohm at the cascode drain (hayfet/lna/sizing.py); S21 on the schematic at every corner on both kits (the stretch row s21_corners) | closed on the schematic: S21 12 dB or more at every corner on both kits | make check, 2026-12-24 (attempt 5): s21_corners 14.92 / 13.13 / 16.24 dB (SKY130) and 14.52 / 12.59 / 15.34 dB (IHP) at tt / ss_hot / ff_cold, limit 12 |
| DR-10 | CI over its hour | each run timed in CI on 2 cores; faults rebuild only their own kit and view (no fault built yet) | open: timed; no LNA layout, extraction or fault runs exist | clean-clone .ci/run, 2026-12-23: 81 s in all; prims_sky130 13 s, prims_ihp 16 s, lna_sky130 13 s, lna_ihp 14 s wall, two at a time |
| DR-11 | constant-gm bias overruns 10 mA at a crossing | a constant-gm reference for the CG stage only and a VGS/R reference of bounded spread for the CS stage (xschem/KIT/lna.sch); supply_current_temps at -40 and 85 C at every corner on the schematic | closed on the schematic for the current; the constant-gm reference does not yet hold gm1 over corners (docs/sizing.md) | make check, 2026-12-24 (attempt 5): supply current at most 7.70 mA (SKY130) and 7.86 mA (IHP), at ff_cold, over -40 and 85 C, limit 10 |
