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

## mirror: 1 : n current mirror in one device

    from hayfet.prims import mirror
    layout, cell, subckt = mirror.mirror(kits.load("sky130"), "nmos", n=40, w_um=4.0, l_um=2.0,
                                         build_dir="build/sky130", unit_fingers=2, name="mirror_n")

| parameter | unit | meaning | limits |
|---|---|---|---|
| kind | | "nmos" or "pmos" (the kit's core devices, as rf_mos) | |
| n | | output units for each reference unit (ratio 1 : n) | a whole number from 1 to 40 |
| w_um | um | width of one finger | as rf_mos, with room for two straps (1.42 SKY130, 1.72 IHP); on SKY130 at least 1.48 for the output bus's via2 row, refused when drawn |
| l_um | um | gate length | as rf_mos |
| unit_fingers | | fingers of one unit (default 2) | even and at least 2, a multiple of 4 for an odd n; unit_fingers (n + 1) + 2 fingers in all, at most 200 |
| name | | cell name (default mirror_n or mirror_p) | |

| pin | layer | where | net |
|---|---|---|---|
| REF | m2 | left, middle | reference: every gate and the reference's drain, the gate bars joined outside the ring |
| OUT | m2 | right, upper strap | the output's drain columns |
| S | m2 | right, lower strap | every source column and the dummies' gates |
| B | m1 | bottom of the ring | body: substrate ring (NMOS) or n-well ring (PMOS) |

The mirror is one generator device of unit_fingers (n + 1) + 2 fingers, contacted at both ends of every finger, with
the ring moved out to leave room for a via1 on every head. Sources and drains alternate along it. The reference's drain
columns are placed in the middle and the output's are split evenly on either side, so both have their centroid at the
device's centre. The finger at each end is a dummy whose gate is tied in m1 to the source column beside it. For n = 2 on
units of two fingers the columns read S S OUT S REF S OUT S S. The output's columns must split evenly, so an odd n needs
units of four fingers.

Each row of gate heads is joined by an m1 bar with via1 and m2 over it, and the two m2 bars meet left of the ring at
REF. The diode connection is drawn in m1, every reference drain column running into both gate bars. On SKY130 the
generator's ring stops at li and is strapped in m1.

The source strap (below) and the output strap (above) cross the fingers in m2 with a via1 on every column of their net.
The whole output current runs along the device, and a drop along either strap moves the ratio. The source strap is given
two thirds of the room, because its drop moves the outputs' VGS while the output strap's drop moves only their VDS.
Over each strap lies a bus of plates stacked from m3 up to the kit's `MIRROR_BUS_METAL` (met4 on SKY130, Metal5 on IHP,
which leaves TopMetal1 for routing), each plate over its own half of the device with a cut array to the metal below. A
plate is kept just under the kit's wide-line width (`WIDE_LINE_UM`), so the plain spacing holds between the two buses.

mirror_n is the CS stage's Mb2 : M2 (100 uA to 4 mA). mirror_p is the PMOS feed of the VGS/R reference, 1 : 2 with
50 uA in and 100 uA out. In the LNA the PMOS diode Mp3 is the 100 uA side and Mp4 and Mp5 are the 50 uA outputs, so
mirror_p carries the LNA's currents in the reverse orientation. Both instances use long units. At the kit's least
length the calculation from the characterisation tables (described at the end of this section) gives a 1 : 40 ratio of
41.16, 39.17 and 44.30 on SKY130 at tt, ss_hot and ff_cold, and 39.66, 37.75 and 41.28 on IHP. The 2 % bar is then
missed at every corner on SKY130 and at ss_hot and ff_cold on IHP. A length of 2 um holds SKY130 at every corner. IHP
needs 4 um because its Early voltage is low, about 8.5 V at 0.6 V of drain voltage even at 4 um (4 mA times the
2.13 kohm of mirror_n_rout at tt below).

The ratio must stay within 2 % of n. Its spread (sigma over mean of 30 mismatch samples at tt) must stay under 1 %, so
that three sigma move M2's 4 mA by 3 %. The output resistance must be at least 0.1 VDD / (0.02 Iout), which keeps the
output current within the ratio's 2 % while the output's drain follows the supply's 10 %. The benches
(benches/prims/mirror_n.sp and mirror_p.sp) force 100 uA into mirror_n's REF and 50 uA out of mirror_p's REF (its S and
B at the supply), take the ratio over the current that REF draws through a 0 V source, and hold OUT at VDD/2, where the
sizing places M2's drain. The output resistance is read at OUT from an AC run at 1 kHz.

Figures from make check on 2026-12-24, on commit 57ef9a1 with the mirror, MIM array and rule script in the working
tree, on the extracted netlists:

| row | condition | SKY130 tt / ss_hot / ff_cold | IHP SG13G2 tt / ss_hot / ff_cold |
|---|---|---|---|
| mirror_n_ratio | 100 uA into REF, OUT at VDD/2 | 40.11 / 39.81 / 40.40 | 39.94 / 39.33 / 40.67 |
| mirror_n_ratio_spread | tt, 30 samples | 0.44 % | 0.25 % |
| mirror_n_rout | 4 mA, 1 kHz | 5.77 / 4.42 / 6.13 kohm | 2.13 / 1.85 / 2.00 kohm |
| mirror_p_ratio | 50 uA out of REF, OUT at VDD/2 | 1.994 / 1.992 / 1.996 | 1.998 / 1.990 / 2.008 |
| mirror_p_ratio_spread | tt, 30 samples | 0.61 % | 0.25 % |
| mirror_p_rout | 100 uA, 1 kHz | 692 / 575 / 783 kohm | 234 / 208 / 239 kohm |

On SKY130 the extracted ratio is the same with and without the plates, because Magic's extraction leaves them out. The
extracted figure therefore carries the drop of the m2 straps alone, and at tt it stands 0.70 % above the schematic's
(40.11 against 39.83). On IHP the plates are extracted, and the two differ by 0.07 % (39.94 against 39.91). The
schematic figures are from ngspice runs of the tt decks of the run above with the xschem netlist in place of the
extracted one, made outside signoff on 2026-12-24 and not kept as a script.

Note that the LNA's operating point does not put M2's drain at VDD/2. In the LNA's signoff of the same make check it
sits at 0.815 V on SKY130 and 0.495 V on IHP at tt. With OUT held there, the extracted mirror_n ratio moves by -0.4 %
and -1.3 % (ngspice runs of the tt decks outside signoff, 2026-12-24, not kept as a script).

test_ratio_against_the_tables (tests/test_mirror.py) holds the bench against a calculation from the characterisation
tables (characterisation/KIT_nmos.csv). The bench runs at tt on the primitive's own subcircuit, 1 : 40 in units of two
of the tables' 2 um fingers at the kit's least length. The output sits at VDD/2, a row of the table, and the table's gds
carries the reference from there to VDS = VGS:

    Iref = (id - gds (VDD/2 - VGS)) W,   ratio = n id / (id - gds (VDD/2 - VGS))

VGS is interpolated between the two rows that bracket 100 uA, and no row outside them is used. The test requires the
drain-voltage term to exceed 0.5 % so that the case tests it, and the bench to agree within 2 mV in VGS and 0.2 % in the
ratio. The least-length figures above are the same calculation at each corner's supply.

| kit | bench | tables | drain-voltage term |
|---|---|---|---|
| SKY130 | 41.154 | 41.155 | +2.9 % |
| IHP SG13G2 | 39.658 | 39.660 | -0.85 % |

The figures are from the test's bench and calculation at tt (pytest tests/test_mirror.py, 2026-12-24). On the instances the drain-voltage
term is smaller. With OUT at VDD/2 the schematic ratio at tt is 39.83 on SKY130 (-0.43 %) and 39.91 on IHP (-0.21 %),
against 40.00 with OUT held at VGS (the schematic runs above).

## mim_array: MIM capacitor array

    from hayfet import kits
    from hayfet.prims import mim_array
    layout, cell, subckt = mim_array.mim_array(kits.load("sky130"), rows=3, columns=4, side_um=28.72,
                                               build_dir="build/sky130", name="mim_20p", damp_ohm=10.0)

| parameter | unit | meaning | limits |
|---|---|---|---|
| rows, columns | | units up and across the array | 1 to 16 each (signoff's extraction of 256 units already takes minutes) |
| side_um | um | side of one square unit | 2 to 30, the limits of Magic's generator on both kits; on the generator's 0.01 um grid |
| damp_ohm | ohm | damping resistor between the bottom plates and BOT (default: none) | positive, at most the resistor of least width at its least length (1144.7 SKY130, 393.9 IHP), and the resistor, turned on its side, no taller than the array |

| pin | layer | where | net |
|---|---|---|---|
| TOP | met4, TopMetal1 | left end of the bus above the array | every top plate |
| BOT | met3, Metal5 | left, at the bottom of the plane, or at the outer head of the damping resistor | the bottom plates, directly or through the resistor |

Each unit is one square MIM from Magic's generator (SKY130 sky130::sky130_fd_pr__cap_mim_m3_1, IHP sg13g2::cap_cmim
without its guard ring, with which it would draw a cap_rfcmim). The units are placed in rows and columns with their
bottom plates abutting, and one rectangle of the lower metal (met3, Metal5) covers them as a single plane. The pitch
also holds the MIM layer's spacing (capm.2a 0.84 um, Mim.b 0.6 um) and, across the columns, the top metal's spacing
between straps and from the unit's other top metal (met4.5b 0.4 um, TopMetal1 1.64 um). A strap as wide as the top
plate runs up each column on the metal above (met4, TopMetal1) to a bus above the plane, at most 10 um wide, which
continues left to TOP. Without a damping resistor, BOT is a 2 um stub of the plane's metal at its lower left. The
subcircuit holds the units as one device of rows x columns units (`m`) and the damping resistor between the plane
(PLATE) and BOT, and the xschem netlist of every instance must equal it (tests/test_mim_array.py).

The instances are the same on both kits (Instances and pictures, below). mim_1p and mim_3p are 4 and 12 units of
250 fF (11.03 um on SKY130, 12.86 um on IHP). The small unit keeps the straps short and wide, and the current splits
over the columns. mim_20p is a decoupling array of 12 units of 28.72 um on SKY130 or 16 of 28.81 um on IHP, near the
generator's largest side because its damping resistor swamps any strap resistance.

The damping resistor puts 10 ohm between the plane and BOT. With 1 nH of bond wire and 20 pF, Z0 = sqrt(L / C) is
7.07 ohm, which gives Q = Z0 / R of about 0.7 at a resonance near 1.1 GHz. The resistor is the kit generator's, drawn at
its least length and the narrowest width on the generator's grid that gives damp_ohm or just under. It is turned a
quarter and placed 1 um left of the plane, its lower edge level with the plane's. Its right head is strapped to the
plane and its left head to BOT, each through a via stack from m1 to the bottom metal.
- SKY130: res_generic_po, the 48.2 ohm/sq n+ poly, since 10 ohm of res_high_po would take about twenty devices in
  parallel. The model holds no head, but the generator sets its row of end contacts back from the body, so the size
  counts that poly and the contacts (3.9 ohm a head at 36.17 um).
- IHP: rppd, 20 x 0.5 um, its body to the substrate. Magic writes it without EXTBlock, which is added over the
  generator's pSD, and `bar 0` keeps the contact bars off (CntB.h1).

The hand value is one unit by the kit's model at the corner's cap parameters (SKY130 parameters_cap_{nom,high,low}.spice,
IHP cornerCAP.lib and capacitors_mod.lib), times rows x columns. The damping resistor is taken at tt.

| | SKY130 | IHP SG13G2 |
|---|---|---|
| unit model | C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), no perimeter term | C = cap_carea w l + CJSW 2 (w + l) |
| parameters, typ / high / low | sw_cap_mim_ca 2.00 / 2.23 / 1.78 fF/um2, sw_cap_mim_dw 0.15 / 0.245 / 0.055 um | cap_carea 1.50 / 1.65 / 1.35 fF/um2 (cap_typ, cap_wcs, cap_bcs), CJSW 0.04 fF/um at every corner |
| 250 fF unit, typ | 2.00 x (11.03 + 0.15)^2 = 249.98 fF | 1.50 x 12.86^2 + 0.04 x 4 x 12.86 = 248.07 + 2.06 = 250.13 fF |
| mim_20p unit, typ | 2.00 x (28.72 + 0.15)^2 = 1666.95 fF | 1.50 x 28.81^2 + 0.04 x 4 x 28.81 = 1245.03 + 4.61 = 1249.63 fF |
| mim_1p, mim_3p, mim_20p, typ | 999.9 fF, 2999.8 fF, 20.003 pF | 1000.5 fF, 3001.5 fF, 19.994 pF |
| damping resistor, tt | heads 281.95 ohm um / 36.17 + 48.2 x 1.65 / (36.17 - 0.056) = 7.80 + 2.20 = 9.997 ohm | heads 70 ohm um / 20 + 260 x 0.5 / (20 + 0.012) = 3.50 + 6.50 = 9.996 ohm |

Magic's extraction holds no inductance, so every build also writes build/KIT/CELL.bench.spice beside the layout, which
`[spice] include` of signoff/prims_KIT.toml reads. It gives `CELL_c_hand_f`, the hand value as an expression of the
kit's corner parameters (equal to the hand value at each corner, tests/test_mim_array.py), and `CELL_l_wiring_h`, an
upper bound on the straps' inductance. The bound sums the partial self-inductances of the straps as flat bars along the
longest path, from TOP along the bus and down the far column to the bottom row, and from BOT along the bottom and up
the plane to the top row. The mutual inductance of the two paths, whose currents run opposite, is left out. The build of
make check on 2026-12-24, on commit 57ef9a1 with the mirror, MIM array and rule script in the working tree, wrote 31.0,
79.8 and 200.8 pH on SKY130 and 36.5, 92.6 and 249.6 pH on IHP (mim_1p, mim_3p, mim_20p).

The benches (benches/prims/mim_1p_z.sp, mim_3p_z.sp, mim_20p_z.sp) measure the following:
- The capacitance at 10 MHz from the current into BOT with 1 V at TOP, over the hand value at the same corner.
- The bottom plate's capacitance to the substrate over the capacitance between the plates. Both plates are driven
  alike, so the units carry no current.
- Q at 4.05 GHz as -Im Z / Re Z at TOP, BOT grounded and the inductance bound in series, and the self-resonance where
  Im Z first rises through zero between 1 and 500 GHz.
- On mim_20p, the series resonance with 1 nH of bond wire and the bound: f0 where Im Z = 0, R0 = Re Z there, and
  Q = 2 pi f0 L / R0.

The bottom-plate fraction is held to 2 %, because 20 fF on n1, where Cc1 meets Ld1's tank of about 0.31 pF on SKY130
(4.66 nH at 4.2 GHz, LNA sizing, section Results), would shift that tank by about 3 %. Q must be at least 50, which
allows 0.79 ohm in series with 1 pF at 4.05 GHz, under 0.1 dB of loss in 50 ohm.

The rows below are from the same make check on 2026-12-24, on commit 57ef9a1 with the mirror, MIM array and rule script
in the working tree (build/signoff/prims_KIT/spec/values.csv, and f0 and R0 from the mim_20p_z bench logs of that run).

| row | limit | SKY130 tt / ss_hot / ff_cold | IHP SG13G2 tt / ss_hot / ff_cold |
|---|---|---|---|
| mim_1p_c | 0.97 to 1.03 | 1.0509 / 1.0448 / 1.0581 (fail) | 1.0063 / 1.0059 / 1.0068 |
| mim_1p_bottom_fraction | max 0.02 | 0.0121 / 0.0108 / 0.0138 | 0.0089 / 0.0081 / 0.0099 |
| mim_1p_srf | min 20 GHz | 27.8 / 26.2 / 29.6 GHz | 26.2 / 25.0 / 27.5 GHz |
| mim_1p_q | min 50 | 520 / 459 / 592 | 495 / 449 / 551 |
| mim_3p_c | 0.97 to 1.03 | 1.0518 / 1.0457 / 1.0592 (fail) | 1.0063 / 1.0059 / 1.0067 |
| mim_3p_bottom_fraction | max 0.02 | 0.0099 / 0.0088 / 0.0113 | 0.0075 / 0.0068 / 0.0083 |
| mim_3p_q | min 50 | 150 / 130 / 175 | 144 / 128 / 164 |
| mim_20p_c | 0.97 to 1.03 | 1.0458 / 1.0408 / 1.0518 (fail) | 1.0027 / 1.0026 / 1.0027 |
| mim_20p_q_bond | max 1 | 0.311 / 0.289 / 0.334 | 0.637 / 0.582 / 0.700 |
| mim_20p f0 (bench output, no row) | | 1.064 / 1.010 / 1.127 GHz | 1.015 / 0.968 / 1.068 GHz |
| mim_20p R0 (bench output, no row) | | 25.9 / 26.3 / 25.5 ohm | 12.5 / 13.1 / 12.0 ohm |

SKY130's capacitance rows fail and stand open on the tool (signoff/pending, row prims_sky130:spec:mim_*_c). Magic's
sky130A extraction, which signoff runs, counts met4-over-met3 capacitance (84.03 aF/um2 and its fringe) under each
unit's met4 top plate, although the capm plate of the top net lies between the two metals, and adds it beside the
device. The generator's 11.03 um unit extracted alone (Magic 8.3.629 with signoff's rc extraction commands, on
build/sky130/magic/mim_1p_unit.gds of the run's build) shows 11.4 fF between its plates beside its 250 fF (+4.6 %).
IHP's 12.86 um unit, extracted the same way, shows 0.90 fF (+0.4 %), because the MIM plane is ordered between
TopMetal1 and Metal5 and shields them. The array's straps add only 0.09 to 0.22 % on either kit (the TOP net's metal
over the plane outside the units, at Magic's overlap capacitance, on the layouts of the same run). On IHP the same rows
read 1.003 to 1.007, and tests/test_mim_array.py holds the hand value against the kits' models at every corner.

On SKY130 the plane's 0.17 pF to the substrate lies across the 26 ohm at resonance and raises mim_20p's f0 to
1.06 GHz, from the 1.00 GHz of 20.9 pF and 1.2 nH alone (the extracted netlist of the same run).

Known limits:
- On SKY130 Magic reads each head of the damping resistor as 11.8 ohm against the 3.9 ohm of the hand value, so
  mim_20p shows 25.9 ohm at resonance and Q 0.31 instead of 0.7. On IHP the extracted wiring between each head and its
  net adds about 1.5 ohm, which gives 12.5 ohm and Q 0.64.
- On SKY130 neither the model nor Magic gives the MIM top plate any resistance, so Q counts the straps only and reads
  high.
- The self-resonance rests on the inductance bound, not on the extraction.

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
| mirror_n | NMOS 1 : 40, units of 2 fingers of 4.0 x 2.0 um (84 fingers with the dummies) | NMOS 1 : 40, units of 2 fingers of 6.45 x 4.0 um (84 fingers) |
| mirror_p | PMOS 1 : 2, units of 2 fingers of 16 x 2.0 um | PMOS 1 : 2, units of 2 fingers of 16 x 2.0 um |
| mim_1p | 2 x 2 units of 11.03 um, 1 pF | 2 x 2 units of 12.86 um, 1 pF |
| mim_3p | 3 x 4 units of 11.03 um, 3 pF | 3 x 4 units of 12.86 um, 3 pF |
| mim_20p | 3 x 4 units of 28.72 um, 20 pF, 10 ohm in series | 4 x 4 units of 28.81 um, 20 pF, 10 ohm in series |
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
| mirror_n | ![](figures/sky130_mirror_n.png) | ![](figures/ihp_mirror_n.png) |
| mirror_p | ![](figures/sky130_mirror_p.png) | ![](figures/ihp_mirror_p.png) |
| mim_1p | ![](figures/sky130_mim_1p.png) | ![](figures/ihp_mim_1p.png) |
| mim_3p | ![](figures/sky130_mim_3p.png) | ![](figures/ihp_mim_3p.png) |
| mim_20p | ![](figures/sky130_mim_20p.png) | ![](figures/ihp_mim_20p.png) |
| spiral | ![](figures/sky130_spiral.png) | ![](figures/ihp_spiral.png) |

## Characterisation on the extracted netlists

The rows of signoff/prims_KIT.toml, each simulated by signoff on Magic's R and C extraction of the layout at every corner
(tt; ss_hot: ss, supply -10 %, 85 C, high R and C; ff_cold: ff, supply +10 %, -40 C, low R and C). Benches in
benches/prims: a current-forcing loop holds the device at the LNA stage's current at every corner (2.5 mA for the
common-gate device, 4 mA for the cascode, 0.5 mA for the PMOS), the drain at the supply; fT where |h21| = 1, gm at
10 MHz, the cascode's gm x Rout at 100 kHz; the spiral's L and Q from the impedance at LA with LB grounded at 4.05 GHz.
The mirror and MIM array rows are described in their sections. A mismatch row (samples) is one figure at tt.

<!-- spec table: begin -->
Generated by doc/spec_table.py from make check, 2026-12-24, attempt 6 (signoff 1.6c).

| kit | figure | unit | tt | ss_hot | ff_cold | limit | signoff |
|---|---|---|---|---|---|---|---|
| SKY130 | rf_mos_n_ft | GHz | 37.3 | 32.4 | 52 | min 25 | pass |
| SKY130 | rf_mos_n_gm | mS | 22.4 | 19.4 | 30.3 | min 18 | pass |
| SKY130 | rf_mos_p_ft | GHz | 14.2 | 13.4 | 14.6 | min 12 | pass |
| SKY130 | cascode_gm | mS | 15.9 | 13.3 | 19.7 | min 12 | pass |
| SKY130 | cascode_av | dB | 45.7 | 46.4 | 40.7 | min 36 | pass |
| SKY130 | spiral_l | nH | 2.1 | 2.15 | 2.08 | min 1.7, max 2.4 | pass |
| SKY130 | spiral_q |  | 5.58 | 4 | 8.61 | min 3.5 | pass |
| SKY130 | mim_1p_c |  | 1.05 | 1.04 | 1.06 | min 0.97, max 1.03 | fail |
| SKY130 | mim_1p_bottom_fraction |  | 0.0121 | 0.0108 | 0.0138 | max 0.02 | pass |
| SKY130 | mim_1p_srf | GHz | 27.8 | 26.2 | 29.6 | min 20 | pass |
| SKY130 | mim_1p_q |  | 520 | 459 | 592 | min 50 | pass |
| SKY130 | mim_3p_c |  | 1.05 | 1.05 | 1.06 | min 0.97, max 1.03 | fail |
| SKY130 | mim_3p_bottom_fraction |  | 0.00993 | 0.0088 | 0.0113 | max 0.02 | pass |
| SKY130 | mim_3p_q |  | 150 | 130 | 175 | min 50 | pass |
| SKY130 | mim_20p_c |  | 1.05 | 1.04 | 1.05 | min 0.97, max 1.03 | fail |
| SKY130 | mim_20p_q_bond |  | 0.311 | 0.289 | 0.334 | max 1 | pass |
| SKY130 | mirror_n_ratio |  | 40.1 | 39.8 | 40.4 | min 39.2, max 40.8 | pass |
| SKY130 | mirror_n_ratio_spread |  | 0.00444 (sigma/mean of 30 samples) | tt only | tt only | max 0.01 | pass |
| SKY130 | mirror_n_rout | kohm | 5.77 | 4.42 | 6.13 | min 2.25 | pass |
| SKY130 | mirror_p_ratio |  | 1.99 | 1.99 | 2 | min 1.96, max 2.04 | pass |
| SKY130 | mirror_p_ratio_spread |  | 0.00609 (sigma/mean of 30 samples) | tt only | tt only | max 0.01 | pass |
| SKY130 | mirror_p_rout | kohm | 692 | 575 | 783 | min 90 | pass |
| IHP SG13G2 | rf_mos_n_ft | GHz | 43 | 39.6 | 45.3 | min 30 | pass |
| IHP SG13G2 | rf_mos_n_gm | mS | 17.9 | 16.3 | 19.3 | min 14 | pass |
| IHP SG13G2 | rf_mos_p_ft | GHz | 27.5 | 25.3 | 30.5 | min 20 | pass |
| IHP SG13G2 | cascode_gm | mS | 25.4 | 21.7 | 27.8 | min 18 | pass |
| IHP SG13G2 | cascode_av | dB | 49.9 | 45 | 53.3 | min 40 | pass |
| IHP SG13G2 | spiral_l | nH | 1.92 | 1.94 | 1.9 | min 1.7, max 2.4 | pass |
| IHP SG13G2 | spiral_q |  | 8.37 | 6.1 | 12.3 | min 5.5 | pass |
| IHP SG13G2 | mim_1p_c |  | 1.01 | 1.01 | 1.01 | min 0.97, max 1.03 | pass |
| IHP SG13G2 | mim_1p_bottom_fraction |  | 0.00894 | 0.00814 | 0.00992 | max 0.02 | pass |
| IHP SG13G2 | mim_1p_srf | GHz | 26.2 | 25 | 27.5 | min 20 | pass |
| IHP SG13G2 | mim_1p_q |  | 495 | 449 | 551 | min 50 | pass |
| IHP SG13G2 | mim_3p_c |  | 1.01 | 1.01 | 1.01 | min 0.97, max 1.03 | pass |
| IHP SG13G2 | mim_3p_bottom_fraction |  | 0.0075 | 0.00682 | 0.00832 | max 0.02 | pass |
| IHP SG13G2 | mim_3p_q |  | 144 | 128 | 164 | min 50 | pass |
| IHP SG13G2 | mim_20p_c |  | 1 | 1 | 1 | min 0.97, max 1.03 | pass |
| IHP SG13G2 | mim_20p_q_bond |  | 0.637 | 0.582 | 0.7 | max 1 | pass |
| IHP SG13G2 | mirror_n_ratio |  | 39.9 | 39.3 | 40.7 | min 39.2, max 40.8 | pass |
| IHP SG13G2 | mirror_n_ratio_spread |  | 0.00252 (sigma/mean of 30 samples) | tt only | tt only | max 0.01 | pass |
| IHP SG13G2 | mirror_n_rout | kohm | 2.13 | 1.85 | 2 | min 1.5 | pass |
| IHP SG13G2 | mirror_p_ratio |  | 2 | 1.99 | 2.01 | min 1.96, max 2.04 | pass |
| IHP SG13G2 | mirror_p_ratio_spread |  | 0.00252 (sigma/mean of 30 samples) | tt only | tt only | max 0.01 | pass |
| IHP SG13G2 | mirror_p_rout | kohm | 234 | 208 | 239 | min 60 | pass |
<!-- spec table: end -->

## Checks

`python -m hayfet.checks.latchup_space` measures two kinds of IHP SG13G2 rule on one cell: the distance from N+ in
the substrate to the nearest substrate tie (LU.b), and the space beside a wide metal line over a long parallel run.
signoff's IHP DRC runs the kit's KLayout deck, which misses some violations of these rules (see the comparison below),
so the script is what holds them on the IHP layouts. The layers, values and sources are the kit's `RULE_SCRIPT` table
(hayfet/kits/sg13g2.py). SKY130 has no such table and is refused.

The values are read from the deck's default rule values, which win over the technology file that the deck also reads.
The kit module refuses to load if one of them differs from the PCells' technology parameters where those state the
same key, and they state every key below except those of TM2.bR. Rule names, sections and values agree with the main
rule table that comes with the deck. The SG13G2 layout rules document itself was not compared, because its text could
not be extracted.

| rule | section | what is held | value | keys |
|---|---|---|---|---|
| LU.b | 7.2 | distance from any point of N+ in the substrate to the nearest substrate tie | at most 20 um | LU_b |
| M1.e | 5.16 | Metal1 space beside a line wider than 0.3 um over a parallel run above 1.0 um | at least 0.22 um | M1_e, M1_e_w, M1_e_cr |
| M1.f | 5.16 | Metal1 space beside a line wider than 10 um over a run above 10 um | at least 0.6 um | M1_f, M1_f_w, M1_f_cr |
| M2.e to M5.e | 5.17 | Metal2 to Metal5 space beside a line wider than 0.39 um over a run above 1.0 um | at least 0.24 um | Mn_e, Mn_e_w, Mn_e_cr |
| M2.f to M5.f | 5.17 | Metal2 to Metal5 space beside a line wider than 10 um over a run above 10 um | at least 0.6 um | Mn_f, Mn_f_w, Mn_f_cr |
| TM2.bR | 5.25 | TopMetal2 space beside a line wider than 5 um, outside IND, over a run above 50 um | at least 5 um | TM2_bR, TM2_bR_w, TM2_bR_cr |

The layers are derived as the deck derives them. N+ is Activ under neither pSD nor nSD.block, and the substrate is
what lies outside NWell and PWell.block. The deck also cuts a 1 nm border of DigiSub out of the substrate, which the
script does not model (no current IHP layout draws DigiSub). A substrate tie is a p+ area (Activ under pSD, in the
substrate) with at least one Cont under Metal1 on it, and the whole area counts as the tie. LU.b is judged by
Euclidean distance from every point of N+. The ties are grown by 20 um, and any N+ left outside is reported with its
extent. The greatest distance is found by bisection on that growth, and the margin (20 um less that distance) is given
at the part of N+ farthest from a tie. The grown corners are arcs of 512 points to the circle, rounded toward the tie,
so a distance is never short and at most about 2 nm long. N+ with no tie in the cell fails, and a cell without N+ in
the substrate has nothing to judge.

A line is wide where it survives an opening by half the width limit (shrunk by that amount and grown back), so only
the parts wider than the limit count, as in the deck. TopMetal2 under IND is removed before the opening, because the
deck's main rule table does not check TM2.bR within IND regions, but it still counts as the neighbouring line. The
space pairs come from each metal's own space check with the projection metric, so a line in between shields as it does
on the wafer. A pair below the space limit is a violation when the stretch of one of its edges that lies on a wide line
overlaps the other edge's projection by more than the run limit. A space exactly at the limit is allowed. The margin is
the least such space found within twice the limit, less the limit, and a rule with no pair that close reports its
margin as above the limit.

    python -m hayfet.checks.latchup_space KIT GDS [CELL]

CELL defaults to the only top cell of the GDS.

| exit | meaning |
|---|---|
| 0 | every rule holds |
| 1 | a rule is violated, or the cell cannot be judged (no GDS, an unreadable GDS, no such cell, several top cells and no CELL, an unknown kit, a kit without `RULE_SCRIPT`) |
| 2 | wrong number of arguments, with the usage on stderr |

Every line begins with `latchup_space:`. A FAIL line for each violation comes first, then one line for each rule with
its least margin, where that lies and the measured figure (or why there is nothing to judge), and last PASS or FAIL
for the cell. A cell that cannot be judged prints one FAIL line with the reason. rf_mos_n in the make check run below,
its nine other rules with nothing to judge left out:

    latchup_space: rf_mos_n LU.b: least margin +18.310 um at Activ (5.610, 1.840) um (N+ 1.690 um from the nearest substrate tie, limit 20 um)
    latchup_space: rf_mos_n M1.e: no Metal1 line wider than 0.3 um: nothing to judge
    latchup_space: rf_mos_n M2.e: least margin +0.000 um at Metal2 (6.570, 1.840) um (space 0.240 um beside a line wider than 0.39 um over a run above 1 um, limit 0.24 um)
    latchup_space: PASS rf_mos_n: 12 rules hold

A violation, from the planted case m1e_base of the test below:

    latchup_space: FAIL m1e_base M1.e: Metal1 space 0.210 um at (4.550, 0.415) um beside a line wider than 0.3 um over a run above 1 um, limit 0.22 um

`make check-ihp-rules` builds the layouts and runs the script on every build/ihp/*.gds. Every cell is measured before
the target fails, and `make check` includes it. The script takes 0.25 to 0.6 s a cell on the current layouts, the
start of Python included. LU.b's bisection grows with the layout: a 10 x 10 array of rf_mos_n took 13 s, of which the
wide-line rules took 0.2 s (both timed on 2026-12-24).

In make check on 2026-12-24, on commit 57ef9a1 with the mirror, MIM array and rule script in the working tree, every
IHP cell passes all 12 rules. The least margins:

| cell | LU.b | beside wide lines |
|---|---|---|
| rf_mos_n | +18.310 um (N+ 1.690 um from a tie) | M2.e +0.000 um |
| rf_mos_p | no N+ in the substrate | M2.e +0.000 um |
| rf_mos_1f | +19.385 um | M2.e +0.000 um |
| cascode | +18.080 um | M2.e +0.000 um |
| mirror_n | +16.105 um | M2.e, M3.e, M4.e and M5.e +0.000 um |
| mirror_p | no N+ in the substrate | M2.e +0.000 um |
| mim_20p | no N+ in the substrate | M5.f +0.090 um |
| guard_ring, guard_ring_n, guard_ring_n_small, guard_ring_p_small, mim_1p, mim_3p, spiral | no N+ in the substrate | no space within twice a limit beside a wide line |

The margins of +0.000 um are spaces of exactly 0.24 um, which the rule allows. The spiral passes TM2.bR only because
its coil lies under IND. Without that exemption the script finds eight violations on the same layout, turns 2 um apart
beside the 8 um lines (margin -3.000 um, measured on 2026-12-24).

tests/test_latchup_space.py compares the script with the deck on 49 planted cases, each in a cell of its own. They place
LU.b and the rules of Metal1, Metal2 and TopMetal2 just inside and just outside their distance, width, space and run
limits, and add a diagonal distance, the nearer of two ties, the farther of two N+ areas, N+ in an n-well, a tie without
a contact, a neighbour that shields, pairs of wide lines in both orders and TopMetal2 under IND. Metal3 to Metal5 have
only one violating case for each rule. The script must flag exactly the planted rules in every case, and the margins and
their places are checked where they matter. The deck is then run once, flat, over all the cases with its tables latchup,
metal1, metaln and topmetal2, and each marker is given to the case it lies in. The two agree on 41 of the 49 cases. The
other 8 are strict expected failures, so a case that comes to agree fails and shows that its row is stale. They are
listed in signoff/pending:

| row | cases | what the deck does |
|---|---|---|
| hayfet:miss:deck_lu_b_nearest | lu_far_20p1 | flags an N+ area only when no part of it lies within 20 um of a tie, so an area reaching from 19.8 to 20.1 um passes |
| hayfet:miss:deck_lu_b_contact | lu_uncontacted_tie | counts p+ Activ in the substrate as a tie without a contact |
| hayfet:miss:deck_wide_pair | m1e_wide_pair, m1f_wide_pair and tm2_wide_pair, each also swapped | finds no space between two lines that are both wide, because the edges it compares shield each other, so wide lines 0.21 um (M1.e), 0.59 um (M1.f) or 4.9 um (TM2.bR) apart pass |

`python3 -m pytest -q tests/test_latchup_space.py`, run on 2026-12-24 on the working tree above, gave 115 passed and
8 xfailed in 5.6 s. The deck, run with the same four tables on the 14 IHP layouts of that make check (2026-12-24),
marks nothing, and neither does the script, so the two agree on every current IHP layout. The deck's messages give
half the width limit (M1.e reads "wider than 0.15 µm") because they print the amount the metal is sized by. The rule it
checks is the full 0.3 um.
