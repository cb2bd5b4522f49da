# vco_core layout, drawn with klayout.db
import sys

import klayout.db as db

# Device sizes from spice/vco_core.sp (um)
PAIR_W, PAIR_L, PAIR_NF = 48.0, 0.15, 12
TAIL_W, TAIL_L, TAIL_NF = 256.0, 0.5, 16
C1_SIDE = 17.6
CFIX_W, CFIX_L = 20.0, 21.0
CC_SIDE = 20.0
VAR_W, VAR_L, VAR_COUNT = 2.0, 0.5, 28
RV_L = 10.8
CD_SIDE = 5.0
BANK_SIDE = [2.84, 4.02, 5.67, 8.15, 11.6, 16.48]
SWITCH_W, SWITCH_L = 3.8, 0.15
BANK_FINGERS = [1, 2, 4, 8, 16, 32]
RB_L = [60.0, 60.0, 60.0, 30.0, 15.0, 7.5]

# Bias, amplitude control, references and band-line drivers: kind, w, l, fingers and
# nets (d g s, or the two ends, or top and bottom plate)
DEVICES = {
    "diode_in": ("n", 4, 0.5, 1, "ibias_vco", "ibias_vco", "vss"),
    "mirror_n": ("n", 4, 0.5, 1, "pbias", "ibias_vco", "vss"),
    "mirror_pd": ("p", 8, 1, 1, "pbias", "pbias", "vdd"),
    "mirror_pt": ("p", 20, 1, 4, "ntail", "pbias", "vdd"),
    "diode": ("n", 8, 0.5, 1, "ntail", "ntail", "vss"),
    "pass": ("n", 2, 0.15, 1, "ntail", "vco_en", "tail_gate"),
    "off": ("n", 1, 0.15, 1, "tail_gate", "enable_b", "vss"),
    "inv_p": ("p", 1, 0.15, 1, "enable_b", "vco_en", "vdd"),
    "inv_n": ("n", 0.5, 0.15, 1, "enable_b", "vco_en", "vss"),
    "cgate": ("c", 5, 5, 0, "tail_gate", "vss"),
    "cs_p": ("c", 3.2, 3.2, 0, "det_p", "vss"),
    "cs_n": ("c", 3.2, 3.2, 0, "det_n", "vss"),
    "rd_p": ("r", 0.35, 50, 0, "det_p", "vbase"),
    "rd_n": ("r", 0.35, 50, 0, "det_n", "vbase"),
    "peak_p": ("n", 8, 0.15, 1, "vdd", "det_p", "vpeak"),
    "peak_n": ("n", 8, 0.15, 1, "vdd", "det_n", "vpeak"),
    "peak_sink": ("n", 0.5, 0.5, 1, "vpeak", "ibias_vco", "vss"),
    "cpeak": ("c", 10, 10, 0, "vpeak", "vss"),
    "replica": ("n", 8, 0.15, 1, "vdd", "vtap", "vrep"),
    "replica_sink": ("n", 0.5, 0.5, 1, "vrep", "ibias_vco", "vss"),
    "crep": ("c", 10, 10, 0, "vrep", "vss"),
    "ref_src": ("p", 1, 4, 1, "vset", "pbias", "vdd"),
    "ref": ("n", 512, 0.5, 32, "vset", "vset", "vbase"),
    "rtap_t": ("r", 0.35, 162, 0, "vset", "vtap"),
    "rtap_b": ("r", 0.35, 438, 0, "vtap", "vbase"),
    "rbase_t": ("r", 0.35, 39, 0, "vdd", "vbase"),
    "rbase_b": ("r", 0.35, 15, 0, "vbase", "vss"),
    "cset": ("c", 10, 10, 0, "vtap", "vss"),
    "cbase": ("c", 10, 10, 0, "vbase", "vss"),
    "cmp_tail": ("p", 8, 1, 1, "cmp_s", "pbias", "vdd"),
    "rcmp_a": ("r", 0.35, 8, 0, "cmp_s", "cmp_sa"),
    "rcmp_b": ("r", 0.35, 8, 0, "cmp_s", "cmp_sb"),
    "cmp_a": ("p", 8, 0.5, 1, "load", "vpeak", "cmp_sa"),
    "cmp_b": ("p", 8, 0.5, 1, "steal", "vrep", "cmp_sb"),
    "load_d": ("n", 2, 1, 1, "load", "load", "vss"),
    "load_o": ("n", 2, 1, 1, "steal", "load", "vss"),
    "rint": ("r", 0.35, 4, 0, "steal", "int"),
    "cint": ("c", 22.4, 22.4, 0, "int", "vss"),
    "start": ("p", 1, 0.15, 1, "steal", "vco_en", "vdd"),
    "steal": ("n", 12, 0.5, 2, "ntail", "steal", "vss"),
    "bank_ref": ("p", 4, 1, 1, "bank_bias", "bank_bias", "vdd"),
    "rbank_ref": ("r", 0.35, 80, 0, "bank_bias", "vss"),
    "roff_t": ("r", 0.35, 97, 0, "vdd", "off_gate"),
    "off_rep": ("n", 1, 0.15, 1, "off_gate", "off_gate", "off_tap"),
    "roff_b": ("r", 0.35, 66, 0, "off_tap", "vss"),
    "coff_gate": ("c", 8, 8, 0, "off_gate", "vss"),
    "off_src": ("p", 16, 1, 4, "off_fb", "bank_bias", "vdd"),
    "off_follow": ("n", 4, 0.15, 1, "off_fb", "off_gate", "voff"),
    "off_sink": ("n", 24, 0.15, 6, "voff", "off_fb", "vss"),
    "coff": ("c", 40, 40, 0, "voff", "vss"),
    "ron_t": ("r", 0.35, 54, 0, "vdd", "on_gate"),
    "on_rep": ("n", 4, 0.15, 1, "on_gate", "on_gate", "on_tap"),
    "ron_b": ("r", 0.35, 80, 0, "on_tap", "vss"),
    "con_gate": ("c", 8, 8, 0, "on_gate", "vss"),
    "on_src": ("p", 8, 1, 2, "on_fb", "bank_bias", "vdd"),
    "on_follow": ("n", 8, 0.15, 2, "on_fb", "on_gate", "von"),
    "on_drive": ("p", 16, 0.15, 4, "von", "on_fb", "vdd"),
    "ron_load": ("r", 0.35, 14, 0, "von", "vss"),
    "con": ("c", 40, 40, 0, "von", "vss"),
    "rvar": ("r", 0.35, 300, 0, "vdd", "vvar"),
    "nvar_t": ("n", 8, 0.5, 1, "vvar", "vvar", "vvar_mid"),
    "nvar_b": ("n", 8, 0.5, 1, "vvar_mid", "vvar_mid", "vss"),
    "cvar": ("c", 10, 10, 0, "vvar", "vss"),
    "du0": ("n", 0.42, 0.15, 1, "drive0", "band_b0", "voff"),
    "dn0": ("n", 0.42, 0.15, 1, "drive0", "gate0", "von"),
    "du1": ("n", 0.42, 0.15, 1, "drive1", "band_b1", "voff"),
    "dn1": ("n", 0.42, 0.15, 1, "drive1", "gate1", "von"),
    "du2": ("n", 0.42, 0.15, 1, "drive2", "band_b2", "voff"),
    "dn2": ("n", 0.42, 0.15, 1, "drive2", "gate2", "von"),
    "du3": ("n", 0.84, 0.15, 1, "drive3", "band_b3", "voff"),
    "dn3": ("n", 0.84, 0.15, 1, "drive3", "gate3", "von"),
    "du4": ("n", 1.5, 0.15, 1, "drive4", "band_b4", "voff"),
    "dn4": ("n", 1.5, 0.15, 1, "drive4", "gate4", "von"),
    "du5": ("n", 3, 0.15, 1, "drive5", "band_b5", "voff"),
    "dn5": ("n", 3, 0.15, 1, "drive5", "gate5", "von"),
    "bip0": ("p", 8, 0.15, 2, "band_b0", "band0", "vdd"),
    "bin0": ("n", 3, 0.15, 1, "band_b0", "band0", "vss"),
    "bip1": ("p", 8, 0.15, 2, "band_b1", "band1", "vdd"),
    "bin1": ("n", 3, 0.15, 1, "band_b1", "band1", "vss"),
    "bip2": ("p", 8, 0.15, 2, "band_b2", "band2", "vdd"),
    "bin2": ("n", 3, 0.15, 1, "band_b2", "band2", "vss"),
    "bip3": ("p", 8, 0.15, 2, "band_b3", "band3", "vdd"),
    "bin3": ("n", 3, 0.15, 1, "band_b3", "band3", "vss"),
    "bip4": ("p", 8, 0.15, 2, "band_b4", "band4", "vdd"),
    "bin4": ("n", 3, 0.15, 1, "band_b4", "band4", "vss"),
    "bip5": ("p", 8, 0.15, 2, "band_b5", "band5", "vdd"),
    "bin5": ("n", 3, 0.15, 1, "band_b5", "band5", "vss"),
    "bop0": ("p", 2.61, 0.15, 1, "gate0", "band_b0", "vdd"),
    "bon0": ("n", 0.74, 0.15, 1, "gate0", "band_b0", "vss"),
    "bop1": ("p", 3.56, 0.15, 1, "gate1", "band_b1", "vdd"),
    "bon1": ("n", 1.04, 0.15, 1, "gate1", "band_b1", "vss"),
    "bop2": ("p", 5.42, 0.15, 2, "gate2", "band_b2", "vdd"),
    "bon2": ("n", 1.59, 0.15, 1, "gate2", "band_b2", "vss"),
    "bop3": ("p", 10.07, 0.15, 4, "gate3", "band_b3", "vdd"),
    "bon3": ("n", 2.81, 0.15, 1, "gate3", "band_b3", "vss"),
    "bop4": ("p", 19.24, 0.15, 6, "gate4", "band_b4", "vdd"),
    "bon4": ("n", 5.39, 0.15, 2, "gate4", "band_b4", "vss"),
    "bop5": ("p", 34.86, 0.15, 10, "gate5", "band_b5", "vdd"),
    "bon5": ("n", 10.36, 0.15, 4, "gate5", "band_b5", "vss"),
    "bdp0": ("p", 32.25, 0.15, 8, "vdd", "band_b0", "vdd"),
    "bdn0": ("n", 12.2, 0.15, 4, "vss", "band_b0", "vss"),
    "bdp1": ("p", 31.3, 0.15, 8, "vdd", "band_b1", "vdd"),
    "bdn1": ("n", 11.9, 0.15, 4, "vss", "band_b1", "vss"),
    "bdp2": ("p", 29.44, 0.15, 8, "vdd", "band_b2", "vdd"),
    "bdn2": ("n", 11.35, 0.15, 4, "vss", "band_b2", "vss"),
    "bdp3": ("p", 24.79, 0.15, 6, "vdd", "band_b3", "vdd"),
    "bdn3": ("n", 9.71, 0.15, 4, "vss", "band_b3", "vss"),
    "bdp4": ("p", 15.62, 0.15, 4, "vdd", "band_b4", "vdd"),
    "bdn4": ("n", 6.47, 0.15, 2, "vss", "band_b4", "vss"),
    "rwell": ("r", 0.35, 3.8, 0, "vctrl", "vwell"),
    "cwell": ("c", 15.8, 15.8, 0, "vwell", "vss"),
    "pd0_p": ("n", 0.42, 0.15, 1, "bank0_p", "gate0", "von"),
    "pd1_p": ("n", 0.42, 0.15, 1, "bank1_p", "gate1", "von"),
    "pd2_p": ("n", 0.8, 0.15, 1, "bank2_p", "gate2", "von"),
    "pd3_p": ("n", 1.5, 0.15, 1, "bank3_p", "gate3", "von"),
    "pd4_p": ("n", 3, 0.15, 1, "bank4_p", "gate4", "von"),
    "pd5_p": ("n", 6, 0.15, 2, "bank5_p", "gate5", "von"),
}

RES_W = 0.35

GRID = 0.005

# GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}
# cut size, cut spacing, enclosure below, enclosure above
CUT_RULES = {MCON: (0.17, 0.19, 0.0, 0.06), VIA1: (0.15, 0.17, 0.085, 0.085),
             VIA2: (0.20, 0.20, 0.085, 0.065), VIA3: (0.20, 0.20, 0.09, 0.065)}

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, bottom, top, x1, y1, x2, y2):
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        cut = CUTS[METALS[index]]
        size, space, below, above = CUT_RULES[cut]
        margin = max(below, above) + 0.005
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def label(cell, layer, name, x1, y1, x2, y2):
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.shapes(layout.layer(*LABEL[layer])).insert(
        db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def place(parent, child, x, y, mirror=False, rotate=0):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotate, mirror, snap(x), snap(y))))


# Primitives

SD = 0.29          # contact region beside each gate
ENDCAP = 0.13
GATE_GAP = 0.35    # diffusion edge to gate contact bar


def mos(name, kind, finger_w, length, fingers, top_strap=False):
    # gate bar above, source bar below, drain strap over; top_strap keeps the drain strap
    # off the fingers, which takes about a sixth off the drain-source wiring of a switch
    cell = layout.create_cell(name)
    pitch = SD + length
    width = fingers * pitch + SD
    box(cell, DIFF, 0, 0, width, finger_w)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, -0.125, -0.125, width + 0.125, finger_w + 0.125)

    bar_y1, bar_y2 = finger_w + GATE_GAP, finger_w + GATE_GAP + 0.33
    for finger in range(fingers):
        x = SD + finger * pitch
        box(cell, POLY, x, -ENDCAP, x + length, bar_y2)
    bar_x1, bar_x2 = min(SD, width / 2 - 0.25), max(width - SD, width / 2 + 0.25)
    box(cell, POLY, bar_x1, bar_y1, bar_x2, bar_y2)
    box(cell, NPC, bar_x1 - 0.1, bar_y1 - 0.05, bar_x2 + 0.1, bar_y2 + 0.05)
    cuts(cell, LICON, bar_x1 + 0.05, bar_y1 + 0.08, bar_x2 - 0.05, bar_y2 - 0.08, 0.17, 0.17)
    box(cell, LI, bar_x1, bar_y1, bar_x2, bar_y2)
    cuts(cell, MCON, bar_x1 + 0.05, bar_y1 + 0.08, bar_x2 - 0.05, bar_y2 - 0.08, 0.17, 0.19)
    box(cell, MET1, bar_x1 - 0.03, bar_y1 - 0.02, bar_x2 + 0.03, bar_y2 + 0.02)

    source_y1, source_y2 = -0.75, -0.42
    for region in range(fingers + 1):
        x = region * pitch + SD / 2
        cuts(cell, LICON, x - 0.085, 0.06, x + 0.085, finger_w - 0.06, 0.17, 0.17)
        box(cell, LI, x - 0.085, -0.03, x + 0.085, finger_w + 0.03)
        cuts(cell, MCON, x - 0.085, 0.06, x + 0.085, finger_w - 0.06, 0.17, 0.19)
        half = 0.115 if top_strap else 0.13
        if region % 2 == 0:
            box(cell, MET1, x - half, source_y1, x + half, finger_w)
        elif top_strap:
            box(cell, MET1, x - half, 0.0, x + half, finger_w)
            box(cell, MET1, x - 0.13, finger_w - 0.35, x + 0.13, finger_w)
            cuts(cell, VIA1, x - 0.075, finger_w - 0.35, x + 0.075, finger_w, 0.15, 0.17)
        else:
            box(cell, MET1, x - 0.13, 0.0, x + 0.13, finger_w)
            cuts(cell, VIA1, x - 0.075, 0.085, x + 0.075, finger_w - 0.085, 0.15, 0.17)
    box(cell, MET1, SD / 2 - 0.13, source_y1, fingers * pitch + SD / 2 + 0.13, source_y2)
    first, last = pitch + SD / 2, (fingers - (0 if fingers % 2 else 1)) * pitch + SD / 2
    box(cell, MET2, first - 0.13, finger_w - 0.35 if top_strap else 0.0, last + 0.13, finger_w)
    cell.pins = {"g": (bar_x1, bar_y1, bar_x2, bar_y2), "s": (0, source_y1, width, source_y2),
                 "d": (pitch + SD / 2 - 0.13, 0, width - SD / 2, finger_w), "width": width}
    return cell


def tap_strip(cell, kind, x1, y1, x2, y2):
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, LICON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.17)
    box(cell, LI, x1 - 0.03, y1, x2 + 0.03, y2)
    cuts(cell, MCON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
    box(cell, MET1, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


RES_PITCH = 1.0
RES_HEAD = 2.16


def resistor(name, length, segments):
    # series segments side by side
    cell = layout.create_cell(name)
    body = snap(length / segments)
    heads = []
    for index in range(segments):
        x = index * RES_PITCH
        box(cell, POLY, x, -RES_HEAD, x + RES_W, body + RES_HEAD)
        box(cell, POLYRES, x, 0, x + RES_W, body)
        for y1, y2 in ((-RES_HEAD + 0.08, -0.08), (body + 0.08, body + RES_HEAD - 0.08)):
            box(cell, LICON, x + 0.08, y1, x + RES_W - 0.08, y2)
            box(cell, LI, x, y1 - 0.08, x + RES_W, y2 + 0.08)
        heads.append(((x, -RES_HEAD, x + RES_W, -0.0), (x, body, x + RES_W, body + RES_HEAD)))
    width = (segments - 1) * RES_PITCH + RES_W
    box(cell, NPC, -0.095, -RES_HEAD - 0.095, width + 0.095, body + RES_HEAD + 0.095)
    box(cell, PSDM, -0.11, -RES_HEAD - 0.11, width + 0.11, body + RES_HEAD + 0.11)
    grow = max(0.2, (1.27 - width) / 2)
    box(cell, RPM, -grow, -RES_HEAD - 0.2, width + grow, body + RES_HEAD + 0.2)

    # joins at alternate ends
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        x1 = heads[index][end][0]
        x2 = heads[index + 1][end][2]
        y1, y2 = heads[index][end][1], heads[index][end][3]
        box(cell, LI, x1, y1 + 0.5, x2, y2 - 0.5)
    free_b = heads[-1][1 if segments % 2 == 1 else 0]
    pads = {}
    for pin, (x1, y1, x2, y2) in (("a", heads[0][0]), ("b", free_b)):
        cuts(cell, MCON, x1, y1 + 0.3, x2, y2 - 0.3, 0.17, 0.19)
        box(cell, MET1, x1 - 0.03, y1 + 0.2, x2 + 0.03, y2 - 0.2)
        pads[pin] = (x1 - 0.03, y1 + 0.2, x2 + 0.03, y2 - 0.2)
    cell.pins = pads
    cell.length, cell.segments = length, segments
    return cell


def plate_inset(width, length):
    # Magic counts met4 over the rim of a capm once more as wiring, about 1.6 fF an um of
    # inset on a 16 um cap, so the top plate's met4 stops short of the capm's edge.
    return min(2.0, max(0.4, (min(width, length) - 3.0) / 2))


def mim(name, width, length, tab="bottom", inset=None):
    # bottom plate tab for its vias
    cell = layout.create_cell(name)
    box(cell, CAPM, 0, 0, width, length)
    inset = plate_inset(width, length) if inset is None else inset
    box(cell, MET4, inset, inset, width - inset, length - inset)
    cuts(cell, VIA3, inset + 0.2, inset + 0.2, width - inset - 0.2, length - inset - 0.2, 0.2, 0.6)
    extra = {"bottom": (0, -2.0, 0, 0), "top": (0, 0, 0, 2.0), "left": (-2.0, 0, 0, 0), "right": (0, 0, 2.0, 0)}[tab]
    box(cell, MET3, -0.2 + extra[0], -0.2 + extra[1], width + 0.2 + extra[2], length + 0.2 + extra[3])
    cell.pins = {"top": (0, 0, width, length),
                 "tab": {"bottom": (0, -2.0, width, -0.6), "top": (0, length + 0.6, width, length + 2.0),
                         "left": (-2.0, 0, -0.6, length), "right": (width + 0.6, 0, width + 2.0, length)}[tab]}
    return cell


VAR_SD = 0.67      # contact to varactor gate is 0.25 at least

# Magic's full rules mark every varactor gate with licon.16, as they do on the kit's own
# generated cap_var_lvt; KLayout's deck passes it and LVS matches it.


def varactor(name, fingers):
    # gate bar above, well strap over
    cell = layout.create_cell(name)
    pitch = VAR_SD + VAR_L
    width = fingers * pitch + VAR_SD
    box(cell, TAP, 0, 0, width, VAR_W)
    box(cell, NSDM, -0.125, -0.125, width + 0.125, VAR_W + 0.125)
    bar_y1, bar_y2 = VAR_W + GATE_GAP, VAR_W + GATE_GAP + 0.33
    for finger in range(fingers):
        x = VAR_SD + finger * pitch
        box(cell, POLY, x, -ENDCAP, x + VAR_L, bar_y2)
    box(cell, POLY, VAR_SD, bar_y1, width - VAR_SD, bar_y2)
    box(cell, NPC, VAR_SD - 0.1, bar_y1 - 0.05, width - VAR_SD + 0.1, bar_y2 + 0.05)
    cuts(cell, LICON, VAR_SD + 0.05, bar_y1 + 0.08, width - VAR_SD - 0.05, bar_y2 - 0.08, 0.17, 0.17)
    box(cell, LI, VAR_SD, bar_y1, width - VAR_SD, bar_y2)
    cuts(cell, MCON, VAR_SD + 0.05, bar_y1 + 0.08, width - VAR_SD - 0.05, bar_y2 - 0.08, 0.17, 0.19)
    box(cell, MET1, VAR_SD - 0.03, bar_y1 - 0.02, width - VAR_SD + 0.03, bar_y2 + 0.02)
    for region in range(fingers + 1):
        x = region * pitch + VAR_SD / 2
        cuts(cell, LICON, x - 0.085, 0.06, x + 0.085, VAR_W - 0.06, 0.17, 0.17)
        box(cell, LI, x - 0.085, -0.03, x + 0.085, VAR_W + 0.03)
        cuts(cell, MCON, x - 0.085, 0.06, x + 0.085, VAR_W - 0.06, 0.17, 0.19)
        box(cell, MET1, x - 0.13, 0.0, x + 0.13, VAR_W)
        cuts(cell, VIA1, x - 0.075, 0.085, x + 0.075, VAR_W - 0.085, 0.15, 0.17)
    box(cell, MET2, VAR_SD / 2 - 0.13, 0.0, width - VAR_SD / 2 + 0.13, VAR_W)
    box(cell, NWELL, -0.4, -0.4, width + 0.4, bar_y2 + 0.4)
    cell.pins = {"g": (VAR_SD, bar_y1, width - VAR_SD, bar_y2), "w": (0, 0, width, VAR_W), "width": width}
    return cell


# Row cells end every pin as a met2 stub on their top edge (cell.tops).

STUB = 0.3


def stub(cell, x, y1, y2):
    box(cell, MET2, x - STUB / 2, y1, x + STUB / 2, y2)


cache = {}


LATCHUP_REACH = 15.0
SPLIT_GAP = 1.2


def tap_column(cell, x1, y1, x2, y2):
    # contacted on li alone, so a source bar on met1 can cross it
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM, x1 - 0.125, y1, x2 + 0.125, y2 + 0.125)
    cuts(cell, LICON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.17)
    box(cell, LI, x1 - 0.03, y1, x2 + 0.03, y2)


def split_mos(name, kind, finger_w, length, fingers):
    # Fingers taller than the latch-up reach above the row's tap get tap columns at both
    # ends and between two halves, as the tails have.
    cell = layout.create_cell(name)
    half = mos(name + "_half", kind, finger_w, length, fingers // 2)
    half_w = half.pins["width"]
    second = half_w + 2 * SPLIT_GAP
    place(cell, half, 0, 0)
    place(cell, half, second, 0)
    width = second + half_w
    for x in (-1.9, half_w + SPLIT_GAP - 0.3, width + 0.5):
        tap_column(cell, x, -1.25, x + 0.6, finger_w)

    # halves joined
    g = half.pins["g"]
    box(cell, MET1, g[0] - 0.03, g[1] - 0.02, second + g[2] + 0.03, g[3] + 0.02)
    box(cell, MET1, SD / 2 - 0.13, -0.75, width - SD / 2 + 0.13, -0.42)
    pitch = SD + length
    box(cell, MET2, pitch + SD / 2 - 0.13, 0.0, width - pitch - SD / 2 + 0.13, finger_w)
    cell.pins = {"g": (g[0], g[1], second + g[2], g[3]), "s": (0, -0.75, width, -0.42),
                 "d": (pitch + SD / 2 - 0.13, 0, width - SD / 2, finger_w), "width": width}
    return cell


def mos_cell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key in cache:
        return cache[key]
    finger_w = snap(width / fingers)
    name = "%sfet_w%s_l%s_nf%d" % (kind, str(finger_w).replace(".", "p"), str(length).replace(".", "p"), fingers)
    if finger_w + 1.25 > LATCHUP_REACH:
        cell = split_mos(name, kind, finger_w, length, fingers)
    else:
        cell = mos(name, kind, finger_w, length, fingers)
    x1, y1, x2, y2 = cell.pins["g"]
    top = y2 + 0.6
    width_d = cell.pins["width"]

    # source riser on the left
    box(cell, MET1, -0.9, -0.75, SD, -0.42)
    via(cell, MET1, MET2, -0.9, -0.79, -0.5, -0.38)
    stub(cell, -0.7, -0.79, top)

    # drain stub from the strap
    drain_y = cell.pins["d"][1]
    drain_x = SD + length + SD / 2
    stub(cell, drain_x, drain_y, top)

    # gate via beyond the right end
    box(cell, MET1, x2, y1 - 0.02, width_d + 1.1, y2 + 0.02)
    via(cell, MET1, MET2, width_d + 0.6, y1 - 0.02, width_d + 1.1, y2 + 0.02)
    stub(cell, width_d + 0.85, y1 - 0.02, top)
    cell.tops = {"s": -0.7, "d": drain_x, "g": width_d + 0.85}
    cell.top = top
    cache[key] = cell
    return cell


def resistor_cell(name, length, segments):
    cell = resistor(name, length, segments)
    body = snap(length / segments)
    top = body + RES_HEAD + 0.4
    x1, y1, x2, y2 = cell.pins["a"]
    box(cell, MET1, -1.1, y1, x2, y2)
    via(cell, MET1, MET2, -1.1, y1, -0.6, y2)
    stub(cell, -0.85, y1, top)
    x1, y1, x2, y2 = cell.pins["b"]
    if y1 > 0:
        via(cell, MET1, MET2, x1, y1, x2, y2)
        stub(cell, (x1 + x2) / 2, y1, top)
        cell.tops = {"a": -0.85, "b": (x1 + x2) / 2}
    else:
        box(cell, MET1, x1, y1, x2 + 1.1, y2)
        via(cell, MET1, MET2, x2 + 0.6, y1, x2 + 1.1, y2)
        stub(cell, x2 + 0.85, y1, top)
        cell.tops = {"a": -0.85, "b": x2 + 0.85}
    cell.top = top
    return cell


def mim_cell(name, width, length):
    cell = mim(name, width, length, tab="top")
    top = length + 2.6

    # Magic wants unrelated met3 1.34 um from any capm, so the top plate comes down
    # through a met3 island beside the cap rather than over its tab.
    via(cell, MET2, MET3, 0.4, length + 1.0, 0.9, length + 1.6)
    stub(cell, 0.65, length + 1.0, top)
    inset = plate_inset(width, length)
    y1, y2 = length - inset - 1.2, length - inset
    box(cell, MET4, width - inset - 0.6, y1, width + 2.4, y2)
    via(cell, MET2, MET4, width + 1.6, y1, width + 2.4, y2)
    stub(cell, width + 2.0, y1, top)
    cell.tops = {"bot": 0.65, "top": width + 2.0}
    cell.top = top
    return cell


# Rows and channels

ROW_GAP = 1.4
TRACK_PITCH = 0.8
TRACK_W = 0.5


def row(top, x0, y0, items, kind=None, body=None):
    x = x0
    pins = []
    top_y = y0
    for cell, nets in items:
        bbox = cell.dbbox()
        left = bbox.left - 0.3
        place(top, cell, x - left, y0)
        for pin, net in nets.items():
            pins.append((x - left + cell.tops[pin], net))
        top_y = max(top_y, y0 + cell.top)
        x += bbox.width() + 0.3 + ROW_GAP
    right = x - ROW_GAP
    x = x0
    for cell, nets in items:
        bbox = cell.dbbox()
        for pin in nets:
            x_pin = x - (bbox.left - 0.3) + cell.tops[pin]
            stub(top, x_pin, y0 + cell.top - 0.1, top_y)
        x += bbox.width() + 0.3 + ROW_GAP
    if kind is not None:
        # body tap below the row, its riser at the left end
        tap_strip(top, "p" if kind == "n" else "n", x0 - 1.5, y0 - 1.71, right, y0 - 1.25)
        via(top, MET1, MET2, x0 - 1.5, y0 - 1.74, x0 - 1.0, y0 - 1.22)
        box(top, MET2, x0 - 1.4, y0 - 1.74, x0 - 1.1, top_y)
        pins.append((x0 - 1.25, body))
        if kind == "p":
            box(top, NWELL, x0 - 1.9, y0 - 2.05, right + 0.4, top_y - 0.3)
    return pins, top_y, right


def check_pins(pins):
    xs = sorted(x for x, net in pins)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.75:
            raise SystemExit("pins too close at x=%.3f and %.3f" % (a, b))


def channel_height(nets):
    return 1.0 + len(nets) * TRACK_PITCH + 1.0


def draw_channel(top, y_bottom, pins_below, pins_above, y_top, risers, tracks_out):
    nets = sorted({net for x, net in pins_below + pins_above})
    for index, net in enumerate(nets):
        y = y_bottom + 1.0 + index * TRACK_PITCH
        xs = [x for x, n in pins_below + pins_above if n == net]
        if net in risers:
            xs.append(risers[net])
        box(top, MET3, min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
        for x, n in pins_below:
            if n == net:
                box(top, MET2, x - STUB / 2, y_bottom - 0.01, x + STUB / 2, y + 0.25)
                via(top, MET2, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for x, n in pins_above:
            if n == net:
                box(top, MET2, x - STUB / 2, y - 0.25, x + STUB / 2, y_top + 0.01)
                via(top, MET2, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if net in risers:
            via(top, MET3, MET4, risers[net] - 0.3, y - 0.25, risers[net] + 0.3, y + 0.25)
            tracks_out.setdefault(net, []).append(y)
    if nets:
        assert y_bottom + 1.0 + (len(nets) - 1) * TRACK_PITCH + 1.0 <= y_top + 1e-6


# Tank region

TRUNK_IN, TRUNK_W = 34.0, 3.0
CAP_IN = 13.2          # capm inner edge of the side caps, clear of the bus
BUS_PITCH = 0.7
BUS = (["vbase", "drive0", "drive1", "drive2", "gate0", "gate1", "gate2", "vss", "tail_gate",
        "vwell", "vvar", "vdd", "von", "gate3", "gate4", "gate5", "drive3", "drive4", "drive5", "vpeak"])
BUS_X = {net: (index - (len(BUS) - 1) / 2) * BUS_PITCH for index, net in enumerate(BUS)}
RB_SEGMENTS = 5        # odd, so the two ends lie on opposite sides


def flat_resistor(top, cell, x, y, flip, mirrored=False):
    # On its side about centre x, end a on the left or, with flip, on the right.
    # mirrored gives the mirror image of the one at centre -x.
    body = snap(cell.length / cell.segments)
    half = body / 2
    if mirrored:
        trans = db.DCplxTrans(1, 180, True, 0, 0) * db.DCplxTrans(
            1, 270, False, snap(-x - half), snap(y + (cell.segments - 1) * RES_PITCH + RES_W))
    elif flip:
        trans = db.DCplxTrans(1, 90, False, snap(x + half), snap(y))
    else:
        trans = db.DCplxTrans(1, 270, False, snap(x - half), snap(y + (cell.segments - 1) * RES_PITCH + RES_W))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    pads = {}
    for pin in "ab":
        moved = trans * db.DBox(*cell.pins[pin])
        pads[pin] = (moved.left, moved.bottom, moved.right, moved.top)
    return pads


def side_cap(top, name, side, y):
    cell = mim(name + "_cell", side, side, tab="right")
    x = -CAP_IN - side
    place(top, cell, x, y)
    inset = plate_inset(side, side)
    box(top, MET4, -TRUNK_IN - 0.01, y + inset, x + inset + 0.6, y + side - inset)
    mirror = mim(name + "_cell_n", side, side, tab="left")
    place(top, mirror, CAP_IN, y)
    box(top, MET4, CAP_IN + side - inset - 0.6, y + inset, TRUNK_IN + 0.01, y + side - inset)
    # tab x ranges, p side and n side
    return (-CAP_IN + 0.6, -CAP_IN + 2.0), (CAP_IN - 2.0, CAP_IN - 0.6)


bus_ends = {}


def bus_reach(net, y):
    bus_ends[net] = max(bus_ends.get(net, -1e9), y)


def bank_band(top, bit, y_base):
    # switch, caps and drain resistors
    side = BANK_SIDE[bit]
    fingers = BANK_FINGERS[bit]
    switch = mos("switch%d" % bit, "n", SWITCH_W, SWITCH_L, fingers, top_strap=True)
    width = switch.pins["width"]
    length = RB_L[bit]
    key = ("rb", length)
    if key not in cache:
        segments = max(1, int(-(-length // 12.0)))
        cache[key] = resistor("rb_%s" % str(length).replace(".", "p"), length, segments + 1 - segments % 2)
    resistor_cell = cache[key]
    offset = 6.0 - snap(length / resistor_cell.segments) / 2
    y_n = y_base + 0.8
    y_b = y_n + (RB_SEGMENTS - 1) * RES_PITCH + RES_W + 2.9
    y_p = y_b + SWITCH_W + 1.9
    place(top, switch, -width / 2, y_b)
    cap_y = y_b - 1.2
    (p1, p2), (n1, n2) = side_cap(top, "cb%d" % bit, side, cap_y)

    # drain strap to the p cap, source bar to the n cap
    strap_top = min(y_b + SWITCH_W, cap_y + side - 0.3)
    box(top, MET2, p1, y_b + SWITCH_W - 0.35, width / 2 - 0.1, y_b + SWITCH_W)
    box(top, MET2, p1, y_b, p2, y_b + SWITCH_W)
    via(top, MET2, MET3, p1, y_b + 0.05, p2, strap_top - 0.05)
    box(top, MET1, -width / 2 + SD / 2 - 0.13, y_b - 0.75, CAP_IN - 0.5, y_b - 0.42)
    via(top, MET1, MET3, n1, y_b - 0.79, n2, y_b - 0.38)

    # gate bar across the bus
    g = switch.pins["g"]
    reach = max(abs(BUS_X["gate%d" % k]) for k in range(6)) + 0.3
    box(top, MET1, -reach, y_b + g[1] - 0.02, reach, y_b + g[3] + 0.02)
    gate_y = y_b + (g[1] + g[3]) / 2
    x = BUS_X["gate%d" % bit]
    via(top, MET1, MET3, x - 0.2, gate_y - 0.2, x + 0.2, gate_y + 0.2)
    bus_reach("gate%d" % bit, gate_y + 0.2)

    # substrate tap under the switch
    tap_strip(top, "p", -10.2, y_b - 1.71, 10.2, y_b - 1.25)
    x = BUS_X["vss"]
    via(top, MET1, MET3, x - 0.2, y_b - 1.74, x + 0.2, y_b - 1.22)
    bus_reach("vss", y_b - 1.22)

    # drain resistors to the drive line
    drive = BUS_X["drive%d" % bit]
    for y_r, flip, drain_y in ((y_p, False, (y_b + SWITCH_W - 0.35, y_b + SWITCH_W)), (y_n, True, (y_b - 0.79, y_b - 0.38))):
        lift = 0 if flip else (RB_SEGMENTS - resistor_cell.segments) * RES_PITCH
        pads = flat_resistor(top, resistor_cell, offset if flip else -offset, y_r + lift, flip)
        x1, y1, x2, y2 = pads["a"]
        x_via = x1 + 0.25 if not flip else x2 - 0.25
        via(top, MET1, MET2, x_via - 0.25, y1, x_via + 0.25, y2)
        box(top, MET2, x_via - 0.15, min(y1, drain_y[0]), x_via + 0.15, max(y2, drain_y[1]))
        if flip:
            via(top, MET1, MET2, x_via - 0.25, drain_y[0], x_via + 0.25, drain_y[1])
        x1, y1, x2, y2 = pads["b"]
        x_via = x2 - 0.25 if not flip else x1 + 0.25
        via(top, MET1, MET2, x_via - 0.25, y1, x_via + 0.25, y2)
        box(top, MET2, min(x_via, drive) - 0.25, y1, max(x_via, drive) + 0.25, y2)
        via(top, MET2, MET3, drive - 0.2, y1, drive + 0.2, y2)
        bus_reach("drive%d" % bit, y2)

    # pull-downs to von, gated with the switch: p in the row above, n turned over in the row below
    if "pd%d_p" % bit in DEVICES:
        kind, pd_width, pd_length, pd_fingers = DEVICES["pd%d_p" % bit][:4]
        finger_w = snap(pd_width / pd_fingers)
        pull = mos("pulldown%d" % bit, kind, finger_w, pd_length, pd_fingers)
        pull_w = pull.pins["width"]
        g = pull.pins["g"]
        von, gate = BUS_X["von"], BUS_X["gate%d" % bit]
        for sign in (-1, 1):
            if sign < 0:
                x0, row_y, drain_x = -9.6 - pull_w, y_p, -7.74
                y0 = row_y + 3.1 - finger_w
                place(top, pull, x0, y0)
                gate_y = (y0 + g[1] - 0.02, y0 + g[3] + 0.02)
                source_y = (y0 - 0.75, y0 - 0.42)
                line_y = (row_y + 0.6, row_y + 1.0)
                bar = (x0 + g[0], x0 + g[2])
                inner = x0 + pull_w + 0.45
            else:
                x0, row_y, drain_x = 9.6, y_n, 7.71
                y0 = row_y + 1.3
                top.insert(db.DCellInstArray(pull.cell_index(), db.DCplxTrans(1, 180, False, snap(x0 + pull_w), snap(y0 + finger_w))))
                gate_y = (y0 + finger_w - g[3] - 0.02, y0 + finger_w - g[1] + 0.02)
                source_y = (y0 + finger_w + 0.42, y0 + finger_w + 0.75)
                line_y = (row_y + 3.45, row_y + 3.85)
                bar = (x0 + pull_w - g[2], x0 + pull_w - g[0])
                inner = x0 - 0.45

            # source bar round to a von line across the resistor row
            x1, x2 = sorted((x0 + SD / 2 - 0.13, x0 + pull_w - SD / 2 + 0.13))
            box(top, MET1, min(x1, inner - 0.15), source_y[0], max(x2, inner + 0.15), source_y[1])
            box(top, MET1, inner - 0.15, min(source_y[0], line_y[0]), inner + 0.15, max(source_y[1], line_y[1]))
            box(top, MET1, min(inner, von) - 0.2, line_y[0], max(inner, von) + 0.2, line_y[1])
            via(top, MET1, MET3, von - 0.2, line_y[0], von + 0.2, line_y[1])
            bus_reach("von", line_y[1])

            # gate bar across to the gate line
            x1, x2 = min(bar[0], gate - 0.2), max(bar[1], gate + 0.2)
            box(top, MET1, x1, gate_y[0], x2, gate_y[1])
            via(top, MET1, MET3, gate - 0.2, gate_y[0], gate + 0.2, gate_y[1])
            bus_reach("gate%d" % bit, gate_y[1])

            # drain strap over to the resistor's bank end
            middle = y0 + finger_w / 2
            x1, x2 = sorted((x0 + pull_w / 2, drain_x))
            box(top, MET2, x1 - 0.15, middle - 0.2, x2 + 0.15, middle + 0.2)
    top_y = max(y_p + (RB_SEGMENTS - 1) * RES_PITCH + RES_W + 0.6, cap_y + side + 1.6)
    return top_y + 0.4


def detector_band(top, y_base):
    # The divider node det_p (det_n) takes every fF of wiring off the detected swing, so cs,
    # rd and the peak follower of each side sit around their own cd with a short met2 spine.
    kind, width, length, fingers = DEVICES["peak_p"][:4]
    follower = mos("peak_follower", kind, snap(width / fingers), length, fingers)
    finger_w = snap(width / fingers)
    follower_w = follower.pins["width"]
    g = follower.pins["g"]
    cs_side = DEVICES["cs_p"][1]
    divider = cache.get("rd") or cache.setdefault("rd", resistor("rd", DEVICES["rd_p"][2], RB_SEGMENTS))
    y_r = y_base + 0.8
    y_tap = y_r + (RB_SEGMENTS - 1) * RES_PITCH + RES_W + 1.3
    y_m = y_tap + 1.8
    y_c = y_m + finger_w + 2.2
    spine = 19.65
    for sign in (-1, 1):
        def span(x1, x2):
            return sorted((sign * x1, sign * x2))

        # cd, and cs joined on its tab
        outer, inner = ("left", "right") if sign < 0 else ("right", "left")
        cd = mim("cd_%s" % outer, CD_SIDE, CD_SIDE, tab=outer)
        place(top, cd, span(CAP_IN, CAP_IN + CD_SIDE)[0], y_c)
        x1, x2 = span(CAP_IN - 0.5, TRUNK_IN + 0.01)
        box(top, MET4, x1, y_c + 3.7, x2, y_c + 6.0)
        cs = mim("cs_%s" % outer, cs_side, cs_side, tab=outer)
        place(top, cs, span(21.8, 21.8 + cs_side)[0], y_c + 0.2)
        x1, x2 = span(21.8 + 1.0, 19.0)
        box(top, MET4, x1, y_c + 1.2, x2, y_c + 2.2)
        x1, x2 = span(20.2, 19.4)
        via(top, MET3, MET4, x1, y_c + 1.2, x2, y_c + 2.2)
        via(top, MET2, MET3, x1, y_c + 0.2, x2, y_c + 0.8)
        x1, x2 = span(spine - 0.15, spine + 0.15)
        box(top, MET2, x1, y_r + 3.9, x2, y_c + 0.8)

        # cs bottom plate to the tap
        x1, x2 = span(27.0, 25.6)
        via(top, MET2, MET3, x1, y_c + 0.2, x2, y_c + 0.8)
        x1, x2 = span(26.45, 26.15)
        box(top, MET2, x1, y_tap, x2, y_c + 0.8)
        via(top, MET1, MET2, x1 - 0.1, y_tap - 0.03, x2 + 0.1, y_tap + 0.49)
        x1, x2 = span(28.0, 0.0)
        tap_strip(top, "p", x1, y_tap, x2, y_tap + 0.46)

        # peak follower
        x0 = -17.0 - follower_w if sign < 0 else 17.0
        place(top, follower, x0, y_m)
        x1, x2 = span(spine + 0.25, 17.0 - 0.2)
        box(top, MET1, x1, y_m + g[1] - 0.02, x2, y_m + g[3] + 0.02)
        x1, x2 = span(spine - 0.25, spine + 0.25)
        via(top, MET1, MET2, x1, y_m + g[1] - 0.02, x2, y_m + g[3] + 0.02)
        x_far = x0 if sign < 0 else x0 + follower_w
        box(top, MET2, min(x_far, 0), y_m + 0.3, max(x_far, 0), y_m + 0.8)
        box(top, MET1, x0, y_m - 0.75, x0 + follower_w, y_m - 0.42)
        x1, x2 = (x0 + follower_w, 0) if sign < 0 else (0, x0)
        box(top, MET1, x1, y_m - 0.75, x2, y_m - 0.42)

        # divider resistor to vbase
        pads = flat_resistor(top, divider, sign * 21.0, y_r, False, mirrored=sign > 0)
        x1, y1, x2, y2 = pads["a"]
        x_a = x2 - 0.25 if sign < 0 else x1 + 0.25
        xa1, xa2 = sorted((x_a, sign * (spine - 0.15)))
        box(top, MET1, xa1, y1, xa2, y2)
        xs1, xs2 = span(spine - 0.25, spine + 0.25)
        via(top, MET1, MET2, xs1, y1, xs2, y2)
        x1, y1, x2, y2 = pads["b"]
        x_b = x1 + 0.25 if sign < 0 else x2 - 0.25
        via(top, MET1, MET2, x_b - 0.25, y1, x_b + 0.25, y2)
        xb1, xb2 = sorted((x_b, 0.0))
        box(top, MET2, xb1 - 0.25, y1, xb2 + 0.25, y2)
        vbase_y = (y1, y2)

    # shared nets to the bus
    for net, y1, y2 in (("vdd", y_m + 0.3, y_m + 0.8), ("vbase", *vbase_y)):
        x = BUS_X[net]
        via(top, MET2, MET3, x - 0.2, y1, x + 0.2, y2)
        bus_reach(net, y2)
    x = BUS_X["vpeak"]
    via(top, MET1, MET3, x - 0.2, y_m - 0.79, x + 0.2, y_m - 0.38)
    bus_reach("vpeak", y_m - 0.38)
    x = BUS_X["vss"]
    via(top, MET1, MET3, x - 0.2, y_tap - 0.03, x + 0.2, y_tap + 0.49)
    bus_reach("vss", y_tap + 0.49)
    return y_c + CD_SIDE + 2.5


def varactor_band(top, y_base):
    # cc caps and varactors
    cap_y = y_base + 0.5
    (p1, p2), (n1, n2) = side_cap(top, "cc", CC_SIDE, cap_y)
    half = varactor("varactor_half", VAR_COUNT // 4)
    width = half.pins["width"]
    bar = half.pins["g"]
    y_rows = [cap_y + CC_SIDE + 2.0, cap_y + CC_SIDE + 2.0 + bar[3] + 1.2]
    link_y = cap_y + CC_SIDE / 2
    for sign, net, (t1, t2) in ((-1, "p", (p1, p2)), (1, "n", (n1, n2))):
        for y in y_rows:
            for column in range(2):
                x = -CAP_IN - 1.0 - width * (column + 1) - 1.0 * column if sign < 0 else CAP_IN + 1.0 + (width + 1.0) * column
                place(top, half, x, y)
                box(top, MET2, x + VAR_SD / 2 - 0.13, y + 0.2, x + width - VAR_SD / 2 + 0.13, y + VAR_W - 0.2)
        x_lo = -CAP_IN - 1.0 - 2 * width - 1.0 if sign < 0 else CAP_IN + 1.0
        x_hi = x_lo + 2 * width + 1.0
        box(top, NWELL, x_lo - 0.4, y_rows[0] - 0.4, x_hi + 0.4, y_rows[1] + bar[3] + 0.4)

        # gate bars to the tab
        spine_x = (t1 + t2) / 2
        for y in y_rows:
            bx1, bx2 = (x_hi - 0.5, spine_x + 0.3) if sign < 0 else (spine_x - 0.3, x_lo + 0.5)
            box(top, MET1, bx1, y + bar[1] - 0.02, bx2, y + bar[3] + 0.02)
            # join row halves
            box(top, MET1, x_lo + 0.5, y + bar[1] - 0.02, x_hi - 0.5, y + bar[3] + 0.02)
        box(top, MET1, spine_x - 0.3, link_y - 0.3, spine_x + 0.3, y_rows[1] + bar[3] + 0.02)
        via(top, MET1, MET3, t1, link_y - 0.3, t2, link_y + 0.3)

        # well straps to the bus
        well_y = y_rows[1] + bar[3] + 1.0
        for y in y_rows:
            box(top, MET2, x_lo + 0.2, y + 0.2, x_hi - 0.2, y + VAR_W - 0.2)
        edge = x_hi - 1.0 if sign < 0 else x_lo + 0.6
        box(top, MET2, edge, y_rows[0] + 0.2, edge + 0.4, well_y + 0.3)
        x = BUS_X["vwell"]
        box(top, MET2, min(edge, x) - 0.2, well_y - 0.25, max(edge + 0.4, x) + 0.2, well_y + 0.25)
    via(top, MET2, MET3, BUS_X["vwell"] - 0.2, well_y - 0.25, BUS_X["vwell"] + 0.2, well_y + 0.25)
    bus_reach("vwell", well_y + 0.25)

    # gate bias resistors
    bias = resistor("rv", RV_L, 1)
    y_r = well_y + 1.2
    vvar = BUS_X["vvar"]
    for sign in (-1, 1):
        centre = sign * (CAP_IN + 1.0 + width + 0.5)
        pads = flat_resistor(top, bias, centre, y_r, sign > 0)
        x1, y1, x2, y2 = pads["a"]
        x_gate = x1 + 0.3 if sign < 0 else x2 - 0.3
        box(top, MET1, x_gate - 0.2, y_rows[1] + bar[1], x_gate + 0.2, y2)
        x1, y1, x2, y2 = pads["b"]
        x_via = x2 - 0.25 if sign < 0 else x1 + 0.25
        via(top, MET1, MET2, x_via - 0.25, y1, x_via + 0.25, y2)
        box(top, MET2, min(x_via, vvar) - 0.25, y1, max(x_via, vvar) + 0.25, y2)
    via(top, MET2, MET3, vvar - 0.2, y1, vvar + 0.2, y2)
    bus_reach("vvar", y2)
    return y_r + 3.0


def tail_band(top, y_base):
    tail = mos("tail", "n", snap(TAIL_W / TAIL_NF), TAIL_L, TAIL_NF)
    width = tail.pins["width"]
    finger_w = snap(TAIL_W / TAIL_NF)
    y_b = y_base + 2.0
    gap = 1.2
    place(top, tail, -gap - width, y_b)
    top.insert(db.DCellInstArray(tail.cell_index(), db.DCplxTrans(1, 180, True, snap(gap + width), snap(y_b))))
    g = tail.pins["g"]

    # gate and source bars joined
    box(top, MET1, -gap - width + SD, y_b + g[1] - 0.02, gap + width - SD, y_b + g[3] + 0.02)
    tap_strip(top, "p", -gap - width - 1.2, y_b - 1.71, gap + width + 1.2, y_b - 1.25)

    # side and centre taps, since the 16 um fingers put the top of a drain out of
    # latch-up reach (15 um) of the tap below
    for x1, x2 in ((-gap - width - 1.2, -gap - width - 0.75), (-0.3, 0.3), (gap + width + 0.75, gap + width + 1.2)):
        tap_strip(top, "p", x1, y_b - 1.25, x2, y_b + finger_w)
    box(top, MET1, -gap - width - 1.2, y_b - 0.75, gap + width + 1.2, y_b - 0.42)
    x = BUS_X["vss"]
    via(top, MET1, MET3, x - 0.2, y_b - 1.74, x + 0.2, y_b - 1.22)
    bus_reach("vss", y_b - 1.22)
    gate_y = y_b + (g[1] + g[3]) / 2
    x = BUS_X["tail_gate"]
    via(top, MET1, MET3, x - 0.2, gate_y - 0.2, x + 0.2, gate_y + 0.2)
    bus_reach("tail_gate", gate_y + 0.2)
    return y_b, finger_w, width, gap, gate_y


def source_band(top, y_tail, finger_w, tail_width, gap, gate_y):
    # src_p on C1's top plate (met4), src_n on its bottom plate (met3)
    c1 = mim("c1_cell", C1_SIDE, C1_SIDE, tab="bottom")
    y_c1 = gate_y + 5.0
    place(top, c1, -C1_SIDE / 2, y_c1)

    # tail_p drain up to the top plate on met4
    strap_y = y_tail + finger_w - 1.2
    x1, x2 = -gap - tail_width + 1.0, -gap - 1.0
    via(top, MET2, MET4, x1, strap_y, x2, strap_y + 0.9)
    box(top, MET4, -C1_SIDE / 2 + 2.5, strap_y, -2.0, y_c1 + 3.0)

    # tail_n drain up to the bottom tab on met3
    via(top, MET2, MET3, gap + 1.0, strap_y, gap + tail_width - 1.0, strap_y + 0.9)
    box(top, MET3, 2.0, strap_y, C1_SIDE / 2 - 0.5, y_c1 - 1.0)
    return y_c1 + C1_SIDE


PAIR_PATTERN = "abababbababa"   # 2-finger units, common centroid and mirrored about the axis
PAIR_UNIT_GAP = 1.5


def pair_band(top, y_c1_top, tail_tap_y):
    # tank_p bar above the pair, tank_n bar above that
    fingers = PAIR_NF * 2 // len(PAIR_PATTERN)
    finger_w = snap(PAIR_W / PAIR_NF)
    unit = mos("pair_unit", "n", finger_w, PAIR_L, fingers)
    width = unit.pins["width"]
    y_p = y_c1_top + 4.0
    step = width + PAIR_UNIT_GAP
    x0 = -(len(PAIR_PATTERN) * step - PAIR_UNIT_GAP) / 2
    x_end = -x0
    xs = [x0 + index * step for index in range(len(PAIR_PATTERN))]
    for x in xs:
        place(top, unit, x, y_p)
    g = unit.pins["g"]
    gate_y = y_p + (g[1] + g[3]) / 2
    bar_p = (y_p + finger_w + 1.6, y_p + finger_w + 3.1)
    bar_n = (y_p + finger_w + 3.9, y_p + finger_w + 5.4)
    box(top, MET4, -TRUNK_IN - 0.01, bar_p[0], x_end + 0.5, bar_p[1])
    box(top, MET4, x0 - 0.5, bar_n[0], TRUNK_IN + 0.01, bar_n[1])

    # substrate tap, tied to the tails' tap
    tap_strip(top, "p", x0 - 1.0, y_p - 1.71, x_end + 1.0, y_p - 1.25)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (x_end + 1.0), sign * (x_end + 1.5)))
        box(top, MET1, min(x1, sign * x_end), y_p - 1.74, max(x2, sign * x_end), y_p - 1.22)
        box(top, MET1, x1, tail_tap_y, x2, y_p - 1.22)
        box(top, MET1, sign * 14.0, tail_tap_y, sign * (x_end + 1.5), tail_tap_y + 0.46)

    # source collectors
    box(top, MET4, x0 - 0.2, y_c1_top - 3.0, x_end + 0.2, y_c1_top + 1.0)
    box(top, MET3, -C1_SIDE / 2 - 0.2, y_c1_top, C1_SIDE / 2 + 0.2, y_c1_top + 2.6)
    box(top, MET3, x0 - 0.2, y_c1_top + 1.6, x_end + 0.2, y_c1_top + 2.6)

    for x, name in zip(xs, PAIR_PATTERN):
        drain_x = x + SD + PAIR_L + SD / 2
        gate_x = x + width + 0.35
        box(top, MET1, x + width - 0.3, y_p + g[1] - 0.02, gate_x + 0.2, y_p + g[3] + 0.02)
        drain_bar, gate_bar = (bar_p, bar_n) if name == "a" else (bar_n, bar_p)
        # tank_p up on met2, tank_n on met3
        if name == "a":
            box(top, MET2, drain_x - 0.15, y_p + 1.0, drain_x + 0.15, drain_bar[1] - 0.1)
            via(top, MET2, MET4, drain_x - 0.3, drain_bar[0] + 0.1, drain_x + 0.3, drain_bar[1] - 0.1)
            via(top, MET1, MET3, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
            box(top, MET3, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_bar[1] - 0.1)
            via(top, MET3, MET4, gate_x - 0.3, gate_bar[0] + 0.1, gate_x + 0.3, gate_bar[1] - 0.1)
        else:
            via(top, MET2, MET3, drain_x - 0.2, y_p + 1.0, drain_x + 0.2, y_p + 1.6)
            box(top, MET3, drain_x - 0.2, y_p + 1.0, drain_x + 0.2, drain_bar[1] - 0.1)
            via(top, MET3, MET4, drain_x - 0.3, drain_bar[0] + 0.1, drain_x + 0.3, drain_bar[1] - 0.1)
            via(top, MET1, MET2, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
            box(top, MET2, gate_x - 0.15, gate_y - 0.2, gate_x + 0.15, gate_bar[1] - 0.1)
            via(top, MET2, MET4, gate_x - 0.3, gate_bar[0] + 0.1, gate_x + 0.3, gate_bar[1] - 0.1)

        source_x1, source_x2 = x + SD / 2 - 0.13, x + width - SD / 2 + 0.13
        if name == "a":
            via(top, MET1, MET4, source_x1, y_p - 0.8, source_x2, y_p - 0.37)
            box(top, MET4, source_x1, y_c1_top, source_x2, y_p - 0.37)
        else:
            via(top, MET1, MET3, source_x1, y_p - 0.8, source_x2, y_p - 0.37)
            box(top, MET3, source_x1, y_c1_top + 2.0, source_x2, y_p - 0.37)
    return bar_n[1]


def fixed_band(top, y_base):
    # cfix0 joins the two tank nodes, so its plate keeps 4 um off the capm's edge and both
    # feeds are 3 um wide
    cell = mim("cfix_cell", CFIX_W, CFIX_L, tab="right", inset=4.0)
    y = y_base + 2.0
    middle = y + CFIX_L / 2
    place(top, cell, -CFIX_W / 2, y)
    box(top, MET4, -TRUNK_IN - 0.01, middle - 1.5, -CFIX_W / 2 + 4.6, middle + 1.5)
    via(top, MET3, MET4, CFIX_W / 2 + 0.8, middle - 1.5, CFIX_W / 2 + 2.0, middle + 1.5)
    box(top, MET4, CFIX_W / 2 + 0.8, middle - 1.5, TRUNK_IN + 0.01, middle + 1.5)
    return y + CFIX_L


# Row region, bottom to top
ROWS = [
    ("c", ["cwell", "cpeak", "crep", "cset"]),
    ("c", ["cbase", "cvar", "cgate", "coff_gate", "con_gate"]),
    ("c", ["cint", "coff"]),
    ("c", ["con"]),
    ("r", ["rvar", "rtap_t", "rtap_b"]),
    ("r", ["rbase_t", "rbase_b", "rcmp_a", "rcmp_b", "rint", "rwell", "rbank_ref"]),
    ("r", ["roff_t", "roff_b", "ron_t", "ron_b", "ron_load"]),
    ("n", ["diode_in", "mirror_n", "diode", "pass", "off", "inv_n", "peak_sink",
           "replica", "replica_sink", "load_d", "load_o", "steal", "nvar_t", "nvar_b"]),
    ("n", ["ref", "off_rep", "off_follow", "off_sink", "on_rep", "on_follow"]),
    ("p", ["mirror_pd", "mirror_pt", "inv_p", "cmp_tail", "cmp_a", "cmp_b", "ref_src", "start",
           "bank_ref", "off_src", "on_src", "on_drive"]),
    ("p", ["bip%d" % bit for bit in range(6)]),
    ("n", ["bin%d" % bit for bit in range(6)] + ["bon%d" % bit for bit in range(6)]),
    ("p", ["bop%d" % bit for bit in range(6)] + ["bdp%d" % bit for bit in range(5)]),
    ("n", ["bdn%d" % bit for bit in range(5)]),
    ("n", ["du%d" % bit for bit in range(6)] + ["dn%d" % bit for bit in range(6)]),
]
PORTS = ["vctrl", "band0", "band1", "band2", "band3", "band4", "band5", "vco_en", "ibias_vco", "vdd", "vss"]
RES_SEGMENT = 15.0
LEFT = -TRUNK_IN - TRUNK_W


def row_item(name):
    kind, width, length, fingers, *nets = DEVICES[name]
    if kind in "np":
        return mos_cell(kind, width, length, fingers), dict(zip("dgs", nets))
    if kind == "r":
        segments = max(1, int(-(-length // RES_SEGMENT)))
        return resistor_cell("r_" + name, length, segments), dict(zip("ab", nets))
    return mim_cell("c_" + name, width, length), {"top": nets[0], "bot": nets[1]}


def assign_risers(channels, track_y, obstacles):
    # a met4 lane for each net that spans channels, near its pins
    spans, pins = {}, {}
    for index, (y_bottom, below, above) in enumerate(channels):
        for x, net in below + above:
            y = track_y[index][net]
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
            pins.setdefault(net, []).append(x)
    nets = [net for net in spans if spans[net][1] > spans[net][0] or net in PORTS]
    nets.sort(key=lambda net: spans[net][0] - spans[net][1])
    taken = []
    risers = {}
    for net in nets:
        low, high = spans[net]
        if net in PORTS:
            low -= 1.5
        xs = sorted(pins[net])
        wanted = xs[len(xs) // 2]
        lanes = sorted((LEFT + 1.0 + index * 1.0 for index in range(400)), key=lambda x: abs(x - wanted))
        for x in lanes:
            clash = any(abs(x - x_other) < 0.95 and low < high_other + 1.0 and low_other < high + 1.0
                        for x_other, low_other, high_other in taken)
            blocked = any(x1 - 0.5 < x < x2 + 0.5 and low < y2 and y1 < high for x1, y1, x2, y2 in obstacles)
            if not clash and not blocked:
                break
        taken.append((x, low, high))
        risers[net] = (x, low, high)
    return risers


def build(path):
    top = layout.create_cell("vco_core")

    # rows and their channels
    channels = []
    obstacles = []
    y = 0.0
    for kind, names in ROWS:
        items = [row_item(name) for name in names]
        offset = {"c": 0.5, "r": RES_HEAD + 0.5}.get(kind, 2.6)
        y0 = y + offset
        body = {"n": "vss", "p": "vdd", "vmid": "vmid"}.get(kind)
        well = {"n": "n", "p": "p", "vmid": "p"}.get(kind)
        pins, top_y, right = row(top, LEFT + 2.0, y0, items, well, body)
        check_pins(pins)
        if kind == "c":
            obstacles.append((LEFT, y, right, top_y))
        channels.append([top_y, pins, []])
        y = top_y + channel_height({net for x, net in pins})
    channels.append([y, [], [(BUS_X[net], net) for net in BUS]])
    y_bus = y + channel_height(set(BUS))

    track_y = []
    for y_bottom, below, above in channels:
        nets = sorted({net for x, net in below + above})
        track_y.append({net: y_bottom + 1.0 + index * TRACK_PITCH for index, net in enumerate(nets)})
    risers = assign_risers(channels, track_y, obstacles)
    tracks = {}
    riser_x = {net: x for net, (x, low, high) in risers.items()}
    for index, (y_bottom, below, above) in enumerate(channels):
        y_top = y_bottom + channel_height({net for x, net in below + above})
        draw_channel(top, y_bottom, below, above, y_top, riser_x, tracks)
    for net, (x, low, high) in risers.items():
        box(top, MET4, x - 0.3, low - 0.3, x + 0.3, high + 0.3)
        if net in PORTS:
            label(top, MET4, net, x - 0.3, low - 0.3, x + 0.3, low + 0.5)

    # tank region, bottom to top
    y = y_bus
    y_bank = y
    for bit in range(6):
        y = bank_band(top, bit, y)
    y = detector_band(top, y)
    y = varactor_band(top, y)
    y_tail, finger_w, tail_width, gap, gate_y = tail_band(top, y)
    y = source_band(top, y_tail, finger_w, tail_width, gap, gate_y)
    y = pair_band(top, y, y_tail - 1.71)
    y = fixed_band(top, y)

    # bus lines, from the bus channel to each net's last tap
    for net in BUS:
        x = BUS_X[net]
        via(top, MET2, MET3, x - 0.2, y_bus - 0.25, x + 0.2, y_bus + 0.25)
        box(top, MET3, x - 0.2, y_bus - 0.25, x + 0.2, bus_ends[net])

    # trunks and tank ports
    for sign, net in ((-1, "tank_p"), (1, "tank_n")):
        x1, x2 = sorted((sign * TRUNK_IN, sign * (TRUNK_IN + TRUNK_W)))
        box(top, MET4, x1, y_bank, x2, y)
        label(top, MET4, net, x1, y - 3.0, x2, y)

    bbox = top.dbbox()
    print("vco_core: %.1f x %.1f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds")
