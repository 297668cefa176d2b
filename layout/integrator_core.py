import math
import sys

import gdstk

GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
VMIM = (129, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}  # 6 is TopMetal1, 7 TopMetal2
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}  # via n joins metal n and n+1
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.0, 6: 2.0, 7: 2.0}  # landing pad per metal
PIN = 2
TEXT = 25

# DEVICE RULES
L = 0.13
STRIP_PITCH = 0.51  # contacted pitch of one finger at L 0.13
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
GATE_EXTENSION = 0.18

# FLOOR PLAN
CI_UNIT = 49.95  # 3.75 pF
CIB_UNIT = 50.13  # trimmed by the extracted difference between the halves
HOLD_UNIT = 31.57  # 1.5 pF
HOLD_PITCH = 38.5
CI_GAP = 20.0
CI_X = 128.0
INT_RISER_X = CI_X - 8.0
CI_Y = 66.0
SWITCH_Y = 40.0
SWITCH_P_FINGER = 1.0  # narrow PMOS: its gate and n-well leak into CH at ff_hot
RESET_Y = 49.0
VSS_RAIL = (37.2, 37.8)  # Metal1
VDD_RAIL = (46.0, 46.6)  # Metal3
SPINE = (44.4, 44.7)  # Metal2
CH_STACK_Y = 35.0
TOP_BAR = (60.3, 60.7)  # Metal1, VRST and CIBT
INT_BAR = (47.0, 47.4)  # Metal1 and Metal2
VRST_LOW_BAR = (47.9, 48.3)  # Metal1


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def metal(cell, level, x0, y0, x1, y1):
    box(cell, (METAL[level], 0), x0, y0, x1, y1)


def via(cell, level, x, y):
    half = VIA_SIZE[level] / 2
    box(cell, (VIA[level], 0), x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high):
    for level in range(low, high + 1):
        half = PAD[level] / 2
        metal(cell, level, x - half, y - half, x + half, y + half)
    for level in range(low, high):
        via(cell, level, x, y)


def label(cell, level, name, x, y):
    half = 0.1
    box(cell, (METAL[level], PIN), x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=METAL[level], texttype=TEXT))


def contacts(cell, x0, y0, x1, y1):
    # in grid steps, so that rounding never closes a space
    size, space, enclosure = (round(value / GRID) for value in (CONT_SIZE, CONT_SPACE, CONT_ENCLOSURE))
    left, bottom, right, top = (round(value / GRID) for value in (x0, y0, x1, y1))
    spans = []
    for low, high in ((left, right), (bottom, top)):
        room = high - low - 2 * enclosure
        count = max(1, (room + space) // (size + space))
        pitch = 0 if count == 1 else (room - size) // (count - 1)
        start = low + (high - low - (count - 1) * pitch - size) // 2
        spans.append([start + i * pitch for i in range(count)])
    for cx in spans[0]:
        for cy in spans[1]:
            box(cell, CONT, cx * GRID, cy * GRID, (cx + size) * GRID, (cy + size) * GRID)


# DEVICES

def mos(cell, x, y, finger_width, fingers, pmos, gate, split=None):
    width = 2 * 0.07 + 0.16 + fingers * STRIP_PITCH
    box(cell, ACTIV, x, y, x + width, y + finger_width)
    centres = []
    for strip in range(fingers + 1):
        left = x + 0.07 + strip * STRIP_PITCH
        # A split strip is contacted only on the side it leaves by, so that the Metal1 of
        # neighbouring strips never runs side by side.
        bottom, top = y, y + finger_width
        if split == "odd up":
            if strip % 2:
                bottom = y + 0.6 * finger_width
            else:
                top = y + 0.4 * finger_width
        contacts(cell, left - CONT_ENCLOSURE, bottom, left + CONT_SIZE + CONT_ENCLOSURE, top)
        metal(cell, 1, left, bottom, left + CONT_SIZE, top)
        centres.append(left + CONT_SIZE / 2)
    for finger in range(fingers):
        left = x + 0.34 + finger * STRIP_PITCH
        box(cell, GATPOLY, left, y - GATE_EXTENSION, left + L, y + finger_width + GATE_EXTENSION)

    # gate bar and contact, left of strip 0
    bar_bottom = y + finger_width + 0.15
    box(cell, GATPOLY, x - 0.62, bar_bottom, x + 0.34 + (fingers - 1) * STRIP_PITCH + L, bar_bottom + 0.38)
    box(cell, CONT, x - 0.55, bar_bottom + 0.15, x - 0.39, bar_bottom + 0.31)
    metal(cell, 1, x - 0.9, bar_bottom + 0.1, x - 0.34, bar_bottom + 0.36)
    label(cell, 1, gate, x - 0.62, bar_bottom + 0.23)

    if pmos:
        box(cell, PSD, x - 0.18, y - 0.3, x + width + 0.18, y + finger_width + 0.3)
    return centres, width


def tap(cell, x, y, ptap):
    box(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    contacts(cell, x + 0.07, y + 0.07, x + 0.71, y + 0.71)
    metal(cell, 1, x + 0.14, y + 0.09, x + 0.64, y + 0.69)
    if ptap:
        box(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    return x + 0.39, y + 0.39


def mim(cell, x, y, size):
    # cap_cmim as the kit's PCell draws it, without its Metal5 plate
    over, distance, cut = 0.36, 0.84, 0.42
    count = math.floor((size - 2 * over + distance) / (cut + distance) + 1e-6)
    span = count * (cut + distance) - distance + 2 * over
    offset = snap((size - span) / 2)
    for i in range(count):
        for j in range(count):
            vx = x + offset + over + i * (cut + distance)
            vy = y + offset + over + j * (cut + distance)
            box(cell, VMIM, vx, vy, vx + cut, vy + cut)
    box(cell, MIM, x, y, x + size, y + size)
    low = over - 0.42 + offset
    high = offset + over + count * (cut + distance) + 0.42 - distance
    box(cell, (METAL[6], 0), x + low, y + low, x + high, y + high)
    return low


# HOLD ROW

def hold_row(cell):
    right = 9 * HOLD_PITCH + HOLD_UNIT
    metal(cell, 5, -0.6, -0.6, right + 0.6, HOLD_UNIT + 0.6)
    metal(cell, 1, 1.0, VSS_RAIL[0], right - 1.0, VSS_RAIL[1])
    label(cell, 1, "VSS", 2.0, sum(VSS_RAIL) / 2)
    metal(cell, 3, 1.0, VDD_RAIL[0], right - 1.0, VDD_RAIL[1])
    label(cell, 3, "VDD", 2.0, sum(VDD_RAIL) / 2)

    for unit in range(10):
        x = unit * HOLD_PITCH
        mim(cell, x, 0, HOLD_UNIT)

        # VSS shield between neighbouring top plates
        if unit < 9:
            shield = x + HOLD_UNIT + (HOLD_PITCH - HOLD_UNIT) / 2
            metal(cell, 6, shield - 1.0, 0, shield + 1.0, HOLD_UNIT)
            for y in (4.0, HOLD_UNIT / 2, HOLD_UNIT - 4.0):
                via(cell, 5, shield, y)
        middle = x + 15.5
        metal(cell, 6, middle - 2.5, HOLD_UNIT - 0.6, middle + 2.5, CH_STACK_Y + 2.0)
        if unit in (0, 9):
            # dummies: top plate on the VSS plate, VSS plate up to the rail
            metal(cell, 5, x + 2.0, HOLD_UNIT, x + 20.0, VSS_RAIL[1] + 0.2)
            via(cell, 5, middle, CH_STACK_Y)
            stack(cell, x + 6.0, sum(VSS_RAIL) / 2, 1, 5)
        else:
            stack(cell, middle, CH_STACK_Y, 2, 5)
            via(cell, 5, middle, CH_STACK_Y)


# SAMPLING SWITCHES

def channel(cell, k):
    cx = k * HOLD_PITCH
    nx, px = cx + 9.0, cx + 17.0
    n_strips, _ = mos(cell, nx, SWITCH_Y, 2.0, 2, False, f"SMP_ON{k}", "odd up")
    p_strips, _ = mos(cell, px, SWITCH_Y, SWITCH_P_FINGER, 2, True, f"SMP_ON_N{k}", "odd up")

    # bodies
    tx, ty = tap(cell, cx + 6.5, SWITCH_Y + 0.6, True)
    metal(cell, 1, tx - 0.25, VSS_RAIL[0], tx + 0.25, ty)
    wx, wy = tap(cell, cx + 20.0, SWITCH_Y + 1.0, False)
    stack(cell, wx, wy, 1, 3)
    metal(cell, 3, wx - 0.25, wy, wx + 0.25, VDD_RAIL[1])
    box(cell, NWELL, px - 0.31, SWITCH_Y - 0.31, cx + 21.02, SWITCH_Y + 3.31)

    # CH: outer strips to the bar, the bar down to the hold plate
    bar = (SWITCH_Y - 1.4, SWITCH_Y - 1.0)
    for strip in (n_strips[0], n_strips[2], p_strips[0], p_strips[2]):
        metal(cell, 1, strip - 0.08, bar[0], strip + 0.08, SWITCH_Y)
    metal(cell, 1, n_strips[0] - 0.08, bar[0], p_strips[2] + 0.08, bar[1])
    middle = cx + 15.5
    via(cell, 1, middle, sum(bar) / 2)
    metal(cell, 2, middle - 0.2, CH_STACK_Y, middle + 0.2, bar[1])
    label(cell, 1, f"CH{k}", middle + 1.0, sum(bar) / 2)

    # INT: middle strips up to the spine
    for strip, top in ((n_strips[1], SWITCH_Y + 2.0), (p_strips[1], SWITCH_Y + SWITCH_P_FINGER)):
        metal(cell, 1, strip - 0.08, top, strip + 0.08, SPINE[1])
        metal(cell, 1, strip - 0.2, SPINE[0] - 0.05, strip + 0.2, SPINE[1] + 0.05)
        metal(cell, 2, strip - 0.2, SPINE[0] - 0.05, strip + 0.2, SPINE[1] + 0.05)
        via(cell, 1, strip, sum(SPINE) / 2)


# RESET, HALF AND PARK

def reset_row(cell):
    x = CI_X + 14.0
    placed = {}
    for name, finger_width, fingers, pmos, gate in (
        ("rst_n", 10.0, 2, False, "RST_ON"),
        ("rst_p", 9.0, 4, True, "RST_ON_N"),
        ("half_n", 10.0, 2, False, "HALF_ON"),
        ("half_p", 9.0, 4, True, "HALF_ON_N"),
        ("park_n", 3.0, 2, False, "PARK_ON"),
        ("park_p", 4.5, 2, True, "PARK_ON_N"),
    ):
        if not pmos:
            x += 3.0
            tx, ty = tap(cell, x - 3.0, RESET_Y + 1.0, True)
            stack(cell, tx, ty, 1, 4)
            metal(cell, 4, tx - 0.25, VSS_RAIL[0], tx + 0.25, ty)
            stack(cell, tx, sum(VSS_RAIL) / 2, 1, 4)
        strips, width = mos(cell, x, RESET_Y, finger_width, fingers, pmos, gate)
        placed[name] = (strips, finger_width)
        if pmos:
            wx, wy = tap(cell, x + width + 1.5, RESET_Y + 1.0, False)
            stack(cell, wx, wy, 1, 3)
            metal(cell, 3, wx - 0.25, VDD_RAIL[0], wx + 0.25, wy)
            box(cell, NWELL, x - 0.31, RESET_Y - 0.31, wx + 0.63, RESET_Y + finger_width + 0.31)
            x += width + 8.0
        else:
            x += width + 4.0

    def run(strip, finger_width, down, bottom, top):
        if down:
            metal(cell, 1, strip - 0.08, bottom, strip + 0.08, RESET_Y)
        else:
            metal(cell, 1, strip - 0.08, RESET_Y + finger_width, strip + 0.08, top)

    # INT strips down, VRST and CIBT up
    int_strips = []
    for name in ("rst_n", "rst_p", "half_n", "half_p"):
        strips, finger_width = placed[name]
        for index, strip in enumerate(strips):
            down = index % 2 == 1
            run(strip, finger_width, down, INT_BAR[0], TOP_BAR[1])
            if down:
                int_strips.append(strip)
    for name in ("park_n", "park_p"):
        strips, finger_width = placed[name]
        for index, strip in enumerate(strips):
            run(strip, finger_width, index == 1, VRST_LOW_BAR[0], TOP_BAR[1])

    rst_strips = placed["rst_n"][0] + placed["rst_p"][0]
    cib_strips = placed["half_n"][0] + placed["half_p"][0] + placed["park_n"][0] + placed["park_p"][0]
    vrst_bar = (rst_strips[0] - 0.08, rst_strips[-1] + 0.08)
    cib_bar = (cib_strips[0] - 0.08, cib_strips[-1] + 0.08)
    metal(cell, 1, vrst_bar[0], TOP_BAR[0], vrst_bar[1], TOP_BAR[1])
    metal(cell, 1, cib_bar[0], TOP_BAR[0], cib_bar[1], TOP_BAR[1])
    label(cell, 1, "VRST", vrst_bar[0] + 0.2, sum(TOP_BAR) / 2)

    # INT bar to the spine and up to the Ci stack
    left = INT_RISER_X - 0.2
    metal(cell, 1, int_strips[0] - 0.2, INT_BAR[0], int_strips[-1] + 0.2, INT_BAR[1])
    metal(cell, 2, left, INT_BAR[0], int_strips[-1] + 0.2, INT_BAR[1])
    for strip in int_strips:
        via(cell, 1, strip, sum(INT_BAR) / 2)
    metal(cell, 2, left, SPINE[0], left + 0.4, 57.7)
    metal(cell, 2, min(left, HOLD_PITCH + 8.5), SPINE[0], 8 * HOLD_PITCH + 19.0, SPINE[1])
    label(cell, 2, "INT", left + 0.2, sum(SPINE) / 2)

    # VRST on the park pair's middle strips, up to the plate
    park = [placed["park_n"][0][1], placed["park_p"][0][1]]
    metal(cell, 1, park[0] - 0.2, VRST_LOW_BAR[0], park[1] + 0.2, VRST_LOW_BAR[1])
    riser = park[0] + 2.5
    stack(cell, riser, sum(VRST_LOW_BAR) / 2, 1, 3)
    metal(cell, 3, riser - 0.2, sum(VRST_LOW_BAR) / 2, riser + 0.2, 62.0)
    stack(cell, riser, 62.0, 3, 5)

    # VRST bar up to the plate
    for x in (vrst_bar[0] + 1.5, vrst_bar[1] - 1.5):
        stack(cell, x, sum(TOP_BAR) / 2, 1, 5)
    cib_x = CI_X + CI_UNIT + CI_GAP / 2
    if not cib_bar[0] + 0.5 < cib_x < cib_bar[1] - 0.5:
        sys.exit("CIBT bar misses the CIB stack")
    return cib_x


# INTEGRATING CAPACITOR

def ci_block(cell, cib_x):
    # B units are centred where A units of the same pitch would be, so that a trim keeps the centroid.
    pitch = CI_UNIT + CI_GAP
    size = {"A": CI_UNIT, "B": CIB_UNIT}
    units = {"A": [(0, 1), (1, 0)], "B": [(1, 1), (0, 0)]}  # A B over B A
    inset = {}
    edges = {}
    for half, places in units.items():
        for column, row in places:
            x = CI_X + CI_UNIT / 2 + column * pitch - size[half] / 2
            y = CI_Y + CI_UNIT / 2 + row * pitch - size[half] / 2
            inset[half] = mim(cell, x, y, size[half])
            edges[column, row] = (x, y, x + size[half], y + size[half])

    # VRST plate with a hole for the CIBT stack
    margin = 0.6 + max(0.0, (CIB_UNIT - CI_UNIT) / 2)
    outline = gdstk.rectangle((CI_X - margin, 59.9), (CI_X + 2 * CI_UNIT + CI_GAP + margin, CI_Y + 2 * CI_UNIT + CI_GAP + margin))
    hole = gdstk.rectangle((cib_x - 1.5, sum(TOP_BAR) / 2 - 1.5), (cib_x + 1.5, sum(TOP_BAR) / 2 + 1.5))
    for polygon in gdstk.boolean(outline, hole, "not", layer=METAL[5], datatype=0):
        cell.add(polygon)

    # wire of each half in its own gap, tabs at the middle of one edge of each unit
    middle = [CI_X + CI_UNIT / 2, CI_X + CI_UNIT / 2 + pitch]
    centre = CI_UNIT + CI_GAP / 2
    half_tab = 3.0
    int_low, int_high = CI_Y + centre - 1.0, CI_Y + centre + 1.0
    metal(cell, 6, INT_RISER_X - 1.0, int_low, middle[1] + half_tab, int_high)
    metal(cell, 6, middle[0] - half_tab, int_high - 0.5, middle[0] + half_tab, edges[0, 1][1] + inset["A"] + 1.0)
    metal(cell, 6, middle[1] - half_tab, edges[1, 0][3] - inset["A"] - 1.0, middle[1] + half_tab, int_low + 0.5)

    cib_low, cib_high = CI_X + centre - 1.0, CI_X + centre + 1.0
    cross_low, cross_high = int_low - 1.8, int_high + 1.8
    row_middle = [CI_Y + CI_UNIT / 2, CI_Y + CI_UNIT / 2 + pitch]
    metal(cell, 6, cib_low, cross_high, cib_high, row_middle[1] + half_tab)
    metal(cell, 6, cib_high - 0.5, row_middle[1] - half_tab, edges[1, 1][0] + inset["B"] + 1.0, row_middle[1] + half_tab)
    metal(cell, 6, cib_low, sum(TOP_BAR) / 2 - 1.0, cib_high, cross_low)
    metal(cell, 6, edges[0, 0][2] - inset["B"] - 1.0, row_middle[0] - half_tab, cib_low + 0.5, row_middle[0] + half_tab)
    via(cell, 6, CI_X + centre, cross_high + 0.95)
    via(cell, 6, CI_X + centre, cross_low - 0.95)
    metal(cell, 7, cib_low, cross_low - 1.9, cib_high, cross_high + 1.9)

    # INT down the left side to its stack
    metal(cell, 6, INT_RISER_X - 1.0, 56.5, INT_RISER_X + 1.0, int_high)
    stack(cell, INT_RISER_X, 57.5, 2, 5)
    via(cell, 5, INT_RISER_X, 57.5)

    # CIBT stack on its bar
    stack(cell, cib_x, sum(TOP_BAR) / 2, 1, 5)
    via(cell, 5, cib_x, sum(TOP_BAR) / 2)


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("integrator_core")
    hold_row(cell)
    for k in range(1, 9):
        channel(cell, k)
    cib_x = reset_row(cell)
    ci_block(cell, cib_x)
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
