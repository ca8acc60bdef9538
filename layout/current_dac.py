"""Current DAC layout: the sink array at the bottom, the loop, phases and switches above it, the capacitors on top."""

import math

from devices import CONTACTED, Cell, mos, tap, mim

# loop sizes, as in the schematic
GM = (1.5, 1.0)             # w, l of one finger of xgm and xgm_wide, LVT: a pair finger at twice its length
GM_FINGERS = 1              # xgm
GM_WIDE_FINGERS = 4         # xgm_wide
MIRROR = (2, 1)             # w, l of one PMOS unit of xmirror_n, xmirror_p and xcopy
MIRROR_N = 4
MIRROR_P = 1
COPY = 4
START_LOAD = (0.42, 20)
START_SENSE = (2, 0.5)      # LVT
START = (0.42, 0.5)
SC_SWITCH = 1.1
CLOOP = 22                  # side of each MIM, um
CFILTER = 10
CBALANCE = 3.5
SC_UNITS = 18               # 1 x 1 um halves of the switched capacitor
DIODE = 16                  # units of xdiode in the sink array

# DAC sizes
UNIT = (0.75, 12.0)
BASE = 84
BITS = [("drain5", 32), ("drain4", 16), ("drain3", 8), ("drain2", 4), ("drain1", 2), ("drain0", 1)]
BIT_SWITCH = [2, 1, 0.5, 0.42, 0.42, 0.42]
ENABLE_SWITCH = (2, 2)      # w of each finger, fingers
SPILL_SWITCH = 2
BALANCE = (3.0, 10)         # w of each finger, fingers, at the unit's length
BALANCE_DRIVER = (2, (0.42, 1))     # nfet w, pfet w and l

# sink rows, relative to the bottom of each row's substrate tap
RAIL = 0.41
DIFF = 1.31
HEAD = DIFF - 0.405                    # bias track over the gate contacts, below the row
CLEAR = 0.6                            # from the diffusion up to the first drain track
TRACK = 0.45
ISLAND_GAP = 1.0                       # keeps the fingers on one pitch across a break
TRACK_ORDER = ["common"] + [net for net, _ in BITS] + ["balance"]
PITCH = UNIT[1] + CONTACTED
ROW_PAIRS = 4                          # pairs of units in a full row, the fewest that fit the centre row
TOP = 11.0                             # base of the top dummy row, under the drain jogs
BUS_PITCH = 2.0

# vss spine of the logic and capacitors; the array has its own at its left end
SPINE = -24.4
JOG = 13.1
JOG_PITCH = 0.9

# logic strip: nfets hang from N_TOP with heads above, pfets stand on P_BOTTOM with heads below
PTAP = (19.0, 19.41)
N_TOP = 23.0
DRAIN_VIA = 20.7
TRACK_Y = 24.1
P_BOTTOM = TRACK_Y + 9 * TRACK + 1.1
NTAP = (P_BOTTOM + MIRROR[0] + 0.4, P_BOTTOM + MIRROR[0] + 0.81)
START_ROW = NTAP[1] + 0.4
LEFT = -22.0

# capacitors: one row of bottom plates at CAP_Y, reached through met4 levels below it
LEVEL = [START_ROW + START_LOAD[0] + 1.15 + 0.7 * index for index in range(4)]
CAP_Y = LEVEL[-1] + 1.8
PLATE = 0.5
CAP_GAP = 1.0
CAP_PITCH = 2.0
SC_COLUMNS = 9
SC_EXIT = 2                 # the column whose top plates run down to sc_top

# track of each net in the logic strip, 0 nearest the nfets
TRACKS = {
    "sc_node": 0, "common": 0,
    "loop_n": 1, "en_b": 1,
    "phase2": 2, "en_d": 2,
    "start": 3, "clk_b": 3,
    "loop_p": 4, "phase1": 4,
    "clk": 5,
    "bias": 6,
    "spill": 7,
}


def length(fingers, l):
    return fingers * l + (fingers + 1) * CONTACTED


def track_y(net):
    return TRACK_Y + TRACK * TRACKS[net]


def halves():
    """Pairs of units of each net in one half of the array."""
    assert BASE % 4 == 0 and DIODE % 4 == 0, "the point-symmetric array needs base and diode units in fours"
    counts = {"common": BASE // 4, "bias": DIODE // 4}
    for net, units in BITS[:-2]:
        counts[net] = units // 4
    return counts


def row_length(fingers):
    return length(fingers, UNIT[1])


def centre_fits(left):
    """A centre row with this many pairs each side is no longer than a full row."""
    return 2 * row_length(2 * left + 3) + row_length(3) + 2 * ISLAND_GAP <= row_length(2 * ROW_PAIRS + 2)


def assign():
    """Pairs of units by net for the upper half of the array (the full rows from the top, then the left
    part of the centre row), dealt in proportion so that every net is spread along the rows. The lower
    half is the point image, so every net's centroid is the array's centre."""
    counts = halves()
    slots = sum(counts.values())
    rows = slots // ROW_PAIRS
    assert centre_fits(slots - rows * ROW_PAIRS), "the centre row is longer than a full one"
    dealt = {net: 0 for net in counts}
    order = []
    for count in range(1, slots + 1):
        net = max(counts, key=lambda name: (counts[name] * count / slots - dealt[name], counts[name]))
        dealt[net] += 1
        order.append(net)
    full = [order[index * ROW_PAIRS:(index + 1) * ROW_PAIRS] for index in range(rows)]
    return full, order[rows * ROW_PAIRS:]


def paired(nets):
    """Strip and gate nets of a run of pairs between source strips."""
    strips, gates = ["vss"], []
    for net in nets:
        strips += [net, "vss"]
        gates += ["bias", "bias"]
    return strips, gates


def mirrored(row):
    strips, gates = row
    return strips[::-1], gates[::-1]


def tie(cell, device, strips, gates, edge, head):
    """Join each gate pad to the strips beside it on the same net, on met1 at pad height.
    edge is the diffusion's edge on the heads' side."""
    low, high = (edge + 0.22, edge + 0.59) if head == "top" else (edge - 0.59, edge - 0.22)
    for index, net in enumerate(gates):
        gx = device.gate_x(index)
        for side in (index, index + 1):
            if strips[side] == net:
                sx = device.strip_x(side)
                cell.box("met1", min(sx, gx) - 0.115, low, max(sx, gx) + 0.115, high)
                cell.box("met1", sx - 0.115, min(low, edge), sx + 0.115, max(high, edge))


class Sinks:
    """The sink array, in rows of long units that share source strips. The gates are contacted below
    each row, where the bias track sees only source strips, and the drains leave above it on tracks
    that run right to the buses. The bias track runs left to its bus. The balance device is a row of
    its own under the bottom dummy row."""

    def __init__(self, cell):
        self.cell = cell
        self.low = {}
        self.runs = {}
        full, centre = assign()
        self.count = len(full)
        self.half = row_length(2 * ROW_PAIRS + 2) / 2
        self.spine = -self.half - 1.0
        # buses: bias on the left, common and the drains on the right, spread against coupling
        self.bus = {"bias": -self.half - 0.2, "common": self.half + 1.6}
        for index, net in enumerate([net for net, _ in BITS] + ["balance"]):
            self.bus[net] = self.half + 1.6 + BUS_PITCH * (index + 1)
        gates = ["vss"] + ["bias"] * 2 * ROW_PAIRS + ["vss"]
        self.rows = {}
        for index, nets in enumerate(full):
            row = (["vss"] + paired(nets)[0] + ["vss"], gates)
            self.rows[self.count - index] = [row]
            self.rows[index - self.count] = [mirrored(row)]
        # centre row: bit 1's two units at the inner ends, bit 0 alone in the middle
        strips, gates = paired(centre)
        # dummies at the outer ends bring the centre row to the others' length
        spare = row_length(2 * ROW_PAIRS + 2) - 2 * row_length(len(gates) + 3) - row_length(3) - 2 * ISLAND_GAP
        outer = 1 + int(spare / 2 / PITCH)
        left = (["vss"] * outer + strips + ["drain1", "drain1"], ["vss"] * outer + gates + ["bias", "drain1"])
        island = (["drain0", "drain0", "vss", "vss"], ["drain0", "bias", "vss"])
        self.rows[0] = [left, island, mirrored(left)]
        self.tracks = {row: [net for net in TRACK_ORDER if any(net in part[0] for part in parts)]
                       for row, parts in self.rows.items()}
        self.pitch = DIFF + UNIT[0] + CLEAR + 2 * TRACK * (max(map(len, self.tracks.values())) - 1) + 0.43
        self.bottom = self.base(-self.count - 1) - (DIFF + BALANCE[0] + CLEAR + 0.43)

    def base(self, row):
        return TOP + (row - self.count - 1) * self.pitch

    def draw(self, right):
        for row in range(-self.count - 1, self.count + 2):
            y0 = self.base(row)
            if row in self.rows:
                parts = self.rows[row]
                sizes = [row_length(len(gates)) for _, gates in parts]
                x = -(sum(sizes) + ISLAND_GAP * (len(parts) - 1)) / 2
                for strips, gates in parts:
                    self.part(y0, x, strips, gates, self.tracks[row])
                    x += row_length(len(gates)) + ISLAND_GAP
                self.shields(y0, len(self.tracks[row]))
            else:
                self.dummy_row(y0)
            tap(self.cell, "p", self.spine - 0.3, y0, right, y0 + RAIL)
        fingers = BALANCE[1]
        self.part(self.bottom, -self.half, ["balance"] * (fingers + 1), ["bias"] * fingers, ["balance"], BALANCE[0])
        tap(self.cell, "p", self.spine - 0.3, self.bottom, right, self.bottom + RAIL)
        self.cell.wire("met1", [(self.spine, self.bottom + 0.2), (self.spine, PTAP[1] - 0.2)], 0.4)
        self.buses()

    def part(self, y0, x, strips, gates, tracks, w=UNIT[0]):
        cell = self.cell
        device = mos(cell, "n", x, y0 + DIFF, w, UNIT[1], fingers=len(gates), head="bottom")
        bottom = y0 + DIFF
        top = bottom + w
        head = y0 + HEAD
        for index, net in enumerate(strips):
            sx = device.strip_x(index)
            if net == "vss":
                cell.box("met1", sx - 0.115, y0 + RAIL - 0.1, sx + 0.115, bottom + 0.1)
                continue
            if net == "bias":
                height = head
                cell.box("met1", sx - 0.115, height, sx + 0.115, bottom + 0.1)
            else:
                height = top + CLEAR + 2 * TRACK * tracks.index(net)
                cell.box("met1", sx - 0.115, top - 0.1, sx + 0.115, height)
            cell.via(sx, height, "met1", "met2", vertical=False)
            self.reach(net, sx, height)
        for index, net in enumerate(gates):
            if net == "bias":
                cell.via(device.gate_x(index), head, "met1", "met2")
                self.reach("bias", device.gate_x(index), head)
        tie(cell, device, strips, [net if net != "bias" else None for net in gates], bottom, "bottom")

    def shields(self, y0, count):
        """vss between neighbouring drain tracks, out to the spine. The common and spill sides move
        apart during the window, and the 114 fF between the unshielded common and drain5 tracks bent
        the steps."""
        for index in range(count - 1):
            y = y0 + DIFF + UNIT[0] + CLEAR + TRACK * (2 * index + 1)
            self.cell.wire("met2", [(self.spine, y), (self.half, y)])
            self.cell.via(self.spine, y, "met1", "met2", vertical=False, alone=False)

    def reach(self, net, x, y):
        key = (net, y)
        self.runs[key] = min(self.runs.get(key, x), x) if self.bus[net] > 0 else max(self.runs.get(key, x), x)
        self.low[net] = min(self.low.get(net, y), y)

    def buses(self):
        """Each row's tracks out to their buses."""
        for (net, y), x in self.runs.items():
            self.cell.wire("met2", [(x, y), (self.bus[net], y)])
            self.cell.via(self.bus[net], y, "met2", "met3", vertical=False, alone=False)

    def dummy_row(self, y0):
        cell = self.cell
        fingers = 2 * ROW_PAIRS + 2
        device = mos(cell, "n", -self.half, y0 + DIFF, UNIT[0], UNIT[1], fingers=fingers, head="bottom")
        bottom = y0 + DIFF
        for strip in device.strips:
            cell.box("met1", strip.left, y0 + RAIL - 0.1, strip.right, bottom + 0.1)
        cell.box("met1", device.strips[0].left, bottom - 0.59, device.strips[-1].right, bottom - 0.22)


class Logic:
    """The strip above the array. Every net that runs sideways does so on its own met2 track;
    gates reach it on met1 columns and diffusion strips on met3 risers."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = {}
        self.verticals = []
        self.extent = {"n": [], "p": []}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def device(self, kind, x, w, l, strips, gates, lvt=False, bar=False):
        """A device from its strip and gate nets; supplies are tied to their rails here."""
        cell = self.cell
        if kind == "n":
            device = mos(cell, "n", x, N_TOP - w, w, l, fingers=len(gates), lvt=lvt, head="top", bar=bar)
        else:
            device = mos(cell, "p", x, P_BOTTOM, w, l, fingers=len(gates), head="bottom", bar=bar)
        self.extent[kind].append((x, x + length(len(gates), l), w))
        for index, net in enumerate(strips):
            sx = device.strip_x(index)
            if net == "vss":
                cell.wire("met1", [(sx, N_TOP - w / 2), (sx, PTAP[1] - 0.2)], 0.23)
            elif net == "vdd":
                cell.wire("met1", [(sx, P_BOTTOM + w / 2), (sx, NTAP[0] + 0.2)], 0.23)
        return device

    def column(self, x, net, kind):
        """A gate's met1 column from its pad to the net's track."""
        y = track_y(net)
        start = N_TOP + 0.405 if kind == "n" else P_BOTTOM - 0.405
        self.cell.wire("met1", [(x, start), (x, y)], 0.23)
        self.cell.via(x, y, "met1", "met2")
        self.reach(net, x)
        self.verticals.append(("met1", x, min(start, y), max(start, y), net))

    def shared(self, x, net):
        """A gate column from an nfet's pad to a pfet's pad, on the net's track if it has one."""
        self.cell.wire("met1", [(x, N_TOP + 0.405), (x, P_BOTTOM - 0.405)], 0.23)
        if net in TRACKS:
            self.cell.via(x, track_y(net), "met1", "met2")
            self.reach(net, x)
        self.verticals.append(("met1", x, N_TOP, P_BOTTOM, net))

    def riser(self, x, low, high, net, track=True):
        """A met3 riser between two heights, dropping onto the net's track."""
        self.cell.wire("met3", [(x, low), (x, high)])
        if track:
            self.cell.via(x, track_y(net), "met2", "met3", vertical=False, alone=False)
            self.reach(net, x)
        self.verticals.append(("met3", x, min(low, high), max(low, high), net))

    def strip(self, x, y):
        """Via stack from a strip's met1 to met3."""
        self.cell.via(x, y, "met1", "met3", alone=False)

    def check(self):
        """Different nets on one track must not meet, nor verticals on one layer."""
        for first in self.spans:
            for second in self.spans:
                if first < second and TRACKS[first] == TRACKS[second]:
                    (a, b), (c, d) = self.spans[first], self.spans[second]
                    assert b + 0.7 < c or d + 0.7 < a, f"{first} and {second} share track {TRACKS[first]}"
        clearance = {"met1": 0.4, "met3": 0.65}
        for index, (layer, x, low, high, net) in enumerate(self.verticals):
            for layer2, x2, low2, high2, net2 in self.verticals[:index]:
                if layer == layer2 and net != net2 and abs(x - x2) < clearance[layer] \
                        and low < high2 + 0.3 and low2 < high + 0.3:
                    raise AssertionError(f"{net} and {net2} meet on {layer} at x = {x:.3f}")

    def tracks(self):
        self.check()
        for net, (low, high) in self.spans.items():
            if high > low:
                self.cell.wire("met2", [(low, track_y(net)), (high, track_y(net))])

    def implants(self):
        """One implant over each row, as the devices stand closer than the implant spacing."""
        for kind, layer in (("n", "nsdm"), ("p", "psdm")):
            left = min(x for x, _, _ in self.extent[kind])
            right = max(x for _, x, _ in self.extent[kind])
            deepest = max(w for _, _, w in self.extent[kind])
            if kind == "n":
                self.cell.box(layer, left - 0.125, N_TOP - deepest - 0.125, right + 0.125, N_TOP + 0.125)
            else:
                self.cell.box(layer, left - 0.125, P_BOTTOM - 0.125, right + 0.125, P_BOTTOM + deepest + 0.125)


def gm_device(logic, x, fingers, drain, source):
    """A loop device drawn like one device of the amplifier's pair: LVT fingers of l = 0.5 between
    a dummy at each end, tied to the strip beside it. The gate is loop_n."""
    strips = [drain if index % 2 == 0 else source for index in range(fingers + 1)]
    strips = [strips[0]] + strips + [strips[-1]]
    gates = [strips[0]] + ["loop_n"] * fingers + [strips[-1]]
    device = logic.device("n", x, GM[0], GM[1], strips, gates, lvt=True)
    tie(logic.cell, device, strips, gates, N_TOP, "top")
    return device, strips


def loop(logic):
    """Constant-gm loop: the LVT loop devices, start-up, and the PMOS mirrors above them."""
    cell = logic.cell
    pins = {}
    x = LEFT

    # xgm, diode-connected: its gate bar is tied to the drain
    device, strips = gm_device(logic, x, GM_FINGERS, "loop_n", "vss")
    logic.column(device.gate_x(1), "loop_n", "n")
    x += length(GM_FINGERS + 2, GM[1]) + 1.0

    # xgm_wide: gates on one bar, drains and sources gathered on met2 inside the row
    device, strips = gm_device(logic, x, GM_WIDE_FINGERS, "loop_p", "sc_node")
    low, high = N_TOP + 0.22, N_TOP + 0.59
    cell.box("met1", device.gate_x(1) - 0.115, low, device.gate_x(GM_WIDE_FINGERS) + 0.115, high)
    logic.column(device.gate_x(GM_WIDE_FINGERS // 2), "loop_n", "n")
    # one met2 track near each edge of the fingers
    for net, height in (("loop_p", N_TOP - 0.16), ("sc_node", N_TOP - GM[0] + 0.16)):
        members = [device.strip_x(index) for index, name in enumerate(strips) if name == net][1:-1] \
            if net == "loop_p" else [device.strip_x(index) for index, name in enumerate(strips) if name == net]
        for sx in members:
            cell.via(sx, height, "met1", "met2", vertical=False)
        cell.wire("met2", [(members[0], height), (members[-1], height)])
        riser = members[-1] if net == "loop_p" else members[0]
        cell.via(riser, height, "met2", "met3", vertical=False, alone=False)
        logic.riser(riser, height, LEVEL[2 if net == "sc_node" else 3], net)
        pins[net] = riser
    x += length(GM_WIDE_FINGERS + 2, GM[1]) + 0.8

    # start-up sense and switch
    sense = logic.device("n", x, START_SENSE[0], START_SENSE[1], ["start", "vss"], ["bias"], lvt=True)
    logic.column(sense.gate_x(0), "bias", "n")
    logic.strip(sense.strip_x(0), N_TOP - 0.3)
    logic.riser(sense.strip_x(0), N_TOP - 0.3, track_y("start"), "start")
    x += length(1, START_SENSE[1]) + 0.8
    start = logic.device("n", x, START[0], START[1], ["loop_p", "vss"], ["start"])
    logic.column(start.gate_x(0), "start", "n")
    logic.strip(start.strip_x(0), N_TOP - START[0] / 2)
    logic.riser(start.strip_x(0), N_TOP - START[0] / 2, track_y("loop_p"), "loop_p")
    pins["next"] = x + length(1, START[1]) + 0.6

    # mirrors: pairs share a drain strip, odd units sit alone at the row ends
    units = {"loop_n": MIRROR_N, "bias": COPY, "loop_p": MIRROR_P}
    alone = [net for net, count in units.items() if count % 2]
    assert len(alone) <= 2
    pairs = [net for net, count in units.items() for _ in range(count // 2)]
    pairs = pairs[::2] + pairs[1::2][::-1]
    # the diode-connected loop_p unit stays at the right end, next to its gate bar's tie
    first = alone[0] if len(alone) == 2 else None
    last = alone[-1] if alone else None
    if first:
        strips, gates = [first, first, "vdd"], [first, "loop_p"]
    else:
        strips, gates = ["vdd", "vdd"], ["vdd"]
    for net in pairs:
        strips += [net, "vdd"]
        gates += ["loop_p", "loop_p"]
    if last:
        strips += [last, last]
        gates += ["loop_p", last]
    else:
        strips += ["vdd"]
        gates += ["vdd"]
    mirror = logic.device("p", LEFT, MIRROR[0], MIRROR[1], strips, gates)
    tie(cell, mirror, strips, [net if net != "loop_p" else None for net in gates], P_BOTTOM, "bottom")
    active = [index for index, net in enumerate(gates) if net == "loop_p"]
    ends = [mirror.strip_x(index) for index in (active[-1], active[-1] + 1) if strips[index] == "loop_p"]
    cell.box("met1", mirror.gate_x(active[0]) - 0.115, P_BOTTOM - 0.59, max([mirror.gate_x(active[-1])] + ends) + 0.115,
             P_BOTTOM - 0.22)
    for sx in ends:
        cell.box("met1", sx - 0.115, P_BOTTOM - 0.59, sx + 0.115, P_BOTTOM + 0.1)
    drains = [mirror.strip_x(index) for index, net in enumerate(strips) if net == "loop_n"]
    for sx in drains:
        cell.via(sx, P_BOTTOM + 0.3, "met1", "met2", vertical=False)
    cell.wire("met2", [(drains[0], P_BOTTOM + 0.3), (drains[-1], P_BOTTOM + 0.3)])
    cell.via(drains[0], P_BOTTOM + 0.3, "met2", "met3", alone=False)
    logic.riser(drains[0], P_BOTTOM + 0.3, track_y("loop_n"), "loop_n")
    # the copy's drains joined on met2 and carried over the last loop_n strip to a clear riser
    copies = [mirror.strip_x(index) for index, net in enumerate(strips) if net == "bias"]
    for sx in copies:
        cell.via(sx, P_BOTTOM + 1.2, "met1", "met2", vertical=False)
    bias = drains[-1]
    cell.wire("met2", [(copies[0], P_BOTTOM + 1.2), (bias, P_BOTTOM + 1.2)])
    cell.via(bias, P_BOTTOM + 1.2, "met2", "met3", alone=False)
    logic.riser(bias, LEVEL[1], track_y("bias"), "bias")
    # one met2 pad over the sense column's via and the riser's, which stand too close for a notch
    gate = sense.gate_x(0)
    cell.box("met2", min(gate, bias) - 0.13, track_y("bias") - 0.16, max(gate, bias) + 0.185, track_y("bias") + 0.16)
    pins["bias"] = bias
    pins["mirror_end"] = LEFT + length(len(gates), MIRROR[1])

    # loop_p from the gate bar down to its track, where no nfet column is near
    taken = [x for layer, x, _, _, _ in logic.verticals if layer == "met1"]
    column = max((mirror.gate_x(index) for index in active[1:-1]),
                 key=lambda gx: min(abs(gx - x) for x in taken))
    logic.column(column, "loop_p", "p")

    # start-up load in its own row above the nwell tap, drain on the left
    load = mos(cell, "p", LEFT, START_ROW, START_LOAD[0], START_LOAD[1], head="top")
    top = START_ROW + START_LOAD[0]
    cell.wire("met1", [(load.strip_x(1), top - 0.2), (load.strip_x(1), NTAP[1] - 0.2)], 0.23)
    logic.strip(load.strip_x(0), START_ROW + START_LOAD[0] / 2)
    logic.riser(load.strip_x(0), START_ROW + START_LOAD[0] / 2, track_y("start"), "start")
    # its gate goes to the vss plate above
    gate_y = top + 0.405
    cell.wire("met1", [(load.gate_x(0), gate_y), (SPINE + 1.5, gate_y)], 0.37)
    cell.via(SPINE + 1.5, gate_y, "met1", "met3", alone=False)
    cell.wire("met3", [(SPINE + 1.5, gate_y), (SPINE + 1.5, CAP_Y + 0.3)])
    return pins


def inverter(logic, x, widths, source, out, label=None):
    """An inverter with its nfet and pfet at the same x: one gate column, one output riser."""
    n_w, p_w = widths
    logic.device("n", x, n_w, 0.15, [out, "vss"], [source])
    pfet = logic.device("p", x, p_w, 0.15, [out, "vdd"], [source])
    gate, drain = pfet.gate_x(0), pfet.strip_x(0)
    logic.shared(gate, source)
    if label:
        logic.cell.label("met1", label, gate, track_y("bias") + TRACK)
    logic.strip(drain, N_TOP - n_w / 2)
    logic.strip(drain, P_BOTTOM + p_w / 2)
    logic.riser(drain, N_TOP - n_w / 2, P_BOTTOM + p_w / 2, out, out in TRACKS)
    return drain


def bridge(cell, first, second, top, w, kind):
    """Join two neighbouring devices' facing strips on met1 over their diffusion."""
    low, high = (top - w, top) if kind == "n" else (top, top + w)
    cell.box("met1", first.strips[-1].left, low, second.strips[0].right, high)


def nor(logic, x, first, second, out, middle):
    """A NOR as four single-finger devices: the nfets share their output strip through a bridge,
    the pfets their middle node."""
    cell = logic.cell
    step = length(1, 0.15) + 0.27
    n_first = logic.device("n", x, 0.42, 0.15, ["vss", out], [first])
    n_second = logic.device("n", x + step, 0.42, 0.15, [out, "vss"], [second])
    p_first = logic.device("p", x, 0.42, 0.15, ["vdd", middle], [first])
    p_second = logic.device("p", x + step, 0.42, 0.15, [middle, out], [second])
    bridge(cell, n_first, n_second, N_TOP, 0.42, "n")
    bridge(cell, p_first, p_second, P_BOTTOM, 0.42, "p")
    logic.shared(n_first.gate_x(0), first)
    logic.shared(n_second.gate_x(0), second)
    centre = (n_first.strip_x(1) + n_second.strip_x(0)) / 2
    logic.strip(centre, N_TOP - 0.21)
    logic.riser(centre, N_TOP - 0.21, track_y(out), out)
    drain = p_second.strip_x(1)
    logic.strip(drain, P_BOTTOM + 0.21)
    logic.riser(drain, P_BOTTOM + 0.21, track_y(out), out)
    return x + step + length(1, 0.15)


def phases(logic, x, pins):
    """The switched capacitor's two switches and the non-overlap phase generator."""
    cell = logic.cell
    step = length(1, 0.15) + 0.27
    off = logic.device("n", x, SC_SWITCH, 0.15, ["vss", "sc_top"], ["phase2"])
    on = logic.device("n", x + step, SC_SWITCH, 0.15, ["sc_top", "sc_node"], ["phase1"])
    bridge(cell, off, on, N_TOP, SC_SWITCH, "n")
    pins["sc_top"] = (off.strip_x(1) + on.strip_x(0)) / 2
    logic.strip(pins["sc_top"], N_TOP - SC_SWITCH / 2)
    logic.riser(pins["sc_top"], N_TOP - SC_SWITCH / 2, LEVEL[0], "sc_top", False)
    logic.strip(on.strip_x(1), N_TOP - SC_SWITCH / 2)
    logic.riser(on.strip_x(1), N_TOP - SC_SWITCH / 2, track_y("sc_node"), "sc_node")
    logic.column(off.gate_x(0), "phase2", "n")
    logic.column(on.gate_x(0), "phase1", "n")

    x = max(x + step + length(1, 0.15) + 0.5, pins["mirror_end"] + 0.5)
    inverter(logic, x, (0.42, 0.84), "clk", "clk_b", label="clk")
    x = nor(logic, x + 1.2, "clk_b", "phase2", "phase1", "nor1_mid")
    x = nor(logic, x + 0.5, "clk", "phase1", "phase2", "nor2_mid")
    return x + 0.5


def switches(logic, x, pins):
    """Enable buffers and switch, then each bit's buffers and drain switch."""
    cell = logic.cell
    pins["en_b"] = inverter(logic, x, (0.42, 0.84), "en", "en_b", label="en")
    inverter(logic, x + 1.2, (0.42, 0.84), "en_b", "en_d")
    x += 2.4
    width, fingers = ENABLE_SWITCH
    strips = ["common" if index % 2 == 0 else "tail" for index in range(fingers + 1)]
    enable = logic.device("n", x, width, 0.15, strips, ["en_d"] * fingers, bar=True)
    for index, net in enumerate(strips):
        if net == "common":
            logic.strip(enable.strip_x(index), N_TOP - width / 2)
            logic.riser(enable.strip_x(index), N_TOP - width / 2, track_y("common"), "common")
    cell.label("met1", "tail", enable.strip_x(1), N_TOP - width / 2)
    logic.column(enable.gate_x(fingers // 2), "en_d", "n")
    x += length(fingers, 0.15) + 0.6

    # spill follower. Its drain steps right under the row and climbs to the nwell tap on met3,
    # because its gate column leaves no room for met1.
    spill = logic.device("n", x, SPILL_SWITCH, 0.15, ["spill", "supply"], ["en_d"])
    logic.column(spill.gate_x(0), "en_d", "n")
    logic.strip(spill.strip_x(0), N_TOP - SPILL_SWITCH / 2)
    logic.riser(spill.strip_x(0), N_TOP - SPILL_SWITCH / 2, track_y("spill"), "spill")
    drain, step, low = spill.strip_x(1), spill.strip_x(1) + 0.9, N_TOP - SPILL_SWITCH - 0.5
    cell.wire("met1", [(drain, N_TOP - SPILL_SWITCH / 2), (drain, low), (step, low)], 0.23)
    cell.via(step, low, "met1", "met3", alone=False)
    logic.riser(step, low, sum(NTAP) / 2, "vdd", False)
    cell.via(step, sum(NTAP) / 2, "met1", "met3", alone=False)
    x = step + 0.6

    # balance driver, its output down to the jogs like a bit's drain
    n_w, (p_w, p_l) = BALANCE_DRIVER
    pull_down = logic.device("n", x, n_w, 0.15, ["balance", "vss"], ["en_d"])
    pull_up = logic.device("p", x, p_w, p_l, ["balance", "vdd"], ["en_d"])
    logic.column(pull_down.gate_x(0), "en_d", "n")
    logic.column(pull_up.gate_x(0), "en_d", "p")
    drain = pull_down.strip_x(0)
    logic.strip(drain, N_TOP - n_w / 2)
    logic.strip(drain, P_BOTTOM + p_w / 2)
    logic.riser(drain, N_TOP - n_w / 2, P_BOTTOM + p_w / 2, "balance", False)
    cell.wire("met1", [(drain, N_TOP - n_w / 2), (drain, DRAIN_VIA)], 0.23)
    logic.strip(drain, DRAIN_VIA)
    pins["balance"] = drain
    x += length(1, p_l) + 0.6

    # each bit steers its sinks to common or to spill
    for bit, width in zip(range(5, -1, -1), BIT_SWITCH):
        name = f"code{bit}"
        TRACKS[name + "_b"] = TRACKS["en_b"]
        TRACKS[name + "_d"] = TRACKS["en_d"]
        inverter(logic, x, (0.42, 0.42), name, name + "_b", label=name)
        inverter(logic, x + 1.2, (0.42, 0.42), name + "_b", name + "_d")
        spill = logic.device("n", x + 2.4, width, 0.15, ["spill", f"drain{bit}"], [name + "_b"])
        switch = logic.device("n", x + 3.4, width, 0.15, [f"drain{bit}", "common"], [name + "_d"])
        bridge(cell, spill, switch, N_TOP, width, "n")
        logic.column(spill.gate_x(0), name + "_b", "n")
        logic.column(switch.gate_x(0), name + "_d", "n")
        for device, index, net in ((spill, 0, "spill"), (switch, 1, "common")):
            logic.strip(device.strip_x(index), N_TOP - width / 2)
            logic.riser(device.strip_x(index), N_TOP - width / 2, track_y(net), net)
        drain = switch.strip_x(0)
        cell.wire("met1", [(drain, N_TOP - width / 2), (drain, DRAIN_VIA)], 0.23)
        logic.strip(drain, DRAIN_VIA)
        pins[f"drain{bit}"] = drain
        x += 4.9
    return x


def climb(cell, x_from, x_to, level, top):
    """From a riser's head at a level over on met4 to x_to, then up on met3 and into a top plate on met4."""
    cell.via(x_from, level, "met3", "met4", vertical=False, alone=False)
    cell.wire("met4", [(x_from, level), (x_to, level)])
    cell.via(x_to, level, "met3", "met4", vertical=False, alone=False)
    cell.wire("met3", [(x_to, level), (x_to, CAP_Y - 1.1)])
    cell.via(x_to, CAP_Y - 1.1, "met3", "met4", alone=False)
    cell.wire("met4", [(x_to, CAP_Y - 1.1), (x_to, top)])


def capacitors(cell, pins):
    # switched capacitor units on one vss plate, their top plates joined along each row
    left = SPINE + 0.9
    rows = -(-SC_UNITS // SC_COLUMNS)
    # a short last row must reach the exit column, or its units are left floating
    assert SC_UNITS % SC_COLUMNS == 0 or SC_UNITS % SC_COLUMNS > SC_EXIT, "the last row misses the exit column"
    bottom = CAP_Y + PLATE
    centres = []
    for unit in range(SC_UNITS):
        column, row = unit % SC_COLUMNS, unit // SC_COLUMNS
        x, y = left + CAP_PITCH * column, bottom + CAP_PITCH * row
        mim(cell, x, y, 1, 1)
        centres.append((x + 0.5, y + 0.5))
    for row in range(rows):
        members = centres[row * SC_COLUMNS:(row + 1) * SC_COLUMNS]
        cell.wire("met4", [members[0], members[-1]], 0.3)
    exit_x = centres[SC_EXIT][0]
    last = max(unit for unit in range(SC_UNITS) if unit % SC_COLUMNS == SC_EXIT)
    cell.wire("met4", [(exit_x, centres[0][1]), (exit_x, centres[last][1])], 0.3)
    climb(cell, pins["sc_top"], exit_x, LEVEL[0], centres[0][1])
    sc_right = left + CAP_PITCH * (SC_COLUMNS - 1) + 1 + PLATE
    cell.box("met3", SPINE - 0.3, CAP_Y, sc_right, CAP_Y + rows * CAP_PITCH)
    cell.via(SPINE, CAP_Y + 0.2, "met1", "met3", alone=False)

    filter_x = sc_right + CAP_GAP + PLATE
    mim(cell, filter_x, CAP_Y + PLATE, CFILTER, CFILTER)
    filter_right = filter_x + CFILTER + PLATE
    cell.box("met3", sc_right - PLATE, CAP_Y, filter_x, CAP_Y + CFILTER + 2 * PLATE)
    climb(cell, pins["sc_node"], filter_x + CFILTER / 2, LEVEL[2], CAP_Y + PLATE + 1)

    loop_x = filter_right + CAP_GAP + PLATE
    mim(cell, loop_x, CAP_Y + PLATE, CLOOP, CLOOP)
    climb(cell, pins["loop_p"], loop_x + CLOOP / 2, LEVEL[3], CAP_Y + PLATE + 1)
    # its bottom plate down to the nwell tap
    supply_x = loop_x + CLOOP + 0.25
    cell.wire("met3", [(supply_x, sum(NTAP) / 2), (supply_x, CAP_Y + 0.3)])
    cell.via(supply_x, sum(NTAP) / 2, "met1", "met3", alone=False)

    balance_x = loop_x + CLOOP + PLATE + CAP_GAP + PLATE
    mim(cell, balance_x, CAP_Y + PLATE, CBALANCE, CBALANCE)
    climb(cell, pins["bias"], balance_x + CBALANCE - 0.6, LEVEL[1], CAP_Y + PLATE + 1)
    # en_b onto its bottom plate
    enable_x = balance_x - 0.25
    cell.wire("met3", [(pins["en_b"], P_BOTTOM + 0.42), (pins["en_b"], LEVEL[0])])
    cell.via(pins["en_b"], LEVEL[0], "met3", "met4", vertical=False, alone=False)
    cell.wire("met4", [(pins["en_b"], LEVEL[0]), (enable_x, LEVEL[0])])
    cell.via(enable_x, LEVEL[0], "met3", "met4", vertical=False, alone=False)
    cell.wire("met3", [(enable_x, LEVEL[0]), (enable_x, CAP_Y + 0.3)])
    return balance_x + CBALANCE + PLATE


def draw(layout):
    cell = Cell(layout, "current_dac")
    sinks = Sinks(cell)
    bus = sinks.bus
    right = bus["balance"] + 0.6

    logic = Logic(cell)
    pins = loop(logic)
    x = phases(logic, pins["next"], pins)
    x = switches(logic, x, pins)
    assert x < bus["common"], "the switches run into the buses"
    logic.implants()

    sinks.draw(right)

    # buses from the array: bias and common straight up to their tracks, the drains through a jog each
    for net in ("bias", "common"):
        logic.riser(bus[net], sinks.low[net], track_y(net), net)
    for index, net in enumerate([net for net, _ in BITS] + ["balance"]):
        jog = JOG + JOG_PITCH * index
        cell.wire("met3", [(bus[net], sinks.low[net]), (bus[net], jog)])
        cell.via(bus[net], jog, "met2", "met3", vertical=False, alone=False)
        cell.wire("met2", [(bus[net], jog), (pins[net], jog)])
        cell.via(pins[net], jog, "met2", "met3", vertical=False, alone=False)
        cell.wire("met3", [(pins[net], jog), (pins[net], DRAIN_VIA)])
    logic.tracks()

    # on a 10 nm grid, so the tap's centred contacts land on the 5 nm grid
    edge = math.ceil(max(x, capacitors(cell, pins)) * 100) / 100

    # rails, wells and the spines
    tap(cell, "p", sinks.spine - 0.3, PTAP[0], right, PTAP[1])
    tap(cell, "n", LEFT - 0.6, NTAP[0], edge, NTAP[1])
    cell.box("nwell", LEFT - 0.9, P_BOTTOM - 0.35, edge + 0.3, START_ROW + START_LOAD[0] + 0.3)
    cell.wire("met1", [(SPINE, PTAP[0] + 0.2), (SPINE, CAP_Y + 0.2)], 0.4)
    cell.label("met1", "vss", SPINE, PTAP[0] + 0.2)
    cell.label("met1", "vdd", edge - 0.5, sum(NTAP) / 2)
    return cell.cell
