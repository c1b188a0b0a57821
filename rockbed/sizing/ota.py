"""Operating point and small-signal model of the two-stage Miller OTA, from the device tables."""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import devices
from ..tables import DeviceTable, TableError

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# every node of the loop models has this much to ground, as the benches' gmin gives
GMIN = 1e-15


@dataclass(frozen=True)
class Group:
    """Equal single-finger devices in parallel."""
    device: str
    width: float
    length: float
    fingers: int

    @property
    def gate_area(self):
        return self.width * self.length * self.fingers


@dataclass
class Design:
    pair: Group
    load: Group
    tail: Group
    bias: Group
    second: Group
    sink: Group
    switch: Group
    reference: float
    cc_units: int = 0
    cc_unit_um: float = 0.0
    c1_units: int = 0
    c2_units: int = 0
    unit_um: float = 0.0
    cload: float = 1e-12


class Tables:
    """Device tables by device and corner, loaded once."""

    def __init__(self, folder):
        self.folder = folder
        self.loaded = {}

    def __call__(self, device, corner):
        key = (device, corner)
        if key not in self.loaded:
            self.loaded[key] = DeviceTable.load(device, corner, self.folder)
        return self.loaded[key]


@dataclass
class Point:
    """One device group at its operating point: totals over the fingers."""
    group: Group
    vgs: float
    vds: float
    current: float
    gm: float = 0.0
    gds: float = 0.0
    cgg: float = 0.0
    cgd: float = 0.0
    zeta: float = 0.0
    vds_min: float = 0.0
    vgs_zero_bias: float = 0.0

    @property
    def saturated(self):
        return self.vds >= self.vds_min


@dataclass
class Op:
    corner: str
    vdd: float
    temp: float
    vref: float
    points: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    switch_on: float = 0.0
    problems: list = field(default_factory=list)

    def gain(self):
        pair, load, second, sink = (self.points[k] for k in ("pair_out", "load_out", "second", "sink"))
        first = pair.gm / (pair.gds + load.gds)
        return first * second.gm / (second.gds + sink.gds)

    def gain_db(self):
        return 20 * math.log10(self.gain())


def clamp(table, vds):
    low, high = float(table.arrays["vds"][0]), float(table.arrays["vds"][-1])
    return min(max(vds, low), high)


def finger_vgs(table, group, current, vds, temp):
    return table.vgs_for_current(current / group.fingers, group.length, group.width, clamp(table, vds), temp)


def diode_vgs(table, group, current, temp):
    """VGS of a diode-connected group, where VDS equals VGS."""
    vgs = 0.5
    for _ in range(40):
        updated = finger_vgs(table, group, current, vgs, temp)
        if abs(updated - vgs) < 1e-7:
            break
        vgs = updated
    return updated


def evaluate(table, group, vgs, vds, temp, current=None, source=0.0):
    """Table figures of a group at VGS (magnitude, as if its source sat on its body) and VDS.

    A device whose source sits source volts above its body needs about gmbs/gm times source
    more VGS for the same current; vgs here is the zero-bias value and the returned point
    carries the shifted one.
    """
    vds_table = clamp(table, vds)
    per_finger = table.lookup("id", group.length, group.width, vgs, vds_table, temp)
    drain = group.fingers * per_finger if current is None else current
    vt = devices.thermal_voltage(temp)
    if vds_table > 0 and drain > 0:
        zeta = devices.zeta_at(table, group.length, group.width, vgs, vds_table, temp)
        gm = devices.weak_inversion_gm(drain, zeta, vt)
    else:
        # a channel at VDS = 0, such as the closed switch, has no gm
        zeta, gm = 1.0, 0.0
    body = 0.0
    if source and gm > 0:
        body = group.fingers * table.lookup("gmbs", group.length, group.width, vgs, vds_table, temp) / gm
    point = Point(group, vgs + body * source, vds, drain, gm=gm, zeta=zeta, vgs_zero_bias=vgs)
    point.gds = group.fingers * table.lookup("gds", group.length, group.width, vgs, vds_table, temp)
    point.cgg = group.fingers * table.lookup("cgg", group.length, group.width, vgs, vds_table, temp)
    point.cgd = group.fingers * abs(table.lookup("cgd", group.length, group.width, vgs, vds_table, temp))
    # 2 ID/gm is Vov in strong inversion and about 2.8 VT in weak inversion, where the
    # current is then 94 % of its saturated value; the gain tables judge the rest
    point.vds_min = 2 * drain / gm if gm > 0 else math.inf
    return point


def operating_point(design, tables, corner, vdd, temp, vref):
    """Solve the OTA's DC point with its output and inputs at vref."""
    n, p = tables(NFET, corner), tables(PFET, corner)
    op = Op(corner, vdd, temp, vref)
    try:
        solve(design, n, p, op)
    except TableError as error:
        op.problems.append(f"no operating point in the tables: {error}")
    return op


def solve(design, n, p, op):
    vdd, temp, vref = op.vdd, op.temp, op.vref
    points = op.points

    # bias diode and its mirrors
    vgs_bias = diode_vgs(n, design.bias, design.reference, temp)
    points["bias"] = evaluate(n, design.bias, vgs_bias, vgs_bias, temp)
    points["sink"] = evaluate(n, design.sink, vgs_bias, vref, temp)
    second_current = points["sink"].current

    # first stage: tail, pair with body effect, mirror load
    source = 0.1
    for _ in range(30):
        tail = evaluate(n, design.tail, vgs_bias, source, temp)
        side = tail.current / 2
        vsg_load = diode_vgs(p, design.load, side, temp)
        drain_in = vdd - vsg_load
        vgs0 = finger_vgs(n, design.pair, side, drain_in - source, temp)
        pair_in = evaluate(n, design.pair, vgs0, drain_in - source, temp, side, source)
        updated = vref - pair_in.vgs
        if abs(updated - source) < 1e-6:
            break
        source = max(updated, 0.0)
    points["tail"] = evaluate(n, design.tail, vgs_bias, source, temp)
    points["pair_in"] = pair_in
    points["load_in"] = evaluate(p, design.load, vsg_load, vsg_load, temp, side)

    # second stage sets the first stage's output node
    vsg_second = finger_vgs(p, design.second, second_current, vdd - vref, temp)
    points["second"] = evaluate(p, design.second, vsg_second, vdd - vref, temp, second_current)
    first_out = vdd - vsg_second
    pair_out = evaluate(n, design.pair, vgs0, first_out - source, temp, side, source)
    points["pair_out"] = pair_out
    points["load_out"] = evaluate(p, design.load, vsg_load, vsg_second, temp, side)
    op.nodes.update(tail=source, first_in=drain_in, first_out=first_out)

    # reset switch closed: gate on vss, channel and well at vref
    switch = evaluate(p, design.switch, vref, 0.0, temp)
    op.switch_on = 1 / switch.gds
    points["switch"] = switch

    # headroom
    for key, point in points.items():
        if key in ("switch", "bias", "load_in"):
            continue
        if not point.saturated:
            op.problems.append(f"{key} below saturation: VDS {point.vds:.3f} V, needs {point.vds_min:.3f} V")


def supply_current(op, design):
    points = op.points
    return design.reference + points["tail"].current + points["sink"].current


# Small-signal loop models

def node_capacitances(op, design):
    points = op.points
    first_in = points["load_in"].cgg + points["load_out"].cgg + points["pair_in"].cgd
    first_out = points["second"].cgg + points["pair_out"].cgd + points["load_out"].cgd
    return first_in, first_out


def admittance(op, design, mode, capacitors, rz=0.0):
    """Node admittance matrix of the OTA in its loop as (G, C) over nodes d1, n1, z, out, x.

    The loop is broken at the inverting gate: the input source drives that gate alone, and
    node x keeps the gate's capacitance. mode is 'open', 'normal' or 'reset'. With rz above
    zero a nulling resistor sits between n1 and Cc; otherwise Cc runs from n1 to out and z
    is left with GMIN alone.
    """
    points = op.points
    pair, load_in, load_out = points["pair_in"], points["load_in"], points["load_out"]
    second, sink = points["second"], points["sink"]
    c_first_in, c_first_out = node_capacitances(op, design)
    c1, c2, cin, cc = capacitors["c1"], capacitors["c2"], capacitors["cin"], capacitors["cc"]

    size = 5
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    d1, n1, z, out, x = range(size)

    def conductance(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    def transconductance(out_node, control, value):
        # current value * v(control) leaving out_node
        g[out_node, control] += value

    conductance(g, d1, None, load_in.gm + load_in.gds + points["pair_in"].gds)
    conductance(c, d1, None, c_first_in)
    transconductance(n1, d1, load_out.gm)
    conductance(g, n1, None, points["pair_out"].gds + load_out.gds)
    conductance(c, n1, None, c_first_out)
    if rz > 0:
        conductance(g, n1, z, 1 / rz)
        conductance(c, z, out, cc)
    else:
        conductance(c, n1, out, cc)
    transconductance(out, n1, second.gm)
    conductance(g, out, None, second.gds + sink.gds)
    conductance(c, out, None, design.cload)
    if mode == "reset":
        conductance(g, out, x, 1 / op.switch_on)
        conductance(c, out, x, c2)
        conductance(c, x, None, c1 + cin)
    elif mode in ("normal", "open"):
        # open differs from normal only in where the caller reads the response
        conductance(c, out, x, c2)
        conductance(c, x, None, c1 + cin)
    else:
        raise ValueError(f"no loop mode {mode!r}")
    for node in range(size):
        g[node, node] += GMIN

    # input: the inverting gate at v, the other input at AC ground; the tail node follows
    # the mean of the two gates, so each side sees half of v
    source = np.zeros(size)
    source[d1] = -pair.gm / 2
    source[n1] = points["pair_out"].gm / 2
    return g, c, source


def loop_gain(op, design, mode, capacitors, freqs, rz=0.0):
    """T(f) = -v(x)/v(gate) of the loop broken at the inverting gate."""
    g, c, source = admittance(op, design, mode, capacitors, rz)
    return -solve_all(g, c, source, freqs)[:, 4]


def solve_all(g, c, source, freqs):
    """Node voltages at every frequency, one row per frequency."""
    y = g[None, :, :] + 2j * math.pi * np.asarray(freqs, dtype=float)[:, None, None] * c[None, :, :]
    rhs = np.broadcast_to(source.astype(complex), (len(y), len(source)))[..., None]
    return np.linalg.solve(y, rhs)[..., 0]


def open_gain(op, design, capacitors, freqs, rz=0.0):
    """v(out)/v(inverting gate) with the feedback network as load, and no loop."""
    g, c, source = admittance(op, design, "open", capacitors, rz)
    return -solve_all(g, c, source, freqs)[:, 3]


def unity_crossing(freqs, gain):
    """Frequency and phase margin at the first |T| = 1 crossing, by log interpolation."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or not below.size:
        return None, None
    k = below[0]
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(freqs[k - 1]) + weight * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    angle = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return crossing, 180 + math.degrees(angle)


def poly_det(matrix):
    """Determinant of a square matrix of numpy polynomials, by cofactors."""
    size = len(matrix)
    if size == 1:
        return matrix[0][0]
    total = np.polynomial.Polynomial([0.0])
    for column in range(size):
        if not matrix[0][column].coef.any():
            continue
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = matrix[0][column] * poly_det(minor)
        total = total + term if column % 2 == 0 else total - term
    return total


def poles_and_zeros(op, design, capacitors, rz=0.0, scale=2 * math.pi * 1e5):
    """Poles and zeros (Hz, negative in the left half plane) of the open-loop gain."""
    g, c, source = admittance(op, design, "open", capacitors, rz)
    size = len(source)
    P = np.polynomial.Polynomial
    # in microsiemens, so that the determinant's coefficients stay near one
    unit = 1e-6
    y = [[P([g[i, j] / unit, c[i, j] * scale / unit]) for j in range(size)] for i in range(size)]
    source = source / unit
    denominator = poly_det(y)
    replaced = [row[:] for row in y]
    for i in range(size):
        replaced[i][3] = P([source[i]])
    numerator = poly_det(replaced)
    to_hz = scale / (2 * math.pi)
    poles = sorted((r * to_hz for r in denominator.trim(1e-12).roots()), key=abs)
    zeros = sorted((r * to_hz for r in numerator.trim(1e-12).roots()), key=abs)
    return poles, zeros
