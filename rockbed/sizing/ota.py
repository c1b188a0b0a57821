"""Operating point and small-signal model of the two-stage Miller OTA, from the device tables."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from .. import devices
from ..tables import DeviceTable, TableError

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# every node of the loop models has this much to ground, as the benches' gmin gives
GMIN = 1e-15

# The tables' cgs and cgd leave out the gate overlap. These are ngspice's cgdo per um of width
# (equal to cgso) at W 20 um, tt, 27 C; the corners move them by 4 % at most.
OVERLAP_F_PER_UM = {NFET: 0.26e-15, PFET: 0.02e-15}

# where the psrr and cmrr benches measure
PSRR_HZ = 100.0
CMRR_HZ = 1e3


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
    cgs: float = 0.0
    gmbs: float = 0.0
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
    tables: dict = field(default_factory=dict, repr=False)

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
    gmbs = group.fingers * table.lookup("gmbs", group.length, group.width, vgs, vds_table, temp)
    body = gmbs / gm if source and gm > 0 else 0.0
    point = Point(group, vgs + body * source, vds, drain, gm=gm, gmbs=gmbs, zeta=zeta, vgs_zero_bias=vgs)
    point.gds = group.fingers * table.lookup("gds", group.length, group.width, vgs, vds_table, temp)
    point.cgg = group.fingers * table.lookup("cgg", group.length, group.width, vgs, vds_table, temp)
    point.cgd = group.fingers * abs(table.lookup("cgd", group.length, group.width, vgs, vds_table, temp))
    point.cgs = group.fingers * abs(table.lookup("cgs", group.length, group.width, vgs, vds_table, temp))
    # 2 ID/gm is Vov in strong inversion and about 2.8 VT in weak inversion, where the
    # current is then 94 % of its saturated value; the gain tables judge the rest
    point.vds_min = 2 * drain / gm if gm > 0 else math.inf
    return point


def operating_point(design, tables, corner, vdd, temp, vref):
    """Solve the OTA's DC point with its output and inputs at vref."""
    n, p = tables(NFET, corner), tables(PFET, corner)
    op = Op(corner, vdd, temp, vref, tables={NFET: n, PFET: p})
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


# Headroom

# the input pair first, as the rejection depends on it most
HEADROOM_GROUPS = ("pair_in", "pair_out", "tail", "load_in", "load_out", "second", "sink", "bias")


def headroom(op):
    """VDS - VDSAT of every device group at op (V), the input pair first; VDSAT is 2 ID/gm."""
    missing = [key for key in HEADROOM_GROUPS if key not in op.points]
    if missing:
        raise ValueError(f"{op.corner} {op.vdd:g} V {op.temp:g} C has no point for {', '.join(missing)}")
    return {key: op.points[key].vds - op.points[key].vds_min for key in HEADROOM_GROUPS}


def least(values):
    """The key with the least value; on a tie the first in order."""
    if not values:
        raise ValueError("nothing to pick the least from")
    return min(values, key=values.get)


# Small-signal models

class Network:
    """Node admittance matrices G and C over named nodes; None is ground."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.g = np.zeros((len(self.nodes), len(self.nodes)))
        self.c = np.zeros_like(self.g)

    def branch(self, matrix, a, b, value):
        ends = [self.index[node] for node in (a, b) if node is not None]
        for k in ends:
            matrix[k, k] += value
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value

    def conductance(self, a, b, value):
        self.branch(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self.branch(self.c, a, b, value)

    def transistor(self, point, drain, gate, source, gmbs=0.0):
        """Channel current from drain to source of gm vgs + gmbs vbs + gds vds, body on ground."""
        terms = ((gate, point.gm), (drain, point.gds), (source, -(point.gm + gmbs + point.gds)))
        for node, sign in ((drain, 1.0), (source, -1.0)):
            if node is None:
                continue
            for control, value in terms:
                if control is not None:
                    self.g[self.index[node], self.index[control]] += sign * value

    def solve(self, freqs, driven):
        """Voltages of the free nodes, one row per frequency, with the nodes in driven held."""
        unknown = [name for name in driven if name not in self.index]
        if unknown:
            raise ValueError(f"no node {', '.join(unknown)} to drive")
        fixed = [self.index[name] for name in driven]
        free = [k for k in range(len(self.nodes)) if k not in fixed]
        values = np.array(list(driven.values()), dtype=complex)
        omega = 2j * math.pi * np.asarray(freqs, dtype=float)
        y = self.g[None, :, :] + omega[:, None, None] * self.c[None, :, :]
        rhs = -y[:, free][:, :, fixed] @ values
        found = np.linalg.solve(y[:, free][:, :, free], rhs[..., None])[..., 0]
        return {self.nodes[k]: found[:, column] for column, k in enumerate(free)}


def node_capacitances(op, design):
    points = op.points
    first_in = points["load_in"].cgg + points["load_out"].cgg + points["pair_in"].cgd
    first_out = points["second"].cgg + points["pair_out"].cgd + points["load_out"].cgd
    return first_in, first_out


def second_stage(net, op, design, capacitors, rz, supply=None):
    """The common source, its sink, Cc and the nulling resistor, between n1 and out."""
    points = op.points
    net.transistor(points["second"], "out", "n1", supply)
    net.conductance("out", None, points["sink"].gds)
    net.capacitance("out", None, design.cload)
    if rz > 0:
        net.conductance("n1", "z", 1 / rz)
        net.capacitance("z", "out", capacitors["cc"])
    else:
        net.capacitance("n1", "out", capacitors["cc"])


def admittance(op, design, mode, capacitors, rz=0.0, reset_ohm=None):
    """Node admittance matrix of the OTA in its loop as (G, C) over nodes d1, n1, z, out, x.

    The loop is broken at the inverting gate: the input source drives that gate alone, and
    node x keeps the gate's capacitance. mode is 'open', 'normal' or 'reset'. With rz above
    zero a nulling resistor sits between n1 and Cc; otherwise Cc runs from n1 to out and z
    is left with GMIN alone. In reset the feedback chain of reset_ohm sits across C2.
    """
    points = op.points
    c_first_in, c_first_out = node_capacitances(op, design)
    c1, c2, cin = capacitors["c1"], capacitors["c2"], capacitors["cin"]

    net = Network(("d1", "n1", "z", "out", "x"))
    net.transistor(points["load_in"], "d1", "d1", None)
    net.conductance("d1", None, points["pair_in"].gds)
    net.capacitance("d1", None, c_first_in)
    net.transistor(points["load_out"], "n1", "d1", None)
    net.conductance("n1", None, points["pair_out"].gds)
    net.capacitance("n1", None, c_first_out)
    second_stage(net, op, design, capacitors, rz)

    # open differs from normal only in where the caller reads the response
    if mode == "reset":
        if reset_ohm is None or not reset_ohm > 0:
            raise ValueError(f"the reset loop needs the feedback chain's resistance, not {reset_ohm!r}")
        net.conductance("out", "x", 1 / reset_ohm)
    elif mode not in ("normal", "open"):
        raise ValueError(f"no loop mode {mode!r}")
    net.capacitance("out", "x", c2)
    net.capacitance("x", None, c1 + cin)
    net.g += GMIN * np.eye(len(net.nodes))

    # input: the inverting gate at v, the other input at AC ground; the tail node follows
    # the mean of the two gates, so each side sees half of v
    source = np.zeros(len(net.nodes))
    source[net.index["d1"]] = -points["pair_in"].gm / 2
    source[net.index["n1"]] = points["pair_out"].gm / 2
    return net.g, net.c, source


def loop_gain(op, design, mode, capacitors, freqs, rz=0.0, reset_ohm=None):
    """T(f) = -v(x)/v(gate) of the loop broken at the inverting gate."""
    g, c, source = admittance(op, design, mode, capacitors, rz, reset_ohm)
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


# Supply and common-mode rejection of the whole block

BLOCK_NODES = ("d1", "n1", "z", "out", "inn", "inp", "tail", "vdd", "vin", "vinref")


def overlap(group):
    return OVERLAP_F_PER_UM[group.device] * group.width * group.fingers


# VDS nodes from here up carry the smooth curve; the pair never sits lower
SMOOTH_FROM_V = 0.025


def smooth_point(op, key):
    """The point with gds, cgd and cgs read from a monotone cubic in VDS, in log scale.

    The rejection turns on the small differences between the two pair devices, whose VDS
    differ by a few mV. Straight lines between the table's VDS nodes give the slopes of
    these quantities a false step at each node, which moved the predicted PSRR by up to
    10 dB near the 0.2 V node, so we read them from a cubic through the nodes instead.
    """
    point = op.points[key]
    group = point.group
    table = op.tables[group.device]
    nodes = [float(v) for v in table.arrays["vds"] if v >= SMOOTH_FROM_V]
    vds = clamp(table, point.vds)
    if vds < nodes[0]:
        return point
    values = {}
    for quantity in ("gds", "cgd", "cgs"):
        curve = np.abs([table.lookup(quantity, group.length, group.width, point.vgs_zero_bias, v, op.temp)
                        for v in nodes])
        if not np.all(curve > 0):
            return point
        values[quantity] = group.fingers * math.exp(PchipInterpolator(nodes, np.log(curve))(vds))
    return replace(point, **values)


def block_network(op, design, capacitors, rz=0.0):
    """The preamplifier in normal operation: the OTA with its tail, C1 and C2 on both inputs.

    vdd, vin and vinref are nodes for the caller to drive. The pfet gates sit on vdd through
    their gate-source and gate-body capacitance, the pair's gates reach the tail and their
    drains, and capacitors may add supply_inn and supply_inp, the capacitance from vdd to
    each input (the held-off pseudoresistor gates and the reference switch's gate).
    """
    points = op.points
    pair_in, pair_out = smooth_point(op, "pair_in"), smooth_point(op, "pair_out")
    net = Network(BLOCK_NODES)

    # mirror, gate capacitance to vdd
    for key, drain in (("load_in", "d1"), ("load_out", "n1")):
        point = points[key]
        net.transistor(point, drain, "d1", "vdd")
        net.capacitance("d1", drain, point.cgd + overlap(point.group))
        net.capacitance("d1", "vdd", point.cgg - point.cgd)

    # pair and tail; the pair's bodies are on vss
    for point, gate, drain in ((pair_in, "inn", "d1"), (pair_out, "inp", "n1")):
        net.transistor(point, drain, gate, "tail", point.gmbs)
        net.capacitance(gate, "tail", point.cgs + overlap(point.group))
        net.capacitance(gate, drain, point.cgd + overlap(point.group))
        net.capacitance(gate, None, point.cgg - point.cgs - point.cgd)
    net.conductance("tail", None, points["tail"].gds)
    net.capacitance("tail", None, points["tail"].cgd)

    second = points["second"]
    second_stage(net, op, design, capacitors, rz, supply="vdd")
    net.capacitance("n1", "vdd", second.cgg - second.cgd)
    net.capacitance("n1", "out", second.cgd + overlap(second.group))
    net.capacitance("out", None, points["sink"].cgd)

    # feedback network, vref at AC ground
    net.capacitance("inn", "vin", capacitors["c1"])
    net.capacitance("inp", "vinref", capacitors["c1"])
    net.capacitance("inn", "out", capacitors["c2"])
    net.capacitance("inp", None, capacitors["c2"])
    net.capacitance("inn", "vdd", capacitors.get("supply_inn", 0.0))
    net.capacitance("inp", "vdd", capacitors.get("supply_inp", 0.0))
    net.g += GMIN * np.eye(len(net.nodes))
    return net


def rejection(op, design, capacitors, rz=0.0):
    """PSRR at 100 Hz and CMRR at 1 kHz of the block (dB), as the psrr and cmrr benches take them.

    Each is the differential gain from vin to out, with vinref in antiphase, over the gain from
    vdd or from both inputs together, so a larger figure is better rejection. The tables hold
    neither the junction capacitances nor the split of the channel charge between drain and
    source, which at 1 kHz cancel part of the mirror's error current in common mode, so the
    CMRR can be tens of dB off the cmrr bench, on either side; it only ranks loads.
    """
    if op.problems and any("no operating point" in problem for problem in op.problems):
        raise ValueError(f"{op.corner} {op.vdd:g} V {op.temp:g} C has no operating point")
    net = block_network(op, design, capacitors, rz)
    freqs = [PSRR_HZ, CMRR_HZ]
    differential = net.solve(freqs, {"vdd": 0, "vin": 0.5, "vinref": -0.5})["out"]
    supply = net.solve([PSRR_HZ], {"vdd": 1, "vin": 0, "vinref": 0})["out"][0]
    common = net.solve([CMRR_HZ], {"vdd": 0, "vin": 1, "vinref": 1})["out"][0]
    figures = {"psrr_db": 20 * math.log10(abs(differential[0]) / abs(supply)),
               "cmrr_db": 20 * math.log10(abs(differential[1]) / abs(common)),
               "gain_db": 20 * math.log10(abs(differential[0]))}
    if not all(math.isfinite(value) for value in figures.values()):
        raise ValueError(f"no rejection at {op.corner} {op.vdd:g} V {op.temp:g} C: {figures}")
    return figures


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
