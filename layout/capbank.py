# Switched capacitor bank layout

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "urpm": (79, 20), "met1_label": (68, 5), "met2_label": (69, 5), "met4_label": (71, 5),
}

# Cut size, spacing, and the larger of the enclosures below and above
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.14),
    "via4": (0.80, 0.80, 0.31),
}

# Unit order along the row
BITS = [3, 2, 3, 3, 2, 3, 1, 0, 1, 3, 2, 3, 3, 2, 3]
PITCH = 10.8

# Bus heights, outp side positive
BIT_Y = {0: 0.6, 1: -0.6, 2: 1.2, 3: -1.2}
OFF_Y = {0: 4.0, 1: 4.6, 2: 5.2, 3: 5.8}
BUS_WIDTH = 0.3

# Switch
FINGERS = 16
FINGER_WIDTH = 4.0
GATE = 0.15
STRIP = 0.29
SWITCH_HALF = (FINGERS * GATE + (FINGERS + 1) * STRIP) / 2
GATE_PAD_X = SWITCH_HALF + 0.335
TAP_X = SWITCH_HALF + 0.995
BAR_HALF = SWITCH_HALF - 0.005
NODE_BAR = (2.65, 3.55)

# Bias resistor
# One xhigh_po body folded over six lanes, with a head at each end on the right. The folds sit inside the
# body, so the extraction keeps one kit device instead of a chain of six.
LANES = 6
RES_WIDTH = 0.35
LANE_PITCH = 0.56
LANE_BASE = 3.2
# Magic wants 2.16 um of contact past the body and counts 0.08 um of the body into it.
HEAD = 2.08
BODY_END = 2.5
HEAD_END = BODY_END + HEAD
# Magic counts the lanes end to end and each fold's gap, less half a square for each of the ten corners:
# 6 * 5.115 + 5 * 0.21 - 10 * 0.175 = 29.99 um.
FOLD_X = BODY_END - 5.115
BIAS_PAD_X = 4.03

# MIM plates and output sheets
MIM_SIDE = 9.22
PLATE_BASE = 6.6
PLATE_MARGIN = 0.14
OUT_EDGE = 17.9

# Bit inverters, left of the first unit on the outp side
INVERTER_X = [-13.6 + 2.2 * bit for bit in range(4)]
VSS_RISER_X = INVERTER_X[0] - 1.8


def snap(value):
    return round(value / 0.005) * 0.005


def centred(span, count, size, space):
    # Round the leftover down to the 5 nm grid so that both margins hold
    slack = round((span - count * size - (count - 1) * space) * 1000)
    return (slack // 10) * 5 / 1000


def rect(cell, layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def cuts(cell, layer, x0, y0, x1, y1, margin=None):
    size, space, enclosure = CUTS[layer]
    margin = enclosure if margin is None else margin
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    columns = math.floor((x1 - x0 - 2 * margin_x - size) / pitch + 1e-6) + 1
    rows = math.floor((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x0}, {y0}, {x1}, {y1})")
    left = x0 + centred(x1 - x0, columns, size, space)
    bottom = y0 + centred(y1 - y0, rows, size, space)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, x, y, lower, upper, half_width=0.185, half_height=0.2):
    metals = ["met1", "met2", "met3"]
    for metal in metals[metals.index(lower):metals.index(upper) + 1]:
        rect(cell, metal, x - half_width, y - half_height, x + half_width, y + half_height)
    for via in ["via1", "via2"][metals.index(lower):metals.index(upper)]:
        size = CUTS[via][0]
        rect(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def mim(layout):
    cell = layout.create_cell("capbank_mim")
    half = MIM_SIDE / 2 + PLATE_MARGIN
    rect(cell, "met3", -half, 0, half, 2 * half)
    rect(cell, "capm", -MIM_SIDE / 2, PLATE_MARGIN, MIM_SIDE / 2, PLATE_MARGIN + MIM_SIDE)
    rect(cell, "met4", -MIM_SIDE / 2, PLATE_MARGIN, MIM_SIDE / 2, PLATE_MARGIN + MIM_SIDE)
    cuts(cell, "via3", -MIM_SIDE / 2, PLATE_MARGIN, MIM_SIDE / 2, PLATE_MARGIN + MIM_SIDE)
    return cell


def switch(cell):
    top = FINGER_WIDTH / 2
    rect(cell, "diff", -SWITCH_HALF, -top, SWITCH_HALF, top)
    rect(cell, "nsdm", -SWITCH_HALF - 0.125, -top - 0.125, SWITCH_HALF + 0.125, top + 0.125)
    rect(cell, "lvtn", -SWITCH_HALF - 0.18, -top - 0.18, SWITCH_HALF + 0.18, top + 0.18)

    # Draw the gates, tied by a poly bar at each end with contacts at the corners
    for finger in range(FINGERS):
        x = -SWITCH_HALF + STRIP + finger * (GATE + STRIP)
        rect(cell, "poly", x, -top - 0.13, x + GATE, top + 0.13)
    for side in (1, -1):
        rect(cell, "poly", -GATE_PAD_X - 0.165, side * (top + 0.13), GATE_PAD_X + 0.165, side * (top + 0.46))
        for x in (-GATE_PAD_X, GATE_PAD_X):
            y = side * (top + 0.295)
            rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
            rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    for x in (-GATE_PAD_X, GATE_PAD_X):
        rect(cell, "met1", x - 0.13, -top - 0.44, x + 0.13, top + 0.44)

    # Contact the strips; odd ones are a (to outp), even ones c (to outn)
    # Magic charges 185 Ohm for each licon on diffusion, so the column runs to 0.04 um of the diffusion
    # ends for a twelfth cut. The li then reaches the 0.08 um of li.5 past the end cuts.
    for strip in range(FINGERS + 1):
        x = -SWITCH_HALF + STRIP / 2 + strip * (GATE + STRIP)
        cuts(cell, "licon", x - 0.085, -top, x + 0.085, top, margin=(0.0, 0.04))
        rect(cell, "li", x - 0.085, -top - 0.035, x + 0.085, top + 0.035)
        cuts(cell, "mcon", x - 0.085, -1.865, x + 0.085, 1.865, margin=0.0)
        side = 1 if strip % 2 else -1
        rect(cell, "met1", x - 0.115, -side * 1.765, x + 0.115, side * NODE_BAR[0])

    # Join each node's strips and climb to its MIM bottom plate
    for side in (1, -1):
        low, high = side * NODE_BAR[0], side * NODE_BAR[1]
        rect(cell, "met1", -BAR_HALF, low, HEAD_END, high)
        rect(cell, "met2", -BAR_HALF, low, BAR_HALF, high)
        cuts(cell, "via1", -BAR_HALF, low, BAR_HALF, high)
        cuts(cell, "via2", -BAR_HALF, low, BAR_HALF, high)
        rect(cell, "met3", -BAR_HALF, low, BAR_HALF, side * PLATE_BASE)

    # Tap the body on both sides and drop to the vss bus
    for x in (-TAP_X, TAP_X):
        rect(cell, "tap", x - 0.15, -top, x + 0.15, top)
        rect(cell, "psdm", x - 0.275, -top - 0.125, x + 0.275, top + 0.125)
        cuts(cell, "licon", x - 0.085, -top, x + 0.085, top, margin=(0.0, 0.12))
        rect(cell, "li", x - 0.085, -1.865, x + 0.085, 1.865)
        cuts(cell, "mcon", x - 0.085, -1.865, x + 0.085, 1.865, margin=0.0)
        rect(cell, "met1", x - 0.13, -1.765, x + 0.13, 1.765)
        stack(cell, x, 0, "met1", "met2", half_width=0.13, half_height=BUS_WIDTH / 2)


def lane_y(side, lane):
    return side * (LANE_BASE + lane * LANE_PITCH)


def resistor(cell, side):
    # Draw the lanes, folded at alternate ends
    for lane in range(LANES):
        y0 = lane_y(side, lane)
        y1 = y0 + side * RES_WIDTH
        for layer in ("poly", "polyres"):
            rect(cell, layer, FOLD_X, y0, BODY_END, y1)
    for lane in range(LANES - 1):
        x = FOLD_X if lane % 2 == 0 else BODY_END - RES_WIDTH
        for layer in ("poly", "polyres"):
            rect(cell, layer, x, lane_y(side, lane), x + RES_WIDTH, lane_y(side, lane + 1) + side * RES_WIDTH)

    # Put a contacted head on the first and last lanes
    # The li reaches 0.08 um into the body, as far as Magic takes the contact.
    for lane in (0, LANES - 1):
        y0 = lane_y(side, lane)
        y1 = y0 + side * RES_WIDTH
        rect(cell, "poly", BODY_END, y0, HEAD_END, y1)
        rect(cell, "licon", BODY_END, y0 + side * 0.08, BODY_END + 2.0, y1 - side * 0.08)
        rect(cell, "li", BODY_END - 0.08, y0, HEAD_END, y1)

    # Land the first lane on the node bar and the last on the bias pad
    cuts(cell, "mcon", BODY_END - 0.08, lane_y(side, 0), HEAD_END, lane_y(side, 0) + side * RES_WIDTH, margin=0.0)
    y0 = lane_y(side, LANES - 1)
    rect(cell, "mcon", BIAS_PAD_X - 0.085, y0 + side * 0.09, BIAS_PAD_X + 0.085, y0 + side * 0.26)
    rect(cell, "met1", BIAS_PAD_X - 0.13, y0, BIAS_PAD_X + 0.13, y0 + side * RES_WIDTH)


def unit(layout, plate):
    cell = layout.create_cell("capbank_unit")
    switch(cell)
    for side in (1, -1):
        resistor(cell, side)
    cell.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(0, False, 0, PLATE_BASE)))
    cell.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(0, True, 0, -PLATE_BASE)))
    return cell


def inverter(cell, x):
    # Draw the nfet below the pfet on one gate
    for low, high, implant in ((9.0, 9.5, "nsdm"), (10.3, 11.3, "psdm")):
        rect(cell, "diff", x - 0.365, low, x + 0.365, high)
        rect(cell, implant, x - 0.49, low - 0.125, x + 0.49, high + 0.125)
    rect(cell, "poly", x - 0.075, 8.87, x + 0.075, 11.43)
    for strip in (x - 0.22, x + 0.22):
        rect(cell, "licon", strip - 0.085, 9.165, strip + 0.085, 9.335)
        rect(cell, "licon", strip - 0.085, 10.545, strip + 0.085, 10.715)
        rect(cell, "licon", strip - 0.085, 10.885, strip + 0.085, 11.055)

    # Tie the sources to the tap rows and the drains together
    rect(cell, "li", x - 0.305, 8.2, x - 0.135, 9.415)
    rect(cell, "li", x - 0.305, 10.465, x - 0.135, 11.9)
    rect(cell, "li", x + 0.135, 9.085, x + 0.305, 11.135)

    # Bring the gate out to the left, far enough for two risers side by side
    rect(cell, "poly", x - 0.9, 9.735, x + 0.075, 10.065)
    rect(cell, "npc", x - 0.9, 9.715, x - 0.53, 10.085)
    rect(cell, "licon", x - 0.8, 9.815, x - 0.63, 9.985)
    rect(cell, "li", x - 0.88, 9.735, x - 0.55, 10.065)

    # Lift input and output to met3
    rect(cell, "mcon", x - 0.8, 9.815, x - 0.63, 9.985)
    rect(cell, "mcon", x + 0.135, 9.815, x + 0.305, 9.985)
    for pad in (x - 0.715, x + 0.22):
        rect(cell, "met1", pad - 0.185, 9.73, pad + 0.185, 10.07)
        rect(cell, "via1", pad - 0.075, 9.825, pad + 0.075, 9.975)
        stack(cell, pad, 9.9, "met2", "met3")


def riser(cell, x, top, bottom, landings):
    rect(cell, "met3", x - 0.165, bottom - 0.165, x + 0.165, top + 0.165)
    for y in landings:
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def bus(cell, x0, x1, y):
    rect(cell, "met2", x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)


def check_placement():
    centre = (len(BITS) - 1) / 2
    for bit in range(4):
        places = [place for place, value in enumerate(BITS) if value == bit]
        if len(places) != 2**bit or abs(sum(places) / len(places) - centre) > 1e-9:
            sys.exit(f"capbank: bit {bit} is not centred on the row")
        if places != sorted(len(BITS) - 1 - place for place in places):
            sys.exit(f"capbank: bit {bit} is not mirrored about the centre")
        print(f"capbank: bit {bit} at {places}")


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capbank")
    cell = unit(layout, mim(layout))
    last = (len(BITS) - 1) * PITCH

    # Place the units and tie each to its bit's buses
    for place, bit in enumerate(BITS):
        x = place * PITCH
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        for pad in (x - GATE_PAD_X, x + GATE_PAD_X):
            stack(top, pad, BIT_Y[bit], "met1", "met2", half_width=0.13, half_height=BUS_WIDTH / 2)
        for side in (1, -1):
            y = side * OFF_Y[bit]
            rect(top, "met1", x + BIAS_PAD_X - 0.13, y - side * 0.16, x + BIAS_PAD_X + 0.13,
                 lane_y(side, LANES - 1))
            stack(top, x + BIAS_PAD_X, y, "met1", "met2", half_width=0.13, half_height=BUS_WIDTH / 2)

    # Cover the resistor lanes with one implant strip a side
    for side in (1, -1):
        low = lane_y(side, 0)
        high = lane_y(side, LANES - 1) + side * RES_WIDTH
        for layer, grow in (("urpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            rect(top, layer, -HEAD_END - grow, low - side * grow, last + HEAD_END + grow, high + side * grow)

    # Join the top plates in a met4 and met5 sheet a side
    # The whole bank's current crosses these sheets to the port. Via4 stays off the plates, because over
    # the via3 array Magic loses the top plate contact and LVS fails.
    plate_bottom = PLATE_BASE + PLATE_MARGIN
    plate_top = plate_bottom + MIM_SIDE
    for side in (1, -1):
        for layer in ("met4", "met5"):
            rect(top, layer, -MIM_SIDE / 2, side * plate_bottom, last + MIM_SIDE / 2, side * OUT_EDGE)
        cuts(top, "via4", -MIM_SIDE / 2, side * (plate_top + 0.1), last + MIM_SIDE / 2, side * OUT_EDGE)
        for place in range(len(BITS) - 1):
            x = place * PITCH + MIM_SIDE / 2
            cuts(top, "via4", x, side * plate_bottom, x + PITCH - MIM_SIDE, side * (plate_top - 0.4), margin=0.39)
    label(top, "met4_label", "outp", last / 2, OUT_EDGE - 0.75)
    label(top, "met4_label", "outn", last / 2, 0.75 - OUT_EDGE)

    # Inverter row
    left, right = INVERTER_X[0] - 1.0, INVERTER_X[-1] + 0.6
    for low, implant in ((8.1, "psdm"), (11.8, "nsdm")):
        rect(top, "tap", left, low, right, low + 0.3)
        rect(top, implant, left - 0.125, low - 0.125, right + 0.125, low + 0.425)
        cuts(top, "licon", left, low, right, low + 0.3, margin=(0.12, 0.06))
        rect(top, "li", left, low - 0.015, right, low + 0.315)
        cuts(top, "mcon", left, low, right, low + 0.3, margin=0.0)
    rect(top, "met1", VSS_RISER_X - 0.2, 8.0, right, 8.5)
    rect(top, "met1", left, 11.7, right, 12.2)
    rect(top, "nwell", left - 0.2, 10.1, right + 0.2, 12.4)
    for x in INVERTER_X:
        inverter(top, x)
    label(top, "met1_label", "vdd", INVERTER_X[0], 11.95)

    # Run the buses along the band, fed by met3 risers from the inverter row
    end = last + max(TAP_X, BIAS_PAD_X) + 0.3
    for bit, x in enumerate(INVERTER_X):
        bus(top, x - 0.9, end, BIT_Y[bit])
        riser(top, x - 0.715, 9.9, BIT_Y[bit], [BIT_Y[bit]])
        label(top, "met2_label", f"b{bit}", x - 0.715, BIT_Y[bit])
        for side in (1, -1):
            bus(top, x + 0.035, end, side * OFF_Y[bit])
        riser(top, x + 0.22, 9.9, -OFF_Y[bit], [OFF_Y[bit], -OFF_Y[bit]])
    bus(top, VSS_RISER_X - 0.185, end, 0.0)
    stack(top, VSS_RISER_X, 8.25, "met1", "met3")
    riser(top, VSS_RISER_X, 8.25, 0.0, [0.0])
    label(top, "met2_label", "vss", VSS_RISER_X + 0.5, 0.0)
    return layout, top


def save_png(layout_path, image_path):
    import klayout.lay as lay

    if "PDK_ROOT" not in os.environ:
        sys.exit("capbank: PDK_ROOT is not set, so the layer colours can't be found")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        sys.exit(f"capbank: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, 1600, 420)


def main():
    parser = argparse.ArgumentParser(description="Draw the switched capacitor bank")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    arguments = parser.parse_args()
    check_placement()
    layout, top = build()
    os.makedirs(os.path.dirname(os.path.abspath(arguments.gds)), exist_ok=True)
    layout.write(arguments.gds)
    box = top.dbbox()
    print(f"capbank: wrote {arguments.gds}, {box.width():.2f} x {box.height():.2f} um")
    if arguments.png:
        save_png(arguments.gds, arguments.png)
        print(f"capbank: wrote {arguments.png}")


if __name__ == "__main__":
    main()
