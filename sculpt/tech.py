"""SKY130 layers and the few design rules that the SCULPT primitives draw to."""

KIT = "sky130"
TECHNOLOGY = "sky130A"
DBU = 0.001  # um
GRID = 0.005  # um, manufacturing grid

# LAYERS (GDS layer, datatype)
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
PR_BOUNDARY = (235, 4)

# label and pin purposes of the routing layers
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# CUTS between routing layers: (cut, lower, upper, size, spacing,
# lower enclosure, lower enclosure on two adjacent sides,
# upper enclosure, upper enclosure on two adjacent sides)
CUTS = {
    (LI1, MET1): (MCON, LI1, MET1, 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    (MET1, MET2): (VIA1, MET1, MET2, 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    (MET2, MET3): (VIA2, MET2, MET3, 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),
    (MET3, MET4): (VIA3, MET3, MET4, 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}
STACK = [LI1, MET1, MET2, MET3, MET4]

# WIDTH AND SPACING (um)
WIDTH = {LI1: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.30, MET4: 0.30, NWELL: 0.84, DNWELL: 3.0, TAP: 0.15}
SPACE = {LI1: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.30, MET4: 0.30, NWELL: 1.27, DNWELL: 6.3}

LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_TAP_ENCLOSURE = 0.12  # licon.7, in one direction
LI_LICON_ENCLOSURE = 0.08  # li.5, on two adjacent edges
IMPLANT_TAP_ENCLOSURE = 0.125  # psd.5a, nsd.5a
IMPLANT_WIDTH = 0.38  # psd.1, nsd.1
DIFF_TAP_SPACE = 0.27  # difftap.3
NWELL_TAP_ENCLOSURE = 0.18  # difftap.8
NWELL_NDIFF_SPACE = 0.34  # difftap.9
NWELL_PTAP_SPACE = 0.13  # difftap.11
DNWELL_NWELL_OUTSIDE = 0.4  # nwell.5a, n-well past the deep n-well edge
DNWELL_NWELL_INSIDE = 1.03  # nwell.6, n-well inside the deep n-well edge
DNWELL_NWELL_SPACE = 4.5  # nwell.7, to an unrelated n-well

# DEVICE LIMITS OF THE PROJECT AND THE MODELS
MOS_L_MIN = 0.35  # project rule for both lvt devices
MOS_W_MIN = 0.42  # smallest width that the kit's lvt models bin
MOS_W_MAX = 100.0  # widest finger the bridge asks for
MOS_L_MAX = 20.0  # longest channel that the kit's lvt models bin
MIM_SIDE_MIN = 2.0  # cap_mim_m3_1 generator range
MIM_SIDE_MAX = 30.0


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)
