"""Logic design rules of sky130 that the generators draw to, in nm, each under the kit's rule name.

The values are those of the kit's periphery rules. No SRAM core rule (areaid:ce) is used.
"""

GRID = 5

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

RULES = {
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    "difftap.1": 150,      # diffusion and tap width
    "difftap.3": 270,      # diffusion and tap spacing
    "difftap.8": 180,      # nwell enclosure of p-diffusion
    "difftap.9": 340,      # n-diffusion spacing to nwell
    "difftap.10": 180,     # nwell enclosure of n-tap
    "difftap.11": 130,     # p-tap spacing to nwell
    "poly.1a": 150,        # poly width
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # poly on field to diffusion
    "poly.5": 55,          # poly on field to tap
    "poly.7": 250,         # diffusion extension past a gate
    "poly.8": 130,         # poly extension past diffusion
    "licon.1": 170,        # licon size
    "licon.2": 170,        # licon spacing
    "licon.4": 90,         # licon on diffusion to npc
    "licon.5a": 40,        # diffusion enclosure of licon
    "licon.5c": 60,        # diffusion enclosure of licon, one direction
    "licon.7": 120,        # tap enclosure of licon, one direction
    "licon.8": 50,         # poly enclosure of licon
    "licon.8a": 80,        # poly enclosure of licon, one direction
    "licon.9": 110,        # poly licon to psdm
    "licon.11": 55,        # diffusion licon to gate
    "licon.14": 190,       # poly licon to diffusion
    "licon.15": 100,       # npc enclosure of poly licon
    "npc.1": 270,          # npc width
    "npc.2": 270,          # npc spacing
    "nsd.5a": 125,         # implant enclosure of diffusion and tap
    "nsd.1": 380,          # implant spacing
    "nsd.2": 380,          # implant width
    "psd.10b": 70110,      # tap area, nm2, as Magic checks it under this name
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of licon, one direction
    "li.6": 56100,         # li area, nm2
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one direction
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.6": 83000,         # met1 area, nm2
    "via.1a": 150,         # via size
    "via.2": 170,          # via spacing
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # met1 enclosure of via, one direction
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via
    "m2.5": 85,            # met2 enclosure of via, one direction
}

# Poly licon to p-diffusion: licon.9 plus the psdm enclosure of the diffusion (psd.5a), as Magic checks it.
POLY_LICON_TO_PDIFF = RULES["licon.9"] + RULES["nsd.5a"]
