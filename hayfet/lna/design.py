"""THE design description of the LNA: topology, band, targets, budgets and the guard rings it expects.

Nothing here is kit-specific: hayfet/lna/sizing.py turns it into sizes for each kit from the kit's characterisation
tables, and the schematics and layout read those sizes.
"""

# Band and ports (the specification's rows s21, s11, nf).
F_LOW_HZ = 3.1e9
F_HIGH_HZ = 5.0e9
F_CENTRE_HZ = 4.05e9
RS_OHM = 50.0

# The specification's limits that sizing aims at, with the margin that sizing keeps on each.
TARGET = {"s21_min_db": 12.0, "s11_max_db": -9.0, "nf_db": 5.0, "idd_ma": 10.0, "settle_ns": 50.0}
# nf_db: on the sizing's whole-LNA noise model (attempt 5), which reads 0.2 to 0.6 dB under ngspice on SKY130
# (0.23 dB at ss_hot, the binding corner) and within 0.1 dB of it on IHP.
MARGIN = {"s21_db": 2.0, "s11_db": 2.0, "nf_db": 0.3}

# Topology, input to output (architecture, section 3 step 1):
#   RFIN -- M1 source; Ls from RFIN to ground, resonant with Cgs1 and the pad at the band centre;
#   M1 gate AC-grounded by Cg1 and biased by the CG mirror; M1 drain n1 loaded by Ld1 to VDD;
#   n1 -- Cc1 -- g2 (M2 gate, biased through Rb2 by the CS mirror);
#   M2 / M3 the cascode pair (M3's gate at VDD); its drain n2 loaded by Ld2 to VDD;
#   n2 -- Cout -- RFOUT: the L-section of Ld2 and Cout presents R_OUT_OHM at n2 (DR-9).
TOPOLOGY = {
    "devices": {
        "m1": {"kind": "nmos", "role": "common gate", "d": "n1", "g": "g1", "s": "rfin", "b": "gnd"},
        "m2": {"kind": "nmos", "role": "common source", "d": "x", "g": "g2", "s": "gnd", "b": "gnd"},
        "m3": {"kind": "nmos", "role": "cascode", "d": "n2", "g": "vdd", "s": "x", "b": "gnd"},
        "mb1": {"kind": "nmos", "role": "CG mirror", "d": "g1", "g": "g1", "s": "gnd", "b": "gnd"},
        "mb2": {"kind": "nmos", "role": "CS mirror", "d": "vb2", "g": "vb2", "s": "gnd", "b": "gnd"},
    },
    "spirals": {"ls": ("rfin", "gnd"), "ld1": ("vdd", "n1"), "ld2": ("vdd", "n2")},
    "capacitors": {"cg1": ("g1", "gnd"), "cc1": ("n1", "g2"), "cout": ("n2", "rfout"), "cb2": ("vb2", "gnd")},
    "resistors": {"rb2": ("vb2", "g2")},
}

# Current budget (architecture, section 8), at tt.
BUDGET_MA = {"cg": 2.5, "cs": 4.0, "bias": 0.5}

# The cascode pair's inversion level, and the range searched for M1 (whose gm the match fixes).
GM_ID_CS = 8.0
GM_ID_CG_RANGE = (6.0, 20.0)

# RFIN's capacitance besides Cgs1 and Ls's own: pad, ESD and wiring. The schematic holds none of them, so none is
# counted until the layout exists (the sizing then counts its extracted capacitance here).
C_PAD_F = 0.0

# Resonances: Ld1's tank and Ld2's L-section are stagger-tuned about the band centre.
F_LD1_HZ = 3.5e9
F_LD2_HZ = 4.7e9
R_OUT_OHM = 150.0

# DR-5: with M1's width halved, S11 must miss the limit by this much at a band edge, at every corner.
FAULT_S11_MISS_DB = 1.0

# DR-2: bias bypass capacitors are 5 to 8 times the gate capacitance they hold; the wake budget.
BYPASS_RATIO = (5.0, 8.0)
WAKE_BUDGET_NS = {"reference_start": 8.0, "slew": 10.0, "time_constants_x": 3.5, "total": 40.0}

# Bias (architecture, section 7; DR-11). The CG stage: a beta multiplier (constant-gm) whose diode Mb1 is M1's
# mirror at M1's VGS, its K-times-wider twin over a poly resistor Rgm, a PMOS mirror on top; gm(Mb1) = gm1 / CG_N.
# The CS stage: a VGS/R reference (Ma's VGS across the poly resistor Rvr, supply-free, its spread that of VGS and R
# alone), whose common-source device Mb2 is M2's mirror. Each reference has a start-up that senses its diode's
# gate and draws nothing while enable is low; enable low cuts the PMOS mirrors and pulls every bias node to ground.
BIAS = {
    "cg_n": 20.0,            # M1 : Mb1, so the reference current is i1 / cg_n
    "cg_k": 5.0,             # the beta multiplier's twin is cg_k times Mb1 (3 before attempt 4); the tables hold
                             # the twin's density down to gm/Id 19.5, which bounds cg_k with Mb1 below M1's VGS
    "rgm_parallel": 2,       # Rgm drawn as this many resistors in parallel
    "cg_sink": 0.25,         # Msk, a diode at g1 of this fraction of Mb1, draws the level shift's current through Rsh
    "mb1_vds_x": 0.7,        # Mb1's drain at this fraction of VDD (Rsh above g1), nearer M1's VDS for DIBL at corners
    "cs_n": 40.0,            # M2 : Mb2
    "cs_core": 2.0,          # Mb2's current : each of the VGS/R core branches (Ma's and Rvr's)
    "gm_id_ma": 12.0,        # Ma's inversion level, which sets VGS and so Rvr
    "gm_id_pmos": 10.0,      # the PMOS mirrors' inversion level at minimum length, scaled by pmos_l_x
    "pmos_l_x": 3.0,         # the PMOS mirrors' length over the kit's least, for matching and output resistance
    "pmos_cg_l_x": 9.0,      # the beta multiplier's PMOS mirror: longer, as its two drains sit up to 0.3 V apart
    "startup_l_x": 40.0,     # the start-ups' PMOS load: the kit's least width, this many least lengths (a few uA)
    "logic_w_x": 1.0,        # switches, pull-downs and start-up NMOS: this many of the kit's finger widths
}

# DR-8: the guard rings that the layout must hold, one per RF device, each around its device.
RINGS = {"m1": "B", "m2m3": "B", "mb1": "B", "mb2": "B"}
