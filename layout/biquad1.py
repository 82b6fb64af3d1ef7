# ----------------------------------------------------------------------------
# biquad1.py    Biquad 1 core drawn with the SG13G2 PCells
# ----------------------------------------------------------------------------
# Run by make layout in one KLayout process:
#   klayout -zz -r layout/biquad1.py -rd netlist_file=NETLIST -rd gds_file=GDS
# Every device and capacitor comes from the netlist that LVS compares against,
# so sizes and counts follow the schematic. Errors raise RuntimeError, since
# KLayout exits 0 on SystemExit.

import re
from collections import defaultdict

import pya

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")


def read_subcircuits(path):
    text = open(path).read().replace("\n+", " ")
    subcircuits, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits[words[1].lower()] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            current["lines"].append(words)
    return subcircuits


def um(text):
    value = text.lower().rstrip("m")
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def flatten(subcircuits, name, path="", nets=None):
    nets = nets or {}
    found = []
    for words in subcircuits[name]["lines"]:
        params = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
        plain = [w.lower() for w in words if "=" not in w]
        instance, nodes, model = plain[0], plain[1:-1], plain[-1]
        local = [nets.get(node, path + node) for node in nodes]
        if model in DEVICES:
            found.append({"name": path + instance, "model": model, "nets": local, "params": params})
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], local))
            found += flatten(subcircuits, model, path + instance + "/", inner)
    return found


# ----------------------------------------------------------------------------
# Layout setup
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("biquad1")

METAL1, METAL2, METAL3, METAL4, METAL5 = (layout.layer(n, 0) for n in (8, 10, 30, 50, 67))
TOPMETAL1, GATPOLY, CONT, NWELL = (layout.layer(n, 0) for n in (126, 5, 6, 31))
METAL4_PIN, METAL4_TEXT = layout.layer(50, 2), layout.layer(50, 25)
NBULAY = layout.layer(32, 0)

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        # KLayout draws nothing where a PCell fails, and goes on
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} drew nothing")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1), x, y)
    if (bottom, top_layer) == ("Metal1", "Metal3"):
        # the stack's own Metal2 pad is under the minimum area (M2.d)
        box(METAL2, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def shapes_of(cell, layer_number):
    index = layout.find_layer(layer_number, 0)
    return [shape.dbbox() for shape in cell.shapes(index).each()] if index is not None else []


# ----------------------------------------------------------------------------
# Floorplan constants (um)
# ----------------------------------------------------------------------------

ELEMENT_GAP   = 3.0     # between device elements
LANE          = 0.6     # pitch of the Metal3 lanes
WIRE          = 0.24    # Metal3 lane width
Y_DRAIN       = -0.8    # Metal2 bar of the drain strips
Y_SOURCE      = -1.6    # Metal2 bar of the source strips
TRACK_PITCH   = 0.8     # Metal4 channel tracks
TRACK_WIDTH   = 0.3
UNIT_PITCH    = 30.0    # capacitor rows and columns
ROWS          = 6       # unit rows of a slot tile
REGION_GAP    = 12.0

# Every terminal becomes a Metal3 lane up to its net's Metal4 track (device
# row) or a Metal5 lead down to it (capacitor tiles).
lanes = []   # (net, x, y_start)
leads = []   # (net, x, y_start)

# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------


def mos_element(x, kind, width, length, fingers, drain, gate, source, body):
    """A tap, the device, its strap bars and lanes. Returns the next free x."""
    tap = pcell("ntap1" if kind == "pmos" else "ptap1", w="1u", l="1u")
    place(tap, x, 0)
    via("Metal1", "Metal3", x + 0.5, 0.5)
    lanes.append((body, x + 0.5, 0.5))

    device = pcell(kind, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    origin = x + 2.6
    place(device, origin, 0)
    strips = sorted({round(b.center().x, 3) for b in shapes_of(device, 8)})
    gates = sorted({(b.left, b.right) for b in shapes_of(device, 5)})
    active = max(shapes_of(device, 1), key=lambda b: b.area())
    finger = active.height()
    right = origin + active.right

    # source and drain strips down to their bars
    source_lane, drain_lane, gate_lane = x + 2.0, right + LANE, right + 2 * LANE
    for index, strip in enumerate(strips):
        sx = origin + strip
        y = Y_SOURCE if index % 2 == 0 else Y_DRAIN
        box(METAL1, sx - 0.08, y, sx + 0.08, 0.1)
        via("Metal1", "Metal2", sx, y)
    even, odd = strips[0::2], strips[1::2]
    box(METAL2, source_lane - 0.145, Y_SOURCE - 0.15, origin + even[-1] + 0.145, Y_SOURCE + 0.15)
    box(METAL2, origin + odd[0] - 0.145, Y_DRAIN - 0.15, drain_lane + 0.145, Y_DRAIN + 0.15)
    via("Metal2", "Metal3", source_lane, Y_SOURCE)
    via("Metal2", "Metal3", drain_lane, Y_DRAIN)
    lanes.append((source, source_lane, Y_SOURCE))
    lanes.append((drain, drain_lane, Y_DRAIN))

    # gate bar across the poly ends, contacted at every gate
    y_gate = finger + 0.38
    box(GATPOLY, origin + gates[0][0] - 0.1, finger + 0.1, origin + gates[-1][1] + 0.1, finger + 0.58)
    for left, gate_right in gates:
        cx = origin + (left + gate_right) / 2
        box(CONT, cx - 0.08, y_gate - 0.08, cx + 0.08, y_gate + 0.08)
    box(METAL1, origin + (gates[0][0] + gates[0][1]) / 2 - 0.13, y_gate - 0.13, gate_lane + 0.145, y_gate + 0.13)
    via("Metal1", "Metal3", gate_lane, y_gate)
    lanes.append((gate, gate_lane, y_gate))

    if kind == "pmos":
        well_top = max(1.3, finger + 0.31)
        box(NWELL, x - 0.3, -0.31, right + 0.35, well_top)
        # The deck grows buried layer 1 um inside wells over 3 um wide.
        # Raising the tap's own over the tap column keeps the union free of
        # slivers (NBL.a) and away from the device, which over buried layer
        # would extract as a pnpMPA.
        if well_top + 0.31 > 3.0:
            box(NBULAY, x - 0.24, -0.24, x + 1.24, well_top - 1.0)
    return gate_lane + 0.3 + ELEMENT_GAP, finger


def kind_of(device):
    return "pmos" if device["model"].endswith("pmos") else "nmos"


def fingers_per_piece(device, most):
    """Fingers of each piece, so that no transistor lies over 20 um from its
    tap (LU.a, LU.b)."""
    fingers, length = int(device["params"].get("ng", "1")), um(device["params"]["l"])
    fitting = [n for n in range(1, min(fingers, most) + 1) if fingers % n == 0 and n * (length + 0.6) <= 16]
    return max(fitting or [1])


def draw_piece(x, device, fingers):
    p = device["params"]
    drain, gate, source, body = device["nets"]
    width = um(p["w"]) * fingers / int(p.get("ng", "1"))
    return mos_element(x, kind_of(device), width, um(p["l"]), fingers, drain, gate, source, body)[0]


def draw_device(x, device):
    fingers = fingers_per_piece(device, 99)
    for _ in range(int(device["params"].get("ng", "1")) // fingers):
        x = draw_piece(x, device, fingers)
    return x


def draw_pair(x, first, second):
    """Two matched devices interdigitated in ABBA order."""
    fingers = fingers_per_piece(first, 2)
    pieces = int(first["params"].get("ng", "1")) // fingers
    for device in ([first, second, second, first] * pieces)[:2 * pieces]:
        x = draw_piece(x, device, fingers)
    return x


# ----------------------------------------------------------------------------
# Capacitor tiles
# ----------------------------------------------------------------------------


def cap_column(x, y0, units, plates, pitch=UNIT_PITCH):
    """A column of units from y0 upwards. units holds sizes or None for a
    dummy; plates is (top-plate net, bottom-plate net) of the real units."""
    real = [i for i, size in enumerate(units) if size]
    for i, size in enumerate(units):
        y = y0 + i * pitch
        side = size or 25.77
        place(pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u"), x, y)
        if not size:
            # dummy with its plates shorted
            box(METAL5, x + 14, y + side, x + 20, y + side + 2.2)
            box(TOPMETAL1, x + 15.5, y + side - 1, x + 18.5, y + side + 1.5)
            via("Metal5", "TopMetal1", x + 17, y + side + 1.5)
    for lower, upper in zip(real, real[1:]):
        y_low = y0 + lower * pitch + units[lower]
        y_high = y0 + upper * pitch
        box(METAL5, x + 0.5, y_low, x + 4, y_high)
        box(TOPMETAL1, x + 7, y_low - 1, x + 11, y_high + 1)
    if real:
        first = y0 + real[0] * pitch
        top_net, bottom_net = plates
        box(TOPMETAL1, x + 7, first - 3.5, x + 11, first + 1)
        via("Metal5", "TopMetal1", x + 9, first - 2.5)
        leads.append((bottom_net, x + 2, first))
        leads.append((top_net, x + 9, first - 2.2))


def split(count, columns):
    """Units per column, as even as possible."""
    base, extra = divmod(count, columns)
    return [base + (i < extra) for i in range(columns)]


def centroid_order(first, second, columns):
    """Column order of two capacitors, each split into p and n sides."""
    if columns == 1:
        return [(first, "p"), (second, "n"), (second, "p"), (first, "n")]
    block = [(first, "p"), (second, "n"), (first, "n"), (second, "p"),
             (second, "p"), (first, "n"), (second, "n"), (first, "p")]
    return block * (columns // 2)


def slot_tile(x, y0, caps):
    """caps maps (letter, side) to (sizes, (top net, bottom net))."""
    start = x
    dummy = [None] * ROWS
    cap_column(x, y0, dummy, None)
    x += UNIT_PITCH
    for first, second in (("B", "D"), ("A", "U")):
        largest = max(len(caps[(letter, side)][0]) for letter in (first, second) for side in "pn")
        columns = 1 if largest <= 2 else 2 * -(-largest // (2 * ROWS))
        used = defaultdict(int)
        for letter, side in centroid_order(first, second, columns):
            sizes, plates = caps[(letter, side)]
            counts = split(len(sizes), columns)
            take = counts[used[(letter, side)]]
            begin = sum(counts[:used[(letter, side)]])
            used[(letter, side)] += 1
            units = sizes[begin:begin + take]
            cap_column(x, y0, units + [None] * (ROWS - len(units)), plates)
            x += UNIT_PITCH
        cap_column(x, y0, dummy, None)
        x += UNIT_PITCH
    for letter in "JF":
        for side in "pn":
            sizes, plates = caps[(letter, side)]
            cap_column(x, y0, sizes + [None] * (ROWS - len(sizes)), plates)
            x += UNIT_PITCH
    cap_column(x, y0, dummy, None)
    return x + UNIT_PITCH - start


# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------

netlist = read_subcircuits(netlist_file)
devices = flatten(netlist, "biquad1")
ports = netlist["biquad1"]["ports"]

regions = [("a", "xcore/xdota/", "xcore/xdcmfb/"), ("b", "xcore/xbota/", "xcore/xbcmfb/"),
           ("rs", "xcore/x",), ("s0", "xs0/"), ("s1", "xs1/"), ("s2", "xs2/"), ("s3", "xs3/")]


def region_of(name):
    for region, *prefixes in regions:
        if any(name.startswith(p) for p in prefixes):
            return region


by_region = defaultdict(list)
for device in devices:
    by_region[region_of(device["name"])].append(device)

# Pairs drawn interdigitated in two-finger pieces, in ABBA order
OTA_ROW = [("xm0",), ("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"),
           ("xm7", "xm8"), ("xm9", "xm10"), ("xm11", "xm12")]

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

# A net used in one region takes a track that other regions reuse; a net
# that crosses regions has a track of its own. The two nets of a
# differential pair lie side by side between two grounded shield tracks, so
# both see the same neighbours over the whole channel.


def partner(net, nets):
    head, _, last = net.rpartition("/")
    for i, letter in enumerate(last):
        if letter == "p":
            other = head + ("/" if head else "") + last[:i] + "n" + last[i + 1:]
            if other in nets:
                return other


def stack(nets):
    """Track order of some nets: shielded pairs first, then the others."""
    pairs, singles, seen = [], [], set()
    for net in nets:
        if net in seen:
            continue
        other = partner(net, nets)
        if other and other not in seen:
            pairs.append((net, other))
            seen.update((net, other))
        elif not any(partner(n, {net}) == net for n in nets if n != net):
            singles.append(net)
            seen.add(net)
    order = []
    for pair in pairs:
        order += [None, *pair]
    return order + [None] * bool(pairs) + singles


net_regions = defaultdict(set)
for device in devices:
    for net in device["nets"]:
        net_regions[net].add(region_of(device["name"]))
shared = sorted((n for n in net_regions if len(net_regions[n]) > 1),
                key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))
shared_order = stack(shared)
track = {net: i for i, net in enumerate(shared_order) if net}
shields = {i for i, net in enumerate(shared_order) if not net}
local_shields = defaultdict(list)
local_count = 0
for region, *_ in regions:
    local = stack(sorted(n for n in net_regions if n not in track and net_regions[n] == {region}))
    for i, net in enumerate(local):
        if net:
            track[net] = len(shared_order) + i
        else:
            local_shields[region].append(len(shared_order) + i)
    local_count = max(local_count, len(local))
tracks = len(shared_order) + local_count

finger_top = max(um(d["params"]["w"]) / int(d["params"].get("ng", "1")) for d in devices if d["model"] != "cap_cmim")
Y_CHANNEL = finger_top + 3.0
Y_TILE = Y_CHANNEL + tracks * TRACK_PITCH + 6.0


def track_y(net):
    return Y_CHANNEL + track[net] * TRACK_PITCH


# ----------------------------------------------------------------------------
# Regions: device row below the channel, capacitors above
# ----------------------------------------------------------------------------

x = 0.0
spans = {}
for region, *prefixes in regions:
    start = x
    mos = [d for d in by_region[region] if d["model"] != "cap_cmim"]
    caps = [d for d in by_region[region] if d["model"] == "cap_cmim"]

    if region in ("a", "b"):
        ota = {d["name"].split("/")[-1]: d for d in mos if d["name"].startswith(prefixes[0])}
        for group in OTA_ROW:
            x = draw_device(x, ota[group[0]]) if len(group) == 1 else draw_pair(x, *(ota[name] for name in group))
        for device in mos:
            if not device["name"].startswith(prefixes[0]):
                x = draw_device(x, device)
    else:
        for device in mos:
            x = draw_device(x, device)
    row_end = x

    tile = start
    if region in ("a", "b"):
        # A MIM over 75 um square breaks MIM.g, so the OTA loads are drawn
        # as four quarters in parallel.
        for device in caps:
            side = um(device["params"]["w"])
            split_by = 2 if side > 75 else 1
            piece = round(side / split_by, 3)
            for _ in range(split_by):
                cap_column(tile, Y_TILE, [piece] * split_by, tuple(device["nets"]), piece + 4.0)
                tile += piece + 4.0
    elif caps:
        grouped = {}
        for device in caps:
            name = device["name"].split("/")[-1]
            entry = grouped.setdefault((name[1].upper(), name[2]), ([], tuple(device["nets"])))
            entry[0].append(um(device["params"]["w"]))
        for sizes, _ in grouped.values():
            sizes.sort(reverse=True)
        tile += slot_tile(tile, Y_TILE, grouped)
    spans[region] = (start, max(row_end, tile))
    x = max(row_end, tile) + REGION_GAP

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

reach = defaultdict(list)
for net, lx, y in lanes:
    ty = track_y(net)
    box(METAL3, lx - WIRE / 2, y, lx + WIRE / 2, ty + 0.1)
    via("Metal3", "Metal4", lx, ty)
    reach[net].append(lx)
for net, lx, y in leads:
    ty = track_y(net)
    box(METAL5, lx - 1.5, ty - 0.1, lx + 1.5, y + 0.5)
    via("Metal4", "Metal5", lx, ty)
    reach[net].append(lx)
# Shields are tied to vss by a Metal5 strap: the shared ones at the start of
# the channel, each region's own in the gap before it.
def shield_group(indices, left, right):
    for index in indices:
        ty = Y_CHANNEL + index * TRACK_PITCH
        box(METAL4, left - 0.3, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
        via("Metal4", "Metal5", left, ty)
    via("Metal4", "Metal5", left, track_y("vss"))
    strap = [Y_CHANNEL + i * TRACK_PITCH for i in indices] + [track_y("vss")]
    box(METAL5, left - 1.5, min(strap) - 0.1, left + 1.5, max(strap) + 0.1)
    reach["vss"].append(left)


shield_group(sorted(shields), -3.0, x)
for region, indices in local_shields.items():
    start, end = spans[region]
    shield_group(indices, start - REGION_GAP / 2, end)

for net, xs in reach.items():
    ty = track_y(net)
    box(METAL4, min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for net in ports:
    if net not in reach:
        raise RuntimeError(f"port {net} reaches no device")
    px, py = min(reach[net]) - 0.3, track_y(net)
    box(METAL4_PIN, px, py - TRACK_WIDTH / 2, px + 0.6, py + TRACK_WIDTH / 2)
    top.shapes(METAL4_TEXT).insert(pya.DText(net, pya.DTrans(px + 0.3, py)))

layout.write(gds_file)
print(f"biquad1: {len(devices)} devices, {tracks} tracks, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
