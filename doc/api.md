# Primitives

Each primitive is a function (kit, sizes) -> cell plus its SPICE subcircuit, in um, on the kit's grid. `kit` is
`hayfet.kits.load("sky130")` or `hayfet.kits.load("ihp")`; an unknown kit (for example nokit) is refused. A size past a
limit raises the primitive's SizeError with the limit in its message. The instances below are the kits' `INSTANCES`
tables, built by `make KIT=sky130 prims` (`python -m hayfet build KIT CELL`) into build/KIT/CELL.gds, and judged by
`signoff run signoff/prims_KIT.toml`. Pictures: doc/figures/render_layout.py (`make figures`).

## rf_mos: multi-finger RF MOS

    from hayfet import kits
    from hayfet.prims import rf_mos
    layout, cell, subckt = rf_mos.rf_mos(kits.load("sky130"), "nmos", w_um=4.0, l_um=0.15, fingers=20,
                                         build_dir="build/sky130", name="rf_mos_n")

| parameter | unit | meaning | limits |
|---|---|---|---|
| kind | | "nmos" or "pmos" (the kit's 1.8 V or 1.2 V core devices) | |
| w_um | um | width of one finger | kit minimum (0.42 SKY130, 0.15 IHP) to 100; room for two straps (1.42 SKY130, 1.72 IHP); on the generator's 0.01 um grid |
| l_um | um | gate length | kit minimum (0.15 SKY130, 0.13 IHP); on the generator's 0.01 um grid |
| fingers | | number of gate fingers | 1 to 200 |

| pin | layer | where | net |
|---|---|---|---|
| D | m2 | right, upper strap | drain: the inner diffusion columns |
| S | m2 | right, lower strap | source: the outer columns (fingers / 2 + 1 of them) |
| G | m2 | left | gate, contacted at both ends of every finger, bars joined outside the ring |
| B | m1 | bottom of the ring | body: substrate ring (NMOS) or n-well ring (PMOS) |

Magic's generator draws the device with a gate contact at both ends of every finger and its substrate ring close around
(SKY130: `min_allc 0`, `min_effl 0.26`, which widen the finger pitch to 0.55 um so both contacts fit at 0.15 um). hayfet
joins the gate heads in m2 bars, draws the source and drain straps in m2 with a via1 column on each finger of the net, and
straps the ring in m1 (on SKY130 the generator's ring stops at li).

Magic's generators on both kits centre the device and grow it by half of w and half of l on each side, on Magic's 5 nm
grid (`mos_device` in the kit's Magic Tcl), so w and l are drawn on a 0.01 um grid. A size off that grid would be drawn
rounded (SKY130 w 1.445 um as 1.45 um, IHP l 0.135 um as 0.14 um) and fail LVS, so the size check refuses it and names
the size it would be drawn at. The grid is read from the kit's files (`GENERATOR_GRID_UM`), and the cascode is held
to it too. On SKY130 a lone finger's gate head is an m1 pad 0.29 um wide, narrower than a via1 with its enclosure
(0.32 um): its gate bar is widened about the head to hold the via. The instance rf_mos_1f is one finger at the least
width for the straps (1.42 x 0.15 um on SKY130, 1.72 x 0.13 um on IHP).

## cascode: common-source and cascode devices sharing the middle diffusion

    from hayfet.prims import cascode
    layout, cell, subckt = cascode.cascode(kits.load("ihp"), w_um=2.5, l_um=0.13, fingers=32, build_dir="build/ihp")

| parameter | unit | meaning | limits |
|---|---|---|---|
| w_um | um | finger width of each device | as rf_mos, with room for three straps (2.06 SKY130, 2.46 IHP) |
| l_um | um | gate length of each device | as rf_mos |
| fingers | | fingers of each device (the generator draws 2 x fingers) | 1 to 100 |

| pin | layer | where | net |
|---|---|---|---|
| D | m2 | right, upper strap | cascode M3's drain |
| VCAS | m2 | upper left | M3's gate, its heads joined at the top |
| G | m2 | lower left | common-source M2's gate, its heads joined at the bottom |
| S | m2 | right, lower strap | M2's source |
| B | m1 | bottom of the ring | substrate |

The diffusion columns run S X D X S X D ...; each X column is M2's drain and M3's source at once, and an m2 strap labelled
X (not a pin) ties them. Each gate is contacted at one end only; the ring is moved out (the generator's set_y_to_guard)
to leave room for a via1 on every head.

## guard_ring: a closed, contacted ring of tap

    from hayfet.prims import guard_ring
    layout, cell, subckt = guard_ring.guard_ring(kits.load("sky130"), inner_w_um=10.0, inner_h_um=10.0, kind="p")

| parameter | unit | meaning | limits |
|---|---|---|---|
| inner_w_um, inner_h_um | um | the box that the ring surrounds, its lower-left corner at the origin | the least inner side and area below; on the grid |
| kind | | "p": substrate tap in p implant; "n": n-well tap in an n-well ring | |
| width_um | um | ring width (default: the narrowest that holds one row of contacts, 0.41 SKY130, 0.30 IHP) | at least that default; on the grid |

| pin | layer | where | net |
|---|---|---|---|
| B | m1 | middle of the bottom side | the ring's net |

Tap, implant, contacts and every conductor up to m1 run all round; the side arrays keep the cut spacing from the corner
arrays. The first contact (licon, Cont) lies on every side. On SKY130 a side shorter than 0.43 um holds licon but no
mcon, and its li joins it to the corners. An implant hole or an n-well hole that the kit's spacing or least hole would
forbid is filled, so a small ring stands on a plate of implant or n-well. The n-well ring is grown outward to the
well's least width (on SKY130 0.25 um beyond the tap at the default width); inward it keeps its enclosure of the tap.

| limit | SKY130 | IHP SG13G2 |
|---|---|---|
| least inner side | 0.27 um (difftap.3; a licon column between the corner arrays, licon.2, licon.7) | 0.38 um (a Cont column, Cnt.a, Cnt.b, Cnt.c; Act.b) |
| least inner area | 0.14 um2 (m1.7) | 0.15 um2 (Act.e) |
| implant hole kept from | 0.38 um across and 0.265 um2 (psd.2, psd.11, the same for nsdm) | 0.31 um across and 0.25 um2 (pSD.b, pSD.l) |
| n-well hole kept from | 1.27 um across (nwell.2a) | 0.62 um across (NW.b) |
| n-well ring width | at least 0.84 um (nwell.1) | at least 0.62 um (NW.a) |

Signoff runs DRC on a p ring (guard_ring, around 10 x 10 um) and an n ring (guard_ring_n) on each kit. The inner box of
guard_ring_n holds rf_mos_p: the PMOS's n-well and on each side the n-well spacing between nets (SKY130 1.27 um, IHP
1.8 um, NW.b1) and the ring's n-well enclosure of its tap, which gives 8.97 x 7.09 um on SKY130 and 10.1 x 8.18 um on
IHP. The instances guard_ring_n_small and guard_ring_p_small are small rings whose holes are filled (SKY130 n 0.325 x
0.59 um and p 0.45 x 0.45 um; IHP n 0.38 x 0.59 um and p 0.4 x 0.4 um).

`python -m hayfet.checks.rings KIT GDS CELL NET...` checks that each ring is closed, contacted on every side,
strapped in a closed m1 ring over every contact and labelled. It stands in for the LVS of every lone ring
(signoff/pending), and `make check-rings` runs it on every instance with a ring.

## spiral: square spiral inductor

    from hayfet.prims import spiral
    layout, cell, subckt = spiral.spiral(kits.load("ihp"), turns=3, w_um=8.0, s_um=2.0, d_um=150.0,
                                         build_dir="build/ihp")

| parameter | unit | meaning | limits |
|---|---|---|---|
| turns | | whole turns | at least 1 |
| w_um | um | strip width (drawn in halves on the grid) | at least 3.2 |
| s_um | um | spacing between turns | the coil metal's spacing rule (1.6 SKY130 met5, 2.0 IHP TopMetal2) |
| d_um | um | outer size of the square | inner diameter d - 2 turns w - 2 (turns - 1) s at least 20 |

| pin | layer | where | net |
|---|---|---|---|
| LA | coil metal | bottom left, the outer end | LA |
| LB | coil metal | bottom, the inner end brought out under the turns on the metal below | LB |
| SUB | m1 | the tap ring's bottom side (IHP only) | substrate terminal of the kit's inductor2 |

The coil is on the thickest top metal (SKY130 met5, IHP TopMetal2), the underpass on the metal below (met4,
TopMetal1) with a via array at each end. The drawn record (turns, w, s, d, every centreline segment, the via count) goes
to build/KIT/CELL.json, which the model (hayfet/spiral_model.py) and the spiral check (hayfet/checks/spiral.py) read.

LVS and simulation differ by kit:
- SKY130 has no inductor device. A 4 um stretch of the outer lead carries the met5 resistor marker; Magic extracts it as
  res_generic_m5, which keeps LA and LB apart, and the schematic holds that resistor. The extracted netlist that signoff
  simulates therefore holds the coil only as that stand-in: the bench spiral_z is a command
  (hayfet/measure/spiral_bench.py) that puts the model in place of the stand-in and of Magic's capacitance of the two spiral
  nets (tests/test_spiral_swap.py: the netlist differs from signoff's only there; no capacitance is counted twice).
- IHP: the kit's inductor2 (LA, LB, SUB), recognised by the kit's deck from the IND marker, pins and texts. The deck reads
  the continuous square coil as w=8u s=2u d=0u nr_r=2 against the drawn d=94u nr_r=3 (signoff/pending, the tool: row
  prims_ihp:lvs:spiral); the spiral check stands in for the geometry. Magic extracts no inductor2, so the simulated netlist
  is the project's own (build/ihp/spiral.extracted.spice): the device line, with the coil's shunt branches (Cox at the
  lowest cap corner over the substrate network, half at each end); `[spice] include` gives inductor2 as the model's
  subcircuit, its values expressions of w, s, d and nr_r and of the kit's corner parameters.

The model: inductance by the current-sheet formula and by the Greenhouse sum of the drawn segments' self and mutual
inductances (both kept); resistance of the drawn metals and vias from the kit's sheet resistance at the corner and its
temperature coefficient, with skin effect (a ladder matching R at DC and 4.05 GHz); oxide capacitance from the kit's
area and fringe capacitances at the cap corner; substrate resistance and capacitance from the kit's stated resistivity
(IHP; SKY130's files state none: a listed miss); the underpass overlap. `python -m hayfet.spiral_model build/KIT/spiral.json
--corner tt` prints it.

| figure | condition | SKY130 | IHP SG13G2 | run |
|---|---|---|---|---|
| L, segment sum | drawn segments | 1.912 nH | 1.863 nH | python -m hayfet.spiral_model, 2026-12-23 |
| L, current sheet | turns, w, s, d | 1.969 nH | 1.969 nH | same |
| R | DC, tt | 5.33 ohm | 2.29 ohm | same |
| R | 4.05 GHz, tt / ss_hot / ff_cold | 7.89 / 10.67 / 5.19 ohm | 5.22 / 7.26 / 3.43 ohm | same |
| Cox | tt | 124.3 fF (Magic: 133.1 fF) | 78.6 fF (Magic: 82.2 fF) | same; Magic's from signoff's extraction |
| self-resonance | tt, LB grounded | 13.6 GHz | 29.8 GHz | same |
| L at LA, LB grounded | 4.05 GHz, tt / ss_hot / ff_cold | 2.10 / 2.15 / 2.08 nH | 1.92 / 1.94 / 1.90 nH | signoff run (spiral_l), see the table below |
| Q at LA, LB grounded | 4.05 GHz, tt / ss_hot / ff_cold | 5.58 / 4.00 / 8.61 | 8.37 / 6.10 / 12.34 | signoff run (spiral_q), see the table below |

## Instances and pictures

| cell | SKY130 | IHP SG13G2 |
|---|---|---|
| rf_mos_n | 20 fingers of 4.0 x 0.15 um | 20 fingers of 2.5 x 0.13 um |
| rf_mos_p | 8 fingers of 2.0 x 0.15 um | 8 fingers of 2.0 x 0.13 um |
| cascode | 12 + 12 fingers of 4.0 x 0.15 um | 32 + 32 fingers of 2.5 x 0.13 um |
| rf_mos_1f | 1 finger of 1.42 x 0.15 um | 1 finger of 1.72 x 0.13 um |
| guard_ring | p, around 10 x 10 um | p, around 10 x 10 um |
| guard_ring_n | n, around 8.97 x 7.09 um (room for rf_mos_p) | n, around 10.1 x 8.18 um (room for rf_mos_p) |
| guard_ring_n_small | n, around 0.325 x 0.59 um | n, around 0.38 x 0.59 um |
| guard_ring_p_small | p, around 0.45 x 0.45 um | p, around 0.4 x 0.4 um |
| spiral | 3 turns, w 8, s 2, outer 150 um (met5 over met4) | 3 turns, w 8, s 2, outer 150 um (TopMetal2 over TopMetal1), tap ring at 10 um |

| cell | SKY130 | IHP SG13G2 |
|---|---|---|
| rf_mos_n | ![](figures/sky130_rf_mos_n.png) | ![](figures/ihp_rf_mos_n.png) |
| rf_mos_p | ![](figures/sky130_rf_mos_p.png) | ![](figures/ihp_rf_mos_p.png) |
| cascode | ![](figures/sky130_cascode.png) | ![](figures/ihp_cascode.png) |
| rf_mos_1f | ![](figures/sky130_rf_mos_1f.png) | ![](figures/ihp_rf_mos_1f.png) |
| guard_ring | ![](figures/sky130_guard_ring.png) | ![](figures/ihp_guard_ring.png) |
| guard_ring_n | ![](figures/sky130_guard_ring_n.png) | ![](figures/ihp_guard_ring_n.png) |
| guard_ring_n_small | ![](figures/sky130_guard_ring_n_small.png) | ![](figures/ihp_guard_ring_n_small.png) |
| guard_ring_p_small | ![](figures/sky130_guard_ring_p_small.png) | ![](figures/ihp_guard_ring_p_small.png) |
| spiral | ![](figures/sky130_spiral.png) | ![](figures/ihp_spiral.png) |

## Characterisation on the extracted netlists

The rows of signoff/prims_KIT.toml, each simulated by signoff on Magic's R and C extraction of the layout at every corner
(tt; ss_hot: ss, supply -10 %, 85 C, high R and C; ff_cold: ff, supply +10 %, -40 C, low R and C). Benches in
benches/prims: a current-forcing loop holds the device at the LNA stage's current at every corner (2.5 mA for the
common-gate device, 4 mA for the cascode, 0.5 mA for the PMOS), the drain at the supply; fT where |h21| = 1, gm at
10 MHz, the cascode's gm x Rout at 100 kHz; the spiral's L and Q from the impedance at LA with LB grounded at 4.05 GHz.

<!-- spec table: begin -->
Generated by doc/spec_table.py from make check on 2026-12-23 at commit 8a46079 (signoff 1.6c).

| kit | figure | unit | tt | ss_hot | ff_cold | limit | signoff |
|---|---|---|---|---|---|---|---|
| SKY130 | rf_mos_n_ft | GHz | 37.3 | 32.4 | 52 | min 25 | pass |
| SKY130 | rf_mos_n_gm | mS | 22.4 | 19.4 | 30.3 | min 18 | pass |
| SKY130 | rf_mos_p_ft | GHz | 14.2 | 13.4 | 14.6 | min 12 | pass |
| SKY130 | cascode_gm | mS | 15.9 | 13.3 | 19.7 | min 12 | pass |
| SKY130 | cascode_av | dB | 45.7 | 46.4 | 40.7 | min 36 | pass |
| SKY130 | spiral_l | nH | 2.1 | 2.15 | 2.08 | min 1.7, max 2.4 | pass |
| SKY130 | spiral_q |  | 5.58 | 4 | 8.61 | min 3.5 | pass |
| IHP SG13G2 | rf_mos_n_ft | GHz | 43 | 39.6 | 45.3 | min 30 | pass |
| IHP SG13G2 | rf_mos_n_gm | mS | 17.9 | 16.3 | 19.3 | min 14 | pass |
| IHP SG13G2 | rf_mos_p_ft | GHz | 27.5 | 25.3 | 30.5 | min 20 | pass |
| IHP SG13G2 | cascode_gm | mS | 25.4 | 21.7 | 27.8 | min 18 | pass |
| IHP SG13G2 | cascode_av | dB | 49.9 | 45 | 53.3 | min 40 | pass |
| IHP SG13G2 | spiral_l | nH | 1.92 | 1.94 | 1.9 | min 1.7, max 2.4 | pass |
| IHP SG13G2 | spiral_q |  | 8.37 | 6.1 | 12.3 | min 5.5 | pass |
<!-- spec table: end -->
