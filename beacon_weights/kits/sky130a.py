"""SKY130 (sky130A) facts for sizing, netlisting and drawing."""

NAME = "sky130A"
SIGNOFF_KIT = "sky130"
BUILD = "sky130"

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

# smallest drawn sizes, um
MIN_W = 0.42
MIN_L = 0.15
GRID = 0.005

# highest supply of the 1.8 V core devices, the ff corner's
SUPPLY_MAX = 1.98

# sizing choices: the unit's width sets the array's column pitch
UNIT_WIDTH = 1.5
UNIT_LENGTHS = (4.0, 20.0)
UNIT_LENGTH_STEP = 0.5
UNIT_WIDTH_STEP = 0.5
UNIT_MAX_WIDTH = 12.0
CASCODE_LENGTHS = (0.5, 1.0, 2.0)
CASCODE_START_W = 0.5
CASCODE_MAX_W = 16.0
# VB2 can rise no closer to VDDA than the PMOS mirror that feeds its diode allows
BIAS_HEADROOM = 0.2
# switches and dummies no shorter than this, against off leakage at the hot corner
SWITCH_MIN_L = 0.35


def table():
    from beacon_weights.kits.sky130a_table import TABLE
    return TABLE


# GDS layers, (number, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
}

# drawing rules, um, named after the periphery rules they follow
RULES = {
    "difftap.2": 0.42,  # transistor width
    "difftap.3": 0.27,  # diffusion and tap spacing
    "difftap.8": 0.18,  # nwell around p-diffusion
    "difftap.9": 0.34,  # n-diffusion to nwell
    "difftap.10": 0.18,  # nwell around n-tap
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,  # field poly to diffusion
    "poly.7": 0.25,  # diffusion beyond the gate
    "poly.8": 0.13,  # gate end cap
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,  # diffusion around a contact
    "licon.7": 0.12,  # tap around a contact, one direction
    "licon.8a": 0.08,  # poly around a contact
    "licon.9": 0.11,  # poly contact to psdm
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.14": 0.19,  # poly contact to diffusion
    "licon.15": 0.10,  # npc around a poly contact
    "npc.2": 0.27,
    "nsd.5a": 0.125,  # implant around diffusion and tap
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,  # li around a contact, one direction
    "li.6": 0.0561,  # um2
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.2": 0.14,
    "m1.4": 0.03,  # met1 around mcon
    "m1.5": 0.06,  # met1 around mcon, one direction
    "via.1a": 0.15,
    "via.4a": 0.055,  # met1 around via
    "via.5a": 0.085,  # met1 around via, one direction
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
}
