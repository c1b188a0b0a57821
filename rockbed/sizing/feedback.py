"""Feedback network of the preamplifier: pseudoresistors, their reset and the nulling resistor.

The chains and the reference side's switch come from the element table, which is also the switch's
off and on table. The reset bias of the feedback chain comes from the device tables and is checked
against a direct ngspice run. The nulling resistor is ranked by the OTA's loop model and chosen on
the openloop bench. f_L and Cpar come from ngspice runs of the feedback network with the kit's models.
"""

import itertools
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import devices
from ..tables import ElementTable, run_ngspice
from . import ota
from .ota import NFET, PFET, Group

NATIVE = "nfet_03v3_nvt"
ELEMENT = "pfet_01v8_lvt"

# reference side's reset switch: closed at sf, -20 C, where the pfet is slowest and its VSG is
# only vref, and open at the lowest supply, fs and ff, 85 C, where it leaks most
SWITCH_OFF_POINTS = (("fs", 85), ("ff", 85))
SWITCH_ON_POINT = ("sf", -20)
SWITCH_WIDTHS = (0.42, 0.7, 1.0, 2.0, 5.0, 10.0)
SWITCH_LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0, 4.0)
# inp comes from 0 V to within 1 mV of vref in half of the 2 ms for which the powerup bench holds
# rst, and out, which follows inp in reset, has the rest
SWITCH_SETTLE_MAX = 1e-3
SWITCH_SETTLE_V = 1e-3
# the element table's widest voltage, where the closed switch is saturated
SLEW_VOLTS = -0.3
# The switch's capacitance sits on inp and has no twin on inn. A mismatch dC of the two inputs'
# total capacitance Ctot gives a common-mode gain of (C1/C2) dC/Ctot against a differential gain
# of C1/C2, so the CMRR is Ctot/dC, and the 60 dB row allows Ctot/1000. The switch gets a fifth
# of that (74 dB on its own) and leaves the rest to the arrays, the routing and the OTA's mismatch.
SWITCH_CAP_SHARE = 2e-4
SWITCH_CAP_TEMPS = (-20, 27, 85)
# Both checks of the switch sit in weak inversion, where a small device's current moves by a
# factor of several over its threshold spread, so the threshold is taken this many sigma weak
# when closed and strong when open.
SWITCH_SIGMA = 3.0

# pseudoresistor elements: narrowest width, lengths of the table, and 2 to 4 in series
ELEMENT_WIDTH = 0.42
ELEMENT_LENGTHS = (4.0, 6.0, 8.0, 12.0, 20.0)
# R of the whole feedback path at the worst 85 C corner, for f_L and for the noise budget
F_LOW_TABLE_MAX = 10.0
R_NOISE_MIN = 6e10
SMALL_VOLTS = 0.001

# nulling resistor and its replica: native devices at the longest L that the models cover
NATIVE_LENGTH = 0.9
NATIVE_WIDTHS = (0.42, 0.5, 0.7, 0.85, 1.0, 2.0, 4.0)
NORMAL_MARGIN_MIN = 60.0

FREQS = np.logspace(0, 8, 601)

class FeedbackError(Exception):
    pass


@dataclass(frozen=True)
class Nulling:
    rz: Group
    replica: Group
    level: Group
    feed: Group
    replica_sink: Group

    def groups(self):
        return {name: getattr(self, name) for name in ("rz", "replica", "level", "feed", "replica_sink")}


@dataclass
class Pseudo:
    elements: int
    width: float
    length: float
    vpr: str = "vdd"


# Element table lookups

class Elements:
    """Element tables by corner, loaded once."""

    def __init__(self, folder):
        self.folder = folder
        self.loaded = {}

    def __call__(self, corner):
        if corner not in self.loaded:
            self.loaded[corner] = ElementTable.load(corner, self.folder)
        return self.loaded[corner]

    def look(self, quantity, corner, width, length, offset, temp, volts=SMALL_VOLTS):
        return self(corner).lookup(quantity, width, length, volts, offset, temp)


def switch_input_cap(elements, switch, offset):
    """Largest capacitance of the open switch's input diffusion to its well and gate, over the
    sections and the CMRR row's temperatures."""
    return max(elements.look("c_well", corner, switch.width, switch.length, offset, temp, volts=0.0)
               + elements.look("c_gate", corner, switch.width, switch.length, offset, temp, volts=0.0)
               for corner in PROCESS_CORNERS for temp in SWITCH_CAP_TEMPS)


def settle_time(elements, switch, vref, capacitance, weak=0.0):
    """Time for inp to come from 0 V to within SWITCH_SETTLE_V of vref through the closed switch,
    its threshold weak volts high: slewing at the saturated current down to the knee, where that
    current meets the on-resistance, then exponential through the on-resistance."""
    corner, temp = SWITCH_ON_POINT
    offset = -vref + weak
    look = lambda quantity, volts: elements.look(quantity, corner, switch.width, switch.length, offset, temp, volts)
    current, r_on = abs(look("current", SLEW_VOLTS)), look("r_inc", -SMALL_VOLTS)
    if not (current > 0 and math.isfinite(current) and r_on > 0 and math.isfinite(r_on)):
        raise FeedbackError(f"switch W {switch.width:g} L {switch.length:g} um at {corner}, {temp} C: "
                            f"current {current!r} A and on-resistance {r_on!r} ohm from the element table")
    knee = min(current * r_on, vref)
    if knee <= SWITCH_SETTLE_V:
        return capacitance * (vref - SWITCH_SETTLE_V) / current, current, r_on
    slew = capacitance * (vref - knee) / current
    return slew + r_on * capacitance * math.log(knee / SWITCH_SETTLE_V), current, r_on


def choose_switch(elements, vref, chain, capacitance, low_vdd, r_min=R_NOISE_MIN, sigma=SWITCH_SIGMA):
    """The reference side's switch of least gate area, of those that settle inp within the limit at
    sf, -20 C, keep the side's R at r_min or more when open and stay within their share of the
    CMRR. Both are read with the switch's threshold sigma standard deviations off, to its
    disadvantage. The least gate area carries the least channel charge, which the release of
    rst puts onto inp and so onto out; equal areas go to the faster.

    capacitance is what inp carries (C1 + C2 + Cin), and chain the reference side's pseudoresistor.
    """
    rows = []
    offset = low_vdd - vref
    cap_max = SWITCH_CAP_SHARE * capacitance
    coefficient = devices.vth_mismatch(PFET)
    for width, length in itertools.product(SWITCH_WIDTHS, SWITCH_LENGTHS):
        switch = Group(PFET, width, length, 1)
        spread = sigma * coefficient / math.sqrt(width * length)
        settle, current, r_on = settle_time(elements, switch, vref, capacitance, spread)

        # open: the switch's own R, and the side's R with the chain and the input junction
        off = min(elements.look("r_inc", corner, width, length, offset - spread, temp)
                  for corner, temp in SWITCH_OFF_POINTS)
        side = [table_f_low(elements, corner, temp, chain, switch, offset, capacitance, offset - spread)
                for corner, temp in SWITCH_OFF_POINTS]
        r_side, f_side = min(r for r, _ in side), max(f for _, f in side)

        cap = switch_input_cap(elements, switch, offset)
        c_well = elements.look("c_well", "tt", width, length, offset, 27, volts=0.0)
        fits = bool(settle <= SWITCH_SETTLE_MAX and r_side >= r_min and cap <= cap_max)
        rows.append({"width": width, "length": length, "threshold_shift_v": spread, "settle_s": settle,
                     "slew_current_a": current, "on_ohm": r_on, "off_ohm": off, "r_reference_ohm": r_side,
                     "f_low_reference_hz": f_side, "c_well_f": c_well, "c_input_f": cap, "fits": fits})
    fitting = [row for row in rows if row["fits"]]
    if not fitting:
        raise FeedbackError(f"no reference switch settles inp in {SWITCH_SETTLE_MAX * 1e3:g} ms at sf, -20 C "
                            f"while the reference side keeps {r_min:.0e} ohm at {low_vdd} V, fs and ff, 85 C, "
                            f"with at most {cap_max * 1e15:.2f} fF at inp")
    best = min(fitting, key=lambda row: (row["width"] * row["length"], row["settle_s"]))
    best["chosen"] = True
    return Group(PFET, best["width"], best["length"], 1), rows


# Reset of the feedback chain

RESET_GROUPS = ("replica", "sink", "sink_switch", "pass_device", "hold", "tie")


@dataclass(frozen=True)
class Reset:
    """The reset cell. The replica's fingers are its copies of the element, and the sink's are
    devices in series."""
    replica: Group
    sink: Group
    sink_switch: Group
    pass_device: Group
    hold: Group
    tie: Group

    def groups(self):
        return {name: getattr(self, name) for name in RESET_GROUPS}


# candidates: copies of the element in the replica, and nfets in the sink's stack
REPLICA_COPIES = (4, 6, 8, 10, 12, 16, 20)
SINK_STACKS = (1, 2, 3, 4, 6, 8)
SINK_WIDTH, SINK_LENGTH = 0.42, 20.0
# The hold pfet is off in reset, and its leakage then flows into the replica's gate beside the
# replica's own current. At L 4 um it took most of the sink's current at fs, 85 C and lifted the
# gate above vref at 125 C, so it is made long.
RESET_DEVICES = {"sink_switch": Group(NFET, 0.42, 1.0, 1), "pass_device": Group(NFET, 0.42, 1.0, 1),
                 "hold": Group(PFET, 0.42, 20.0, 1), "tie": Group(NFET, 0.42, 1.0, 1)}
# the chain's R in reset, held from -20 to 85 C: from 0.3 Gohm up the pole and zero that R puts
# into the feedback factor stay well below the loop's crossing, and at 10 Gohm R C2 reaches 2 ms
RESET_R_MIN = 3e8
RESET_R_MAX = 1e10
RESET_TEMP_MAX = 85
# the sink counts as short where its VDS is more than this many UT under its VDSAT
SINK_SLACK_UT = 3.0
BALANCE_STEPS = 24
# the element table's most negative gate offset, which bounds the replica's VSG with a saturated sink
REPLICA_VSG_MAX = 0.7


def reset_cell(pseudo, copies, stack):
    return Reset(replica=Group(ELEMENT, pseudo.width, pseudo.length, copies),
                 sink=Group(NFET, SINK_WIDTH, SINK_LENGTH, stack), **RESET_DEVICES)


def balance(excess, low, high, where):
    """The gate voltage from low to high (vref) at which excess(gate), the current that the replica
    and the hold pfet feed into the gate less what the sink draws, is zero. It falls with the gate."""
    at_low, at_high = excess(low), excess(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)):
        raise FeedbackError(f"reset balance at {where}: the tables give {at_low!r} and {at_high!r} A")
    if at_high >= 0:
        raise FeedbackError(f"reset balance at {where}: the sink draws less than the hold pfet leaks, so the "
                            "replica's gate would rise above vref")
    if at_low <= 0:
        raise FeedbackError(f"reset balance at {where}: the replica carries {-at_low:g} A less than the sink "
                            f"draws with its gate at {low:g} V")
    for _ in range(BALANCE_STEPS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def reset_point(elements, tables, reset, pseudo, vref, corner, vdd, temp, vgs):
    """The replica's gate, the sink's headroom and the chain's R in reset at one point, with the
    sink's gates at the bias diode's vgs."""
    n, p = tables(NFET, corner), tables(PFET, corner)
    replica, sink, hold = reset.replica, reset.sink, reset.hold
    where = f"{corner} {vdd:g} V {temp:g} C"

    # A weak-inversion stack with one gate voltage and one body is one device of M times the
    # length, so it carries a single device's current over M at the same VDS. The sink switch
    # drops microvolts at these currents, so the sink's VDS is the gate voltage.
    def sink_current(vds):
        return n.lookup("id", sink.length, sink.width, vgs, ota.clamp(n, vds), temp) / sink.fingers

    def replica_current(gate):
        vsg = vref - gate
        return replica.fingers * p.lookup("id", replica.length, replica.width, vsg, vsg, temp)

    # the hold pfet is off with its gate and source on vdd; the tie's leakage is left out, because
    # its gate is on vss and its source on the replica's gate, so its VGS is below zero
    def hold_current(gate):
        return p.lookup("id", hold.length, hold.width, 0.0, ota.clamp(p, vdd - gate), temp)

    saturated = ota.clamp(n, vref)
    vdsat = 2 * (n.lookup("id", sink.length, sink.width, vgs, saturated, temp)
                 / n.lookup("gm", sink.length, sink.width, vgs, saturated, temp))
    gate = balance(lambda g: replica_current(g) + hold_current(g) - sink_current(g), 0.0, vref, where)
    r_element = elements.look("r_inc", corner, pseudo.width, pseudo.length, gate - vref, temp)
    if not (r_element > 0 and math.isfinite(r_element) and vdsat > 0 and math.isfinite(vdsat)):
        raise FeedbackError(f"reset at {where}: element R {r_element!r} ohm, sink VDSAT {vdsat!r} V")
    shift = 1.0
    if gate < vdsat:
        # The same balance with the sink's current held at its value at VDSAT. The replica may then
        # need more VSG than vref, so its gate is let below 0 V.
        free = balance(lambda g: replica_current(g) + hold_current(g) - sink_current(max(g, vdsat)),
                       vref - REPLICA_VSG_MAX, vref, where + " with a saturated sink")
        shift = r_element / elements.look("r_inc", corner, pseudo.width, pseudo.length, free - vref, temp)
    return {"gate_v": gate, "replica_current_a": replica_current(gate), "hold_current_a": hold_current(gate),
            "sink_vds_v": gate, "sink_vdsat_v": vdsat, "sink_headroom_v": gate - vdsat,
            "sink_headroom_ut": (gate - vdsat) / devices.thermal_voltage(temp),
            "r_element_ohm": r_element, "r_shift": shift}


def reset_rows(elements, tables, design, reset, pseudo, vref, c2, corners, supplies, temps):
    """The reset figures at every corner, supply and temperature, with the sink's gates on the
    bias diode of design."""
    rows = []
    for corner, temp in itertools.product(corners, temps):
        vgs = ota.diode_vgs(tables(NFET, corner), design.bias, design.reference, temp)
        for vdd in supplies:
            point = reset_point(elements, tables, reset, pseudo, vref, corner, vdd, temp, vgs)
            r_chain = pseudo.elements * point["r_element_ohm"]
            rows.append({"corner": corner, "vdd": vdd, "temp": temp, "bias_vgs_v": vgs, **point,
                         "r_chain_ohm": r_chain, "rc2_s": r_chain * c2})
    return rows


def reset_summary(rows):
    """Extremes of a candidate's rows: R over the held temperatures, the sink's headroom and R shift
    over all."""
    held = [row for row in rows if row["temp"] <= RESET_TEMP_MAX]
    if not held:
        raise FeedbackError(f"no reset rows at {RESET_TEMP_MAX} C or below")
    name = lambda row: f"{row['corner']} {row['vdd']:g} V {row['temp']:g} C"
    low = min(held, key=lambda row: row["r_chain_ohm"])
    high = max(held, key=lambda row: row["r_chain_ohm"])
    tight = min(rows, key=lambda row: row["sink_headroom_ut"])
    shifted = max(rows, key=lambda row: row["r_shift"])
    return {"r_low_ohm": low["r_chain_ohm"], "r_low_at": name(low),
            "r_high_ohm": high["r_chain_ohm"], "r_high_at": name(high), "rc2_high_s": high["rc2_s"],
            "least_headroom_ut": tight["sink_headroom_ut"], "least_headroom_at": name(tight),
            "largest_r_shift": shifted["r_shift"], "largest_r_shift_at": name(shifted),
            "fits": bool(low["r_chain_ohm"] >= RESET_R_MIN and high["r_chain_ohm"] <= RESET_R_MAX),
            "sink_held": bool(tight["sink_headroom_ut"] >= -SINK_SLACK_UT)}


def pick_reset(search):
    """Of the candidates whose R fits and whose sink stays within SINK_SLACK_UT of saturation, the
    least product of copies and stack, or else the fitting one with the most headroom.

    The product sets R, and with it the time that out takes to slew back to vref in reset, which
    grows as I_rep/k falls. Equal products go to the fewer devices, then to the shorter stack,
    whose larger current leaves the hold pfet's leakage a smaller share.
    """
    fitting = [row for row in search if row.get("fits")]
    if not fitting:
        raise FeedbackError(f"no replica and sink keep the chain's reset R within {RESET_R_MIN:.0e} to "
                            f"{RESET_R_MAX:.0e} ohm from -20 to {RESET_TEMP_MAX} C")
    held = [row for row in fitting if row["sink_held"]]
    if held:
        return min(held, key=lambda row: (row["copies"] * row["stack"], row["copies"] + row["stack"], row["stack"]))
    return max(fitting, key=lambda row: (row["least_headroom_ut"], -row["r_high_ohm"]))


def choose_reset(elements, tables, design, vref, pseudo, c2, corners, supplies, temps):
    """Copies of the replica and devices of the sink's stack for the chain's R in reset; every
    point must balance, and R is held at RESET_TEMP_MAX and below."""
    search = []
    for copies, stack in itertools.product(REPLICA_COPIES, SINK_STACKS):
        row = {"copies": copies, "stack": stack}
        try:
            rows = reset_rows(elements, tables, design, reset_cell(pseudo, copies, stack), pseudo, vref, c2,
                              corners, supplies, temps)
        except FeedbackError as error:
            row.update(fits=False, sink_held=False, problem=str(error))
        else:
            row.update(reset_summary(rows), problem=None,
                       replica_current_low_a=min(r["replica_current_a"] for r in rows),
                       replica_current_high_a=max(r["replica_current_a"] for r in rows))
        search.append(row)
    best = pick_reset(search)
    best["chosen"] = True
    return reset_cell(pseudo, best["copies"], best["stack"]), search


def reset_resistance(rows, corner, vdd, temp):
    """The chain's R in reset at one point of reset_rows."""
    found = [row for row in rows if (row["corner"], row["vdd"], row["temp"]) == (corner, vdd, temp)]
    if len(found) != 1:
        raise FeedbackError(f"the reset rows hold {len(found)} rows at {corner} {vdd:g} V {temp:g} C")
    return found[0]["r_chain_ohm"]


RESET_VALUE = re.compile(r"^(gate_v|replica_current_a|conductance) = (\S+)\s*$", re.M)


def reset_deck(reset, pseudo, vref, library, corner, vdd, temp, design):
    """The reset cell in reset with the chain between two nodes at vref, fed from the bias diode."""
    def device(group, name, nodes, diffusion=False):
        line = f"{name} {nodes} {devices.KIT_PREFIX}{group.device} W={group.width} L={group.length} nf=1"
        if diffusion:
            area, perimeter = devices.junction_geometry(group.width)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        return line

    bias, sink = design.bias, reset.sink
    stack = ["sk"] + [f"s{k}" for k in range(1, sink.fingers)] + ["0"]
    chain = ["input"] + [f"n{k}" for k in range(1, pseudo.elements)] + ["vref"]
    element = Group(ELEMENT, pseudo.width, pseudo.length, 1)
    lines = [f"* rockbed reset bias, {corner}, {vdd} V, {temp} C", f".lib {library} {corner}",
             ".option gmin=1e-15 abstol=1e-18", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vref vref 0 {vref}", f"vrst rst 0 {vdd}", "vswg swg 0 0",
             f"iref vdd ibias {design.reference}"]
    lines += [device(bias, f"xb{k}", "ibias ibias 0 0") for k in range(bias.fingers)]

    # the replica's sources reach vref through a sense source
    lines += ["vsense vref rs 0"]
    lines += [device(reset.replica, f"xr{k}", "g g rs rs", True) for k in range(reset.replica.fingers)]
    lines += [device(sink, f"xk{k}", f"{stack[k]} ibias {stack[k + 1]} 0") for k in range(sink.fingers)]
    lines += [device(reset.sink_switch, "xks", "g rst sk 0"), device(reset.pass_device, "xp", "vpr rst g 0"),
              device(reset.hold, "xh", "vpr rst vdd vdd"), device(reset.tie, "xt", "g swg vref 0")]

    # the chain, its well on its driven end
    lines += [f"vin input 0 dc {vref} ac 1"]
    lines += [device(element, f"xe{k}", f"{chain[k]} vpr {chain[k + 1]} vref", True) for k in range(pseudo.elements)]
    lines += [".control", "set num_threads=1", "op", "let gate = v(g)", "let replica = i(vsense)",
              "echo gate_v = $&gate", "echo replica_current_a = $&replica", "ac lin 1 1 1",
              "let conductance = real(i(vin))", "echo conductance = $&conductance", "echo reset done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_reset(reset, pseudo, vref, library, corner, vdd, temp, folder, design):
    """The replica's gate and current and the chain's R between its ends at vref, from a direct
    ngspice run of the reset cell in reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reset.sp"
    deck.write_text(reset_deck(reset, pseudo, vref, library, corner, vdd, temp, design))
    text = run_ngspice(deck, folder, mark="reset done")
    values = {}
    for name, value in RESET_VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise FeedbackError(f"reset run at {corner} {vdd:g} V {temp:g} C: unparsed {name} = {value}") from None
    missing = [name for name in ("gate_v", "replica_current_a", "conductance") if name not in values]
    if missing:
        raise FeedbackError(f"reset run at {corner} {vdd:g} V {temp:g} C: no {', '.join(missing)} printed")
    # ngspice's current of a source is positive into its positive node, so the chain takes -i(vin)
    conductance = -values["conductance"]
    if not conductance > 0:
        raise FeedbackError(f"reset run at {corner} {vdd:g} V {temp:g} C: chain conductance {conductance:g} S")
    return {"gate_v": values["gate_v"], "replica_current_a": values["replica_current_a"],
            "r_chain_ohm": 1 / conductance}


# Nulling resistor

def replica_current(design, nulling, op):
    """Current of the native replica diode: the replica sink's current less the level diode's."""
    sink = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    return sink * nulling.feed.fingers / (nulling.feed.fingers + nulling.level.fingers)


def nulling_point(design, nulling, op, tables):
    """Rz, the replica's gate and source nodes, and any headroom problem, at one operating point."""
    native, pfet = tables(NATIVE, op.corner), tables(PFET, op.corner)
    current = replica_current(design, nulling, op)
    sink_current = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    level = nulling.level
    vsg_level = pfet.vgs_for_current((sink_current - current) / level.fingers, level.length, level.width,
                                     ota.clamp(pfet, 0.6), op.temp)
    source = op.vdd - vsg_level
    replica = nulling.replica
    vgs = native.vgs_for_current(current / replica.fingers, replica.length, replica.width,
                                 ota.clamp(native, 0.3), op.temp)
    # the replica's own body effect lifts its gate; Rz below sees about the same shift
    lifted = ota.evaluate(native, replica, vgs, 0.3, op.temp, current, source).vgs
    gate = source + lifted
    # Rz's channel sits at first_out, a little below the replica's source
    rz = nulling.rz
    drive = vgs + source - op.nodes["first_out"]
    conductance = rz.fingers * native.lookup("gds", rz.length, rz.width, drive, 0.0, op.temp)
    problems = []
    headroom = op.vdd - gate
    if headroom < 0.1:
        problems.append(f"replica feed has {headroom:.3f} V across it")
    return {"rz_ohm": 1 / conductance, "gate_v": gate, "source_v": source, "problems": problems,
            "rz_gm2": op.points["second"].gm / conductance}


def candidate_nullings(design):
    # the level diode runs at the second stage's current per finger, so that zs sits on first_out
    # and Rz sees the replica's own VGS; the feed carries the same current to the replica
    level = Group(PFET, design.second.width, design.second.length, 1)
    unit = design.reference / design.bias.fingers
    per_finger = design.sink.fingers * unit / design.second.fingers
    sink = Group(NFET, design.bias.width, design.bias.length, max(1, round(2 * per_finger / unit)))
    for rz_width, replica_width in itertools.product(NATIVE_WIDTHS, NATIVE_WIDTHS):
        yield Nulling(rz=Group(NATIVE, rz_width, NATIVE_LENGTH, 1),
                      replica=Group(NATIVE, replica_width, NATIVE_LENGTH, 1),
                      level=level, feed=level, replica_sink=sink)


# Pseudoresistor

def chain_resistance(elements, corner, temp, pseudo, offset):
    """R of the chain's channels in series, from the table. The first element has no junction of
    its own at the input, since it shares the switch's diffusion there, and the junctions of the
    inner nodes only shunt the chain to its well."""
    return pseudo.elements * elements.look("r_inc", corner, pseudo.width, pseudo.length, offset, temp)


def table_f_low(elements, corner, temp, pseudo, switch, offset, c2, switch_offset=None):
    """R of the chain, the open switch and the switch's junction in parallel, and f_L through c2.
    Without a switch, as on the feedback side, the first element's own input diffusion carries
    the junction. switch_offset, where given, is the switch's own gate offset."""
    r_chain = chain_resistance(elements, corner, temp, pseudo, offset)
    if switch is None:
        junction = elements.look("g_junction", corner, pseudo.width, pseudo.length, offset, temp)
        conductance = 1 / r_chain + junction
        return 1 / conductance, conductance / (2 * math.pi * c2)
    switch_offset = offset if switch_offset is None else switch_offset
    r_switch = elements.look("r_inc", corner, switch.width, switch.length, switch_offset, temp)
    switch_junction = elements.look("g_junction", corner, switch.width, switch.length, switch_offset, temp)
    conductance = 1 / r_chain + 1 / r_switch + switch_junction
    return 1 / conductance, conductance / (2 * math.pi * c2)


def typical_chain(side, vref, c2, corner, vdd, temp):
    """f_L of the feedback side and its chain's R in normal operation, from the element table, and
    the chain's R in reset from the reset rows, at one point, named as the prediction check reads them."""
    elements = side.context[0]
    r_normal, f_low = table_f_low(elements, corner, temp, side.pseudo, None, vdd - vref, c2)
    return {"f_low_hz": f_low, "chain.r_ohm": r_normal,
            "chain.r_reset_ohm": reset_resistance(side.reset_rows, corner, vdd, temp)}


def printed(text, name, where):
    """The one positive number that a run printed as `name = value`."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise FeedbackError(f"{where}: {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FeedbackError(f"{where}: unparsed {name} = {found[0].strip()}") from None
    if not (math.isfinite(value) and value > 0):
        raise FeedbackError(f"{where}: {name} is {found[0].strip()}, not a positive number")
    return value


# far below f_L, so that the real part of the admittance is the chain's DC conductance
CHAIN_FREQUENCY = 1e-3


def chain_deck(cells, library, section, vdd, temp, vref):
    """The rendered feedback chain in normal operation: gates on vdd, both ends at vref and the
    well on the driven end, with AC on the input."""
    lines = [f"* rockbed feedback chain, {section}, {vdd} V, {temp} C", f".lib {library} {section}",
             f".include {Path(cells).resolve() / 'preamp_pseudo.spice'}",
             ".option gmin=1e-15 abstol=1e-18", f".temp {temp}",
             f"vvpr vpr 0 {vdd}", f"vdriven driven 0 {vref}", f"vin input 0 dc {vref} ac 1",
             "xchain input driven vpr preamp_pseudo",
             ".control", "set num_threads=1", f"ac lin 1 {CHAIN_FREQUENCY:g} {CHAIN_FREQUENCY:g}",
             "let conductance = -real(i(vin))", "echo conductance = $&conductance", "echo chain done",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_chain(cells, library, section, vdd, temp, vref, folder):
    """The chain's R with its input junction, from a direct ngspice run of the chain cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "chain.sp"
    deck.write_text(chain_deck(cells, library, section, vdd, temp, vref))
    text = run_ngspice(deck, folder, mark="chain done")
    return 1 / printed(text, "conductance", f"chain run at {section} {vdd:g} V {temp:g} C")


def choose_pseudo(elements, vref, switch, c2, supplies, corners, hot=85, counts=(2, 4), lengths=(4.0, 20.0),
                  r_min=R_NOISE_MIN):
    """The smallest chain with gates on vdd that holds f_L and R at the worst corner, hot."""
    rows = []
    allowed = [length for length in ELEMENT_LENGTHS if lengths[0] <= length <= lengths[1]]
    for count, length in itertools.product(range(counts[0], counts[1] + 1), allowed):
        pseudo = Pseudo(count, ELEMENT_WIDTH, length)
        worst_r, worst_f = math.inf, 0.0
        for corner, vdd in itertools.product(corners, supplies):
            r, f_low = table_f_low(elements, corner, hot, pseudo, switch, vdd - vref, c2)
            worst_r, worst_f = min(worst_r, r), max(worst_f, f_low)
        rows.append({"elements": count, "width": ELEMENT_WIDTH, "length": length, "worst_r_ohm": worst_r,
                     "worst_f_low_hz": worst_f, "area_um2": count * ELEMENT_WIDTH * length,
                     "fits": bool(worst_f <= F_LOW_TABLE_MAX and worst_r >= r_min)})
    fitting = [row for row in rows if row["fits"]]
    if not fitting:
        raise FeedbackError("no chain of 2 to 4 elements with gates on vdd holds f_L and R at 85 C")
    best = min(fitting, key=lambda row: (row["area_um2"], row["elements"]))
    best["chosen"] = True
    return Pseudo(best["elements"], best["width"], best["length"]), rows


# ngspice runs of the feedback network

NETWORK_CELLS = ("preamp_c1", "preamp_c2", "preamp_pseudo")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def network_deck(cells, library, section, temps, supplies, vref):
    """Gain, f_L and Cpar of the feedback network with its OTA input held at vref, as an ideal
    amplifier holds it: the gain is then the ratio of the currents that C1 and the feedback path
    send into the held node, and the run needs no loop."""
    lines = [f"* rockbed feedback network, {section}", f".lib {library} {section}"]
    lines += [f".include {Path(cells) / (cell + '.spice')}" for cell in NETWORK_CELLS]
    lines += [".option gmin=1e-15 abstol=1e-18 reltol=1e-6",
              "vdd vdd 0 dc 1.2", "vss vss 0 0",
              "vin vin 0 dc 0 ac 1", "vheldin heldin 0 dc " + f"{vref}",
              "xc1 heldin vin vss preamp_c1",
              f"vdrive drive 0 dc {vref} ac 1", f"vheld held 0 dc {vref}",
              "xc2 held drive vss preamp_c2", "xpr held drive vdd preamp_pseudo",
              f"vlone lone 0 dc {vref}", "xc2l lone drive vss preamp_c2",
              ".control", "set num_threads=1"]
    for temp in temps:
        for vdd in supplies:
            tag = point_tag(temp, vdd)
            lines += [f"option temp={temp}", f"alter vdd dc={vdd}"]
            for sign, volts in SIGNS:
                lines += [f"alter vdrive dc={vref + volts}", "ac dec 20 1e-6 1e4",
                          "let gain = db(i(vheldin)/i(vheld))", "let peak = vecmax(gain)",
                          "let edge = peak - 3", "meas ac fl when gain=edge rise=1",
                          "let both = abs(imag(i(vheld)))/(2*pi*frequency)",
                          "let alone = abs(imag(i(vlone)))/(2*pi*frequency)",
                          "meas ac cboth find both at=1e3", "meas ac calone find alone at=1e3",
                          f"echo fl_{sign}_{tag} = $&fl", f"echo gain_{sign}_{tag} = $&peak",
                          f"echo cpar_{sign}_{tag} = $&cboth", f"echo c2_{sign}_{tag} = $&calone",
                          "destroy all"]
    lines += ["echo network done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the element voltage is fixed at either sign, since the models' forward and reverse modes differ
SIGNS = (("plus", 0.001), ("minus", -0.001))


def point_tag(temp, vdd):
    return f"t{temp:+d}_v{int(round(vdd * 100))}".replace("+", "p").replace("-", "m")


def run_network(cells, library, corner, section, temps, supplies, vref, folder):
    folder = Path(folder) / f"network_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "network.sp"
    deck.write_text(network_deck(cells, library, section, temps, supplies, vref))
    text = run_ngspice(deck, folder, mark="network done", failed_measure=True)
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FeedbackError(f"network run at {corner}: unparsed line {line.strip()!r}") from None
    rows = []
    for temp, vdd in itertools.product(temps, supplies):
        tag = point_tag(temp, vdd)
        try:
            # Cpar is what the chain and switch add to the lone C2's capacitance
            f_low = {s: values[f"fl_{s}_{tag}"] for s, _ in SIGNS}
            cpar = {s: values[f"cpar_{s}_{tag}"] - values[f"c2_{s}_{tag}"] for s, _ in SIGNS}
            rows.append({"corner": corner, "vdd": vdd, "temp": temp, "f_low_hz": max(f_low.values()),
                         "f_low_plus_hz": f_low["plus"], "f_low_minus_hz": f_low["minus"],
                         "gain_db": min(values[f"gain_{s}_{tag}"] for s, _ in SIGNS),
                         "cpar_f": max(cpar.values()), "cpar_plus_f": cpar["plus"],
                         "cpar_minus_f": cpar["minus"], "c2_f": values[f"c2_plus_{tag}"]})
        except KeyError as missing:
            raise FeedbackError(f"network run at {corner}: no figure {missing}") from None
    return rows


# The whole feedback side

@dataclass
class Feedback:
    switch: Group
    nulling: Nulling
    pseudo: Pseudo
    switch_rows: list
    nulling_rows: list
    pseudo_rows: list
    network: list = field(default_factory=list)
    attempts: list = field(default_factory=list)
    nulling_bench: list = field(default_factory=list)
    # element table, vref, C2, supplies and temperatures, for the chosen chain's table
    context: tuple = ()
    reset: Reset = None
    reset_search: list = field(default_factory=list)
    reset_rows: list = field(default_factory=list)

    def element_table(self, pseudo):
        elements, vref, c2, supplies, temps = self.context
        return element_rows(elements, pseudo, self.switch, vref, c2, supplies, temps)

    def resize_reset(self, sizer, design, vref):
        """The reset again, for a chain that the network runs changed."""
        elements, _, c2, supplies, temps = self.context
        self.reset, self.reset_search = choose_reset(elements, sizer.tables, design, vref, self.pseudo, c2,
                                                     PROCESS_CORNERS, supplies, temps)
        self.reset_rows = reset_rows(elements, sizer.tables, design, self.reset, self.pseudo, vref, c2,
                                     PROCESS_CORNERS, supplies, temps)


def size_feedback(sizer, design, vref, binding, elements):
    """The feedback chain from the table, the reset that biases its gates, and the reference side's
    switch. Rz is left to the openloop bench."""
    caps = sizer.capacitors(design, binding[0], "nom")
    c2 = caps["c2"]
    low_vdd, high_vdd = min(sizer.supplies), max(sizer.supplies)
    choices = sizer.spec["choices"]["pseudoresistor"]
    pseudo, pseudo_rows = choose_pseudo(elements, vref, None, c2, (low_vdd, high_vdd), PROCESS_CORNERS,
                                        counts=choices["elements"], lengths=choices["length_um"],
                                        r_min=sizer.targets["pseudoresistor_min_ohm"])
    switch, switch_rows = choose_switch(elements, vref, pseudo, caps["c1"] + caps["c2"] + caps["cin"], low_vdd,
                                        r_min=sizer.targets["pseudoresistor_min_ohm"],
                                        sigma=sizer.targets["window_margin_sigma"])
    side = Feedback(switch, None, pseudo, switch_rows, [], pseudo_rows,
                    context=(elements, vref, c2, sizer.supplies, sizer.all_temps))
    side.resize_reset(sizer, design, vref)
    return side


PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def cap_corner(corner):
    return {"hh": "high", "ll": "low"}.get(corner, "nom")


F_LOW_NETWORK_MAX = 15.0
NETWORK_TEMPS = (-20, 27, 85, 125)
NETWORK_SUPPLIES = (1.08, 1.2, 1.32)


def network_rows(sizing, work, library, jobs=5):
    """f_L, gain and Cpar of the rendered feedback network at every process section, supply and temperature."""
    from concurrent.futures import ThreadPoolExecutor

    from ..netlist import render_cells

    cells = Path(work) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in render_cells(sizing).items():
        (cells / f"{cell}.spice").write_text(text)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_network, cells, library, corner, corner, NETWORK_TEMPS, NETWORK_SUPPLIES,
                               sizing["vref"], work) for corner in PROCESS_CORNERS]
        return [row for future in futures for row in future.result()]


def worst_hot_f_low(rows, hot=85):
    return max(row["f_low_hz"] for row in rows if row["temp"] == hot)


def settle_pseudo(sizing, work, library):
    """Take the smallest chain, in the table's order, whose network run holds f_L when hot."""
    search = sizing["pseudoresistor"]["search"]
    order = sorted((row for row in search if row["fits"]), key=lambda row: (row["area_um2"], row["elements"]))
    attempts = []
    for row in order:
        sizing["pseudoresistor"].update(elements=row["elements"], width=row["width"], length=row["length"])
        rows = network_rows(sizing, work, library)
        worst = worst_hot_f_low(rows)
        attempts.append({"elements": row["elements"], "length": row["length"], "worst_hot_f_low_hz": worst})
        if worst <= F_LOW_NETWORK_MAX:
            for other in search:
                other["chosen"] = other is row
            return rows, attempts
    raise FeedbackError("no chain holds f_L in the network run at 85 C: " + ", ".join(
        f"{a['elements']} x L {a['length']:g} um {a['worst_hot_f_low_hz']:.1f} Hz" for a in attempts))


def element_rows(elements, pseudo, switch, vref, c2, supplies, temps):
    """Element figures, the feedback side's R and the table's f_L at every process section, supply and
    temperature, with the reference side's open switch beside them."""
    rows = []
    for corner, vdd, temp in itertools.product(PROCESS_CORNERS, supplies, temps):
        offset = vdd - vref
        look = lambda quantity, width, length: elements.look(quantity, corner, width, length, offset, temp)
        r, f_low = table_f_low(elements, corner, temp, pseudo, None, offset, c2)
        rows.append({"corner": corner, "vdd": vdd, "temp": temp, "offset_v": offset,
                     "r_element_ohm": look("r_inc", pseudo.width, pseudo.length),
                     "c_well_f": look("c_well", pseudo.width, pseudo.length),
                     "g_junction_s": look("g_junction", pseudo.width, pseudo.length),
                     "r_switch_ohm": look("r_inc", switch.width, switch.length),
                     "r_total_ohm": r, "f_low_table_hz": f_low})
    return rows


# The nulling resistor chosen on the openloop bench. The loop model takes Rz from the native
# table at zero body bias, and at fs, where first_out sits highest, the kit's Rz comes out up to
# half as large again, so the model's margins are only a first ranking.

BENCH_RZ_WIDTHS = (0.5, 0.7, 1.0)
BENCH_REPLICA_WIDTHS = (0.7, 1.0, 2.0)
# the reset loop is sized at sf, -20 C and the lowest supply, where the closed switch is weakest,
# and held at the points where a first search on every corner found the other extremes
BENCH_POINTS = [("sf", 1.08, -20), ("fs", 1.32, -20), ("sf", 1.08, 85), ("ss", 1.32, -20)]
MARGIN = re.compile(r"^(gain_db|ugf_reset_hz|pm_reset_deg|ugf_normal_hz|pm_normal_deg)\s*=\s*(\S+)", re.M)


def openloop_deck(library, section, vdd, temp, cells, bench):
    header = [f"* rockbed openloop run, {section}, {vdd} V, {temp} C", f".lib {library} {section}",
              f".temp {temp}", f".param vdd={vdd}", f".include {cells}"]
    return "\n".join(header) + "\n" + bench.split("\n", 1)[1]


def run_openloop(work, library, section, vdd, temp, cells, bench):
    folder = Path(work) / f"{section}_{vdd:g}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "openloop.sp"
    deck.write_text(openloop_deck(library, section, vdd, temp, cells, bench).replace(
        ".endc", "echo openloop done\n.endc"))
    text = run_ngspice(deck, folder, mark="openloop done")
    values = {name: float(value) for name, value in MARGIN.findall(text)}
    if len(values) != 5:
        raise FeedbackError(f"openloop run at {section} {vdd} V {temp} C: {5 - len(values)} figures missing")
    return values


OPENLOOP_CELLS = ("preamp_pair", "preamp_ota", "preamp_pseudo", "preamp_reset")


def bench_nulling(sizing, candidates, work, library, jobs=None):
    """Worst reset and normal margins of each candidate on the openloop bench at BENCH_POINTS."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from ..netlist import render_benches, render_cells

    jobs = jobs or os.cpu_count() or 1
    tasks = []
    for index, nulling in enumerate(candidates):
        trial = dict(sizing, nulling={"groups": {k: asdict_group(g) for k, g in nulling.groups().items()}})
        folder = Path(work) / f"nulling_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = render_cells(trial)
        (folder / "cells.spice").write_text("".join(cells[name] for name in OPENLOOP_CELLS))
        bench = render_benches(trial)["openloop"]
        tasks += [(index, folder, point, bench) for point in BENCH_POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(index, point, pool.submit(run_openloop, folder, library, *point, folder / "cells.spice", bench))
                   for index, folder, point, bench in tasks]
        results = [(index, point, future.result()) for index, point, future in futures]
    rows = []
    for index, nulling in enumerate(candidates):
        mine = [(point, values) for i, point, values in results if i == index]
        reset_point, reset = min(((p, v["pm_reset_deg"]) for p, v in mine), key=lambda item: item[1])
        normal = min(v["pm_normal_deg"] for _, v in mine)
        rows.append({"rz_width": nulling.rz.width, "replica_width": nulling.replica.width,
                     "worst_reset_deg": reset, "worst_reset_at": f"{reset_point[0]} {reset_point[1]:g} V "
                     f"{reset_point[2]:g} C", "worst_normal_deg": normal})
    usable = [(row, nulling) for row, nulling in zip(rows, candidates) if row["worst_normal_deg"] >= NORMAL_MARGIN_MIN]
    if not usable:
        raise FeedbackError("no nulling resistor keeps the normal-mode margin on the openloop bench")
    best, chosen = max(usable, key=lambda item: item[0]["worst_reset_deg"])
    best["chosen"] = True
    return chosen, rows


def bench_candidates(design):
    base = next(candidate_nullings(design))
    return [replace(base, rz=Group(NATIVE, rz, NATIVE_LENGTH, 1), replica=Group(NATIVE, replica, NATIVE_LENGTH, 1))
            for rz in BENCH_RZ_WIDTHS for replica in BENCH_REPLICA_WIDTHS]


def asdict_group(group):
    return {"device": group.device, "width": group.width, "length": group.length, "fingers": group.fingers}


def bench_attempts(sizing, design, work, library):
    """Three changes tried to raise the reset margin, each with Rz searched again on the bench."""
    trials = []
    for width in (5.0, 10.0):
        groups = dict(sizing["groups"], switch=asdict_group(Group(PFET, width, 1.0, 1)))
        trials.append((f"switch W {width:g} L 1 um", dict(sizing, groups=groups),
                       replace(design, switch=Group(PFET, width, 1.0, 1))))
    doubled = replace(design, second=replace(design.second, fingers=2 * design.second.fingers),
                      sink=replace(design.sink, fingers=2 * design.sink.fingers))
    groups = dict(sizing["groups"], second=asdict_group(doubled.second), sink=asdict_group(doubled.sink))
    trials.append(("second stage at twice its current", dict(sizing, groups=groups), doubled))
    rows = []
    for index, (name, trial, trial_design) in enumerate(trials):
        _, table = bench_nulling(trial, bench_candidates(trial_design), Path(work) / f"attempt_{index}", library)
        best = next(row for row in table if row.get("chosen"))
        rows.append({"attempt": name, **{k: v for k, v in best.items() if k != "chosen"}})
    return rows


def simulated_rz(design, nulling, op, library, folder):
    """Rz from a direct ngspice operating point of the replica and Rz, with Rz's channel held at
    first_out. The native table has no body-bias axis, and Rz's body sits first_out below its
    channel, so the table reads Rz some 15 % off even where the replica tracks."""
    level, feed, replica, rz = nulling.level, nulling.feed, nulling.replica, nulling.rz
    sink = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    device = lambda group: f"{devices.KIT_PREFIX}{group.device} W={group.width} L={group.length} nf=1"
    lines = [f"* rockbed nulling resistor, {op.corner}, {op.vdd} V, {op.temp} C",
             f".lib {library} {op.corner}", ".option gmin=1e-15", f".temp {op.temp}",
             f"vdd vdd 0 {op.vdd}", f"isink zs 0 {sink}", f"vfirst first 0 {op.nodes['first_out']}"]
    lines += [f"xv{k} zs zs vdd vdd {device(level)}" for k in range(level.fingers)]
    lines += [f"xf{k} zg zs vdd vdd {device(feed)}" for k in range(feed.fingers)]
    lines += [f"xr{k} zg zg zs 0 {device(replica)}" for k in range(replica.fingers)]
    lines += [f"vz cz first dc 0 ac 1"]
    lines += [f"xz{k} first zg cz 0 {device(rz)}" for k in range(rz.fingers)]
    lines += [".control", "set num_threads=1", "ac lin 1 1 1", "let conductance = real(i(vz))",
              "echo conductance = $&conductance", "echo rz done", ".endc", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rz.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = run_ngspice(deck, folder, mark="rz done")
    found = re.search(r"^conductance = (\S+)", text, re.M)
    if not found:
        raise FeedbackError(f"Rz run at {op.corner}: no conductance printed")
    return 1 / abs(float(found.group(1)))
