# band and ports
F_LOW_HZ = 3.1e9
F_HIGH_HZ = 5.0e9
F_CENTRE_HZ = 4.05e9
RS_OHM = 50.0

# limits the sizing aims at, and its own margins on them
TARGET = {"s21_min_db": 12.0, "s11_max_db": -9.0, "nf_db": 5.0, "idd_ma": 10.0, "settle_ns": 50.0,
          "s21_ripple_db": 3.0}
MARGIN = {"s21_db": 1.5, "s11_db": 1.5, "nf_db": 0.5, "ripple_db": 0.5, "idd_ma": 0.5}

# current budget at tt. M2 is sized for "cs" at GM_ID_CS, and the CS reference is set so that M2 carries
# "cs_ss_hot" at ss_hot, where S21 is least: the reference's spread from there decides the supply current at the
# crossings (LNA sizing, section Supply current).
BUDGET_MA = {"cg": 2.5, "cs": 5.0, "cs_ss_hot": 4.45, "bias": 0.5}

# inversion levels
GM_ID_CS = 8.0
GM_ID_CG_RANGE = (8.0, 16.0)

# RFIN's capacitance besides Cgs1 and Ls's own (pad, protection, wiring), which Ls tunes out
C_PAD_F = 100e-15

# g1 follows RFIN by at most this share, through Cgs1 and through Cgd1 times M1's gain, within the largest Cg1 that
# the wake allows (enable bench: under 20 ns at 4 pF on both kits with Mcl scaled to Cg1)
G1_FOLLOW = 0.1
CG1_MAX_F = 4e-12

# every MOS finger is this wide, as the characterisation tables are swept
FINGER_W_UM = 2.0

# Rld1 across Ld1 lowers its tank's Q; the search takes it or leaves it
RLD1_CHOICES_OHM = (None, 750.0, 1500.0, 3000.0)

# stagger tuning and the output L-section
F_LD1_HZ = 3.5e9
F_LD2_HZ = 4.7e9
R_OUT_OHM = 150.0

# with M1's width halved, S11 should miss its limit by this much at a band edge
FAULT_S11_MISS_DB = 1.0

# bias bypass capacitors, as multiples of the gate capacitance they hold
BYPASS_RATIO = (5.0, 8.0)
WAKE_BUDGET_NS = {"time_constants_x": 3.5, "total": 40.0}

# supply
# A damped MIM array holds VDD, and each stage's spiral takes its own RC feed from VDD, because the output stage's
# current otherwise returns through the bond wire into Ld1. M3's gate sits on its own capacitor at M3.
BOND_WIRE_NH = 1.0
DECAP_F = 20e-12
STAGE_DECAP_F = 20e-12
STAGE_FEED_DROP_V = 0.08
G3_DECAP_OHM = 10.0      # Cg3's reactance at the band's low edge
G3_FEED_OHM = 2000.0

# bias
# The CG stage takes a beta multiplier: Mb1 shares M1's gate and density, its twin Mt (cg_k times wider) sits on
# the poly resistor Rgm, and a PMOS mirror closes the loop, so gm1 follows 1 / Rgm. The CS stage takes a VGS/R
# reference (Ma's VGS across Rvr), mirrored into M2 by Mb2. Its current grows with cold, high threshold and low
# resistance; Mpx, on the beta multiplier's mirror gate, adds to Mb2's current one that grows with heat instead, and
# its fingers (none leaves it out) are the count for which the worst supply current over SUPPLY_CONDITIONS, with
# MISMATCH_IDD_MA at the locked corners, is least, with Rvr trimmed at each. Enable low cuts both PMOS mirrors and
# pulls every bias node to ground; each reference has a start-up that draws nothing asleep.
BIAS = {
    "cg_n": 20.0,            # M1 : Mb1 at equal density, so the reference current is i1 / cg_n
    "cg_k": 5.0,             # the beta multiplier's twin is cg_k times Mb1; the tables hold the twin's density down
                             # to gm/Id 19.5, which bounds cg_k
    "rgm_parallel": 2,       # Rgm drawn as this many resistors in parallel
    "cg_sink": 0.25,         # Msk, a diode at g1 of this fraction of Mb1, draws the level shift's current through Rsh
    "mb1_vds_x": 0.7,        # Mb1's drain at this fraction of VDD (Rsh above g1)
    "cs_n": 40.0,            # M2 : Mb2 aimed at; Mb2 is drawn in M2's fingers, so the ratio is one of finger counts
    "cs_core": 2.0,          # Mp3's current : each of the VGS/R core branches (Ma's and Rvr's)
    "px_share_max": 0.5,     # Mpx carries at most this share of Mb2's current at tt, by the tables
    "gm_id_ma": 8.5,         # Ma's inversion level, which sets VGS and so Rvr; at 12 its VGS rose 11 % from ss at
                             # 85 C to ss at -40 C on SKY130 and 17 % on IHP
    "gm_id_pmos": 10.0,      # the PMOS mirrors' inversion level at minimum length, scaled by pmos_l_x
    "pmos_l_x": 2.0,         # the CS reference's PMOS mirror length over the kit's least
    "pmos_cg_l_x": 6.0,      # the beta multiplier's PMOS mirror: longer, as its two drains sit up to 0.3 V apart
    "startup_l_x": 10.0,     # the CG start-up's PMOS load: the kit's least width, this many least lengths
    "startup_cs_l_x": 40.0,  # the CS start-up's NMOS load, likewise
    "cs_sense_share": 0.6,   # the CS start-up's sense device: this share of the mirror diode Mp3, at its length
    "clamp_c_per_finger_f": 0.25e-12,  # Mcl, the diode from d1 to g1 that slews Cg1: a finger per this much Cg1
    "clamp_l_x": 4.0,
    "logic_w_x": 1.0,        # switches, pull-downs and start-up NMOS: this many of the kit's finger widths
}

# The supply current is predicted at these conditions by runs of the two references with a unit of M1, M2 and M3
# (process, temperature, resistor and capacitor corner, supply over VDD): the locked corners at both ends of the
# temperature range, and slow and fast devices against low resistance at the high supply.
SUPPLY_CORNERS = (
    ("tt", -40.0, "typ", 1.0), ("tt", 85.0, "typ", 1.0),
    ("ss", -40.0, "high", 0.9), ("ss", 85.0, "high", 0.9),
    ("ff", -40.0, "low", 1.1), ("ff", 85.0, "low", 1.1),
)
SUPPLY_CONDITIONS = SUPPLY_CORNERS + (("ss", -40.0, "low", 1.1), ("ss", 85.0, "low", 1.1))
# what mismatch adds to the supply current at a locked corner, where the specification's rows and the runs outside CI
# sample it: the greatest of 30 samples at ff_cold lay 0.87 mA over the nominal on IHP and 0.93 mA on SKY130
# (signoff runs of 2026-12-25). The crossings are judged nominal.
MISMATCH_IDD_MA = 0.9

# guard rings the layout must hold, one around each RF device
RINGS = {"m1": "B", "m2m3": "B", "mb1": "B", "mb2": "B"}
