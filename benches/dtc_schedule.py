# ============================================================================
# dtc_schedule.py  DTC bench cases, one code pair a DIV cycle
# ============================================================================

CARRIES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255]

# Divider clock-to-output over T, the most over the corners
DIV_LATE  = 0.26

MODULUS = 5
TEDGE   = 40e-12
TSTART  = 2e-9

COARSE = [(code, 0) for code in range(16)]
FINE   = [(0, code) for code in CARRIES[1:]] + [(0, 85), (0, 170)]

# The first pair of a segment settles the DTC at its rate and is not read.
SEGMENTS = [
    {"name": "main", "mhz": 700.0, "div": DIV_LATE,
     "pairs": [(0, 0)] + COARSE + FINE + [(15, 255), (0, 0)]},
]
