# band and ports
F_LOW_HZ = 3.1e9
F_HIGH_HZ = 5.0e9
F_CENTRE_HZ = 4.05e9
RS_OHM = 50.0

# limits the sizing aims at, and its own margins on them
TARGET = {"s21_min_db": 12.0, "s11_max_db": -9.0, "nf_db": 5.0, "idd_ma": 10.0, "settle_ns": 50.0}
MARGIN = {"s21_db": 2.0, "s11_db": 2.0, "nf_db": 0.3}

# current budget at tt
BUDGET_MA = {"cg": 2.5, "cs": 4.0, "bias": 0.5}

# inversion levels
GM_ID_CS = 8.0
GM_ID_CG_RANGE = (6.0, 20.0)

# RFIN's capacitance besides Cgs1 and Ls's own (pad, protection, wiring)
C_PAD_F = 0.0

# every MOS finger is this wide, as the characterisation tables are swept
FINGER_W_UM = 2.0

# Rld1 across Ld1 lowers its tank's Q; the search takes it or leaves it
RLD1_CHOICES_OHM = (None, 1500.0)

# stagger tuning and the output L-section
F_LD1_HZ = 3.5e9
F_LD2_HZ = 4.7e9
R_OUT_OHM = 150.0

# with M1's width halved, S11 should miss its limit by this much at a band edge
FAULT_S11_MISS_DB = 1.0

# bias bypass capacitors, as multiples of the gate capacitance they hold
BYPASS_RATIO = (5.0, 8.0)
WAKE_BUDGET_NS = {"time_constants_x": 3.5, "total": 40.0}

# bias
# The CG stage takes a beta multiplier: Mb1 shares M1's gate and density, its twin Mt (cg_k times wider) sits on
# the poly resistor Rgm, and a PMOS mirror closes the loop, so gm1 follows 1 / Rgm. The CS stage takes a VGS/R
# reference (Ma's VGS across Rvr), whose spread is that of VGS and R alone, mirrored into M2 by Mb2. Enable low cuts
# both PMOS mirrors and pulls every bias node to ground; each reference has a start-up that draws nothing asleep.
BIAS = {
    "cg_n": 20.0,            # M1 : Mb1 at equal density, so the reference current is i1 / cg_n
    "cg_k": 5.0,             # the beta multiplier's twin is cg_k times Mb1; the tables hold the twin's density down
                             # to gm/Id 19.5, which bounds cg_k
    "rgm_parallel": 2,       # Rgm drawn as this many resistors in parallel
    "cg_sink": 0.25,         # Msk, a diode at g1 of this fraction of Mb1, draws the level shift's current through Rsh
    "mb1_vds_x": 0.7,        # Mb1's drain at this fraction of VDD (Rsh above g1)
    "cs_n": 40.0,            # M2 : Mb2
    "cs_core": 2.0,          # Mb2's current : each of the VGS/R core branches (Ma's and Rvr's)
    "gm_id_ma": 12.0,        # Ma's inversion level, which sets VGS and so Rvr
    "gm_id_pmos": 10.0,      # the PMOS mirrors' inversion level at minimum length, scaled by pmos_l_x
    "pmos_l_x": 2.0,         # the CS reference's PMOS mirror length over the kit's least
    "pmos_cg_l_x": 6.0,      # the beta multiplier's PMOS mirror: longer, as its two drains sit up to 0.3 V apart
    "startup_l_x": 10.0,     # the CG start-up's PMOS load: the kit's least width, this many least lengths
    "startup_cs_l_x": 40.0,  # the CS start-up's NMOS load, likewise
    "cs_sense_share": 0.15,  # the CS start-up's sense device: this share of the mirror diode Mp3, at its length
    "clamp_fingers": 2,      # Mcl, the diode from d1 to g1 that carries the CG mirror's slew current
    "clamp_l_x": 4.0,
    "logic_w_x": 1.0,        # switches, pull-downs and start-up NMOS: this many of the kit's finger widths
}

# guard rings the layout must hold, one around each RF device
RINGS = {"m1": "B", "m2m3": "B", "mb1": "B", "mb2": "B"}
