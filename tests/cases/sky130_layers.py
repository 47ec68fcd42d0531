# ==============================================================================
# sky130_layers.py  GDS layers of the synthetic test layouts
# ==============================================================================

# Written out here and not taken from layout/check_matching.py, so a wrong
# layer number in the check is not copied into the layouts that test it.

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
POLY_RES   = (66, 13)
LICON      = (66, 44)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN   = (70, 16)
VIA3       = (70, 44)
MET4       = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN   = (71, 16)
PNP_MARKER = (82, 44)
RPM        = (86, 20)
PPLUS      = (94, 20)
NPC        = (95, 20)
