# ----------------------------------------------------------------------------
# template.py: hd template values and layout boxes
# ----------------------------------------------------------------------------

from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

GRID = 0.005
SITE = 0.46
HEIGHT = 2.72

SLOT_TO_GATE = 0.21         # contact 0.17, contact to gate 0.05, half gate 0.075
BREAK = 0.52                # two contacts across a diffusion gap of 0.27
STEP_SLOT = 0.24            # half pitch at a width step
EDGE_SLOT = 0.26            # diffusion 0.135 from the cell edge
PITCH_MIN = 2 * SLOT_TO_GATE
PITCH_GRID = 2 * GRID       # each half on the grid

N_BOTTOM = 0.235
P_TOP = 2.485
N_WIDTH = (0.42, 0.65)
P_WIDTH = (0.42, 1.00)

TRACK_Y = {1: [1.34], 2: [1.745, 0.93], 3: [1.745, 1.34, 0.93]}
METAL_Y = {"p": 2.225, "n": 0.495}
STRAP_LIMITS = (0.38, 2.34)

LICON = 0.17
P_CONTACT_Y = 2.275
N_CONTACT_Y = 0.445
DIFF_END = 0.04
DIFF_SIDE = 0.06
GATE_LENGTH = 0.15
GATE_OVERHANG = 0.13
SOURCE_DRAIN = 0.25
PAD = (0.27, 0.33)
LI_WIDTH = 0.17
LI_END = 0.08
STRAP = 0.23
MCON_PAD = (0.29, 0.23)
NPC_ENCLOSE = 0.10
NPC_WIDTH = 0.27
NPC_BAND = (0.975, 1.345)   # npc at the sides of the kit's cells
IMPLANT_ENCLOSE = 0.125

POLY_TO_DIFF = 0.075      # poly that is no gate, to any diffusion
SPACING = {"li1": 0.17, "met1": 0.14, "poly": 0.21, "mcon": 0.19, "polycont": 0.17}
HOLE_AREA = {"met1": 0.14}   # least area of a hole enclosed by met1, rule m1.7
PAD_TO_NDIFF = 0.19
PAD_TO_PDIFF = 0.235

LAYERS = {
    "nwell":    (64, 20), "nwell_pin": (64, 16), "nwell_label": (64, 5),
    "pwell_pin": (122, 16), "pwell_label": (64, 59),
    "diff":     (65, 20), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1":      (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5),
    "mcon":     (67, 44), "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
    "nsdm":     (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "areaid_sc": (81, 4), "boundary": (235, 4),
}

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Box:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None
    token: object = None
    part: str = None        # poly only: gate, pad or bar

    def gap(self, other):
        gx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        gy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return max(gx, gy)


def box(layer, cx, cy, width, height, net=None, token=None, part=None):
    return Box(layer, snap(cx - width / 2), snap(cy - height / 2), snap(cx + width / 2), snap(cy + height / 2),
               net, token, part)
