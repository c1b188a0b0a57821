"""SKY130 layers and the drawing rules that the generators use.

Rule names and values are those of the SkyWater SKY130 PDK documentation,
"Periphery Rules". Where a generator draws wider than a rule, the rule is
still the one named here, and the extra is a constant of the generator.
"""

# GDS layer and datatype, as read by the kit's KLayout deck and Magic
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)

# label layers for ports on metal
LABEL = {
    LI1: (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
    MET3: (70, 5),
    MET4: (71, 5),
}

GRID = 0.005  # x.1b, every vertex on a 5 nm grid


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# wells and implants
NWELL_WIDTH = 0.84            # nwell.1
NWELL_ENCLOSE_TAP = 0.18      # difftap.10, nwell around n+ tap
NWELL_SPACE_PTAP = 0.13       # difftap.11, p+ tap to nwell
NWELL_SPACE_NDIFF = 0.34      # difftap.9, n+ diff to nwell
IMPLANT_WIDTH = 0.38          # nsd.1, psd.1
IMPLANT_SPACE = 0.38          # nsd.2, psd.2
IMPLANT_ENCLOSE = 0.13        # nsd.5a, psd.5a, around diff and tap, as the rules' summary table gives it
LVTN_WIDTH = 0.38             # lvtn.1a
LVTN_ENCLOSE_GATE = 0.18      # lvtn.4b

# diffusion and poly
DIFFTAP_SPACE = 0.27          # difftap.3
GATE_WIDTH_MIN = 0.42         # difftap.2, transistor width
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_ENDCAP = 0.13            # poly.8, poly beyond diff
DIFF_EXTENSION = 0.25         # poly.7, diff beyond poly

# licon, li1, mcon
LICON_SIZE = 0.17                  # licon.1, square
LICON_SPACE = 0.17            # licon.2
LICON_DIFF_ENCLOSE = 0.06     # licon.5a and licon.5c, taken on every side
LICON_TAP_ENCLOSE = 0.12      # licon.7, in the direction of the tap
LICON_GATE_SPACE = 0.055      # licon.11
LICON_POLY_ENCLOSE = 0.08     # licon.8a, taken on every side
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
NPC_ENCLOSE_POLY_LICON = 0.10 # licon.15
NPC_WIDTH = 0.27              # npc.1
NPC_GATE_SPACE = 0.09         # npc.4
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_ENCLOSE_LICON = 0.08       # li.5, taken on every side
MCON_SIZE = 0.17                   # ct.1
MCON_SPACE = 0.19             # ct.2

# metals and vias
MET1_WIDTH = 0.14             # m1.1
MET1_SPACE = 0.14             # m1.2
MET1_ENCLOSE_MCON = 0.06      # m1.4 and m1.5, taken on every side
VIA1_SIZE = 0.15                   # via.1a
VIA1_SPACE = 0.17             # via.2
MET1_ENCLOSE_VIA1 = 0.085     # via.4a and via.5a, taken on every side
MET2_WIDTH = 0.14             # m2.1
MET2_SPACE = 0.14             # m2.2
MET2_ENCLOSE_VIA1 = 0.085     # m2.4 and m2.5, taken on every side
VIA2_SIZE = 0.20                   # via2.1a
VIA2_SPACE = 0.20             # via2.2
MET2_ENCLOSE_VIA2 = 0.085     # via2.4 and via2.5, taken on every side
MET3_WIDTH = 0.30             # m3.1
MET3_SPACE = 0.30             # m3.2
MET3_ENCLOSE_VIA2 = 0.065     # m3.4
VIA3_SIZE = 0.20                   # via3.1
VIA3_SPACE = 0.20             # via3.2
MET3_ENCLOSE_VIA3 = 0.09      # via3.4 and via3.5, taken on every side
MET4_WIDTH = 0.30             # m4.1
MET4_SPACE = 0.30             # m4.2
MET4_ENCLOSE_VIA3 = 0.065     # m4.3

# MIM capacitor, cap_mim_m3_1
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
BOTTOM_PLATE_SPACE = 1.2      # capm.2b and capm.2b_a
MET3_ENCLOSE_CAPM = 0.14      # capm.3
CAPM_ENCLOSE_VIA3 = 0.14      # capm.4
CAPM_SPACE_VIA3 = 0.14        # capm.5
CAPM_SPACE_MET3 = 0.5         # capm.11, to met3 that is not a bottom plate
# Magic's full rules (the kit's sky130A.tech) check capm.11 at 1.34 um, which we draw to
MAGIC_CAPM_SPACE_MET3 = 1.34
