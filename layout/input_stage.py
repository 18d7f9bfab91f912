# Draws the input stage (analog/input_stage.spice) into build/gds/input_stage.gds
import os
import pya

# Device sizes, as in the schematic: type, total w (um), l (um), ng
DEVICES = {
    "xmn1": ("n", 14, 8, 2),
    "xmn2": ("n", 14, 8, 2),
    "xmp1": ("p", 34, 4, 2),
    "xmp2": ("p", 34, 4, 2),
    "xmib7": ("n", 160, 20, 16),
    "xmib7s": ("n", 20, 0.6, 2),
    "xmib2": ("p", 160, 5, 16),
    "xmib2s": ("p", 40, 0.5, 4),
    "xmib2k": ("p", 10, 5, 1),      # one Ib2 finger
    "xmsw": ("n", 84, 8, 12),
    "xmib1": ("p", 160, 5, 16),
    "xmka": ("p", 10, 5, 1),        # one Ib1 finger
    "xm122": ("n", 2, 8, 4),
    "xm122c": ("n", 0.5, 8, 1),     # one M122 finger
    "xmcp1": ("p", 5, 4, 1),
    "xmcp2": ("p", 5, 4, 1),
    "xmkac": ("p", 2.5, 5, 1),      # a quarter of xmka
    "xm124": ("p", 16, 4, 2),
    "xm121": ("p", 16, 4, 2),
    "xm125": ("p", 4, 4, 1),
    "xm123": ("p", 16, 4, 2),
    "xmib6": ("n", 160, 20, 16),
    "xmib6k": ("n", 10, 20, 1),     # one Ib6 finger
    "xm126": ("n", 80, 2, 8),
    "xmvs1": ("p", 2, 0.5, 1),
    "xmvs2": ("p", 2, 0.5, 1),
    "xmvn1": ("n", 2, 0.6, 1),
    "xmvn2": ("n", 2, 0.6, 1),
    "xmxp": ("n", 10, 0.6, 1),
    "xmxc": ("p", 2, 0.5, 1),
}

PORTS = ("VDDA VSSA INP_INT INN_INT DNP DNM DPP DPM VBN VBNC VBP VBPC VSW IREF_SQ "
         "NONLY NONLY_B PONLY PONLY_B").split()

# Placement, bottom row first. A row holds groups side by side, each on its
# own bulk (the substrate for NMOS, a well for PMOS). An item is a tie or a
# PCell (device, fingers, drain, gate, source), whose contact columns
# alternate from source to drain. A dummy has every terminal on one net.
TIE = ("tie",)


def dummy(device, net):
    return (device, 1, net, net, net)


IB7 = ("xmib7", 2, "ntail_sw", "VBN", "VSSA")
IB6 = ("xmib6", 2, "limit", "VBN", "VSSA")
IB6_EXTRA = ("xmib6k", 1, "limit", "VBN", "VSSA")
IB6_DUMMY = dummy("xmib6", "VSSA")
IB2 = ("xmib2", 4, "ptail_sw", "VBP", "VDDA")
IB2_EXTRA = ("xmib2k", 1, "ptail_sw", "VBP", "VDDA")
IB1 = ("xmib1", 4, "mirror_in", "VBP", "VDDA")
KEEP_ALIVE = ("xmka", 1, "mirror_in", "VBP", "VDDA")
SWITCH = ("xmsw", 6, "mirror_in", "vsw_int", "ntail")
M122 = ("xm122", 2, "mirror_in", "mirror_in", "VSSA")

ROWS = [
    # N tail sources
    # The extra Ib6 finger sits in the middle column of the second row, half
    # a row off the array's centre because a single finger cannot straddle
    # two rows. Dummies fill that column in the other rows so that every row
    # has the same width and pattern.
    [("VSSA", [TIE, IB7, IB6, IB6_DUMMY, IB6, IB7, TIE])],
    [("VSSA", [TIE, IB6, IB7, IB6_EXTRA, IB7, IB6, TIE])],
    [("VSSA", [TIE, IB7, IB6, IB6_DUMMY, IB6, IB7, TIE])],
    [("VSSA", [TIE, IB6, IB7, IB6_DUMMY, IB7, IB6, TIE])],
    # N pair between the switch halves
    [("VSSA", [TIE, SWITCH, dummy("xmn1", "VSSA"),
               ("xmn1", 1, "DNP", "INP_INT", "ntail"),
               ("xmn2", 1, "DNM", "INN_INT", "ntail"),
               ("xmn2", 1, "DNM", "INN_INT", "ntail"),
               ("xmn1", 1, "DNP", "INP_INT", "ntail"),
               dummy("xmn1", "VSSA"), SWITCH, TIE])],
    # N switches, mirror and limiter cascode, P pair
    # M126 has a tie on either side. With the group's end tie alone, the far
    # top corner of its 20 um wide array lay just beyond the LU.b distance.
    [("VSSA", [TIE, ("xmib7s", 2, "ntail", "PONLY_B", "ntail_sw"),
               ("xmxp", 1, "mirror_in", "PONLY", "VSSA"),
               ("xmvn1", 1, "vsw_int", "NONLY", "VSSA"),
               ("xmvn2", 1, "vsw_int", "PONLY", "VSSA"),
               dummy("xm122", "VSSA"), M122,
               ("xm122c", 1, "copy_n", "mirror_in", "VSSA"),
               M122, dummy("xm122", "VSSA"), TIE,
               ("xm126", 8, "ptail", "VBNC", "limit"), TIE]),
     ("ptail", [TIE, dummy("xmp1", "ptail"),
                ("xmp1", 1, "DPP", "INP_INT", "ptail"),
                ("xmp2", 1, "DPM", "INN_INT", "ptail"),
                ("xmp2", 1, "DPM", "INN_INT", "ptail"),
                ("xmp1", 1, "DPP", "INP_INT", "ptail"),
                dummy("xmp1", "ptail"), TIE])],
    # P tail sources, P switches and copies
    # The keep-alive finger and the extra Ib2 finger take the centre of the
    # two rows, one each, so each is half a row off the array's centre.
    [("VDDA", [TIE, IB2, IB1, KEEP_ALIVE, IB1, IB2, TIE]),
     ("VDDA", [TIE, ("xmib2s", 4, "ptail", "NONLY", "ptail_sw"),
               ("xmvs1", 1, "vsw_mid", "NONLY", "VSW"),
               ("xmvs2", 1, "vsw_int", "PONLY", "vsw_mid"),
               ("xmxc", 1, "copy_n", "PONLY_B", "VDDA"),
               ("xmkac", 1, "copy_n", "VBP", "VDDA"),
               ("xmcp1", 1, "copy_n", "copy_n", "VDDA"),
               ("xmcp2", 1, "sqrt_h", "copy_n", "VDDA"), TIE])],
    # P tail sources, square-root loop
    [("VDDA", [TIE, IB1, IB2, IB2_EXTRA, IB2, IB1, TIE]),
     ("VDDA", [TIE, ("xm124", 2, "ref_a", "ref_a", "VDDA")]),
     ("ref_a", [TIE, ("xm121", 2, "IREF_SQ", "IREF_SQ", "ref_a")]),
     ("sqrt_h", [TIE, ("xm125", 1, "VSSA", "IREF_SQ", "sqrt_h")]),
     ("VDDA", [TIE, ("xm123", 2, "limit", "sqrt_h", "VDDA")])],
]

# Spacing (um)
GAP = 1.0            # between items of a group
GROUP_GAP = 5.0      # between groups, for wells on different nets
TRACK = 0.4          # Metal2 track and Metal3 spine width
PITCH = 1.0          # track and spine pitch
STUB = 0.3           # Metal1 stub width
WELL_MARGIN = 1.0
OXIDE_MARGIN = 0.7
RING = 1.0           # substrate ring width
RING_SPACE = 3.0
STRIP = 1.0          # tie strip under each group

# PCell geometry: contact columns inside the Activ, then the gates
CONTACT = 0.16
CONTACT_TO_GATE = 0.11
ACTIV_OVER_CONTACT = 0.07
FIRST_COLUMN = ACTIV_OVER_CONTACT + CONTACT / 2
FIRST_GATE = ACTIV_OVER_CONTACT + CONTACT + CONTACT_TO_GATE

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("input_stage")
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal2.label": (10, 25), "Via1": (19, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}


def box(layer, left, bottom, right, top_edge):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(pya.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def um(value):
    return f"{round(value, 4):g}u"


# Finger count check
drawn = {name: 0 for name in DEVICES}
for row in ROWS:
    for _, items in row:
        for item in items:
            if item != TIE and len(set(item[2:])) > 1:
                drawn[item[0]] += item[1]
wrong = {name: count for name, count in drawn.items() if count != DEVICES[name][3]}
assert not wrong, f"fingers drawn unlike the schematic's ng: {wrong}"


def finger_step(length):
    return length + CONTACT + 2 * CONTACT_TO_GATE


def item_width(item):
    if item == TIE:
        return 1.0
    length = DEVICES[item[0]][2]
    return 2 * ACTIV_OVER_CONTACT + CONTACT + item[1] * finger_step(length)


def item_height(item):
    if item == TIE:
        return 0
    _, width, _, fingers = DEVICES[item[0]]
    return width / fingers


# Rows are laid out first as lists of terminals, so that the spines' count
# fixes where the devices start.
plans = []
for row in ROWS:
    top_nets, gate_nets, groups = [], [], []
    for bulk, items in row:
        kind = next(DEVICES[item[0]][0] for item in items if item != TIE)
        height = max(item_height(item) for item in items)
        groups.append((bulk, kind, items, height))
        for item in items:
            nets = [bulk] if item == TIE else [item[4], item[2]]
            top_nets += [net for net in nets if net not in top_nets]
            if item != TIE and item[3] not in gate_nets:
                gate_nets.append(item[3])
    plans.append((top_nets, gate_nets, groups))

spine_nets = []
for top_nets, gate_nets, _ in plans:
    for net in top_nets + gate_nets:
        rows_with = sum((net in plan[0]) + (net in plan[1]) for plan in plans)
        if (rows_with > 1 or net == "VSSA") and net not in spine_nets:
            spine_nets.append(net)

left = RING + RING_SPACE
spine_x = {net: left + index * PITCH for index, net in enumerate(spine_nets)}
start_x = left + len(spine_nets) * PITCH + 2.0
tracks = {}          # net: [(y, x_min, x_max)]
vias = []            # Via1 points on tracks
y_base = RING + RING_SPACE + 2.0
right = start_x

for top_nets, gate_nets, groups in plans:
    gate_y = {net: y_base + STRIP + 0.9 + index * PITCH for index, net in enumerate(gate_nets)}
    y0 = max(gate_y.values()) + 1.3
    height = max(group[3] for group in groups)
    track_y = {net: y0 + height + 1.2 + index * PITCH for index, net in enumerate(top_nets)}
    reach = {}      # (side, net): [x of each stub on that track]

    def stub_up(x, y, net):
        box("Metal1", x - STUB / 2, y, x + STUB / 2, track_y[net] + TRACK / 2)
        reach.setdefault(("top", net), []).append(x)

    x = start_x
    for bulk, kind, items, group_height in groups:
        group_left = x
        tie = "ptap1" if kind == "n" else "ntap1"
        strip_top = y_base + STRIP
        for item in items:
            if item == TIE:
                place(tie, {"w": um(1), "l": um(y0 + group_height - strip_top - 0.4)}, x, strip_top + 0.4)
                box("Metal1", x + 0.08, strip_top - 0.5, x + 0.92, strip_top + 0.9)
                stub_up(x + 0.5, y0 + group_height - 0.5, bulk)
                x += 1.0 + GAP
                continue
            name, fingers, drain, gate, source = item
            _, width, length, ng = DEVICES[name]
            finger_width = width / ng
            place("nmosHV" if kind == "n" else "pmosHV",
                  {"w": um(finger_width * fingers), "l": um(length), "ng": str(fingers)}, x, y0)
            step = finger_step(length)
            for column in range(fingers + 1):
                stub_up(x + FIRST_COLUMN + column * step, y0 + finger_width - 0.3,
                        drain if column % 2 else source)

            # Gate strap, below the PCell's 0.18 um end cap
            gates = [x + FIRST_GATE + index * step for index in range(fingers)]
            box("GatPoly", gates[0], y0 - 0.58, gates[-1] + length, y0 - 0.18)
            centres = [gate_left + length / 2 for gate_left in gates]
            for centre in centres:
                square("Cont", centre, y0 - 0.38, 0.16)
            box("Metal1", centres[0] - 0.13, y0 - 0.51, centres[-1] + 0.13, y0 - 0.25)
            middle = centres[len(centres) // 2]
            box("Metal1", middle - STUB / 2, gate_y[gate] - TRACK / 2, middle + STUB / 2, y0 - 0.25)
            reach.setdefault(("gate", gate), []).append(middle)
            x += item_width(item) + GAP
        group_right = x - GAP

        # A tie strip under the gate tracks keeps every device within the
        # 20 um latch-up distance of a tie. The upright ties join it.
        place(tie, {"w": um(group_right - group_left), "l": um(STRIP)}, group_left, y_base)
        box("ThickGateOx", group_left - OXIDE_MARGIN, y_base - OXIDE_MARGIN,
            group_right + OXIDE_MARGIN, y0 + group_height + OXIDE_MARGIN)
        if kind == "p":
            box("NWell", group_left - WELL_MARGIN, y_base - WELL_MARGIN,
                group_right + WELL_MARGIN, y0 + group_height + WELL_MARGIN)
        x = group_right + GROUP_GAP
    right = max(right, x - GROUP_GAP)

    for (side, net), points in reach.items():
        y = (track_y if side == "top" else gate_y)[net]
        tracks.setdefault(net, []).append((y, min(points), max(points)))
        vias += [(point, y) for point in points]
    block_top = max(track_y.values()) + TRACK / 2
    y_base = block_top + 1.5

# Tracks and spines
for net, pieces in tracks.items():
    for y, low, high in pieces:
        start = spine_x[net] if net in spine_x else low
        box("Metal2", start - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
        if net in spine_x:
            square("Via2", spine_x[net], y, 0.19)
for x, y in vias:
    square("Via1", x, y, 0.19)

ring_top = block_top + RING_SPACE
ring_right = right + RING_SPACE
for net, x in spine_x.items():
    heights = [y for y, _, _ in tracks[net]]
    low = RING / 2 if net == "VSSA" else min(heights)
    box("Metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, max(heights) + TRACK / 2)

# Substrate ring on VSSA
place("ptap1", {"w": um(ring_right + RING), "l": um(RING)}, 0, 0)
place("ptap1", {"w": um(ring_right + RING), "l": um(RING)}, 0, ring_top)
place("ptap1", {"w": um(RING), "l": um(ring_top - RING - 1.0)}, 0, RING + 0.5)
place("ptap1", {"w": um(RING), "l": um(ring_top - RING - 1.0)}, ring_right, RING + 0.5)
box("Metal1", 0, 0, ring_right + RING, RING)
box("Metal1", 0, ring_top, ring_right + RING, ring_top + RING)
box("Metal1", 0, 0, RING, ring_top + RING)
box("Metal1", ring_right, 0, ring_right + RING, ring_top + RING)
square("Metal2", spine_x["VSSA"], RING / 2, 0.6)
square("Via1", spine_x["VSSA"], RING / 2, 0.19)
square("Via2", spine_x["VSSA"], RING / 2, 0.19)

# Port labels, on Metal2 pads where a port meets no device
label = layout.layer(*LAYERS["Metal2.label"])
spare_x = start_x
for port in PORTS:
    if port in tracks:
        y, low, _ = tracks[port][0]
        point = (spine_x.get(port, low), y)
    else:
        point = (spare_x, RING + RING_SPACE)
        square("Metal2", *point, 0.6)
        spare_x += 2.0
    top.shapes(label).insert(pya.DText(port, *point))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/input_stage.gds")
print(f"input_stage: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
