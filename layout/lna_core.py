# LNA core layout

import os

import pya

# Device sizes in um, as in ip/
MOS = {  # PCell, total width, fingers
    "mn1": ("nmos", 220, 88), "mp1": ("pmos", 250, 100),
    "mn2": ("nmos", 100, 40), "mp2": ("pmos", 500, 200),
    "mn3": ("nmos", 120, 48), "mn4": ("nmos", 24, 10),
    "switch": ("nmos", 12, 4),
}
LENGTH = 0.13
MIM = {"cb": 57.7, "cc1": 42.3, "cc2": 67.18, "cc3": 36.5, "unit": 6.26}  # square sides; CC2 is two units
RES = {"rf": ("rppd", 2.2, 1.78), "discharge": ("rhigh", 0.5, 15)}  # PCell, w, l
BANK = ["dummy", "n2a", "n1a", "n2b", "n0", "n2c", "n1b", "n2d", "dummy"]  # common centroid for each bit

# Band heights: gate-side gap, drain gap, middle comb, source plate
SOURCE_GAP, DRAIN_GAP, COMB, PLATE = 2.6, 0.5, 1.2, 4.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
PICTURE = os.path.join(ROOT, "doc", "plots", "layout.png")

LAYERS = {
    "Activ": (1, 0), "Poly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = {  # via between a metal and the next: name, size, space, enclosure
    "M1": ("V1", 0.19, 0.29, 0.05), "M2": ("V2", 0.19, 0.29, 0.05), "M3": ("V3", 0.19, 0.29, 0.05),
    "M4": ("V4", 0.19, 0.29, 0.05), "M5": ("TV1", 0.42, 0.42, 0.42), "TM1": ("TV2", 0.9, 1.06, 0.5),
}

# Typical sheet and via resistances in ohm, from the kit's Magic extraction rules (ihp-sg13g2-extract.tech)
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
VIA_OHM = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def vias(lower, x1, y1, x2, y2):
    name, size, space, enclosure = VIAS[lower]
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(name, x, y, x + size, y + size)
    return columns * rows


def stack(x1, y1, x2, y2, lower="M1", upper="M3", cuts=True):
    """Metal plates from lower to upper over one box, with full via arrays between them unless cuts is False.

    Overlapping boxes must not both have cuts, since their arrays would not line up."""
    counts = {}
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1] if cuts else []:
        counts[VIAS[metal][0]] = vias(metal, x1, y1, x2, y2)
    return counts


def label(text, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, x, y, transform=pya.DTrans.R0, **values):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in values.items()})
    if cell is None:
        raise RuntimeError(f"the kit's library has no PCell {name}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(transform, pya.DVector(x, y))))
    return cell


def shapes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.merged().each())),
                  key=lambda box: (box.left, box.bottom))


def mos(device, x, y, flip, source_to, drain_to):
    """Fingers with the activ's lower edge at y; sources and gate bus below, drains above (mirrored with flip).

    Source strips reach the row source_to and drain strips the row drain_to."""
    kind, width, fingers = MOS[device]
    finger = width / fingers
    cell = pcell(kind, x, y + (finger if flip else 0), pya.DTrans.M0 if flip else pya.DTrans.R0,
                    w=float(width), l=LENGTH, ng=str(fingers))
    local = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y + (finger if flip else 0)))
    length = shapes(cell, "Activ")[-1].right
    strips = sorted({round(box.center().x, 3) for box in shapes(cell, "M1")})
    gates = shapes(cell, "Poly")
    source_gap = abs(source_to - (y + finger if flip else y))
    drain_gap = abs(drain_to - (y if flip else y + finger))

    def put(layer, x1, y1, x2, y2):
        box = local * pya.DBox(x1, y1, x2, y2)
        rect(layer, box.left, box.bottom, box.right, box.top)

    for k, center in enumerate(strips):
        if k % 2 == 0:
            # Widened only outside the activ: inside, a wider strip would sit 45 nm from the gate fingers
            put("M1", center - 0.145, -source_gap, center + 0.145, 0)
            continue
        put("M1", center - 0.08, finger, center + 0.08, finger + drain_gap)
        put("Cont", center - 0.08, -0.44, center + 0.08, -0.28)
        put("M1", center - 0.105, -0.62, center + 0.105, -0.18)
        put("V1", center - 0.095, -0.495, center + 0.095, -0.305)
    put("Poly", gates[0].left, -0.6, gates[-1].right, -0.1)
    put("M2", 0, -1.3, length, -0.18)
    put("M3", 0, -1.3, length, -0.18)
    gate = local * pya.DBox(0, -1.3, length, -0.18)
    vias("M2", gate.left, gate.bottom, gate.right, gate.top)
    if kind == "pmos":
        put("pSD", -0.18, -0.8, length + 0.18, 0)
    return {"left": x, "right": x + length, "gate": gate}


def mim(key, x, y):
    """A cap_cmim with its Metal5 (bottom) plate's lower left corner at x, y. Returns that plate."""
    side = MIM[key]
    pcell("cmim", x + 0.6, y + 0.6, w=side, l=side)
    return pya.DBox(x, y, x + side + 1.2, y + side + 1.2)


def resistor(key, x, y_head):
    """A straight poly resistor with its upper head's lower edge at y_head. Returns the lower head."""
    kind, width, length = RES[key]
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
    heads = shapes(cell, "M1")
    y = y_head - heads[-1].bottom
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return heads[0].moved(pya.DVector(x, y))


def drawn_resistance(device, plate, counts):
    """Source contacts to the port label at the plate's centre: strips, every via array, and spreading in TopMetal2."""
    row = MOS[device]
    finger = row[1] / row[2]
    strips = SHEET["M1"] * (SOURCE_GAP / 0.29 + finger / 3 / 0.16) / (row[2] / 2)
    arrays = sum(VIA_OHM[name] / count for name, count in counts.items())
    spreading = SHEET["TM2"] * plate.width() / (12 * plate.height())
    return strips + arrays + spreading, strips, arrays, spreading


print("lna_core: placing devices")

# Rows of the band, with the NMOS activ at y = 0
n_top = MOS["mn1"][1] / MOS["mn1"][2]
middle = (n_top + DRAIN_GAP, n_top + DRAIN_GAP + COMB)
p_bottom = middle[1] + DRAIN_GAP
p_top = p_bottom + MOS["mp1"][1] / MOS["mp1"][2]
upper_plate = (p_top + SOURCE_GAP, p_top + SOURCE_GAP + PLATE)
lower_plate = (-SOURCE_GAP - PLATE, -SOURCE_GAP)
vdd_rail = (upper_plate[1] + 0.4, upper_plate[1] + 2.4)
vss_rail = (lower_plate[0] - 2.4, lower_plate[0] - 0.4)


def row_length(device):
    # The PCell's finger pitch is 0.51 um at L = 0.13 um
    return 0.51 * MOS[device][2] + 0.3


# Columns: gate channel over CB, inverter, transresistance stage, follower
cb_plate = MIM["cb"] + 1.2
trunk = (cb_plate - 3.1, cb_plate - 1.1)
inverter = trunk[1] + 4.5
gap1 = inverter + row_length("mp1")
tia = gap1 + 7.0
gap2 = tia + row_length("mp2")
follower = gap2 + 8.0
right = follower + row_length("mn3")

# Place MN1 and MP1 mirrored about the x comb
mn1 = mos("mn1", snap(inverter + (row_length("mp1") - row_length("mn1")) / 2), 0, False, lower_plate[1], middle[0])
mp1 = mos("mp1", inverter, p_bottom, True, upper_plate[0], middle[1])
sn_plate = pya.DBox(mn1["left"], lower_plate[0], mn1["right"], lower_plate[1])
sp_plate = pya.DBox(mp1["left"], upper_plate[0], mp1["right"], upper_plate[1])
sn_vias = stack(sn_plate.left, sn_plate.bottom, sn_plate.right, sn_plate.top, "M1", "TM2")
sp_vias = stack(sp_plate.left, sp_plate.bottom, sp_plate.right, sp_plate.top, "M1", "TM2")
x_strap = (gap1 + 2.75, gap1 + 4.25)
stack(inverter, middle[0], x_strap[1], middle[1])

# Place MN2 and MP2 mirrored about the y comb
mn2 = mos("mn2", snap(tia + (row_length("mp2") - row_length("mn2")) / 2), 0, False, lower_plate[1], middle[0])
mp2 = mos("mp2", tia, p_bottom, True, upper_plate[0], middle[1])
y_strap = (gap2 + 5.1, gap2 + 6.6)
stack(tia, middle[0], y_strap[1], middle[1])
stack(mn2["left"], lower_plate[0], mn2["right"], lower_plate[1], "M1", "M2")
stack(mn2["left"], vss_rail[1] - 0.5, mn2["right"], lower_plate[0] + 0.5, "M1", "M2", cuts=False)
stack(mp2["left"], upper_plate[0], mp2["right"], upper_plate[1], "M1", "M2")
stack(mp2["left"], upper_plate[1] - 0.5, mp2["right"], vdd_rail[0] + 0.5, "M1", "M2", cuts=False)

# Place MN4 below the out comb and MN3 above it
mn3_bottom = middle[1] + SOURCE_GAP
mn4 = mos("mn4", snap(follower + (row_length("mn3") - row_length("mn4")) / 2), middle[0] - DRAIN_GAP - MOS["mn4"][1] / MOS["mn4"][2],
          False, lower_plate[1], middle[0])
mn3 = mos("mn3", follower, mn3_bottom, False, middle[1], upper_plate[0])
stack(follower, middle[0], right, middle[1])
stack(mn4["left"], lower_plate[0], mn4["right"], lower_plate[1], "M1", "M2")
stack(mn4["left"], vss_rail[1] - 0.5, mn4["right"], lower_plate[0] + 0.5, "M1", "M2", cuts=False)
stack(follower, upper_plate[0], right, upper_plate[1], "M1", "M2")
stack(follower, upper_plate[1] - 0.5, right, vdd_rail[0] + 0.5, "M1", "M2", cuts=False)

# Draw the rails, with substrate ties along vss and well ties under the PMOS
rail_left, rail_right = inverter - 1.0, right + 4.0
stack(rail_left, vss_rail[0], rail_right, vss_rail[1], "M1", "M2")
stack(rail_left, vdd_rail[0], rail_right, vdd_rail[1], "M1", "M2")
pcell("ptap1", rail_left + 0.5, vss_rail[0] + 0.5, w=rail_right - rail_left - 1.0, l=1.0)
pcell("ntap1", rail_left + 0.5, vdd_rail[0] + 0.5, w=tia + row_length("mp2") - rail_left - 0.5, l=1.0)
rect("NWell", inverter - 0.31, p_bottom - 0.31, tia + row_length("mp2") + 0.31, vdd_rail[1] + 0.24)

print("lna_core: placing capacitors and the trim bank")

# Place CC1 over the inverter and CC2's two units over the transresistance stage
top_row = vdd_rail[1] + 1.4
cc1 = mim("cc1", trunk[0], top_row)
cc2a = mim("cc2", x_strap[0] - 2.0, top_row)
cc2b = mim("cc2", cc2a.right + 1.0, top_row)
rect("M5", cc2a.right, top_row, cc2b.left, top_row + 10.0)
rect("TM1", cc2a.right - 1.5, top_row + 1.0, cc2b.left + 1.5, top_row + 10.0)

# Place CB at the gate channel and CC3 under the follower
bar = (vss_rail[0] - 2.6, vss_rail[0] - 0.6)  # gate node's TopMetal1 bar over the bank
unit_top = bar[0] - 1.2
cb = mim("cb", 0, bar[1] - cb_plate + 0.4)
cc3 = mim("cc3", gap2 + 4.7, vss_rail[0] - 1.8 - MIM["cc3"] - 1.2)

# Build the bank: one row of units at one orientation, a dummy at each end
unit_plate = MIM["unit"] + 1.2
pitch = max(unit_plate + 0.54, MIM["unit"] + 0.04 + 1.7)
bank = cb.right + 1.0
tab = (unit_top - unit_plate - 2.2, unit_top - unit_plate)
comb = (tab[0], tab[0] + 1.2)
switch_finger = MOS["switch"][1] / MOS["switch"][2]
switch_bottom = comb[0] - DRAIN_GAP - switch_finger
switch_comb = (switch_bottom - SOURCE_GAP - 1.2, switch_bottom - SOURCE_GAP)
tracks = {bit: switch_comb[0] - 1.5 - 1.6 * n for n, bit in enumerate(["b2", "b1", "b0"])}
bank_right = bank + pitch * len(BANK)
lowest = None
for n, node in enumerate(BANK):
    center = bank + pitch * (n + 0.5)
    plate = mim("unit", center - unit_plate / 2, unit_top - unit_plate)
    if node == "dummy":
        # Tie both plates to vss, so that LVS drops the dummy as a shorted device
        stack(center - 1.2, tab[0], center + 1.2, tab[1], "M2", "TM1")
        rect("TM1", center - 1.2, tab[0], center + 1.2, plate.bottom + 2.0)
        continue
    rect("TM1", center - 1.2, plate.top - 2.0, center + 1.2, bar[0] + 0.5)
    stack(center - 1.2, tab[0], center + 1.2, tab[1], "M2", "M5")
    switch = mos("switch", snap(center - 3.6), switch_bottom, False, switch_comb[1], comb[0])
    head = resistor("discharge", center + 1.5, comb[0] + 0.05)
    stack(switch["left"], comb[0], center + 2.0, comb[1], "M1", "M2")
    stack(switch["left"], switch_comb[0], switch["right"], switch_comb[1], "M1", "M2")
    rect("M1", switch["left"], head.top - 0.1, switch["right"], switch_comb[0])
    rect("M2", switch["left"], head.top - 0.1, switch["right"], switch_comb[0])
    bit = "b" + node[1]
    stub = snap((switch["left"] + switch["right"]) / 2)
    rect("M3", stub - 0.3, tracks[bit] - 0.4, stub + 0.3, switch["gate"].top)
    vias("M3", stub - 0.3, tracks[bit] - 0.4, stub + 0.3, tracks[bit] + 0.4)
    label("bank_" + node, "M2", center, (comb[0] + comb[1]) / 2)
    lowest = head
rect("TM1", trunk[0], bar[0], bank + pitch * (len(BANK) - 1.5) + 1.2, bar[1])
for bit, y in tracks.items():
    rect("M4", bank, y - 0.4, bank_right, y + 0.4)
    label(bit, "M4", bank + 0.5, y)

# Tie the bank's own vss rail up to the band's rail
bank_rail = (lowest.bottom - 2.3, lowest.top - 0.1)
stack(bank, bank_rail[0], bank_right + 2.6, bank_rail[1], "M1", "M2")
pcell("ptap1", bank + 0.5, bank_rail[0] + 0.4, w=pitch * len(BANK) - 1.0, l=1.0)
stack(bank_right + 0.6, bank_rail[0], bank_right + 2.6, vss_rail[1], "M1", "M2", cuts=False)
for n in (0, len(BANK) - 1):
    center = bank + pitch * (n + 0.5)
    rect("M2", center - 1.0, bank_rail[1] - 0.5, center + 1.0, tab[0])

print("lna_core: wiring")

# Join the gate node: MN1's bus, the trunk, CB, the bank bar and CC1
stack(trunk[0], mn1["gate"].bottom, mn1["gate"].left, mn1["gate"].top, "M2", "M3", cuts=False)
stack(trunk[0], mn1["gate"].bottom - 0.7, trunk[1] + 0.4, mn1["gate"].top + 0.6, "M2", "TM1")
rect("TM1", trunk[0], bar[0], trunk[1], cc1.bottom + 2.0)
rect("TM1", trunk[0], cc1.bottom + 0.6, trunk[1] + 4.0, cc1.bottom + 2.6)

# Route gp from MP1's bus up to CC1's bottom plate
gp_strap = (trunk[1] + 1.0, trunk[1] + 2.5)
rect("M2", gp_strap[0], mp1["gate"].bottom, mp1["left"], mp1["gate"].top)
rect("M3", gp_strap[0], mp1["gate"].bottom, mp1["left"], mp1["gate"].top)
rect("M3", gp_strap[0], mp1["gate"].bottom, gp_strap[1], cc1.bottom + 1.8)
stack(gp_strap[0] - 0.35, cc1.bottom, gp_strap[1] + 0.35, cc1.bottom + 1.8, "M3", "M5")

# Route x from the comb to MN2's gate bus and CC2's top plate
rect("M3", x_strap[0], mn2["gate"].bottom, x_strap[1], vdd_rail[1])
rect("M2", x_strap[0], mn2["gate"].bottom, mn2["left"], mn2["gate"].top)
rect("M3", x_strap[0], mn2["gate"].bottom, mn2["left"], mn2["gate"].top)
stack(x_strap[0] - 0.45, vdd_rail[0] + 0.2, x_strap[1] + 0.45, vdd_rail[1] + 0.0, "M3", "TM1")
rect("TM1", x_strap[0] - 0.45, vdd_rail[0] + 0.2, x_strap[1] + 0.45, cc2a.bottom + 2.0)

# Route gt from MP2's bus up to CC2's bottom plates
gt_strap = (gap2 + 3.1, gap2 + 4.6)
rect("M2", mp2["right"], mp2["gate"].bottom, gt_strap[1], mp2["gate"].top)
rect("M3", mp2["right"], mp2["gate"].bottom, gt_strap[1], mp2["gate"].top)
rect("M3", gt_strap[0], mp2["gate"].bottom, gt_strap[1], cc2b.bottom + 1.8)
stack(gt_strap[0] - 0.35, cc2b.bottom, gt_strap[1] + 0.35, cc2b.bottom + 1.8, "M3", "M5")

# Route y through Rf to fb and down to CC3's top plate
fb_head = resistor("rf", gap2 + 1.7, middle[0])
rect("M3", y_strap[0], vss_rail[0] - 1.2, y_strap[1], middle[1])
stack(y_strap[0] - 0.45, vss_rail[0] - 1.2, y_strap[1] + 0.45, vss_rail[0] + 1.2, "M3", "TM1")
rect("TM1", y_strap[0] - 0.45, cc3.top - 2.0, y_strap[1] + 0.45, vss_rail[0] + 1.2)

# Route gf from MN3's bus down to CC3's bottom plate
gf_strap = (right + 1.5, right + 3.0)
rect("M2", mn3["right"], mn3["gate"].bottom, gf_strap[1], mn3["gate"].top)
rect("M3", mn3["right"], mn3["gate"].bottom, gf_strap[1], mn3["gate"].top)
rect("M3", gf_strap[0], cc3.top - 1.0, gf_strap[1], mn3["gate"].top)
stack(gf_strap[0] - 0.35, cc3.top - 1.0, gf_strap[1] + 0.35, cc3.top + 0.8, "M3", "M5")

# Label the ports and the probed nets
label("rf", "M5", cb.left + 0.3, cb.center().y)
label("g", "TM1", (trunk[0] + trunk[1]) / 2, vss_rail[1])
label("sn", "TM2", sn_plate.center().x, sn_plate.center().y)
label("sp", "TM2", sp_plate.center().x, sp_plate.center().y)
label("x", "M3", (x_strap[0] + x_strap[1]) / 2, sum(middle) / 2)
label("fb", "M1", fb_head.center().x, fb_head.center().y)
label("out", "M2", (follower + right) / 2, sum(middle) / 2)
label("gp", "M3", (gp_strap[0] + gp_strap[1]) / 2, vdd_rail[1])
label("gt", "M3", (gt_strap[0] + gt_strap[1]) / 2, vdd_rail[1])
label("gf", "M3", (gf_strap[0] + gf_strap[1]) / 2, 0)
label("vbs", "M2", mn4["gate"].center().x, mn4["gate"].center().y)
label("vdd", "M2", rail_right - 1.0, sum(vdd_rail) / 2)
label("vss", "M2", rail_right - 1.0, sum(vss_rail) / 2)
label("y", "M2", y_strap[0] - 1.0, sum(middle) / 2)

# Write the GDS and report the sn and sp paths
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.dbbox()
print(f"lna_core: wrote {os.path.relpath(GDS, ROOT)}, {box.width():.1f} x {box.height():.1f} um")
for name, device, plate, counts in (("sn", "mn1", sn_plate, sn_vias), ("sp", "mp1", sp_plate, sp_vias)):
    total, strips, arrays, spreading = drawn_resistance(device, plate, counts)
    print(f"lna_core: {name} path {total * 1000:.0f} mohm (strips {strips * 1000:.0f}, vias {arrays * 1000:.0f}, "
          f"TopMetal2 {spreading * 1000:.0f})")

# Draw the picture without implants and cuts, which only blur it at this scale
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.max_hier()
shown = {LAYERS[name] for name in ["Activ", "Poly", "NWell", *METALS]} | {(36, 0)}
for layer in view.each_layer():
    number = (layer.source_layer, layer.source_datatype)
    layer.visible = number in shown or number[1] == 25 and (number[0], 0) in shown
view.zoom_fit()
os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image(PICTURE, 900, 560)
print(f"lna_core: wrote {os.path.relpath(PICTURE, ROOT)}, {os.path.getsize(PICTURE) // 1024} kB")
