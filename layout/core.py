# bolsterhold core layout
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "bh_hold.sp")
OUT = os.path.join(ROOT, "build", "layout", "bh_hold.gds")
SWITCH = os.path.join(ROOT, "ip", "bh_bootsw.sp")
SWITCH_OUT = os.path.join(ROOT, "build", "layout", "bh_bootsw.gds")

# GDS layers of sky130A (libs.tech/klayout/tech/sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# MIM unit and array pitch
CAP = 1.27             # drawn unit, w = l = 1.27
CAPM_ENC = 0.14        # capm.3: met3 around capm
PLATE = CAP + 2 * CAPM_ENC
PLATE_SPACE = 1.2      # capm.2b: bottom plate to bottom plate, and to other met3
PY = PLATE + PLATE_SPACE
FINGER = 0.38          # via3.4, via3.5: 0.2 via3 with 0.09 of met3
TRACK = 0.28           # via2.4: 0.2 via2 with 0.04 of met2
TRACK_PITCH = 0.42     # m2.2: 0.14 apart
TRACK0 = 0.5           # first track centre past the plate
BUS = 0.4              # m3.4: 0.2 via2 with 0.065 of met3 and more
BUS_PITCH = 0.8
JOG = 0.32             # via.5a: 0.15 via with 0.085 of met1
JOG_PITCH = 0.6

# transistor rules
SD = 0.29              # licon.11 0.055 to the gate, licon 0.17, licon.5c 0.06 (rounded up)
ENDCAP = 0.13          # poly.8
PAD_GAP = 0.3          # licon.14 0.19, licon.9 0.235: poly contact to diffusion
TAP_W = 0.41           # licon.7: 0.12 of tap around the licon
TAP_H = 0.5
DIFF_SPACE = 0.27      # difftap.3
NWELL_ENC = 0.18       # difftap.8: nwell around pdiff and ntap
NWELL_NDIFF = 0.34     # difftap.9
NWELL_SPACE = 1.27     # nwell.2a
IMPLANT_ENC = 0.125    # nsd.5a, psd.5a
LVTN_ENC = 0.18        # lvtn.4b
FINGER_MAX = 10.0      # tallest output finger, to keep the driver row low

# switch rules
HV_SD = 0.4            # thick-oxide contacts further from the gate than the thin rule asks
HVI_ENC = 0.33         # hvi around the thick-oxide diffusion
HV_GAP = 0.8           # thick-oxide diffusion to any other diffusion
HV_NWELL_ENC = 0.33    # difftap.17, difftap.19: nwell around thick-oxide pdiff and ntap
HV_WELL_GAP = 0.8      # difftap.20: thick-oxide diffusion in an n-well to a p-tap, 0.76
HV_WELL_SPACE = 2.0    # nwell.8: high-voltage n-well to any other n-well
HVI_SPACE = 0.7        # hvi.2a
SWITCH_FINGER_MAX = 12.0  # see draw_bootsw
CH_PITCH = 0.8         # met3 channel tracks, 0.4 wide
STUB_PITCH = 0.45      # met2 stubs, 0.28 wide


def um(value):
    return int(round(value * 1000))


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1, region=None):
        left, right = sorted((um(x0), um(x1)))
        bottom, top = sorted((um(y0), um(y1)))
        assert left % 5 == 0 and right % 5 == 0 and bottom % 5 == 0 and top % 5 == 0, \
            (layer, x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))
        if region is not None:
            region.insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(
            db.Text(text, db.Trans(um(x), um(y))))


# read the schematic

def read_hold(path):
    text = open(path).read().replace("\n+", " ")
    units = {"bh_hold_unit": 1, "bh_hold_u8": 8, "bh_hold_u64": 64}
    body = re.search(r"^\.subckt bh_hold VHOLD (.*?)^\.ends", text, re.M | re.S)
    counts, drivers = {}, []
    defaults = dict(re.findall(r"(\w+)=([\d.]+)",
                               re.search(r"^\.subckt bh_hold_drive.*$", text, re.M).group(0)))
    for line in body.group(1).splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if words[-1] in units or words[3] in units:
            cell = words[3]
            counts[words[2]] = counts.get(words[2], 0) + units[cell]
        elif "bh_hold_drive" in words:
            sizes = dict(defaults)
            sizes.update(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
            drivers.append({"bit": words[1], "plate": words[2],
                            **{k: float(v) for k, v in sizes.items()}})
    return counts, drivers


# place the units

def place(counts, px, py):
    fine = sorted(n for n in counts if n.startswith("PF"))
    coarse = sorted(n for n in counts if n.startswith("PC"))
    groups = [fine, coarse, ["VSS"]]
    total = sum(counts.values())
    odd = [n for n in fine + coarse if counts[n] % 2]
    centre_net = min(odd, key=lambda n: counts[n]) if odd else None
    needed = total + max(len(odd) - 1, 0)

    # Choose the odd grid closest to a square whose spare cells fit on half the bottom row.
    best = None
    for nc in range(5, 61, 2):
        nr = math.ceil(needed / nc)
        nr += 1 - nr % 2
        if nc * nr - needed > nc // 2:
            continue
        width, height = (nc + 2) * px, (nr + 2) * py
        score = (max(width, height), nc * nr)
        if best is None or score < best[0]:
            best = (score, nc, nr)
    _, nc, nr = best
    half_c, half_r = nc // 2, nr // 2

    grid = {}
    remaining = dict(counts)
    if centre_net:
        grid[(0, 0)] = centre_net
        remaining[centre_net] -= 1
    cells = [(i, j) for i in range(-half_c, half_c + 1) for j in range(-half_r, half_r + 1)
             if (i, j) != (0, 0)]
    key = lambda p: (math.hypot(p[0] * px, p[1] * py), math.atan2(p[1], p[0]))
    pairs = sorted({tuple(sorted([p, (-p[0], -p[1])])) for p in cells}, key=lambda q: key(q[1]))

    # Interleave the fine bits, then the coarse bits, about the centre in mirrored pairs.
    def pick(group):
        live = [n for n in group if remaining[n] > 0]
        if not live:
            return None
        return min(live, key=lambda n: ((counts[n] - remaining[n]) / counts[n], n))

    spare = []
    for pair in pairs:
        group = next((g for g in groups[:2] if any(remaining[n] > 0 for n in g)), None)
        if group is None:
            spare.append(pair)
            continue
        # Give an odd bit its lone unit as close to the centre as its group allows.
        lone = [n for n in group if remaining[n] % 2]
        if lone:
            grid[pair[0]] = lone[0]
            remaining[lone[0]] -= 1
            spare.append((pair[1],))
            continue
        first = pick(group)
        grid[pair[0]] = first
        remaining[first] -= 1
        grid[pair[1]] = first
        remaining[first] -= 1

    # Give Ch the free cells and leave the outer ones of the bottom row dummy.
    free = [p for pair in spare for p in pair]
    leftover = len(free) - remaining["VSS"]
    assert leftover >= 0, "grid too small"
    bottom = sorted((p for p in free if p[1] == -half_r), key=lambda p: -abs(p[0]))
    assert len(bottom) >= leftover, "dummies do not fit on the bottom row"
    dummies = set(bottom[:leftover])
    for p in free:
        grid[p] = "DUMMY" if p in dummies else "VSS"
    remaining["VSS"] = 0
    assert not any(remaining.values()), remaining
    return nc, nr, {(i + half_c + 1, j + half_r + 1): n for (i, j), n in grid.items()}


# draw one MOS with its gate contact above the diffusion

def mos(c, x0, yt, w, l, sd=SD):
    x1 = x0 + 2 * sd + l
    c.box("diff", x0, yt - w, x1, yt)
    gx = x0 + sd + l / 2
    pad = max(l, 0.33)                      # licon.8, licon.8a: 0.05 and 0.08 of poly
    lic_y = yt + PAD_GAP + 0.085
    c.box("poly", gx - l / 2, yt - w - ENDCAP, gx + l / 2, lic_y)
    c.box("poly", gx - pad / 2, lic_y - 0.165, gx + pad / 2, lic_y + 0.165)
    c.square("licon", gx, lic_y, 0.17)
    c.square("npc", gx, lic_y, 0.37)        # licon.15: npc 0.1 around poly licon
    c.square("li", gx, lic_y, 0.33)
    columns = [x0 + 0.15, x1 - 0.15]
    tops = [contacts(c, x, yt - w, yt) for x in columns]
    return {"gate": (gx, lic_y), "left": columns[0], "right": columns[1],
            "x0": x0, "x1": x1, "bottom": yt - w, "tops": tops}


def contacts(c, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.12 + 0.17 + 1e-9) // 0.34))
    span = 0.34 * count - 0.17
    start = (y0 + y1) / 2 - span / 2
    for k in range(count):
        c.box("licon", x - 0.085, start + 0.34 * k, x + 0.085, start + 0.34 * k + 0.17)
    li0, li1 = start - 0.08, start + span + 0.08   # li.5
    if li1 - li0 < 0.36:                          # li.6: area 0.0561
        li0, li1 = (li0 + li1) / 2 - 0.18, (li0 + li1) / 2 + 0.18
    c.box("li", x - 0.085, li0, x + 0.085, li1)
    mcons = max(1, int((li1 - li0 + 0.19 + 1e-9) // 0.36))
    mspan = 0.36 * mcons - 0.19
    mstart = (li0 + li1) / 2 - mspan / 2
    for k in range(mcons):
        c.box("mcon", x - 0.085, mstart + 0.36 * k, x + 0.085, mstart + 0.36 * k + 0.17)
    top = mstart + mspan + 0.06                  # m1.5: 0.06 around mcon
    c.box("met1", x - 0.145, mstart - 0.06, x + 0.145, top)
    return (mstart - 0.06, top)


def tap(c, x0, yt):
    c.box("tap", x0, yt - TAP_H, x0 + TAP_W, yt)
    x = x0 + TAP_W / 2
    c.box("licon", x - 0.085, yt - TAP_H / 2 - 0.085, x + 0.085, yt - TAP_H / 2 + 0.085)
    c.box("li", x - 0.085, yt - TAP_H / 2 - 0.18, x + 0.085, yt - TAP_H / 2 + 0.18)
    c.box("mcon", x - 0.085, yt - TAP_H / 2 - 0.085, x + 0.085, yt - TAP_H / 2 + 0.085)
    c.box("met1", x - 0.145, yt - TAP_H / 2 - 0.145, x + 0.145, yt - TAP_H / 2 + 0.145)
    return x


def via1(c, x, y):
    c.square("via", x, y, 0.15)
    c.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)      # via.4a, via.5a
    c.box("met2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)        # m2.4, m2.5


def via2(c, x, y):
    c.square("via2", x, y, 0.2)


def via3(c, x, y):
    c.square("via3", x, y, 0.2)


# draw one plate driver; returns the plate point and the right edge of its wells

def fingers(width, tallest=FINGER_MAX):
    # Fold a wide device into equal fingers no taller than tallest.
    count = math.ceil(width / tallest - 1e-9)
    while abs(width / count * 200 - round(width / count * 200)) > 1e-6:
        count += 1
    return count, round(width / count, 3)


def driver(c, x, yt, d, rails):
    wi = d["wi"]
    n_count, wn = fingers(d["wn"])
    p_count, wp = fingers(d["wp"])

    # Place the elements left to right with their implants.
    elements = []
    cursor = x + NWELL_ENC
    elements.append(("ntap", cursor, cursor + TAP_W, TAP_H, "nsdm"))
    cursor += TAP_W + DIFF_SPACE
    mip = (cursor, 2 * wi, 0.15)
    elements.append(("mip", cursor, cursor + 2 * SD + 0.15, 2 * wi, "psdm"))
    cursor += 2 * SD + 0.15
    well_vdd = (x, cursor + NWELL_ENC)
    cursor += NWELL_ENC + NWELL_NDIFF
    min_ = (cursor, wi, 0.15)
    elements.append(("min", cursor, cursor + 2 * SD + 0.15, wi, "nsdm"))
    cursor += 2 * SD + 0.15 + DIFF_SPACE
    elements.append(("ptap", cursor, cursor + TAP_W, TAP_H, "psdm"))
    cursor += TAP_W + DIFF_SPACE
    mdn = []
    for _ in range(n_count):
        mdn.append(cursor)
        elements.append(("mdn", cursor, cursor + 2 * SD + 0.15, wn, "nsdm"))
        cursor += 2 * SD + 0.15 + DIFF_SPACE
    cursor += NWELL_NDIFF - DIFF_SPACE
    well_ref = cursor
    cursor += NWELL_ENC
    mup = []
    for _ in range(p_count):
        mup.append(cursor)
        elements.append(("mup", cursor, cursor + 2 * SD + 0.35, wp, "psdm"))
        cursor += 2 * SD + 0.35 + DIFF_SPACE
    elements.append(("ntap2", cursor, cursor + TAP_W, TAP_H, "nsdm"))
    cursor += TAP_W
    well_ref = (well_ref, cursor + NWELL_ENC)

    # Draw the implants, split halfway between neighbours.
    for k, (_, left, right, height, implant) in enumerate(elements):
        lo = left - IMPLANT_ENC if k == 0 else (elements[k - 1][2] + left) / 2
        hi = right + IMPLANT_ENC if k == len(elements) - 1 else (right + elements[k + 1][1]) / 2
        c.box(implant, snap(lo), yt - height - IMPLANT_ENC, snap(hi), yt + IMPLANT_ENC)

    # Draw the wells and the low-threshold mark.
    c.box("nwell", well_vdd[0], yt - max(2 * wi, TAP_H) - NWELL_ENC, well_vdd[1], yt + NWELL_ENC)
    c.box("nwell", well_ref[0], yt - max(wp, TAP_H) - NWELL_ENC, well_ref[1], yt + NWELL_ENC)
    c.box("lvtn", mup[0] - LVTN_ENC, yt - wp - LVTN_ENC, mup[-1] + 2 * SD + 0.35 + LVTN_ENC,
          yt + LVTN_ENC)

    # Draw the devices and taps.
    tap_vdd = tap(c, elements[0][1], yt)
    p_in = mos(c, mip[0], yt, mip[1], mip[2])
    n_in = mos(c, min_[0], yt, min_[1], min_[2])
    tap_vss = tap(c, elements[3][1], yt)
    n_dn = [mos(c, left, yt, wn, 0.15) for left in mdn]
    p_up = [mos(c, left, yt, wp, 0.35) for left in mup]
    tap_ref = tap(c, elements[-1][1], yt)

    # Join the inverter drains and take BITB up to the output gates.
    bar_y = yt + 0.9
    bridge = lambda a, b: max(a["tops"][1][1], b["tops"][0][1], yt)
    c.box("met1", p_in["right"] - 0.145, yt - 0.37, n_in["left"] + 0.145, bridge(p_in, n_in))
    c.box("met1", n_in["left"] - 0.145, yt - 0.355, n_in["left"] + 0.145, bar_y + 0.15)
    c.box("met1", n_in["left"] - 0.145, bar_y - 0.15, p_up[-1]["gate"][0] + 0.15, bar_y + 0.15)
    for device in n_dn + p_up:
        gate = device["gate"]
        c.square("mcon", gate[0], gate[1], 0.17)
        c.box("met1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, bar_y + 0.15)

    # Join the input gates on li and bring BIT up to met1 over the well tap.
    gy = p_in["gate"][1]
    bit_x = tap_vdd + 0.1
    c.box("li", bit_x - 0.165, gy - 0.165, n_in["gate"][0] + 0.165, gy + 0.165)
    c.square("mcon", bit_x, gy, 0.17)
    c.box("met1", bit_x - 0.15, gy - 0.165, bit_x + 0.15, gy + 0.165)
    c.label("met1", d["bit"], bit_x, gy)

    # Join the output drains on a met2 strip; the plate leaves upwards from it.
    drains = [device["right"] for device in n_dn] + [device["left"] for device in p_up]
    for column in drains:
        via1(c, column, yt - 0.21)
    c.box("met2", drains[0] - 0.14, yt - 0.37, drains[-1] + 0.14, yt - 0.05)
    plate_x = snap((n_dn[-1]["right"] + p_up[0]["left"]) / 2)

    # Drop the sources and taps to their rails.
    drops = [(tap_vdd, "VDD"), (p_in["left"], "VDD"), (n_in["right"], "VSS"), (tap_vss, "VSS")]
    drops += [(device["left"], "VSS") for device in n_dn]
    drops += [(device["right"], "VREFH") for device in p_up] + [(tap_ref, "VREFH")]
    for column, net in drops:
        y = rails[net]
        c.box("met1", column - 0.145, y - 0.16, column + 0.145, yt - 0.065)
        via1(c, column, y)
    for device in [p_in, n_in] + n_dn + p_up:
        for column, (bottom, top) in zip((device["left"], device["right"]), device["tops"]):
            c.box("met1", column - 0.145, bottom, column + 0.145, max(top, yt - 0.065))
    return plate_x, cursor + NWELL_ENC


def snap(value):
    return round(value * 200) / 200


def draw_hold():
    counts, drivers = read_hold(SCHEMATIC)
    nets = sorted((n for n in counts if n != "VSS"),
                  key=lambda n: (0 if n.startswith("PC") else 1, -int(n[2:])))
    print(f"bh_hold: Ch {counts['VSS']} units, arrays {sum(counts[n] for n in nets)} units")

    # Size the channel for every net and place the units.
    order = ["VSS"] + nets
    channel = TRACK0 + (len(order) - 1) * TRACK_PITCH + 0.165 + PLATE_SPACE
    px = PLATE + channel
    nc, nr, grid = place(counts, px, PY)
    for c_ in range(nc + 2):
        for r in (0, nr + 1):
            grid[(c_, r)] = "DUMMY"
    for r in range(nr + 2):
        grid[(0, r)] = grid[(nc + 1, r)] = "DUMMY"
    column_nets = {col: [n for n in order if any(grid[(col, r)] == n for r in range(nr + 2))]
                   for col in range(nc + 2)}
    tracks = max(len(v) for v in column_nets.values())
    channel = TRACK0 + (tracks - 1) * TRACK_PITCH + 0.165 + PLATE_SPACE
    px = PLATE + channel
    print(f"bh_hold: grid {nc} x {nr} with a dummy ring, {tracks} tracks a channel, "
          f"{sum(1 for v in grid.values() if v == 'DUMMY')} dummies")

    # Report how far each bit's centroid lies from the centre of the array.
    for net in nets:
        cells = [p for p, n in grid.items() if n == net]
        dx = sum(p[0] - (nc + 1) / 2 for p in cells) / len(cells) * px
        dy = sum(p[1] - (nr + 1) / 2 for p in cells) / len(cells) * PY
        print(f"bh_hold: {net} {len(cells)} units, centroid off by ({dx:.2f}, {dy:.2f}) um")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bh_hold")
    c = Cell(layout, top)
    vhold, wires = db.Region(), db.Region()

    # Draw the units; each bottom plate reaches its track with a met3 finger.
    cx = lambda col: col * px + PLATE / 2
    cy = lambda row: row * PY + PLATE / 2
    track_x = lambda col, k: col * px + PLATE + TRACK0 + k * TRACK_PITCH
    span = {}
    for (col, row), net in grid.items():
        x, y = cx(col), cy(row)
        c.square("capm", x, y, CAP)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                via3(c, x + dx, y + dy)
        c.square("met3", x, y, PLATE)
        right = x + PLATE / 2
        if net == "DUMMY":
            # Short the dummy: its plate rises to the met4 that holds its top plate.
            c.box("met3", right - 0.1, y - FINGER / 2, right + 0.39, y + FINGER / 2)
            via3(c, right + 0.2, y)
            continue
        k = column_nets[col].index(net)
        tx = track_x(col, k)
        c.box("met3", right, y - FINGER / 2, tx + 0.165, y + FINGER / 2, wires)
        via2(c, tx, y)
        low, high = span.get((col, net), (y, y))
        span[(col, net)] = (min(low, y), max(high, y))

    # Draw VHOLD: one met4 strap a column over the live units, joined above the top row.
    bar_y = cy(nr) + PY / 2
    for col in range(1, nc + 1):
        live = [row for row in range(1, nr + 1) if grid[(col, row)] != "DUMMY"]
        c.box("met4", cx(col) - CAP / 2, cy(min(live)) - CAP / 2, cx(col) + CAP / 2, bar_y + 0.25,
              vhold)
        for row in range(1, min(live)):
            # Tie a bottom-row dummy to the ring below it.
            c.box("met4", cx(col) - CAP / 2, cy(0), cx(col) + PLATE / 2 + 0.4, cy(row) + CAP / 2)
    c.box("met4", cx(1) - CAP / 2, bar_y - 0.25, cx(nc) + CAP / 2, bar_y + 0.25, vhold)
    c.label("met4", "VHOLD", cx(nc // 2 + 1), bar_y)

    # Draw the dummy ring on met4.
    ring_right = cx(nc + 1) + PLATE / 2 + 0.4
    for row in (0, nr + 1):
        c.box("met4", cx(0) - CAP / 2, cy(row) - CAP / 2, ring_right, cy(row) + CAP / 2)
    for col in (0, nc + 1):
        c.box("met4", cx(col) - CAP / 2, cy(0) - CAP / 2, cx(col) + PLATE / 2 + 0.4,
              cy(nr + 1) + CAP / 2)

    # Draw the buses below the array, VSS on top.
    bus_top = cy(0) - PLATE / 2 - PLATE_SPACE - 0.1
    bus_y = {net: bus_top - BUS / 2 - k * BUS_PITCH for k, net in enumerate(order)}
    left_x = cx(0) - PLATE / 2 - 1.0
    right_x = ring_right + 1.0
    for net, y in bus_y.items():
        c.box("met3", left_x - 0.3, y - BUS / 2, right_x, y + BUS / 2, wires)

    # Run each track down from its highest unit to its bus.
    for (col, net), (low, high) in span.items():
        tx = track_x(col, column_nets[col].index(net))
        y = bus_y[net]
        c.box("met2", tx - TRACK / 2, y - 0.185, tx + TRACK / 2, high + 0.185,
              wires if net != "VSS" else None)
        via2(c, tx, y)

    # Tie the dummy ring to the VSS bus.
    c.box("met4", cx(0) - 0.3, bus_y["VSS"] - 0.3, cx(0) + 0.3, cy(0))
    via3(c, cx(0), bus_y["VSS"])

    # Draw the plate drivers below the jogs.
    jog_top = min(bus_y.values()) - 1.0
    levels = {d["plate"]: jog_top - k * JOG_PITCH for k, d in enumerate(drivers)}
    yt = min(levels.values()) - 2.0
    deepest = max(max(fingers(d["wp"])[1], fingers(d["wn"])[1], 2 * d["wi"]) for d in drivers)
    rail_top = yt - deepest - ENDCAP - 0.6
    rails = {"VSS": rail_top, "VDD": rail_top - 0.8, "VREFH": rail_top - 1.6}
    x = left_x + 1.2
    plates = {}
    for d in drivers:
        plate_x, x_end = driver(c, x, yt, d, rails)
        plates[d["plate"]] = plate_x
        x = x_end + NWELL_SPACE
    row_right = max(x, right_x)
    for net, y in rails.items():
        c.box("met2", left_x - 0.3, y - 0.25, row_right, y + 0.25)
        c.label("met2", net, left_x, y)

    # Link the VSS bus to the VSS rail at the left.
    c.box("met2", left_x - 0.14, rails["VSS"], left_x + 0.14, bus_y["VSS"] + 0.185)
    via2(c, left_x, bus_y["VSS"])

    # Bring each plate up to its bus: riser in a column, met1 jog, met2 up from the driver.
    taken = []
    for d in drivers:
        net = d["plate"]
        px_ = plates[net]
        level = levels[net]
        candidates = [cx(col) + dx for col in range(1, nc + 1) for dx in (0, -0.45, 0.45)]
        candidates += [px_] if any(abs(px_ - cx(col)) <= 0.5 for col in range(1, nc + 1)) else []
        candidates = sorted((v for v in candidates if v == px_ or abs(v - px_) >= 0.5),
                            key=lambda v: abs(v - px_))
        for rx in candidates:
            low, high = level, bus_y[net]
            clash = any(abs(rx - ox) < 0.45 and not (high < olow or low > ohigh)
                        for ox, olow, ohigh in taken)
            clash |= any(abs(rx - ox) < 0.45 and level < levels[on]
                         for on, ox in plates.items() if on != net)
            if not clash:
                break
        taken.append((rx, low - 0.3, high + 0.3))
        c.box("met2", rx - 0.14, level - 0.16, rx + 0.14, bus_y[net] + 0.185)
        via2(c, rx, bus_y[net])
        via1(c, rx, level)
        c.box("met1", min(rx, px_) - 0.145, level - JOG / 2, max(rx, px_) + 0.145, level + JOG / 2)
        via1(c, px_, level)
        c.box("met2", px_ - 0.14, yt - 0.37, px_ + 0.14, level + 0.16)

    # Check that no plate wire runs under VHOLD.
    assert (wires & vhold).is_empty(), "a plate wire runs under VHOLD"
    print("bh_hold: no plate wire under VHOLD")

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print(f"bh_hold: {bbox.width():.2f} x {bbox.height():.2f} um, "
          f"{bbox.width() * bbox.height():.0f} um2, written to {os.path.relpath(OUT, ROOT)}")


# read the switch

def read_bootsw(path):
    text = open(path).read().replace("\n+", " ")
    body = re.search(r"^\.subckt bh_bootsw ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    devices = []
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        assert words[0].upper().startswith("X"), f"element {words[0]} cannot be drawn"
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
        devices.append({"name": words[0], "nodes": words[1:words.index(model)], "model": model,
                        "w": float(sizes["w"]), "l": float(sizes["l"])})
    return body.group(1).split(), devices


# draw the switch: one row of devices between two met3 channels, the MIMs below

def draw_bootsw():
    ports, devices = read_bootsw(SWITCH)
    mims = [d for d in devices if "cap_mim" in d["model"]]
    mosfets = [d for d in devices if "cap_mim" not in d["model"]]
    wells = []
    for d in mosfets:
        if "pfet" in d["model"] and d["nodes"][3] not in wells:
            wells.append(d["nodes"][3])

    # Build the row: the first n-well, the thin NMOS between substrate taps, the thick NMOS,
    # then the other n-wells. Fold a device only above SWITCH_FINGER_MAX, because the models'
    # narrow-width terms made XMsw drawn as four 2.75 um fingers 8 % more resistive than the
    # schematic's single 11 um device.
    row = []
    def add(kind, gap, **item):
        row.append(dict(kind=kind, gap=gap, **item))
    def add_device(d, gap):
        count, w = fingers(d["w"], SWITCH_FINGER_MAX)
        hv = "g5v0d10v5" in d["model"]
        for k in range(count):
            add("mos", gap if k == 0 else (0.4 if hv else DIFF_SPACE), device=d, w=w, hv=hv,
                implant="psdm" if "pfet" in d["model"] else "nsdm")
    # A well that holds a thick-oxide PMOS is a high-voltage well: every device in it must be
    # thick oxide, and it gets the wider enclosures and its own hvi.
    def add_well(well, gap):
        members = [d for d in mosfets if "pfet" in d["model"] and d["nodes"][3] == well]
        hv = ["g5v0d10v5" in d["model"] for d in members]
        assert all(hv) or not any(hv), f"well {well} mixes thin and thick oxide"
        start = len(row)
        add("tap", HV_WELL_GAP if hv[0] and gap else gap, net=well, implant="nsdm")
        for d in members:
            add_device(d, 0.4 if hv[0] else DIFF_SPACE)
        groups.append((well, start, len(row), hv[0]))
    groups = []
    add_well(wells[0], 0)
    add("tap", HV_WELL_GAP if groups[0][3] else NWELL_ENC + NWELL_NDIFF + 0.1, net="VSS",
        implant="psdm")
    for d in mosfets:
        if "nfet_01v8" in d["model"]:
            add_device(d, DIFF_SPACE)
    add("tap", DIFF_SPACE, net="VSS", implant="psdm")
    for d in mosfets:
        if "nfet_g5v0d10v5" in d["model"]:
            add_device(d, HV_GAP)
    add("tap", HV_GAP, net="VSS", implant="psdm")
    for well in wells[1:]:
        add_well(well, NWELL_ENC + NWELL_NDIFF + 0.1)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bh_bootsw")
    c = Cell(layout, top)

    # Place the row from x = 0, its diffusions hanging from yt.
    yt = 0.0
    x = 0.0
    for item in row:
        item["x0"] = snap(x + item["gap"])
        if item["kind"] == "tap":
            item["x1"] = item["x0"] + TAP_W
            item["h"] = TAP_H
        else:
            sd = HV_SD if item["hv"] else SD
            item["x1"] = item["x0"] + 2 * sd + item["device"]["l"]
            item["h"] = item["w"]
        x = item["x1"]
    deepest = max(item["h"] for item in row)

    # Draw the implants, split halfway between neighbours.
    for k, item in enumerate(row):
        lo = item["x0"] - IMPLANT_ENC if k == 0 else (row[k - 1]["x1"] + item["x0"]) / 2
        hi = item["x1"] + IMPLANT_ENC if k == len(row) - 1 else (item["x1"] + row[k + 1]["x0"]) / 2
        c.box(item["implant"], snap(lo), yt - item["h"] - IMPLANT_ENC, snap(hi), yt + IMPLANT_ENC)

    # Draw the wells and the thick-oxide marks; join marks closer than their spacing.
    marks, boxes = [], []
    for well, start, end, hv_well in groups:
        items = row[start:end]
        enc = HV_NWELL_ENC if hv_well else NWELL_ENC
        box = (items[0]["x0"] - enc, yt - max(i["h"] for i in items) - enc,
               items[-1]["x1"] + enc, yt + enc)
        c.box("nwell", *box)
        boxes.append((box, hv_well))
        if hv_well:
            marks.append((box[0], box[1], box[2], max(box[3], yt + 0.9)))
    for (a, a_hv), (b, b_hv) in zip(boxes, boxes[1:]):
        if a_hv or b_hv:
            assert b[0] - a[2] >= HV_WELL_SPACE - 1e-9, "high-voltage well too close"
    hv = [i for i in row if i["kind"] == "mos" and i["hv"] and "nfet" in i["device"]["model"]]
    if hv:
        marks.append((hv[0]["x0"] - HVI_ENC, yt - max(i["h"] for i in hv) - HVI_ENC,
                      hv[-1]["x1"] + HVI_ENC, yt + 0.9))
    marks.sort()
    joined = [list(marks[0])] if marks else []
    for mark in marks[1:]:
        last = joined[-1]
        if mark[0] - last[2] < HVI_SPACE:
            joined[-1] = [min(last[0], mark[0]), min(last[1], mark[1]), max(last[2], mark[2]),
                          max(last[3], mark[3])]
        else:
            joined.append(list(mark))
    for mark in joined:
        c.box("hvi", *mark)

    # Draw the devices and taps; collect the terminals, gates above and columns below.
    upper, lower = [], []
    for item in row:
        if item["kind"] == "tap":
            tx = tap(c, item["x0"], yt)
            lower.append((tx, yt - TAP_H / 2, item["net"]))
            continue
        d = item["device"]
        m = mos(c, item["x0"], yt, item["w"], d["l"], HV_SD if item["hv"] else SD)
        c.square("mcon", m["gate"][0], m["gate"][1], 0.17)
        upper.append((m["gate"][0], m["gate"][1], d["nodes"][1]))
        for column, (bottom, top_) in zip((m["left"], m["right"]), m["tops"]):
            lower.append((column, (bottom + top_) / 2, None))
        lower[-2] = (lower[-2][0], lower[-2][1], d["nodes"][0])
        lower[-1] = (lower[-1][0], lower[-1][1], d["nodes"][2])

    # Lay the channel tracks, the nets both channels need first.
    up_nets = sorted({n for _, _, n in upper})
    low_nets = sorted({n for _, _, n in lower} | {n for m in mims for n in m["nodes"]})
    both = [n for n in up_nets if n in low_nets]
    up_order = both + [n for n in up_nets if n not in both]
    # Keep the nets of the MIM bottom plates lowest, so that their stubs cross no other stub.
    bottoms = sorted({m["nodes"][1] for m in mims})
    low_order = [n for n in both if n not in bottoms]
    low_order += [n for n in low_nets if n not in low_order and n not in bottoms] + bottoms
    up_base = yt + 1.5
    low_base = yt - deepest - ENDCAP - 0.8
    up_y = {n: up_base + k * CH_PITCH for k, n in enumerate(up_order)}
    low_y = {n: low_base - k * CH_PITCH for k, n in enumerate(low_order)}
    extent = {}
    def reach(key, x_):
        lo, hi = extent.get(key, (x_, x_))
        extent[key] = (min(lo, x_), max(hi, x_))

    # Run a met2 stub from each terminal to its track.
    for gx, gy, net in upper:
        via1(c, gx, gy)
        c.box("met2", gx - 0.14, gy - 0.16, gx + 0.14, up_y[net] + 0.185)
        via2(c, gx, up_y[net])
        reach(("up", net), gx)
    stubs = []
    for sx, sy, net in lower:
        via1(c, sx, sy)
        c.box("met2", sx - 0.14, low_y[net] - 0.185, sx + 0.14, sy + 0.16)
        via2(c, sx, low_y[net])
        reach(("low", net), sx)
        stubs.append((sx, low_y[net] - 0.4, sy + 0.4, net))

    # Link each net of both channels at the end of the row nearer its terminals.
    left = row[0]["x0"] - NWELL_ENC - 0.8
    right = row[-1]["x1"] + NWELL_ENC + 0.8
    middle = (left + right) / 2
    sides = {"left": [], "right": []}
    for net in both:
        xs = [t[0] for t in upper + lower if t[2] == net]
        sides["right" if sum(xs) / len(xs) > middle else "left"].append(net)
    for side, nets in sides.items():
        for k, net in enumerate(nets):
            lx = left - k * 0.6 if side == "left" else right + k * 0.6
            c.box("met2", lx - 0.14, low_y[net] - 0.185, lx + 0.14, up_y[net] + 0.185)
            stubs.append((lx, low_y[net] - 0.4, up_y[net] + 0.4, net))
            via2(c, lx, low_y[net])
            via2(c, lx, up_y[net])
            reach(("up", net), lx)
            reach(("low", net), lx)

    # Place the MIMs below the lower channel, ordered by where their top plates' nets run.
    def nearest(spots, net):
        lo, hi = extent.get(("low", net), (middle, middle))
        return sorted(spots, key=lambda x_: max(lo - x_, x_ - hi, 0))
    mim_top = min(low_y.values()) - 0.2 - PLATE_SPACE
    mx = left - max(len(sides["left"]) - 1, 0) * 0.6
    for m in sorted(mims, key=lambda m: sum(extent.get(("low", m["nodes"][0]), (middle, middle)))):
        w, l = m["w"], m["l"]
        tab = 1.0
        cx0, cy1 = mx + 0.14, mim_top - tab
        c.box("capm", cx0, cy1 - l, cx0 + w, cy1)
        c.box("met3", mx, cy1 - l - 0.14, cx0 + w + 0.14, mim_top)
        c.box("met4", cx0, cy1 - l, cx0 + w, cy1)
        count_x = int((w - 0.48) // 0.8) + 1          # capm.4: 0.14 around each via3
        count_y = int((l - 0.48) // 0.8) + 1
        for i in range(count_x):
            for j in range(count_y):
                vx = cx0 + w / 2 + (i - (count_x - 1) / 2) * 0.8
                vy = cy1 - l / 2 + (j - (count_y - 1) / 2) * 0.8
                via3(c, snap(vx), snap(vy))
        top_net, bottom_net = m["nodes"]
        # Bring the top plate up on met4 to its track.
        sx = nearest([snap(cx0 + 0.5), snap(cx0 + w - 0.5)], top_net)[0]
        c.box("met4", sx - 0.3, cy1 - 0.5, sx + 0.3, low_y[top_net] + 0.3)
        via3(c, sx, low_y[top_net])
        reach(("low", top_net), sx)
        # Bring the bottom plate up on a met2 stub that misses every other stub.
        by = mim_top - 0.5
        clear = lambda x_: not any(abs(x_ - ox) < STUB_PITCH and by - 0.4 <= ohi
                                   and low_y[bottom_net] + 0.4 >= olo
                                   for ox, olo, ohi, onet in stubs)
        spots = [snap(cx0 + w - 0.2 - k * 0.05) for k in range(int((w - 0.1) / 0.05))]
        bx = next(x_ for x_ in nearest(spots, bottom_net) if clear(x_))
        c.box("met2", bx - 0.14, by - 0.185, bx + 0.14, low_y[bottom_net] + 0.185)
        via2(c, bx, by)
        via2(c, bx, low_y[bottom_net])
        reach(("low", bottom_net), bx)
        stubs.append((bx, by - 0.4, low_y[bottom_net] + 0.4, bottom_net))
        mx = cx0 + w + 0.14 + PLATE_SPACE

    # Draw the tracks and label the ports.
    labelled = set()
    for (side, net), (lo, hi) in extent.items():
        y = (up_y if side == "up" else low_y)[net]
        c.box("met3", snap(lo - 0.3), y - 0.2, snap(hi + 0.3), y + 0.2)
        if net in ports and net not in labelled:
            c.label("met3", net, snap(lo), y)
            labelled.add(net)
    assert labelled == set(ports), set(ports) - labelled

    os.makedirs(os.path.dirname(SWITCH_OUT), exist_ok=True)
    layout.write(SWITCH_OUT)
    bbox = top.dbbox()
    print(f"bh_bootsw: {len(mosfets)} transistors, {len(mims)} MIMs, {bbox.width():.2f} x "
          f"{bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2, written to "
          f"{os.path.relpath(SWITCH_OUT, ROOT)}")


def main():
    draw_hold()
    draw_bootsw()


if __name__ == "__main__":
    sys.exit(main())
