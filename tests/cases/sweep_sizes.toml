# Sizes inside what each primitive's size check accepted, drawn at random (seed 20261224, 6 sets per primitive per
# kit), at which the primitive failed to draw or its layout failed DRC or LVS. Each case is drawn by the
# primitive's own function ("drawn") or refused by its size check with a message holding `message` ("refused").
# A drawn case names the instance of signoff/prims_KIT.toml that holds its DRC and LVS: the case's own size, or
# one of the same fault at the same size class.

# One finger on SKY130: the lone gate head is narrower than a via1 with its enclosure.
[[case]]
kit = "sky130"
prim = "rf_mos"
sizes = { kind = "nmos", w_um = 1.42, l_um = 0.15, fingers = 1 }
expect = "drawn"
instance = "rf_mos_1f"

[[case]]
kit = "sky130"
prim = "rf_mos"
sizes = { kind = "nmos", w_um = 4.0, l_um = 0.15, fingers = 1 }
expect = "drawn"
instance = "rf_mos_1f"

[[case]]
kit = "sky130"
prim = "rf_mos"
sizes = { kind = "nmos", w_um = 4.0, l_um = 0.35, fingers = 1 }
expect = "drawn"
instance = "rf_mos_1f"

# Guard rings whose inner side is too small for the tap's spacing and a contact column on each side.
[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "p", inner_w_um = 0.14, inner_h_um = 0.14 }
expect = "refused"
message = "inner box 0.14 x 0.14 um: at least 0.27 um a side"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 0.14, inner_h_um = 0.14 }
expect = "refused"
message = "inner box 0.14 x 0.14 um: at least 0.27 um a side"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "p", inner_w_um = 200.0, inner_h_um = 0.14 }
expect = "refused"
message = "inner box 200.0 x 0.14 um: at least 0.27 um a side"

[[case]]
kit = "ihp"
prim = "guard_ring"
sizes = { kind = "p", inner_w_um = 0.16, inner_h_um = 0.16 }
expect = "refused"
message = "inner box 0.16 x 0.16 um: at least 0.38 um a side"

[[case]]
kit = "ihp"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 0.16, inner_h_um = 0.16 }
expect = "refused"
message = "inner box 0.16 x 0.16 um: at least 0.38 um a side"

[[case]]
kit = "ihp"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 200.0, inner_h_um = 0.16 }
expect = "refused"
message = "inner box 200.0 x 0.16 um: at least 0.38 um a side"

# Guard rings that drew with a narrow n-well ring (nwell.1), implant holes (nsdm, psdm, pSD) or an n-well hole
# (nwell.2a).
[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 0.455, inner_h_um = 10.61 }
expect = "drawn"
instance = "guard_ring_n_small"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 0.325, inner_h_um = 0.59 }
expect = "drawn"
instance = "guard_ring_n_small"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 58.27, inner_h_um = 53.87 }
expect = "drawn"
instance = "guard_ring_n"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "n", inner_w_um = 10.0, inner_h_um = 10.0 }
expect = "drawn"
instance = "guard_ring_n"

[[case]]
kit = "sky130"
prim = "guard_ring"
sizes = { kind = "p", inner_w_um = 0.45, inner_h_um = 0.45 }
expect = "drawn"
instance = "guard_ring_p_small"

[[case]]
kit = "ihp"
prim = "guard_ring"
sizes = { kind = "p", inner_w_um = 0.4, inner_h_um = 0.4 }
expect = "drawn"
instance = "guard_ring_p_small"

# MOS sizes on a 5 nm step, which Magic's generators draw rounded up to 10 nm.
[[case]]
kit = "sky130"
prim = "rf_mos"
sizes = { kind = "nmos", w_um = 1.445, l_um = 0.255, fingers = 100 }
expect = "refused"
message = "finger width 1.445 um is off the 0.01 um grid"

[[case]]
kit = "sky130"
prim = "cascode"
sizes = { w_um = 7.175, l_um = 0.495, fingers = 11 }
expect = "refused"
message = "finger width 7.175 um is off the 0.01 um grid"

[[case]]
kit = "ihp"
prim = "rf_mos"
sizes = { kind = "nmos", w_um = 2.0, l_um = 0.135, fingers = 4 }
expect = "refused"
message = "length 0.135 um is off the 0.01 um grid"
