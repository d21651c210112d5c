import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

from arquet.files import replace_text
from arquet.sim import waveform
from arquet.sim.deck import DeckError, net, number, subckt_ports
from arquet.sim.grid import DELAY_THRESHOLD, MAX_STEP_PS, NOMINAL_SLEW_NS
from arquet.sim.measure import SimError, parse, run_batch

CELL = "arq_split_1"
PORTS = ("A", "Q", "Q_N", "VDD", "VSS")
RAILS = ("Q", "Q_N")
EDGES = ("rise", "fall")

# the specification's limit, at every corner into this load on each rail
LIMIT = 0.10
LOAD_FF = 5

# A follows the driver waveform of the characterisation, rising at the first time and falling at the
# second, a window apart, so each rail crosses its 50% level once each way
EDGE_NS = (0.1, 1.1)
WINDOW_NS = 1.0
TIMEOUT_S = 300

# one measure per edge of A and rail, in this order, named m0 to m3 for the project's parser
MEASURES = tuple((edge, rail) for edge in EDGES for rail in RAILS)
NAMES = tuple(f"m{index}" for index in range(len(MEASURES)))


@dataclass(frozen=True)
class Skew:
    delays: dict
    skew: float
    edge: str
    later: str
    passed: bool
    message: str


def describe(name):
    edge, rail = MEASURES[NAMES.index(name)]
    return f"delay from A to {rail}, A {edge}"


def deck_text(netlist, corner, pdk_root=None, load_ff=LOAD_FF):
    """The ngspice deck that times A to Q and A to Q_N on both edges of A."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = Path(netlist).resolve()
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DeckError(f"{CELL}: cannot read the extracted netlist: {error}") from None
    ports = subckt_ports(text, CELL)
    if sorted(ports) != sorted(PORTS):
        raise DeckError(f"{CELL}: the extracted netlist has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    vdd = corner.vdd

    # stimulus
    driver = waveform.driver()
    rise, fall = EDGE_NS
    points = ([(0, 0)] + driver.edge(NOMINAL_SLEW_NS, rise, 0, vdd)
              + driver.edge(NOMINAL_SLEW_NS, fall, vdd, 0))
    stimulus = " ".join(f"{number(time)}n {number(level)}" for time, level in points)
    stop_ns = fall + WINDOW_NS

    lines = [f"* {CELL} rail skew at {corner.name}, {NOMINAL_SLEW_NS} ns on A, {number(load_ff)} fF on Q and Q_N"]
    lines += corner.models(pdk_root)
    lines += [f".temp {number(corner.temp)}", f'.include "{netlist}"']
    lines.append(f"xcell {' '.join(net(port) for port in ports)} {CELL}")
    lines += [f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0", f"va a 0 pwl({stimulus})"]
    lines += [f"cload_{net(rail)} {net(rail)} 0 {number(load_ff)}f" for rail in RAILS]
    lines.append(".option method=gear noinit")
    lines.append(".control")
    lines.append(f"tran 1p {number(stop_ns)}n 0 {MAX_STEP_PS}p")

    # timing
    half = number(vdd * DELAY_THRESHOLD)
    for name, (edge, rail) in zip(NAMES, MEASURES):
        rail_edge = edge if rail == "Q" else {"rise": "fall", "fall": "rise"}[edge]
        lines.append(f"meas tran {name} trig v(a) val={half} {edge}=1 "
                     f"targ v({net(rail)}) val={half} {rail_edge}=1")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_delays(log, where=""):
    """The four delays in seconds by edge of A and rail, from the batch log of the deck."""
    values = parse(log, NAMES, where, describe)
    return {measure: values[name] for name, measure in zip(NAMES, MEASURES)}


def worst_skew(delays, where=""):
    """The largest skew over both edges of A, where the skew of an edge is the difference of
    the two rails' delays over the larger one, and whether it is within the limit."""
    prefix = f"{where}: " if where else ""
    for edge, rail in MEASURES:
        if (edge, rail) not in delays:
            raise SimError(f"{prefix}no delay from A to {rail}, A {edge}")
        value = delays[(edge, rail)]
        if not math.isfinite(value) or value <= 0:
            raise SimError(f"{prefix}delay from A to {rail}, A {edge}, is {value}, not a positive time")

    # ties keep the rising edge
    worst = None
    for edge in EDGES:
        q, q_n = delays[(edge, "Q")], delays[(edge, "Q_N")]
        skew = abs(q - q_n) / max(q, q_n)
        if worst is None or skew > worst[0]:
            later = "Q" if q > q_n else "Q_N" if q_n > q else "neither rail"
            worst = (skew, edge, later, q, q_n)

    skew, edge, later, q, q_n = worst
    passed = skew <= LIMIT
    message = (f"{prefix}worst rail skew {skew:.1%} on A {edge}, {later} later "
               f"(Q {q * 1e12:.1f} ps, Q_N {q_n * 1e12:.1f} ps), limit {LIMIT:.0%}: "
               + ("pass" if passed else "fail"))
    return Skew(dict(delays), skew, edge, later, passed, message)


def measure_skew(netlist, corner, folder, pdk_root=None, load_ff=LOAD_FF):
    """Runs the deck in the folder and returns the worst skew of the extracted cell at the corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    title = f"{CELL} skew at {corner.name}"
    log = run_batch(deck_text(netlist, corner, pdk_root, load_ff), folder, title, pdk_root, TIMEOUT_S)
    return worst_skew(parse_delays(log, title), title)


def save(result, path):
    """Writes the figures of a measured skew, which the datasheet reads."""
    q, q_n = result.delays[(result.edge, "Q")], result.delays[(result.edge, "Q_N")]
    path.parent.mkdir(parents=True, exist_ok=True)
    replace_text(path, json.dumps({"skew": result.skew, "edge": result.edge, "later": result.later,
                                   "q_ns": q * 1e9, "q_n_ns": q_n * 1e9, "passed": result.passed}, indent=1) + "\n")


def load(path):
    try:
        entry = json.loads(Path(path).read_text())
        for key, kind in (("skew", float), ("edge", str), ("later", str), ("q_ns", float), ("q_n_ns", float)):
            if not isinstance(entry[key], kind):
                raise TypeError(key)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimError(f"{path}: no skew figures: {error}") from None
    return entry
