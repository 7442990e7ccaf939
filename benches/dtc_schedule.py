# ============================================================================
# dtc_schedule.py  DTC bench cases, one code pair a DIV cycle
# ============================================================================

CARRIES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255]

# ----------------------------------------------------------------------------
# Rates and DIV placement
# ----------------------------------------------------------------------------

# Divider clock-to-output over T, least and most over the corners
DIV_EARLY = 0.18
DIV_LATE  = 0.26

# The DCO bench's band-set tops are 861.5, 832.5 and 879.3 MHz at typical,
# slow and fast (schematic, commit 844b603). One deck serves every corner, so
# the top case runs above the highest of them at all three.
MAIN_MHZ = 700.0
HIGH_MHZ = 800.0
TOP_MHZ  = 880.0

MODULUS = 5
TEDGE   = 40e-12
TSTART  = 2e-9

# ----------------------------------------------------------------------------
# Code pairs
# ----------------------------------------------------------------------------

COARSE = [(code, 0) for code in range(16)]
FINE   = [(0, code) for code in CARRIES[1:]] + [(0, 85), (0, 170)]

# With DIV late, CSEL 0 and 1 take the earliest phases after DIV, and paths
# 2, 6, 10 and 14 take the window that rises closest to their phase edge.
# With DIV early, CSEL 14 and 15 take the latest phases before DIV falls.
LATE_CODES  = [(code, 0) for code in (0, 1, 2, 6, 10, 14)]
EARLY_CODES = [(code, 0) for code in (0, 14, 15)]

# Only the first pair, from the operating point, settles the DTC and is not
# read. Every node of the DTC is at rest again before the next launch, so a
# change of rate needs no settling pair.
SEGMENTS = [
    {"name": "main", "mhz": MAIN_MHZ, "div": DIV_LATE, "settle": True,
     "pairs": [(0, 0)] + COARSE + FINE + [(0, 0)]},
    {"name": "high_late", "mhz": HIGH_MHZ, "div": DIV_LATE, "settle": False,
     "pairs": LATE_CODES},
    {"name": "high_early", "mhz": HIGH_MHZ, "div": DIV_EARLY, "settle": False,
     "pairs": EARLY_CODES},
    {"name": "top_late", "mhz": TOP_MHZ, "div": DIV_LATE, "settle": False,
     "pairs": LATE_CODES},
    {"name": "top_early", "mhz": TOP_MHZ, "div": DIV_EARLY, "settle": False,
     "pairs": EARLY_CODES},
]
