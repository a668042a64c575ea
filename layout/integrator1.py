#!/usr/bin/env python3
"""Magic commands that draw integrator1 and write integrator1.gds (make layout runs them)."""

GRID = 0.005
commands = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2, action="paint"):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    commands.append(f"box {x1}um {y1}um {x2}um {y2}um\n{action} {layer}")


def around(layer, x, y, half_width, half_height, action="paint"):
    x, y = snap(x), snap(y)
    rect(layer, x - half_width, y - half_height, x + half_width, y + half_height, action)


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

# the row under the array, in well segments from the left: the ci1 switches, then the auto-zero switches and the OTA
# the nmos halves of both transmission gates sit in a gap between two n-wells, so that sum and plate are reached
# from the far side of this row only and never enter a channel
TOP = [
    ("p", [("xmci_pd", 0.6, 0.45, 1, "plate", "phci", "plate"),
           ("xmci_p", 1.2, 0.45, 1, "plate", "phci_b", "fb")]),
    ("n", [("xmci_n", 0.6, 0.45, 1, "plate", "phci", "fb"),
           ("xmci_nd", 0.3, 0.45, 1, "plate", "phci_b", "plate"),
           ("xmaz_nd", 0.3, 0.45, 1, "sum", "ph1a_b", "sum"),
           ("xmaz_n", 0.6, 0.45, 1, "sum", "ph1a", "az")]),
    ("p", [("xmaz_p", 1.2, 0.45, 1, "sum", "ph1a_b", "az"),
           ("xmaz_pd", 0.6, 0.45, 1, "sum", "ph1a", "sum"),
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
           ("xmsv_v", 0.5, 0.45, 1, "bot_v", "pv_vb", "VDDA")]),
]

NMOS = [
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

# the input pair takes its gates on the far side, where sum runs; vcm is brought up beside xm1
FLIPPED = ("xm2", "xm1")
FAR_NETS = ("sum", "plate", "vcm")
RAILS = ("VDDA", "VSS")
GAP_BEFORE = {"xmaz_nd": 3.0}  # keeps the plate group clear of the auto-zero gate lines

# routing channels, one metal3 track a net, listed from the top
# az and fb lie next to the pmos row, with VDDA above and VSS below them, and the switch lines after that
CHANNEL_P = ["VDDA", "az", "fb", "VSS", "ph1a", "ph1a_b", "phci", "phci_b", "pv_vb", "ibias", "top_l", "top_r",
             "vbpc", "bot_v", "vcm", "tail", "fold_l", "fold_r", "mirror", "out", "vbnc"]
CHANNEL_N = ["out", "mirror", "fold_l", "fold_r", "vbnc", "vbpc", "bot_v", "pv_g", "bot_c", "pc_l", "pc_g", "bot_b",
             "pb_r", "pb_l", "bot_a", "pa_r", "pa_l", "vbe_r", "vbe_l", "VSS"]
PORTS = ["VDDA", "VSS", "vbe_l", "vbe_r", "vcm", "ibias", "ph1a", "ph1a_b", "phci", "phci_b", "pa_r", "pa_l",
         "pb_r", "pb_l", "pc_l", "pc_g", "pv_vb", "pv_g", "out", "fb", "az"]

TRACK_PITCH = 0.6
TRACK_HALF = 0.15
PAST = 0.2  # a line that ends on a track runs this far past its middle, for the endcap of the via
VIA = 0.105
OUTER_DIFF = 0.34
INNER_DIFF = 0.38
DEVICE_GAP = 1.2
SEGMENT_GAP = 3.1
ROW_X0 = 10.0

# bank lines leave the array on the right, the plate lines on the left, the shared channel nets join on the left
TRUNKS = ["bot_a", "bot_b", "bot_c", "bot_v"]
SHARED = [net for net in CHANNEL_P if net in CHANNEL_N and net not in TRUNKS]
CONNECTOR_X = {net: ROW_X0 - 2.0 - 0.9 * index for index, net in enumerate(SHARED)}
PLATE_X = ROW_X0 - 2.4

track_y = {}
reach = {}  # x extent that each channel track must cover
bus = {}  # x extent of each metal3 line along the far side of the top row


def to_track(layer, channel, net, x, half, start_y, via):
    """A vertical line from start_y to the track of net, with its via there."""
    y = track_y[channel][net]
    rect(layer, x - half, start_y, x + half, y + (PAST if y > start_y else -PAST))
    around(via, x, y, VIA, VIA)
    low, high = reach.get((channel, net), (x, x))
    reach[(channel, net)] = (min(low, x), max(high, x))


def to_bus(net, x):
    low, high = bus.get(net, (x, x))
    bus[net] = (min(low, x), max(high, x))


# transistor rows


def device_width(length, fingers):
    return 2 * OUTER_DIFF + fingers * length + (fingers - 1) * INNER_DIFF


def mos(kind, toward, channel, x0, far, width, length, fingers, drain, gate, source, rail_y, bus_y=None, flip=False):
    """One device, with its diffusion from far toward the channel. Gates are contacted on the channel side and drains and
    sources on the far side; a flipped device takes its gates to the far-side line and its drains and sources to the channel."""
    near = far + toward * width
    diff, fet, contact = ("hvpdiff", "hvpmos", "hvpdiffc") if kind == "p" else ("hvndiff", "hvnmos", "hvndiffc")
    total = device_width(length, fingers)
    rect(diff, x0, near, x0 + total, far)
    gate_x = [x0 + OUTER_DIFF + finger * (length + INNER_DIFF) for finger in range(fingers)]
    stripes = [gate_x[0] - 0.19] + [left + length + 0.19 for left in gate_x]

    # a switch on sum or plate stacks its other terminal inside the diffusion, so its gate contact stands further off
    switch = drain in FAR_NETS or source in FAR_NETS
    standoff = 0.25 if switch else 0.0
    side, out = (far, -toward) if flip else (near, toward)
    other = near if flip else far

    for left in gate_x:
        middle = left + length / 2
        pad = max(length - 0.07, 0.43) / 2  # metal1 area
        rect(fet, left, near, left + length, far)
        rect("poly", left, side + out * (0.37 + standoff), left + length, other - out * 0.18)
        rect("polycont", left + 0.11, side + out * (0.14 + standoff), left + length - 0.11, side + out * (0.30 + standoff))
        rect("metal1", middle - pad, side + out * (0.115 + standoff), middle + pad, side + out * (0.325 + standoff))
        rect("via1", middle - 0.1, side + out * (0.12 + standoff), middle + 0.1, side + out * (0.32 + standoff))
        if flip:
            rect("metal2", middle - 0.15, side + out * 0.075, middle + 0.15, bus_y + out * PAST)
            around("via2", middle, bus_y, VIA, VIA)
            to_bus(gate, middle)
        else:
            to_track("metal2", channel, gate, middle, 0.15, near + toward * (0.075 + standoff), "via2")

    for index, x in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        if net in FAR_NETS:  # one contact at the far end keeps sum and plate away from the gate
            rect(contact, x - 0.08, far + toward * 0.23, x + 0.08, far + toward * 0.07)
        else:
            rect(contact, x - 0.08, near - toward * 0.07, x + 0.08, far + toward * 0.07)
        if flip:
            stack_y = near + toward * 0.45
            rect("metal1", x - 0.15, far + toward * 0.07, x + 0.15, stack_y - toward * 0.2)
        elif net in RAILS:
            rect("metal1", x - 0.15, near - toward * 0.07, x + 0.15, rail_y)
            continue
        elif net in FAR_NETS:
            outward = -0.19 if index == 0 else 0.19  # pad area grows away from the gate
            rect("metal1", x - 0.11 + min(outward, 0), far + toward * 0.32, x + 0.11 + max(outward, 0), far)
            rect("via1", x - 0.1, far + toward * 0.26, x + 0.1, far + toward * 0.06)
            rect("metal2", x - 0.15, far + toward * 0.32, x + 0.15, bus_y - toward * PAST)
            around("via2", x, bus_y, VIA, VIA)
            to_bus(net, x)
            continue
        elif switch:
            stack_y = near - toward * 0.25
            rect("metal1", x - 0.15, near - toward * 0.07, x + 0.15, far + toward * 0.07)
        else:
            stack_y = far - toward * 0.55
            rect("metal1", x - 0.15, near - toward * 0.07, x + 0.15, stack_y - toward * 0.2)
        stack(x, stack_y, 1, 4)
        to_track("metal4", channel, net, x, 0.15, stack_y, "via3")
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
P_FAR = P_NEAR + max(width for _, devices in TOP for _, width, *_ in devices)
BUS_Y = P_FAR + 0.8
NTAP_Y = P_FAR + 1.55

placed = {}
x = ROW_X0
segments = []
for kind, devices in TOP:
    start = x
    for name, width, length, fingers, drain, gate, source in devices:
        x += GAP_BEFORE.get(name, 0.0)
        placed[name] = x
        # switches on sum and plate sit against the channel, with short gate lines below and sum or plate rising alone
        far = P_NEAR + width if drain in FAR_NETS or source in FAR_NETS else P_FAR
        x += mos(kind, -1, "p", x, far, width, length, fingers, drain, gate, source, NTAP_Y, BUS_Y, name in FLIPPED)
        x += DEVICE_GAP
    segments.append((kind, start, x - DEVICE_GAP))
    x += SEGMENT_GAP - DEVICE_GAP

x = ROW_X0
for name, width, length, fingers, drain, gate, source in NMOS:
    x += mos("n", 1, "n", x, N_FAR, width, length, fingers, drain, gate, source, PTAP_Y) + DEVICE_GAP
N_END = x - DEVICE_GAP

# vcm riser between xm1 and xmt
riser_x = placed["xm1"] + device_width(0.5, 5) + DEVICE_GAP / 2
stack(riser_x, BUS_Y, 3, 4)
to_track("metal4", "p", "vcm", riser_x, 0.15, BUS_Y, "via3")
to_bus("vcm", riser_x)

# well taps along the far sides; each segment is tied to its rail track at its left end, the last one at its right
ties = {}
for index, (kind, start, end) in enumerate(segments):
    last = index == len(segments) - 1
    low, high = start - (0.6 if last else 1.2), end + (1.2 if last else 0.6)
    tap, cont, net = ("hvnsubdiff", "hvnsubdiffcont", "VDDA") if kind == "p" else ("hvpsubdiff", "hvpsubdiffcont", "VSS")
    rect(tap, low, NTAP_Y - 0.2, high, NTAP_Y + 0.2)
    rect(cont, low + 0.07, NTAP_Y - 0.08, high - 0.07, NTAP_Y + 0.08)
    rect("metal1", low, NTAP_Y - 0.15, high, NTAP_Y + 0.15)
    if kind == "p":
        rect("nwell", low - 0.62, P_NEAR - 0.62, high + 0.62, NTAP_Y + 0.2 + 0.62)
    tie_x = high - 0.3 if last else low + 0.3
    stack(tie_x, NTAP_Y, 1, 4)
    to_track("metal4", "p", net, tie_x, 0.15, NTAP_Y, "via3")
    ties[kind] = tie_x
P_END = high

TAP_X0 = ROW_X0 - 1.2
rect("hvpsubdiff", TAP_X0, PTAP_Y - 0.2, N_END + 0.6, PTAP_Y + 0.2)
rect("hvpsubdiffcont", TAP_X0 + 0.07, PTAP_Y - 0.08, N_END + 0.53, PTAP_Y + 0.08)
rect("metal1", TAP_X0, PTAP_Y - 0.15, N_END + 0.6, PTAP_Y + 0.15)
stack(TAP_X0 + 0.3, PTAP_Y, 1, 4)
to_track("metal4", "n", "VSS", TAP_X0 + 0.3, 0.15, PTAP_Y, "via3")

# capacitor array: 15 x 15 units inside a ring of dummies, point symmetric about the middle unit
# a unit is placed by the lower left corner of its mim, so that every edge stays on the grid

PITCH = 3.66  # room for a VSS metal5 line between neighbouring bottom plates
MIM = 1.775
PLATE = 0.6  # metal5 beyond the mim
INSET = 0.1  # mim beyond its contact
STRIP = (0.06, 1.715)  # metal6 across a unit
MIDDLE = 0.885
MARGIN = 1.0
SIDE = 15
GROUPS = {"a": ("bot_a", 80), "b": ("bot_b", 80), "c": ("bot_c", 10), "i": ("plate", 40), "v": ("bot_v", 1)}
# placement from the top row down, point symmetric about cv; "." is a spare dummy
# ci1 sits in 2 x 2 blocks, so that a block needs VSS metal5 on its outer edges only and a row pair shares one plate
# track in its gap. units beside the ring or a block get less metal6 over their plate edges (0.25 to 0.44 fF, against
# 0.45 fF inside), and a, b and cb hold equal shares of them, so that their mean coupling to sum agrees within 0.001 fF.
PLACEMENT = [
    "..bacbababba...",
    ".babbababaabba.",
    "baiiabaiibabiia",
    "abiibabiiacaiib",
    "babaabababababa",
    "ababiibcbaiibca",
    "cabaiiababiibab",
    "ababaabvbaababa",
    "babiibabaiiabac",
    "acbiiabcbiibaba",
    "abababababaabab",
    "biiacaiibabiiba",
    "aiibabiiabaiiab",
    ".abbaabababbab.",
    "...abbababcab..",
]
# metal3 row tracks from the middle line of a row, HIGH in the row above a plate track and LOW elsewhere
LOW = {"a": -0.805, "b": -0.255, "c": 0.295, "v": 0.295}
HIGH = {"a": -0.295, "b": 0.255, "c": 0.805}
PLATE_VIA = 1.235  # ci1 vias sit at the plate edge next to the shared track
SHIELD = 0.765  # VSS track beside a plate track, from the middle line of its row
PAD = (0.5, 0.3)  # metal3 and metal4 pads of the array vias
GAP_LINE = (0.24, 0.445)  # VSS metal5 line in a gap, from the plate edge

units = {(SIDE - 1 - row, c): group for row, line in enumerate(PLACEMENT) for c, group in enumerate(line) if group != "."}
spares = {(r, c) for r in range(SIDE) for c in range(SIDE)} - set(units)
assert all(units.get((SIDE - 1 - r, SIDE - 1 - c)) == group for (r, c), group in units.items())
assert all(list(units.values()).count(group) == count for group, (_, count) in GROUPS.items())
blocks = sorted((r, c) for (r, c), group in units.items() if group == "i" and units.get((r - 1, c)) != "i" and units.get((r, c - 1)) != "i")
assert all(units.get((r + dr, c + dc)) == "i" for r, c in blocks for dr in (0, 1) for dc in (0, 1)) and len(blocks) == 10
pair_rows = {r for r, _ in blocks}
assert not {r for (r, group) in units.items() if group == "c"} & {r for (r, group) in units.items() if group == "v"}
ARRAY_X0 = ROW_X0 + 1.0 + MARGIN + PLATE
ARRAY_Y0 = NTAP_Y + 0.2 + 0.62 + 4.0 + MARGIN + PLATE


def offset(r, group):
    if group == "i":
        return PLATE_VIA if r in pair_rows else -PLATE_VIA
    return (HIGH if r - 1 in pair_rows else LOW)[group]


def corner(r, c):
    """Lower left corner of the mim of unit (row, column); the ring of dummies is row or column -1 and SIDE."""
    return ARRAY_X0 + (c + 1) * PITCH, ARRAY_Y0 + (r + 1) * PITCH


def unit(r, c):
    x, y = corner(r, c)
    rect("metal5", x - PLATE, y - PLATE, x + MIM + PLATE, y + MIM + PLATE)
    rect("mimcap", x, y, x + MIM, y + MIM)
    rect("mimcc", x + INSET, y + INSET, x + MIM - INSET, y + MIM - INSET)
    return x, y


def gap_line(x0, y0, x1, y1):
    """VSS metal5 in the gaps beyond plate edges x0 or y0, between two gap crossings, tied down to the metal4 at both."""
    middle = sum(GAP_LINE) / 2
    rect("metal5", x0 + GAP_LINE[0], y0 + GAP_LINE[0], x1 + GAP_LINE[1], y1 + GAP_LINE[1])
    for x, y in ((x0, y0), (x1, y1)):
        around("metal5", x + middle, y + middle, 0.15, 0.15)
        around("via4", x + middle, y + middle, VIA, VIA)


left, bottom = corner(-1, -1)
right, top = corner(SIDE, SIDE)
low_edge, high_edge = -PLATE - MARGIN, MIM + PLATE + MARGIN

# sum leaves through a unit of the bottom ring, above the auto-zero switches
sum_low, sum_high = bus["sum"]
EXIT = (-1, min((c for c in range(SIDE) if (0, c) not in spares),
                key=lambda c: abs(corner(0, c)[0] + MIDDLE - (sum_low + sum_high) / 2)))
exit_x, _ = corner(*EXIT)

# VSS metal4 under the whole array, open only around the via of each active unit
rect("metal4", left + low_edge, bottom + low_edge, right + high_edge, top + high_edge)
for (r, c), group in units.items():
    x, y = corner(r, c)
    around("metal4", x + MIDDLE, y + MIDDLE + offset(r, group), PAD[0] / 2 + 0.21, PAD[1] / 2 + 0.21, "erase")

# active units: metal3 tracks a row under the bottom plates, a metal6 strip a column over the top plates
rows = {}
for (r, c), group in units.items():
    x, y = unit(r, c)
    via_y = y + MIDDLE + offset(r, group)
    stack(x + MIDDLE, via_y, 3, 5, *PAD)
    if group == "i":
        lower = r if r in pair_rows else r - 1
        gap_y = corner(lower, 0)[1] + MIDDLE + PITCH / 2
        rect("metal3", x + MIDDLE - 0.11, via_y, x + MIDDLE + 0.11, gap_y)
        rows.setdefault((lower, group), []).append(x + MIDDLE)
    else:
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

# VSS metal5 ring in the gaps around each ci1 block
for r, c in blocks:
    x0, y0 = corner(r - 1, c - 1)
    x1, y1 = corner(r + 1, c + 1)
    xs = (x0 + MIM + PLATE, x1 + MIM + PLATE)
    ys = (y0 + MIM + PLATE, y1 + MIM + PLATE)
    for x in xs:
        gap_line(x, ys[0], x, ys[1])
    for y in ys:
        gap_line(xs[0], y, xs[1], y)

# VSS metal3 tracks on both sides of each plate track, tied up to the metal4 at the column gaps
gaps_x = [corner(0, c)[0] + MIM + PLATE + (PITCH - MIM - 2 * PLATE) / 2 for c in range(-1, SIDE)]
for r in sorted(pair_rows):
    end = max(rows[(r, "i")]) + 1.5
    for y in (corner(r, 0)[1] + MIDDLE + SHIELD, corner(r + 1, 0)[1] + MIDDLE - SHIELD):
        rect("metal3", left + low_edge, y - 0.11, end, y + 0.11)
        for x in gaps_x:
            if x < end - 0.3:
                around("via3", x, y, VIA, VIA)

TRUNK_X = {net: max(P_END, N_END, right + high_edge) + 2.0 + 0.9 * index for index, net in enumerate(TRUNKS)}
TRUNK_X["plate"] = PLATE_X

array_net = {group: net for group, (net, _) in GROUPS.items()}
trunk_top = {}
for (r, group), xs in rows.items():
    net = array_net[group]
    _, y = corner(r, 0)
    y += MIDDLE + (PITCH / 2 if group == "i" else offset(r, group))
    ends = xs + [TRUNK_X[net]]
    rect("metal3", min(ends) - 0.2, y - 0.11, max(ends) + 0.2, y + 0.11)
    stack(TRUNK_X[net], y, 2, 3, 0.4, 0.4)
    trunk_top[net] = max(trunk_top.get(net, y), y + 0.2)

# ring of dummies and the spare corners, both plates on VSS, bottom plates tied down to the metal4
ring = [(r, c) for r in range(-1, SIDE + 1) for c in range(-1, SIDE + 1) if r in (-1, SIDE) or c in (-1, SIDE)]
for r, c in ring + sorted(spares):
    x, y = unit(r, c)
    if (r, c) != EXIT:
        around("via4", x + MIDDLE, y + MIDDLE, VIA, VIA)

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
    if abs(c - EXIT[1]) > 1:
        around("via5", x + MIDDLE, bottom + via_low, 0.31, 0.31)
for r in range(1, SIDE, 3):
    _, y = corner(r, 0)
    around("via5", left + via_low, y + MIDDLE, 0.31, 0.31)
    around("via5", right + via_high, y + MIDDLE, 0.31, 0.31)

# the array's VSS comes down to the tap of the nmos switches
rect("metal4", ties["n"] - 0.15, NTAP_Y, ties["n"] + 0.15, bottom + low_edge + 0.3)

# sum leaves through the exit unit: its bottom plate meets the spine on topvia1, then drops to the far-side line
spine_bottom = bottom - PLATE - 2.2
_, row_y = corner(0, EXIT[1])
rect("metal6", exit_x + STRIP[0], spine_bottom, exit_x + STRIP[1], row_y + STRIP[1])
rect("metal5", exit_x - PLATE, spine_bottom, exit_x + MIM + PLATE, bottom + MIM)
around("via5", exit_x + MIDDLE, bottom - PLATE - 0.6, 0.31, 0.31)
gap_line(exit_x - PITCH + MIM + PLATE, bottom + MIM + PLATE, exit_x + MIM + PLATE, bottom + MIM + PLATE)  # off the unit above
sum_y = spine_bottom + 0.5
around("via4", exit_x + MIDDLE, sum_y, VIA, VIA)
rect("metal4", exit_x + MIDDLE - 0.15, BUS_Y, exit_x + MIDDLE + 0.15, sum_y + 0.2)
stack(exit_x + MIDDLE, BUS_Y, 3, 4)
to_bus("sum", exit_x + MIDDLE)

# plate trunk down the left side to its far-side line
rect("metal2", PLATE_X - 0.15, BUS_Y, PLATE_X + 0.15, trunk_top["plate"])
stack(PLATE_X, BUS_Y, 2, 3)
to_bus("plate", PLATE_X)

for net, (low, high) in bus.items():
    rect("metal3", low - 0.2, BUS_Y - 0.15, high + 0.2, BUS_Y + 0.15)

# bank trunks and connectors down to the channel tracks
for net, x in [(net, TRUNK_X[net]) for net in TRUNKS] + list(CONNECTOR_X.items()):
    channels = [channel for channel in "pn" if net in track_y[channel]]
    high = trunk_top.get(net, max(track_y[channel][net] for channel in channels) + PAST)
    for channel in channels:
        to_track("metal2", channel, net, x, 0.15, high, "via2")

# the VSS track under az and fb runs as far as they do, so that neither sees a switch line past its end
low, high = reach[("p", "VSS")]
reach[("p", "VSS")] = (low, max(high, reach[("p", "az")][1], reach[("p", "fb")][1]))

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
