# ============================================================================
# ptat_core.py   drawn PTAT core for SG13G2, written with gdstk
# ============================================================================

import os
from collections import defaultdict

import gdstk

OUTPUT = "build/layout/ptat_core.gds"

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)
TEXT      = 25                  # label datatype on a metal layer

# ----------------------------------------------------------------------------
# Unit sizes and counts (um), as in spice/ptat_core.spice
# ----------------------------------------------------------------------------

PAIR_W, PAIR_L, PAIR_NG = 48.0, 5.6, 4     # MP1 and MP2 unit
CASCODE_W, CASCODE_NG   = 24.0, 2          # MPC2 and MPCO unit, pair length
RES_W, RES_L            = 2.0, 30.0        # rppd unit of R and R_L
RHIGH_L                 = 41.0             # rhigh curvature segment
R_UNITS, RL_UNITS       = 10, 33
FILTER_SIDE             = 91.3             # each of four VTEMP filter plates
KICK_SIDE               = 20.0             # start-up coupling capacitor

PAIR_PITCH   = 26.82        # column pitch, room for MP1's own well
RES_PITCH    = 3.0
TRACK_PITCH  = 0.7          # Metal3 tracks in a channel
TRUNK_PITCH  = 0.8          # Metal4 trunks in the left margin
WIRE         = 0.3          # width of stubs, tracks and trunks
WELL_SPACE   = 1.8          # NW.b1, wells of different nets


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def contacts(cell, x1, y1, x2, y2, size=0.16, space=0.18, layer=CONT):
    # centred array of square cuts inside the box
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            rect(cell, layer, x, y, x + size, y + size)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def via(cell, x, y, lower, upper):
    # one cut from Metal lower to Metal upper at (x, y), pads of wire width
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    for level in range(lower, upper):
        rect(cell, cuts[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            rect(cell, metals[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ----------------------------------------------------------------------------
# Device unit
# ----------------------------------------------------------------------------

def mos(row, x, w, l, ng, nets, pmos=False, hv=False, tie=True, dummy=False, well_tie=False):
    """One multi-finger transistor with its well or substrate tie under the source."""
    cell, pins, wells = row["cell"], row["pins"], row["wells"]
    drain, gate, source = nets[:3]
    finger = w / ng
    width = ng * l + (ng - 1) * 0.38 + 2 * 0.34
    columns = [x + 0.15]
    gates = []
    for index in range(ng):
        left = x + 0.34 + index * (l + 0.38)
        gates.append(left)
        columns.append(left + l + 0.19)

    # diffusion, gates and the gate bar above
    rect(cell, ACTIV, x, 0, x + width, finger)
    for left in gates:
        rect(cell, GATPOLY, left, -0.18, left + l, finger + 0.7)
    rect(cell, GATPOLY, gates[0], finger + 0.3, gates[-1] + l, finger + 0.7)
    for left in gates:
        contacts(cell, left + 0.1, finger + 0.42, left + l - 0.1, finger + 0.58)
    rect(cell, METAL1, gates[0], finger + 0.35, gates[-1] + l, finger + 0.65)

    # source and drain strips, sources joined below
    bottom = -2.0 if tie else -0.9
    for index, centre in enumerate(columns):
        contacts(cell, centre - 0.08, 0.07, centre + 0.08, finger - 0.07)
        low = bottom if (index % 2 == 0 or dummy) else 0
        rect(cell, METAL1, centre - 0.14, low, centre + 0.14, finger)
    sources = columns[0::2]
    drains = columns[1::2]
    rect(cell, METAL1, columns[0] - 0.14, bottom, (columns if tie else sources)[-1] + 0.14, -0.5)
    if not dummy:
        for centre in drains:
            via(cell, centre, finger / 2, 1, 2)
    if len(drains) > 1:
        rect(cell, METAL2, drains[0] - WIRE / 2, finger / 2 - 0.2, drains[-1] + WIRE / 2, finger / 2 + 0.2)

    # tie under the source strap
    if tie:
        rect(cell, ACTIV, columns[0] - 0.15, -2.0, columns[-1] + 0.15, -1.4)
        contacts(cell, columns[0] - 0.08, -1.93, columns[-1] + 0.08, -1.47)
        if not pmos:
            rect(cell, PSD, columns[0] - 0.18, -2.03, columns[-1] + 0.18, -1.37)

    # a well tie of its own above the gate bar, for a bulk apart from the source
    well_top = finger
    if well_tie:
        tie_y = finger + 1.3
        rect(cell, ACTIV, x, tie_y, x + width, tie_y + 0.6)
        contacts(cell, x + 0.1, tie_y + 0.07, x + width - 0.1, tie_y + 0.53)
        rect(cell, METAL1, x, tie_y, x + width, tie_y + 0.6)
        pins.append((nets[3], x + width - 0.5, tie_y + 0.3, "up", x + 0.3, x + width - 0.3))
        well_top = tie_y + 0.6

    # implants and oxide
    if pmos:
        overhang = 0.4 if hv else 0.3
        rect(cell, PSD, x - 0.18, -overhang, x + width + 0.18, finger + overhang)
        wells.append((nets[3], x, -2.0 if tie else 0, x + width, well_top, 0.62 if hv else 0.31))
    if hv:
        margin = 0.62 if pmos else 0.27
        rect(cell, THICKOX, x - margin, -0.52 if not pmos else -0.62, x + width + margin, finger + 1.0)

    # pins with the span along which each may slide: sources and drains
    # to the channel below, the gate to the one above
    last_source = (columns if tie else sources)[-1]
    pins.append((source, columns[0], -0.7, "down", columns[0], last_source))
    if not dummy:
        pins.append((drain, drains[0], finger / 2, "down", drains[0], drains[-1]))
    pins.append((gate, gates[-1] + l / 2, finger + 0.5, "up", gates[0] + 0.15, gates[-1] + l - 0.15))
    return x + width


def resistor(row, x, length, top, bottom, rhigh=False):
    """One poly resistor unit, heads contacted on Metal1."""
    cell, pins = row["cell"], row["pins"]
    rect(cell, GATPOLY, x, -0.43, x + RES_W, length + 0.43)
    rect(cell, POLYRES, x, 0, x + RES_W, length)
    rect(cell, SALBLOCK, x - 0.2, 0, x + RES_W + 0.2, length)
    rect(cell, PSD, x - 0.18, -0.61, x + RES_W + 0.18, length + 0.61)
    rect(cell, EXTBLOCK, x - 0.2, -0.61, x + RES_W + 0.2, length + 0.61)
    if rhigh:
        rect(cell, NSD, x - 0.18, -0.61, x + RES_W + 0.18, length + 0.61)
    for low in (-0.36, length + 0.2):
        contacts(cell, x + 0.07, low, x + RES_W - 0.07, low + 0.16)
    rect(cell, METAL1, x + 0.02, -0.43, x + RES_W - 0.02, -0.13)
    rect(cell, METAL1, x + 0.02, length + 0.13, x + RES_W - 0.02, length + 0.43)
    pins.append((bottom, x + RES_W / 2, -0.28, "down", x + 0.3, x + RES_W - 0.3))
    pins.append((top, x + RES_W / 2, length + 0.28, "up", x + 0.3, x + RES_W - 0.3))


def mimcap(cell, x, y, width, height):
    """MIM plate: Metal5 bottom, TopMetal1 top through Vmim cuts."""
    rect(cell, MIM, x, y, x + width, y + height)
    rect(cell, METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    rect(cell, TOPMETAL1, x + 0.55, y + 0.55, x + width - 0.55, y + height - 0.55)
    contacts(cell, x + 0.97, y + 0.97, x + width - 0.97, y + height - 0.97, 0.42, 0.84, VMIM)


def tie_ring(cell, x1, y1, x2, y2, width=0.8):
    """Substrate guard ring of P+ diffusion on Metal1."""
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width))
    for a, b, c, d in sides:
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        rect(cell, METAL1, a, b, c, d)
    # cuts kept off the corners, where two sides' arrays would merge
    for a, b, c, d in sides[:2]:
        contacts(cell, a + 0.12, b + 0.12, c - 0.12, d - 0.12, space=0.36)
    for a, b, c, d in sides[2:]:
        contacts(cell, a + 0.12, b + 0.4, c - 0.12, d - 0.4, space=0.36)


def new_row(name):
    return {"cell": gdstk.Cell(name), "pins": [], "wells": []}


def draw_wells(row):
    # one well for each run of neighbouring devices on the same bulk net
    runs = []
    for net, x1, y1, x2, y2, margin in row["wells"]:
        if runs and runs[-1][0] == net and x1 - runs[-1][3] < 4.0:
            last = runs[-1]
            runs[-1] = (net, last[1], min(last[2], y1), x2, max(last[4], y2), max(last[5], margin))
        else:
            runs.append((net, x1, y1, x2, y2, margin))
    for net, x1, y1, x2, y2, margin in runs:
        rect(row["cell"], NWELL, x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    for first, second in zip(runs, runs[1:]):
        gap = (second[1] - second[5]) - (first[3] + first[5])
        assert first[0] == second[0] or gap >= WELL_SPACE, (row["cell"].name, first[0], second[0], gap)


# ----------------------------------------------------------------------------
# Rows, bottom to top, with the schematic's device sizes
# ----------------------------------------------------------------------------

def resistor_row():
    row = new_row("resistors")
    r_slots = [round((k + 0.5) * (R_UNITS + RL_UNITS) / R_UNITS - 0.5) for k in range(R_UNITS)]
    r_nodes = ["VDD"] + ["r%d" % k for k in range(1, R_UNITS)] + ["s2"]
    rl_nodes = ["VTEMP"] + ["l%d" % k for k in range(1, RL_UNITS)] + ["lh"]
    x = 0.0
    resistor(row, x, RES_L, "VSS", "VSS")                     # end dummy
    r_count = rl_count = 0
    for slot in range(R_UNITS + RL_UNITS):
        x += RES_PITCH
        if slot in r_slots:
            nodes, index = r_nodes, r_count
            r_count += 1
        else:
            nodes, index = rl_nodes, rl_count
            rl_count += 1
        first, second = nodes[index], nodes[index + 1]
        if index % 2 == 0:
            resistor(row, x, RES_L, first, second)
        else:
            resistor(row, x, RES_L, second, first)
    x += RES_PITCH
    resistor(row, x, RES_L, "VSS", "VSS")                     # end dummy
    x += RES_PITCH + 1.0
    # RL33 ends at its bottom head, so lh enters rhigh from below
    resistor(row, x, RHIGH_L, "VSS", "lh", rhigh=True)
    return row


def nmos_rows():
    first = new_row("nmos_loop")
    x = 0.0
    x = mos(first, x, 9.5, 28, 1, ("b", "b", "VSS")) + 1.6            # MN2
    x = mos(first, x, 9.5, 28, 1, ("n1", "b", "VSS")) + 1.6           # MN1
    # the shifters stand clear of the bias row above, whose channel is full
    x = mos(first, x, 6.75, 20, 1, ("a", "vcn", "n1"), tie=False) + 35.0  # MNC1

    # level shifter into VDD and the sleep pull-up on a, one VDD well
    x = mos(first, x, 0.3, 2, 1, ("pd_n", "pd_h", "VDD", "VDD"), pmos=True, hv=True) + 3.0     # LP_P1
    x = mos(first, x, 0.3, 2, 1, ("pd_h", "pd_n", "VDD", "VDD"), pmos=True, hv=True) + 3.0     # LP_P2
    x = mos(first, x, 0.3, 0.45, 1, ("a", "pd_n", "VDD", "VDD"), pmos=True, hv=True) + 5.0     # MPD_A

    # level shifter into VDDSU and the kick, one VDDSU well
    x = mos(first, x, 0.3, 0.45, 1, ("kick_n", "kick_p", "VDDSU", "VDDSU"), pmos=True, hv=True) + 3.0  # LS_P1
    x = mos(first, x, 0.3, 0.45, 1, ("kick_p", "kick_n", "VDDSU", "VDDSU"), pmos=True, hv=True) + 3.0  # LS_P2
    mos(first, x, 0.45, 1, 1, ("xk", "kick_n", "VDDSU", "VDDSU"), pmos=True, hv=True)             # MKICK

    second = new_row("nmos_bias")
    x = 0.0
    x = mos(second, x, 9.5, 28, 1, ("nr", "nr", "VSS")) + 1.6         # MNN1
    x = mos(second, x, 6.75, 20, 1, ("vcn", "vcn", "nr"), tie=False) + 1.6   # MNN2
    x = mos(second, x, 1.7, 20, 1, ("vcp", "b", "VSS")) + 1.6         # MNR
    x = mos(second, x, 0.3, 3, 1, ("x", "b", "VSS")) + 2.0            # MS1
    x = mos(second, x, 1.0, 1, 1, ("a", "x", "VSS"), hv=True) + 2.0   # MS3
    x = mos(second, x, 1.0, 1, 1, ("vcp", "x", "VSS"), hv=True) + 2.0   # MS4

    # sleep switches, the kick's level shifter inputs and its own sense
    x = mos(second, x, 1.0, 0.45, 1, ("b", "PD", "VSS"), hv=True) + 2.0          # MPD_B
    x = mos(second, x, 1.0, 0.45, 1, ("x", "PD", "VSS"), hv=True) + 2.0          # MPD_X
    x = mos(second, x, 1.0, 0.45, 1, ("pd_n", "PD", "VSS"), hv=True) + 2.0       # LP_N1
    x = mos(second, x, 1.0, 0.45, 1, ("pd_h", "AWAKE", "VSS"), hv=True) + 2.0    # LP_N2
    x = mos(second, x, 1.0, 0.45, 1, ("kick_n", "START", "VSS"), hv=True) + 2.0  # LS_N1
    x = mos(second, x, 1.0, 0.45, 1, ("kick_p", "START_N", "VSS"), hv=True) + 2.0  # LS_N2
    x = mos(second, x, 3.0, 0.45, 1, ("ks", "START", "VSS"), hv=True) + 2.0      # MS6
    x = mos(second, x, 4.5, 3, 1, ("xk", "b", "ks"), tie=False) + 2.0           # MS5

    # the wake kick's own pulls on a and vcp, and its hold on xk, clear of
    # the first row's shifter stubs in the channel between the rows
    x = max(x, 146.0)
    x = mos(second, x, 0.3, 1, 1, ("a", "xk", "VSS"), hv=True) + 2.0            # MS3K
    x = mos(second, x, 1.0, 1, 1, ("vcp", "xk", "VSS"), hv=True) + 2.0          # MS4K
    mos(second, x, 1.0, 0.45, 1, ("xk", "START_N", "VSS"), hv=True)             # MXK
    return [first, second]


def pair_rows():
    # common centroid: MP1 in the middle of a 3 x 3 array of pair units
    rows = []
    for index in range(3):
        row = new_row("pair_%d" % index)
        pair = lambda xx, nets: mos(row, xx, PAIR_W, PAIR_L, PAIR_NG, nets, pmos=True)
        dummy = lambda xx: mos(row, xx, PAIR_W / PAIR_NG, PAIR_L, 1, ("s2", "s2", "s2", "s2"),
                               pmos=True, dummy=True)
        x = dummy(0.0) + 1.0
        for column in range(3):
            if index == 1 and column == 1:
                pair(x + column * PAIR_PITCH, ("a", "a", "VDD", "VDD"))          # MP1
            else:
                pair(x + column * PAIR_PITCH, ("p2", "a", "s2", "s2"))           # MP2
        x = dummy(x + 2 * PAIR_PITCH + 24.22 + 1.0) + 3.0
        rows.append(row)

    # MPC2 beside the lower two rows, MPN, MPO and MPCO beside the top one
    for row in rows[:2]:
        x = row["cell"].bounding_box()[1][0] + 3.0
        for _ in range(4):
            x = mos(row, x, CASCODE_W, PAIR_L, CASCODE_NG, ("b", "vcp", "p2", "p2"), pmos=True) + 1.2
    row = rows[2]
    x = row["cell"].bounding_box()[1][0] + 3.0
    x = mos(row, x, PAIR_W, PAIR_L, PAIR_NG, ("vcn", "a", "VDD", "VDD"), pmos=True) + 1.2        # MPN
    x = mos(row, x, PAIR_W, PAIR_L, PAIR_NG, ("po", "a", "VDD", "VDD"), pmos=True) + 3.0         # MPO
    mos(row, x, CASCODE_W, PAIR_L, CASCODE_NG, ("VTEMP", "vcp", "po", "po"), pmos=True)        # MPCO
    return rows


def bias_row():
    row = new_row("bias")
    x = 0.0

    x = mos(row, x, 8.5, 5.6, 2, ("pr", "pr", "VDD", "VDD"), pmos=True) + 3.0       # MPR1
    x = mos(row, x, 8.5, 5.6, 2, ("vcp", "vcp", "pr", "pr"), pmos=True) + 4.0       # MPR2
    x = mos(row, x, 0.3, 30, 1, ("su1", "vcn", "VDDSU", "VDDSU"), pmos=True, hv=True) + 1.0       # MS2A
    x = mos(row, x, 0.3, 30, 1, ("su2", "vcn", "su1", "VDDSU"), pmos=True, hv=True, tie=False,
            well_tie=True) + 1.0                                                              # MS2B
    x = mos(row, x, 0.3, 30, 1, ("su3", "vcn", "su2", "VDDSU"), pmos=True, hv=True, tie=False,
            well_tie=True) + 1.0                                                              # MS2C
    mos(row, x, 0.3, 30, 1, ("x", "vcn", "su3", "VDDSU"), pmos=True, hv=True, tie=False,
        well_tie=True)                                                                    # MS2D
    return row


# ----------------------------------------------------------------------------
# Assembly: rows, Metal3 channels between them, Metal4 trunks on the left
# ----------------------------------------------------------------------------

def build():
    library = gdstk.Library("ptat_core")
    top = gdstk.Cell("ptat_core")
    rows = [resistor_row()] + nmos_rows() + pair_rows() + [bias_row()]
    for row in rows:
        draw_wells(row)

    # nets of each channel: channel k lies below row k
    channels = defaultdict(list)
    for k, row in enumerate(rows):
        for net, x, y, direction, low, high in row["pins"]:
            channels[k if direction == "down" else k + 1].append([net, x, y, k, low, high])

    # slide stubs apart where two nets would meet in one channel
    for k, stubs in channels.items():
        stubs.sort(key=lambda stub: (stub[5], stub[4]))
        for i, stub in enumerate(stubs):
            taken = [other[1] for other in stubs[:i] if other[0] != stub[0]]
            options = [stub[1], stub[4], stub[5]] + [x + d for x in taken for d in (-0.7, 0.7)]
            options = [x for x in options if stub[4] <= x <= stub[5]
                       and all(abs(x - t) >= 0.7 - 1e-6 for t in taken)]
            assert options, ("stubs collide", k, stub)
            stub[1] = snap(min(options, key=lambda x: abs(x - stub[1])))
    ports = ["VTEMP", "VDD", "x", "VDDSU", "PD", "AWAKE", "START", "START_N", "VSS"]
    count = defaultdict(set)
    for k, stubs in channels.items():
        for stub in stubs:
            count[stub[0]].add(k)
    trunk_nets = ports[:3] + sorted(n for n in count if len(count[n]) > 1 and n not in ports) + ports[3:]
    # the three left trunks stay clear of the VSS plate for their islands
    # and the kick plate's VDD tap
    trunk_x = {net: -2.0 - TRUNK_PITCH * (len(trunk_nets) - i) - (4.0 if i < 3 else 0.0)
               for i, net in enumerate(trunk_nets)}

    # pack each channel's nets onto tracks, left edge first
    tracks = {}
    for k, stubs in channels.items():
        spans = defaultdict(list)
        for net, x, *_ in stubs:
            spans[net].append(x)
        ends = []
        for net in sorted(spans, key=lambda n: trunk_x.get(n, min(spans[n]))):
            x1 = trunk_x.get(net, min(spans[net]))
            x2 = max(spans[net])
            slot = next((i for i, end in enumerate(ends) if end + 0.8 < x1), len(ends))
            if slot == len(ends):
                ends.append(x2)
            ends[slot] = x2
            tracks[k, net] = (slot, x1, x2)
        channels[k] = (stubs, len(ends))

    # stack rows with room for each channel's tracks
    offsets, y = [], 0.0
    for k, row in enumerate(rows):
        (_, low), (_, high) = row["cell"].bounding_box()
        height = max(2.6, channels.get(k, ([], 0))[1] * TRACK_PITCH + 1.2)
        offsets.append(y + height - low)
        y = offsets[-1] + high
        top.add(gdstk.Reference(row["cell"], (0, offsets[-1])))
        library.add(row["cell"])
    k_top = len(rows)
    ceiling = y + max(2.6, channels.get(k_top, ([], 0))[1] * TRACK_PITCH + 1.2)
    floors = [0.0] + [offsets[k - 1] + rows[k - 1]["cell"].bounding_box()[1][1] for k in range(1, k_top + 1)]

    # tracks, stubs and trunk taps
    reach = defaultdict(list)
    for k, (stubs, _) in channels.items():
        for (kk, net), (slot, x1, x2) in tracks.items():
            if kk != k:
                continue
            ty = snap(floors[k] + 0.6 + slot * TRACK_PITCH + WIRE / 2)
            rect(top, METAL3, x1 - WIRE / 2, ty - WIRE / 2, x2 + WIRE / 2, ty + WIRE / 2)
            top.add(gdstk.Label(net, (x2, ty), layer=METAL3[0], texttype=TEXT))
            if net in trunk_x:
                via(top, trunk_x[net], ty, 3, 4)
                reach[net].append(ty)
            for snet, sx, sy, row_index, _, _ in stubs:
                if snet != net:
                    continue
                py = sy + offsets[row_index]
                via(top, sx, py, 1, 2)
                via(top, sx, ty, 2, 3)
                rect(top, METAL2, sx - WIRE / 2, min(py, ty) - WIRE / 2, sx + WIRE / 2, max(py, ty) + WIRE / 2)

    # guard ring, with VSS tapped from its trunk
    right = max(row["cell"].bounding_box()[1][0] for row in rows) + 2.0
    left = min(trunk_x.values()) - 2.0
    tie_ring(top, left - 0.8, -2.0, right + 0.8, ceiling + 2.0)
    via(top, trunk_x["VSS"], -1.6, 1, 4)
    reach["VSS"].append(-1.6)

    # filter plates over the devices, Metal5 bottom plates on VSS. The deck
    # allows at most 5625 um2 in one MIM device (MIM.g), so each 91.3 um
    # plate of the schematic is drawn as two halves in parallel.
    plate_x = trunk_x[trunk_nets[3]] - 0.4
    plate_y = -1.0
    side, half = FILTER_SIDE, FILTER_SIDE / 2
    for i in range(2):
        for j in range(4):
            mimcap(top, plate_x + i * (side + 2.0), plate_y + j * (half + 2.0), side, half)
    plate_top = plate_y + 4 * half + 6.0
    rect(top, METAL5, plate_x - 0.6, plate_y - 0.6, plate_x + 2 * side + 2.6, plate_top + 0.6)
    for k in range(8):
        via(top, trunk_x["VSS"], plate_y + 5 + k * 20, 4, 5)
        reach["VSS"].append(plate_y + 5 + k * 20)
    rect(top, TOPMETAL1, plate_x + side - 1.0, plate_y + 0.55, plate_x + side + 3.0, plate_top - 0.55)

    # VTEMP reaches the plates through a Metal5 island left of them
    island_y = plate_y + 10.0
    vx = trunk_x["VTEMP"]
    rect(top, METAL5, vx - 0.5, island_y - 0.5, vx + 0.5, island_y + 0.5)
    rect(top, TOPVIA1, vx - 0.21, island_y - 0.21, vx + 0.21, island_y + 0.21)
    rect(top, TOPMETAL1, vx - 0.85, island_y - 0.85, plate_x + 2.0, island_y + 0.85)
    via(top, vx, island_y, 4, 5)
    reach["VTEMP"].append(island_y)

    # start-up coupling capacitor above the trunks, top plate on x and
    # bottom plate on VDD
    kick_x = trunk_x["VTEMP"] - 1.0
    kick_y = plate_top + 8.0
    mimcap(top, kick_x, kick_y, KICK_SIDE, KICK_SIDE)
    via(top, trunk_x["VDD"], kick_y + 2.0, 4, 5)
    reach["VDD"].append(kick_y + 2.0)
    ix, iy = trunk_x["x"], kick_y - 4.0
    rect(top, METAL5, ix - 0.5, iy - 0.5, ix + 0.5, iy + 0.5)
    rect(top, TOPVIA1, ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    rect(top, TOPMETAL1, ix - 0.85, iy - 0.85, ix + 0.85, kick_y + 1.0)
    via(top, ix, iy, 4, 5)
    reach["x"].append(iy)

    # trunks and port labels
    for net, x in trunk_x.items():
        low, high = min(reach[net]), max(reach[net])
        rect(top, METAL4, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
        if net in ("VDD", "VDDSU", "VSS", "VTEMP", "PD", "AWAKE", "START", "START_N"):
            top.add(gdstk.Label(net, (x, low), layer=METAL4[0], texttype=TEXT))

    library.add(top)
    return library


if __name__ == "__main__":
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library = build()
    library.write_gds(OUTPUT)
    (x1, y1), (x2, y2) = library.top_level()[0].bounding_box()
    print("ptat_core: %.1f x %.1f um, %.0f um2" % (x2 - x1, y2 - y1, (x2 - x1) * (y2 - y1)))
