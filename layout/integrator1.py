#!/usr/bin/env python3
"""Magic commands that draw integrator1 and write integrator1.gds (make layout runs them)."""

GRID = 0.005
commands = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    commands.append(f"box {x1}um {y1}um {x2}um {y2}um\npaint {layer}")


def around(layer, x, y, half_width, half_height):
    x, y = snap(x), snap(y)
    rect(layer, x - half_width, y - half_height, x + half_width, y + half_height)


ports = []


def port(name, layer, x1, y1, x2, y2):
    ports.append(name)
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    commands.append(f"box {x1}um {y1}um {x2}um {y2}um\nlabel {name} c {layer}\nport make {len(ports)}")


# via stacks

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}


def stack(x, y, low, high, pad_width=0.3, pad_height=0.5):
    """Vias from metal<low> up to metal<high>, with a pad on every metal between."""
    for level in range(low, high + 1):
        width, height = (pad_width, pad_height) if level < 5 else (0.4, 0.5)
        around(METALS[level - 1], x, y, width / 2, height / 2)
    for level in range(low, high):
        around(VIAS[level], x, y, VIA, VIA)


# schematic devices: name, finger width, length, fingers, drain, gate, source

PMOS = [
    ("xmaz_pd", 0.6, 0.45, 1, "sum", "ph1a", "sum"),
    ("xmaz_p", 1.2, 0.45, 1, "sum", "ph1a_b", "az"),
    ("xmci_pd", 0.6, 0.45, 1, "plate", "phci", "plate"),
    ("xmci_p", 1.2, 0.45, 1, "plate", "phci_b", "fb"),
    ("xm2", 4.0, 0.5, 5, "fold_r", "sum", "tail"),
    ("xm1", 4.0, 0.5, 5, "fold_l", "vcm", "tail"),
    ("xmt", 4.0, 2.0, 6, "tail", "ibias", "VDDA"),
    ("xmb0", 4.0, 2.0, 1, "ibias", "ibias", "VDDA"),
    ("xm11", 4.0, 2.0, 1, "top_l", "ibias", "VDDA"),
    ("xm12", 4.0, 2.0, 1, "top_r", "ibias", "VDDA"),
    ("xmb1", 1.0, 2.0, 1, "vbnc", "ibias", "VDDA"),
    ("xm9", 4.0, 1.0, 1, "mirror", "vbpc", "top_l"),
    ("xm10", 4.0, 1.0, 1, "out", "vbpc", "top_r"),
    ("xmb4", 0.5, 8.0, 1, "vbpc", "vbpc", "VDDA"),
    ("xmsv_v", 0.5, 0.45, 1, "bot_v", "pv_vb", "VDDA"),
]

NMOS = [
    ("xmaz_nd", 0.3, 0.45, 1, "sum", "ph1a_b", "sum"),
    ("xmaz_n", 0.6, 0.45, 1, "sum", "ph1a", "az"),
    ("xmci_nd", 0.3, 0.45, 1, "plate", "phci_b", "plate"),
    ("xmci_n", 0.6, 0.45, 1, "plate", "phci", "fb"),
    ("xm7", 4.0, 1.0, 1, "mirror", "vbnc", "fold_l"),
    ("xm8", 4.0, 1.0, 1, "out", "vbnc", "fold_r"),
    ("xm5", 4.0, 2.0, 1, "fold_l", "mirror", "VSS"),
    ("xm6", 4.0, 2.0, 1, "fold_r", "mirror", "VSS"),
    ("xmb2", 0.3, 12.0, 1, "vbnc", "vbnc", "VSS"),
    ("xmb3", 0.3, 12.0, 1, "vbpc", "vbnc", "VSS"),
    ("xmsa_r", 1.0, 0.45, 1, "bot_a", "pa_r", "vbe_r"),
    ("xmsa_l", 1.0, 0.45, 1, "bot_a", "pa_l", "vbe_l"),
    ("xmsb_r", 1.0, 0.45, 1, "bot_b", "pb_r", "vbe_r"),
    ("xmsb_l", 1.0, 0.45, 1, "bot_b", "pb_l", "vbe_l"),
    ("xmsc_l", 0.5, 0.45, 1, "bot_c", "pc_l", "vbe_l"),
    ("xmsc_g", 0.5, 0.45, 1, "bot_c", "pc_g", "VSS"),
    ("xmsv_g", 0.5, 0.45, 1, "bot_v", "pv_g", "VSS"),
]

# routing channels, one metal3 track a net, listed from the top
CHANNEL_P = ["VDDA", "ibias", "top_l", "top_r", "vbpc", "pv_vb", "bot_v", "tail", "vcm", "sum", "fold_l",
             "fold_r", "mirror", "out", "vbnc", "az", "ph1a", "ph1a_b", "plate", "fb", "phci", "phci_b"]
CHANNEL_N = ["out", "mirror", "fold_l", "fold_r", "vbnc", "vbpc", "sum", "az", "ph1a", "ph1a_b", "plate", "fb",
             "phci", "phci_b", "bot_v", "pv_g", "bot_c", "pc_l", "pc_g", "bot_b", "pb_r", "pb_l", "bot_a",
             "pa_r", "pa_l", "vbe_r", "vbe_l", "VSS"]
PORTS = ["VDDA", "VSS", "vbe_l", "vbe_r", "vcm", "ibias", "ph1a", "ph1a_b", "phci", "phci_b", "pa_r", "pa_l",
         "pb_r", "pb_l", "pc_l", "pc_g", "pv_vb", "pv_g", "out", "fb", "az"]

TRACK_PITCH = 0.6
TRACK_HALF = 0.15
PAST = 0.2  # a line that ends on a track runs this far past its middle, for the endcap of the via
VIA = 0.105
OUTER_DIFF = 0.34
INNER_DIFF = 0.38
DEVICE_GAP = 1.2
ROW_X0 = 24.0

# vertical lines left of the rows: the array's nets, then the nets that both channels carry
TRUNKS = ["bot_a", "bot_b", "bot_c", "plate", "VSS", "sum"]
TRUNK_X = {net: ROW_X0 - 2.5 - 0.9 * index for index, net in enumerate(TRUNKS)}
SHARED = [net for net in CHANNEL_P if net in CHANNEL_N and net not in TRUNKS + ["bot_v"]]
CONNECTOR_X = {net: TRUNK_X["sum"] - 2.0 - 0.9 * index for index, net in enumerate(SHARED)}

track_y = {}
reach = {}  # x extent that each channel track must cover


def to_track(layer, channel, net, x, half, start_y, via):
    """A vertical line from start_y to the track of net, with its via there."""
    y = track_y[channel][net]
    rect(layer, x - half, start_y, x + half, y + (PAST if y > start_y else -PAST))
    around(via, x, y, VIA, VIA)
    low, high = reach.get((channel, net), (x, x))
    reach[(channel, net)] = (min(low, x), max(high, x))


# transistor rows


def device_width(length, fingers):
    return 2 * OUTER_DIFF + fingers * length + (fingers - 1) * INNER_DIFF


def mos(kind, x0, far, width, length, fingers, drain, gate, source, rail_y):
    """One device. Its far side, common to the row, holds the drain and source stacks; the gates are contacted on the channel side."""
    toward = -1 if kind == "p" else 1  # pmos sits above its channel
    near = far + toward * width
    diff, fet, contact = ("hvpdiff", "hvpmos", "hvpdiffc") if kind == "p" else ("hvndiff", "hvnmos", "hvndiffc")
    total = device_width(length, fingers)
    rect(diff, x0, near, x0 + total, far)
    gate_x = [x0 + OUTER_DIFF + finger * (length + INNER_DIFF) for finger in range(fingers)]
    stripes = [gate_x[0] - 0.19] + [left + length + 0.19 for left in gate_x]

    for left in gate_x:
        middle = left + length / 2
        pad = max(length - 0.07, 0.43) / 2  # metal1 area
        rect(fet, left, near, left + length, far)
        rect("poly", left, near + toward * 0.37, left + length, far - toward * 0.18)
        rect("polycont", left + 0.11, near + toward * 0.14, left + length - 0.11, near + toward * 0.30)
        rect("metal1", middle - pad, near + toward * 0.115, middle + pad, near + toward * 0.325)
        rect("via1", middle - 0.1, near + toward * 0.12, middle + 0.1, near + toward * 0.32)
        to_track("metal2", kind, gate, middle, 0.15, near + toward * 0.075, "via2")

    stack_y = far - toward * 0.55
    for index, x in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        rect(contact, x - 0.08, near - toward * 0.07, x + 0.08, far + toward * 0.07)
        if net in ("VDDA", "VSS"):
            rect("metal1", x - 0.15, near - toward * 0.07, x + 0.15, rail_y)
            continue
        rect("metal1", x - 0.15, near - toward * 0.07, x + 0.15, stack_y - toward * 0.2)
        stack(x, stack_y, 1, 4)
        to_track("metal4", kind, net, x, 0.15, stack_y, "via3")
    return total


# vertical plan, from the bottom
PTAP_Y = 0.6
N_FAR = PTAP_Y + 1.3
N_NEAR = N_FAR + max(width for _, width, *_ in NMOS)
CHANNEL_N_BOTTOM = N_NEAR + 1.1
track_y["n"] = {net: CHANNEL_N_BOTTOM + TRACK_PITCH * (len(CHANNEL_N) - 1 - index) for index, net in enumerate(CHANNEL_N)}
CHANNEL_P_BOTTOM = CHANNEL_N_BOTTOM + TRACK_PITCH * len(CHANNEL_N) + 0.6
track_y["p"] = {net: CHANNEL_P_BOTTOM + TRACK_PITCH * (len(CHANNEL_P) - 1 - index) for index, net in enumerate(CHANNEL_P)}
P_NEAR = CHANNEL_P_BOTTOM + TRACK_PITCH * len(CHANNEL_P) + 0.5
P_FAR = P_NEAR + max(width for _, width, *_ in PMOS)
NTAP_Y = P_FAR + 1.3


def row(kind, devices, far, rail_y):
    x = ROW_X0
    for name, width, length, fingers, drain, gate, source in devices:
        x += mos(kind, x, far, width, length, fingers, drain, gate, source, rail_y) + DEVICE_GAP
    return x - DEVICE_GAP


P_END = row("p", PMOS, P_FAR, NTAP_Y)
N_END = row("n", NMOS, N_FAR, PTAP_Y)

# well taps along the far sides, tied to their rail tracks at the left end
TAP_X0 = ROW_X0 - 1.2
rect("hvnsubdiff", TAP_X0, NTAP_Y - 0.2, P_END + 0.6, NTAP_Y + 0.2)
rect("hvnsubdiffcont", TAP_X0 + 0.07, NTAP_Y - 0.08, P_END + 0.53, NTAP_Y + 0.08)
rect("metal1", TAP_X0, NTAP_Y - 0.15, P_END + 0.6, NTAP_Y + 0.15)
rect("nwell", TAP_X0 - 0.62, P_NEAR - 0.62, P_END + 0.6 + 0.62, NTAP_Y + 0.2 + 0.62)
rect("hvpsubdiff", TAP_X0, PTAP_Y - 0.2, N_END + 0.6, PTAP_Y + 0.2)
rect("hvpsubdiffcont", TAP_X0 + 0.07, PTAP_Y - 0.08, N_END + 0.53, PTAP_Y + 0.08)
rect("metal1", TAP_X0, PTAP_Y - 0.15, N_END + 0.6, PTAP_Y + 0.15)
for channel, net, tap_y in (("p", "VDDA", NTAP_Y), ("n", "VSS", PTAP_Y)):
    stack(TAP_X0 + 0.3, tap_y, 1, 4)
    to_track("metal4", channel, net, TAP_X0 + 0.3, 0.15, tap_y, "via3")

# capacitor array: 15 x 15 units inside a ring of dummies, point symmetric about the middle unit
# a unit is placed by the lower left corner of its mim, so that every edge stays on the grid

PITCH = 3.3
MIM = 1.775
PLATE = 0.6  # metal5 beyond the mim
INSET = 0.1  # mim beyond its contact
STRIP = (0.06, 1.715)  # metal6 across a unit
MIDDLE = 0.885
MARGIN = 1.0
SIDE = 15
CENTRE = SIDE // 2
GROUPS = {"a": ("bot_a", 80), "b": ("bot_b", 80), "c": ("bot_c", 10), "i": ("plate", 40)}
OFFSET = {"a": -1.1, "b": -0.55, "c": 0.0, "v": 0.55, "i": 1.1}

# spare corners of the square hold dummies too
spares = {(0, 0), (0, 1), (1, 0), (0, SIDE - 1), (0, SIDE - 2), (1, SIDE - 1), (0, 2)}
spares |= {(SIDE - 1 - r, SIDE - 1 - c) for r, c in spares}


def mirror(position):
    return SIDE - 1 - position[0], SIDE - 1 - position[1]


def assign():
    """Groups of the units: each pair about the middle shares a group, and a serpentine walk spreads the groups."""
    walk = []
    for r in range(SIDE):
        columns = range(SIDE) if r % 2 == 0 else reversed(range(SIDE))
        walk += [(r, c) for c in columns if (r, c) not in spares and (r, c) != (CENTRE, CENTRE)]
    half = [position for position in walk if position < mirror(position)]
    pairs = {group: count // 2 for group, (_, count) in GROUPS.items()}
    assert sum(pairs.values()) == len(half)
    done = {group: 0 for group in pairs}
    chosen = {(CENTRE, CENTRE): "v"}
    for step, position in enumerate(half, 1):
        group = max(pairs, key=lambda g: (pairs[g] * step / len(half) - done[g], pairs[g]))
        done[group] += 1
        chosen[position] = chosen[mirror(position)] = group
    return chosen


units = assign()
ARRAY_X0 = ROW_X0 + 1.0 + MARGIN + PLATE
ARRAY_Y0 = NTAP_Y + 0.2 + 0.62 + 4.0 + MARGIN + PLATE


def corner(r, c):
    """Lower left corner of the mim of unit (row, column); the ring of dummies is row or column -1 and SIDE."""
    return ARRAY_X0 + (c + 1) * PITCH, ARRAY_Y0 + (r + 1) * PITCH


def unit(r, c):
    x, y = corner(r, c)
    rect("metal5", x - PLATE, y - PLATE, x + MIM + PLATE, y + MIM + PLATE)
    rect("mimcap", x, y, x + MIM, y + MIM)
    rect("mimcc", x + INSET, y + INSET, x + MIM - INSET, y + MIM - INSET)
    return x, y


# active units: metal3 tracks a row under the bottom plates, a metal6 strip a column over the top plates
rows = {}
for (r, c), group in units.items():
    x, y = unit(r, c)
    stack(x + MIDDLE, y + MIDDLE + OFFSET[group], 3, 5, 0.4, 0.4)
    rows.setdefault((r, group), []).append(x + MIDDLE)

for c in range(SIDE):
    used = [r for r in range(SIDE) if (r, c) in units]
    x, low_y = corner(min(used), c)
    _, high_y = corner(max(used), c)
    rect("metal6", x + STRIP[0], low_y + STRIP[0], x + STRIP[1], high_y + STRIP[1])

# a bar in every row gap as well, so that each unit inside the ring sees the same metal6 over its plate
for r in range(SIDE - 1):
    both = [c for c in range(SIDE) if (r, c) in units and (r + 1, c) in units]
    left_x, y = corner(r, min(both))
    right_x, _ = corner(r, max(both))
    rect("metal6", left_x + STRIP[0], y + STRIP[1], right_x + STRIP[1], y + PITCH + STRIP[0])

# Cv is one unit, so its line leaves on the right, where no wire of sum runs
TRUNK_X["bot_v"] = max(P_END, N_END, corner(0, SIDE)[0] + MIM + PLATE + MARGIN) + 2.0

array_net = {group: net for group, (net, _) in GROUPS.items()} | {"v": "bot_v"}
trunk_top = {}
for (r, group), xs in rows.items():
    net = array_net[group]
    _, y = corner(r, 0)
    y += MIDDLE + OFFSET[group]
    ends = xs + [TRUNK_X[net]]
    rect("metal3", min(ends) - 0.2, y - 0.11, max(ends) + 0.2, y + 0.11)
    stack(TRUNK_X[net], y, 2, 3, 0.4, 0.4)
    trunk_top[net] = max(trunk_top.get(net, y), y + 0.2)

# ring of dummies and the spare corners, both plates on VSS
ring = [(r, c) for r in range(-1, SIDE + 1) for c in range(-1, SIDE + 1) if r in (-1, SIDE) or c in (-1, SIDE)]
EXIT = (-1, CENTRE)  # its plates carry sum out of the array
for r, c in ring + sorted(spares):
    unit(r, c)

left, bottom = corner(-1, -1)
right, top = corner(SIDE, SIDE)
exit_x, _ = corner(*EXIT)
low_edge, high_edge = -PLATE - MARGIN, MIM + PLATE + MARGIN
rect("metal5", left + low_edge, top - PLATE, right + high_edge, top + high_edge)
rect("metal5", left + low_edge, bottom - PLATE, left + MIM + PLATE, top + MIM)
rect("metal5", right - PLATE, bottom - PLATE, right + high_edge, top + MIM)
rect("metal5", left + low_edge, bottom + low_edge, exit_x - PITCH + MIM + PLATE, bottom + MIM + PLATE)
rect("metal5", exit_x + PITCH - PLATE, bottom + low_edge, right + high_edge, bottom + MIM + PLATE)

for r, c in sorted(spares):
    x, y = corner(r, c)
    if r in (0, SIDE - 1):
        _, ring_y = corner(-1 if r == 0 else SIDE, c)
        rect("metal5", x - PLATE, min(y, ring_y), x + MIM + PLATE, max(y, ring_y) + MIM)
        rect("metal6", x + STRIP[0], min(y, ring_y) + STRIP[0], x + STRIP[1], max(y, ring_y) + STRIP[1])
    else:
        ring_x, _ = corner(r, -1 if c == 0 else SIDE)
        rect("metal5", min(x, ring_x), y - PLATE, max(x, ring_x) + MIM, y + MIM + PLATE)
        rect("metal6", min(x, ring_x) + STRIP[0], y + STRIP[0], max(x, ring_x) + STRIP[1], y + STRIP[1])

# ring top plates on metal6, tied to the bottom plates through topvia1 on the outer margin
tm_low, tm_high = -PLATE - 1.2, MIM + PLATE + 1.2
rect("metal6", left + tm_low, top + STRIP[0], right + tm_high, top + tm_high)
rect("metal6", left + tm_low, bottom + STRIP[0], left + STRIP[1], top + STRIP[1])
rect("metal6", right + STRIP[0], bottom + STRIP[0], right + tm_high, top + STRIP[1])
rect("metal6", left + tm_low, bottom + tm_low, exit_x - PITCH + STRIP[1], bottom + STRIP[1])
rect("metal6", exit_x + PITCH + STRIP[0], bottom + tm_low, right + tm_high, bottom + STRIP[1])
via_low, via_high = -PLATE - 0.5, MIM + PLATE + 0.5
for c in range(-1, SIDE + 1, 3):
    x, _ = corner(0, c)
    around("via5", x + MIDDLE, top + via_high, 0.31, 0.31)
    if abs(c - CENTRE) > 1:
        around("via5", x + MIDDLE, bottom + via_low, 0.31, 0.31)
for r in range(1, SIDE, 3):
    _, y = corner(r, 0)
    around("via5", left + via_low, y + MIDDLE, 0.31, 0.31)
    around("via5", right + via_high, y + MIDDLE, 0.31, 0.31)

# metal4 on VSS over every gap between columns, so that no track under the array sees the top plates
for c in range(-1, SIDE):
    x, _ = corner(0, c)
    x += MIM + PLATE + PITCH / 2 - MIM / 2 - PLATE
    rect("metal4", x - 0.3, bottom + MIDDLE - 0.3, x + 0.3, top + MIDDLE + 0.3)
    around("via4", x, top + MIDDLE, VIA, VIA)
    if c not in (CENTRE - 1, CENTRE):
        around("via4", x, bottom + MIDDLE, VIA, VIA)

# ring to the VSS trunk at the lower left corner
vss_y = bottom - PLATE - MARGIN / 2
rect("metal5", TRUNK_X["VSS"] - 0.3, bottom + low_edge, left, bottom - PLATE)
stack(TRUNK_X["VSS"], vss_y, 2, 5, 0.4, 0.4)
trunk_top["VSS"] = vss_y + 0.2

# sum leaves through the exit unit: its bottom plate meets the spine on topvia1, then drops to metal4
spine_bottom = bottom - PLATE - 2.2
_, high_y = corner(SIDE - 1, CENTRE)
rect("metal6", exit_x + STRIP[0], spine_bottom, exit_x + STRIP[1], high_y + STRIP[1])
rect("metal5", exit_x - PLATE, spine_bottom, exit_x + MIM + PLATE, bottom + MIM)
around("via5", exit_x + MIDDLE, bottom - PLATE - 0.6, 0.31, 0.31)
sum_y = spine_bottom + 0.5
around("via4", exit_x + MIDDLE, sum_y, VIA, VIA)
rect("metal4", TRUNK_X["sum"] - 0.2, sum_y - 0.15, exit_x + MIDDLE + 0.25, sum_y + 0.15)
stack(TRUNK_X["sum"], sum_y, 2, 4, 0.4, 0.4)
trunk_top["sum"] = sum_y + 0.2

# trunks and connectors down to the channel tracks
for net, x in list(TRUNK_X.items()) + list(CONNECTOR_X.items()):
    channels = [channel for channel in "pn" if net in track_y[channel]]
    high = trunk_top.get(net, max(track_y[channel][net] for channel in channels) + PAST)
    for channel in channels:
        to_track("metal2", channel, net, x, 0.15, high, "via2")

# channel tracks, with the ports on their left ends
labelled = set()
for (channel, net), (low, high) in sorted(reach.items()):
    y = track_y[channel][net]
    start = 0.0 if net in PORTS else low - 0.25
    rect("metal3", start, y - TRACK_HALF, high + 0.25, y + TRACK_HALF)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        port(net, "metal3", 0.0, y - TRACK_HALF, 0.6, y + TRACK_HALF)
assert labelled == set(PORTS), set(PORTS) - labelled

print("drc off")
print("snap internal")
print("load integrator1")
print("\n".join(commands))
print("select top cell")
print('puts "bounding box [box values]"')
print("save integrator1")
print("gds write integrator1.gds")
print("quit -noprompt")
