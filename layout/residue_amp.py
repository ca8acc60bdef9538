"""Residue amplifier layout, symmetric about x = 0."""

from devices import CONTACTED, Cell, mos, tap, mim

# rows
PAIR_LOW = 0.0          # lower pair row, heads below
PAIR_HIGH = 2.1         # upper pair row, heads above
N_TOP = 3.6             # top of every other nfet, heads above
P_BOTTOM = 6.5          # bottom of every pfet, heads below
STEER_TRACK = 4.5
PRE_TRACK = 4.9
LOCAL_TRACK = 5.4
PTAP = (-2.4, -1.99)
NTAP = (9.0, 9.41)
NWELL = (5.5, 9.7)
CAP_BOTTOM = 10.7
CAP = 16.0
EDGE = 10.5

# columns, as distances from the axis
SWITCH = 3.0            # inner edge of the drain switch and the dump
PRECHARGE = 4.6         # inner edge of the precharge device
DRAIN_RISER = 2.5       # drain_p and drain_n, met2 then met3
BUFFER = 7.8            # inner edge of the control buffer's second stage
SUPPLY = 10.0           # vss from the substrate taps up to the capacitors' bottom plate
CAP_GAP = 1.0
SHORT = 2 * CONTACTED + 0.15    # length of a single-finger device at l = 0.15


def placed(cell, side, inner, kind, bottom, w, l, head):
    """A single-finger device whose inner edge lies at distance inner from the axis on side (-1 or 1).
    Returns the device, its inner strip and its outer strip."""
    length = 2 * CONTACTED + l
    x = inner if side > 0 else -inner - length
    device = mos(cell, kind, x, bottom, w, l, head=head)
    inner_strip, outer_strip = (device.strips[0], device.strips[1]) if side > 0 else (device.strips[1], device.strips[0])
    return device, inner_strip.center().x, outer_strip.center().x


def pair(cell):
    """The input pair as a cross-coupled quad: inp's fingers at upper left and lower right,
    inn's at upper right and lower left, a dummy at each row end tied to its drain."""
    left = -(5 * 0.29 + 4 * 0.5) / 2
    upper = mos(cell, "n", left, PAIR_HIGH, 1.5, 0.5, fingers=4, head="top")
    lower = mos(cell, "n", left, PAIR_LOW, 1.5, 0.5, fingers=4, head="bottom")
    cell.box("nsdm", left - 0.125, PAIR_LOW - 0.125, -left + 0.125, PAIR_HIGH + 1.5 + 0.125)
    cell.box("lvtn", left - 0.18, PAIR_LOW - 0.18, -left + 0.18, PAIR_HIGH + 1.5 + 0.18)

    # each row end: dummy, its gate and the drain strip beside it in one met1 plate
    for row, gate_edge in ((upper, upper.gates[0].top), (lower, lower.gates[0].bottom)):
        for first, second in ((0, 1), (3, 4)):
            a, b = row.strips[first], row.strips[second]
            low, high = sorted((a.bottom if row is upper else gate_edge, gate_edge if row is upper else a.top))
            cell.box("met1", min(a.left, b.left), low, max(a.right, b.right), high)

    # tail strip through both rows and down past the substrate taps
    cell.wire("met1", [(0, PAIR_HIGH + 1.5), (0, PTAP[0] - 0.3)], 0.23)
    cell.label("met1", "tail", 0, PTAP[0] - 0.2)

    # drains, crossed inside the rows: drain_p collects to the left, drain_n to the right
    dummy = abs(upper.strip_x(0) + upper.strip_x(1)) / 2
    row_high = PAIR_HIGH + 0.75
    for side in (-1, 1):
        cell.via(side * dummy, row_high, "met1", "met2", vertical=False)
        cell.wire("met2", [(side * dummy, row_high), (side * (SWITCH + CONTACTED / 2), row_high)])
    for side, height in ((-1, PAIR_LOW + 0.4), (1, PAIR_LOW + 1.1)):
        cell.via(-side * dummy, height, "met1", "met2", vertical=False)
        cell.wire("met2", [(-side * dummy, height), (side * DRAIN_RISER, height), (side * DRAIN_RISER, row_high)])

    # gates: the upper heads rise to met3 and come down beside the lower heads
    inp_upper, inn_upper = upper.gate_x(1), upper.gate_x(2)
    inn_lower, inp_lower = lower.gate_x(1), lower.gate_x(2)
    head_high = upper.gates[1].center().y
    head_low = lower.gates[1].center().y
    inn_track, inp_track = head_low, PAIR_LOW - 1.2
    cell.via(inp_upper, head_high, "met1", "met3", alone=False)
    cell.via(inn_upper, head_high, "met1", "met3", alone=False)
    cell.wire("met3", [(inp_upper, head_high), (inp_upper, inp_track)])
    cell.wire("met3", [(inn_upper, head_high), (inn_upper, inn_track)])
    cell.via(inn_upper, inn_track, "met2", "met3", vertical=False, alone=False)
    cell.via(inp_upper, inp_track, "met2", "met3", vertical=False, alone=False)
    cell.via(inn_lower, inn_track, "met1", "met2")
    cell.wire("met2", [(inn_lower, inn_track), (inn_upper, inn_track)])
    cell.wire("met1", [(inp_lower, head_low), (inp_lower, inp_track)], 0.23)
    cell.via(inp_lower, inp_track, "met1", "met2")
    cell.wire("met2", [(inp_upper, inp_track), (inp_lower, inp_track)])
    cell.label("met3", "inp", inp_upper, head_high)
    cell.label("met3", "inn", inn_upper, head_high)


def half(cell, side):
    """Drain switch, dump and precharge of one side: drain_p and outn on the left, drain_n and outp on the right."""
    switch, drain, out = placed(cell, side, SWITCH, "n", N_TOP - 2, 2, 0.15, "top")
    dump, dump_drain, dump_supply = placed(cell, side, SWITCH, "p", P_BOTTOM, 1, 0.15, "bottom")
    precharge, precharge_out, precharge_supply = placed(cell, side, PRECHARGE, "p", P_BOTTOM, 2, 0.5, "bottom")

    # switch source on the row track; dump drain down a met3 riser onto the drain's met2
    cell.via(drain, PAIR_HIGH + 0.75, "met1", "met2", vertical=False)
    riser = side * DRAIN_RISER
    cell.via(riser, 1.8, "met2", "met3")
    cell.wire("met3", [(riser, 1.8), (riser, 7.0)])
    cell.via(riser, 7.0, "met2", "met3")
    cell.wire("met2", [(riser, 7.0), (dump_drain, 7.0)])
    cell.via(dump_drain, 7.0, "met1", "met2", vertical=False)

    # steer_d on the switch and the dump, which share a gate column
    column = switch.gate_x(0)
    cell.wire("met1", [(column, switch.gates[0].center().y), (column, dump.gates[0].center().y)], 0.23)
    cell.via(column, STEER_TRACK, "met1", "met2", vertical=False)

    # pre_d on the precharge gate
    column = precharge.gate_x(0)
    cell.wire("met1", [(column, precharge.gates[0].center().y), (column, PRE_TRACK)], 0.23)
    cell.via(column, PRE_TRACK, "met1", "met2", vertical=False)

    # output: switch drain and precharge drain up on met4 into the capacitor's top plate
    cell.via(out, N_TOP - 1.4, "met1", "met4")
    cell.via(precharge_out, 7.5, "met1", "met4")
    cell.wire("met4", [(precharge_out, 7.5), (out, 7.5)])
    cell.wire("met4", [(out, N_TOP - 1.4), (out, CAP_BOTTOM + 1)])

    # supply strips up to the nwell tap
    for x in (dump_supply, precharge_supply):
        cell.wire("met1", [(x, P_BOTTOM + 0.5), (x, NTAP[0] + 0.2)], 0.23)


def buffer(cell, side, inverter, stage, pin, bus):
    """Two inverters in series from pin to the bus track, the second stage nearer the axis."""
    outer = BUFFER + SHORT + 0.47
    stages = []
    for inner, (n_width, p_width) in ((outer, inverter), (BUFFER, stage)):
        nfet, n_drain, n_source = placed(cell, side, inner, "n", N_TOP - n_width, n_width, 0.15, "top")
        pfet, p_drain, p_source = placed(cell, side, inner, "p", P_BOTTOM, p_width, 0.15, "bottom")
        column = nfet.gate_x(0)
        cell.wire("met1", [(column, nfet.gates[0].center().y), (column, pfet.gates[0].center().y)], 0.23)
        cell.wire("met1", [(n_source, N_TOP - n_width / 2), (n_source, PTAP[1] - 0.2)], 0.23)
        cell.wire("met1", [(p_source, P_BOTTOM + p_width / 2), (p_source, NTAP[0] + 0.2)], 0.23)
        n_via, p_via = N_TOP - n_width / 2, P_BOTTOM + p_width / 2
        cell.via(n_drain, n_via, "met1", "met3")
        cell.via(p_drain, p_via, "met1", "met3")
        cell.wire("met3", [(n_drain, n_via), (n_drain, p_via)])
        stages.append((column, n_drain))

    # one implant over both stages, which sit closer than its spacing
    n_low = N_TOP - max(inverter[0], stage[0])
    p_high = P_BOTTOM + max(inverter[1], stage[1])
    for implant, low, high in (("nsdm", n_low, N_TOP), ("psdm", P_BOTTOM, p_high)):
        cell.box(implant, side * (BUFFER - 0.125), low - 0.125, side * (outer + SHORT + 0.125), high + 0.125)

    (first_gate, first_out), (second_gate, second_out) = stages
    cell.label("met1", pin, first_gate, (N_TOP + P_BOTTOM) / 2)
    cell.via(first_out, LOCAL_TRACK, "met2", "met3", vertical=False)
    cell.via(second_gate, LOCAL_TRACK, "met1", "met2", vertical=False)
    cell.wire("met2", [(first_out, LOCAL_TRACK), (second_gate, LOCAL_TRACK)])
    cell.via(second_out, bus, "met2", "met3", vertical=False)
    return second_out


def draw(layout):
    cell = Cell(layout, "residue_amp")
    pair(cell)
    for side in (-1, 1):
        half(cell, side)

    # controls: steer on the left, precharge on the right
    steer = buffer(cell, -1, (0.42, 0.84), (0.84, 1.68), "steer", STEER_TRACK)
    precharge = buffer(cell, 1, (0.42, 0.84), (0.42, 0.84), "pre_b", PRE_TRACK)
    # steer_d runs on past the switch column so that it crosses both outputs
    cell.wire("met2", [(steer, STEER_TRACK), (SWITCH + 1, STEER_TRACK)])
    cell.wire("met2", [(precharge, PRE_TRACK), (-(PRECHARGE + CONTACTED + 0.25), PRE_TRACK)])

    # substrate taps, split for the tail strip, and the nwell with its tap
    for side in (-1, 1):
        tap(cell, "p", side * 0.8, PTAP[0], side * EDGE, PTAP[1])
    cell.label("met1", "vss", -EDGE + 0.3, sum(PTAP) / 2)
    cell.box("nwell", -EDGE - 0.3, NWELL[0], EDGE + 0.3, NWELL[1])
    tap(cell, "n", -EDGE, NTAP[0], EDGE, NTAP[1])
    cell.label("met1", "vdd", -EDGE + 0.3, sum(NTAP) / 2)

    # integration capacitors on one vss bottom plate, outn on the left and outp on the right
    for side, name in ((-1, "outn"), (1, "outp")):
        x = CAP_GAP if side > 0 else -CAP_GAP - CAP
        plate, _ = mim(cell, x, CAP_BOTTOM, CAP, CAP)
        cell.label("met4", name, side * (CAP_GAP + CAP / 2), CAP_BOTTOM + CAP / 2)
        cell.via(side * SUPPLY, sum(PTAP) / 2, "met1", "met3")
        cell.wire("met3", [(side * SUPPLY, sum(PTAP) / 2), (side * SUPPLY, plate.bottom + 0.2)])
    cell.box("met3", -CAP_GAP - CAP - 0.5, CAP_BOTTOM - 0.5, CAP_GAP + CAP + 0.5, CAP_BOTTOM + CAP + 0.5)
    return cell.cell
