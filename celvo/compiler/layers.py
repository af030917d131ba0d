"""sky130 layers (GDS layer, datatype) and the drawing rules the compiler keeps."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Dimensions in nm. Where the two DRC decks differ, the stricter value is kept.
GRID_NM = 5
MET1_WIDTH_NM = 140
MET1_SPACE_NM = 140
MET2_WIDTH_NM = 140
MET2_SPACE_NM = 140
MET3_WIDTH_NM = 300
MET3_SPACE_NM = 300
MET4_WIDTH_NM = 300
MET4_SPACE_NM = 300
MET5_WIDTH_NM = 1600
MET5_SPACE_NM = 1600
VIA1_NM = 150
VIA1_ENCLOSURE_NM = 85          # by met1 and by met2, every side
VIA2_NM = 200
VIA2_MET2_ENCLOSURE_NM = 85
VIA2_MET3_ENCLOSURE_NM = 65
VIA2_TO_CAPM_NM = 100
VIA3_NM = 200
VIA3_PITCH_NM = 400
VIA3_ENCLOSURE_NM = 90          # outside capm, by met3 and by met4
VIA3_TO_CAPM_NM = 140           # a via3 outside capm (capm.5)
VIA4_NM = 800
VIA4_MET4_ENCLOSURE_NM = 190
VIA4_MET5_ENCLOSURE_NM = 310
CAPM_MIN_NM = 1000
CAPM_MET3_ENCLOSURE_NM = 140    # capm.3
CAPM_VIA3_INSET_NM = 360        # via3 array inside capm, as far in as Magic's own units
CAPM_MET4_INSET_NM = 195        # met4 top plate inside capm
CAPM_BOTTOM_PLATE_SPACE_NM = 1200   # bottom plates of separate units (capm.2b)
CAPM_TO_MET3_NM = 1340          # capm to unrelated met3 (Magic's capm.11; KLayout asks 0.5)
