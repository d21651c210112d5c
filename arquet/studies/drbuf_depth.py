import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from arquet import ROOT, processes
from arquet.sim.deck import number, subckt_ports
from arquet.sim.grid import DELAY_THRESHOLD, MAX_STEP_PS, NOMINAL_LOAD_FF, NOMINAL_SLEW_NS, SLEW_HIGH, SLEW_LOW
from arquet.sim.measure import SimError, parse, run_batch

MERGE = "arq_merge_dcvspg_1"
BUFFER = "arq_drbuf_1"
TIEHI = "arq_tiehi_1"
TIELO = "arq_tielo_1"
LEVELS = 8
DEPTHS = (1, 2, 3, 4)
RISE_NS = 0.1
FALL_NS = 5.1
STOP_NS = 10.0
SETTLED = 0.02
RESULTS = ROOT / "doc" / "results"
CHOICE = RESULTS / "drbuf_depth.toml"

# the merges pass the carry: G = 0 and P = 1 make GO = GI, and PI = 1 holds PO
SIDE = {"G": 0, "P": 1, "PI": 1}


@dataclass(frozen=True)
class Chain:
    depth: int
    corner: object
    levels: int = LEVELS

    @property
    def name(self):
        return f"depth_{self.depth}_{self.corner.name}"

    def buffered_after(self):
        return [level for level in range(1, self.levels) if level % self.depth == 0]


def instance(name, cell, ports, nets):
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def deck_text(chain, merge_netlist, buffer_netlist, pdk_root=None, ties=None):
    """One transient of a merge chain: the carry rises, then falls, through every level.

    The side inputs of the merges come from ideal sources, or, given the netlists of the tie high
    and tie low cells, from a pair of ties for each merge.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    corner, vdd = chain.corner, chain.corner.vdd
    merge_ports = subckt_ports(Path(merge_netlist).read_text(), MERGE)
    buffer_ports = subckt_ports(Path(buffer_netlist).read_text(), BUFFER)
    lines = [f"* {chain.levels} merges with arq_drbuf_1 after every {chain.depth} at {corner.name}"]
    lines += corner.models(pdk_root)
    lines += [f".temp {number(corner.temp)}", f'.include "{os.path.abspath(merge_netlist)}"',
              f'.include "{os.path.abspath(buffer_netlist)}"']
    tie_ports = {}
    for cell, netlist in zip((TIEHI, TIELO), ties or ()):
        tie_ports[cell] = subckt_ports(Path(netlist).read_text(), cell)
        lines.append(f'.include "{os.path.abspath(netlist)}"')
    lines += [f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0"]

    # stimulus through a buffer, as in the block
    ramp = NOMINAL_SLEW_NS / (SLEW_HIGH - SLEW_LOW) * 1e-9
    rise, fall = RISE_NS * 1e-9, FALL_NS * 1e-9
    wave = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0), (1, 0)]
    for name, invert in (("in", False), ("in_n", True)):
        points = " ".join(f"{number(t)} {number(vdd - v if invert else v)}" for t, v in wave)
        lines.append(f"v{name} {name} 0 pwl({points})")
    if ties is None:
        for pin, value in SIDE.items():
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {number(vdd * value)}")
            lines.append(f"v{pin.lower()}_n {pin.lower()}_n 0 {number(vdd * (1 - value))}")
    lines.append(instance("xdrive", BUFFER, buffer_ports,
                          {"A": "in", "A_N": "in_n", "Q": "c0", "Q_N": "c0_n", "VDD": "vdd", "VSS": "vss"}))

    # the chain
    carry = "c0"
    for level in range(1, chain.levels + 1):
        out = f"go{level}"
        if ties is None:
            side = {pin: pin.lower() for pin in SIDE}
            complement = {pin: f"{pin.lower()}_n" for pin in SIDE}
        else:
            high, low = f"high{level}", f"low{level}"
            for cell, node in ((TIEHI, high), (TIELO, low)):
                lines.append(instance(f"x{cell}_{level}", cell, tie_ports[cell], {"Y": node, "VDD": "vdd", "VSS": "vss"}))
            side = {pin: high if value else low for pin, value in SIDE.items()}
            complement = {pin: low if value else high for pin, value in SIDE.items()}
        nets = {"G": side["G"], "G_N": complement["G"], "P": side["P"], "P_N": complement["P"], "GI": carry,
                "GI_N": f"{carry}_n", "PI": side["PI"], "PI_N": complement["PI"], "GO": out, "GO_N": f"{out}_n",
                "PO": f"po{level}",
                "PO_N": f"po{level}_n", "VDD": "vdd", "VSS": "vss"}
        lines.append(instance(f"xmerge{level}", MERGE, merge_ports, nets))
        carry = out
        if level in chain.buffered_after():
            carry = f"c{level}"
            lines.append(instance(f"xbuffer{level}", BUFFER, buffer_ports,
                                  {"A": out, "A_N": f"{out}_n", "Q": carry, "Q_N": f"{carry}_n",
                                   "VDD": "vdd", "VSS": "vss"}))

    # a like load: the buffer that the next section of the carry path starts with
    lines.append(instance("xload", BUFFER, buffer_ports,
                          {"A": carry, "A_N": f"{carry}_n", "Q": "load", "Q_N": "load_n",
                           "VDD": "vdd", "VSS": "vss"}))
    for node in ("load", "load_n"):
        lines.append(f"c{node} {node} 0 {number(NOMINAL_LOAD_FF * 1e-15)}")

    half = number(vdd * DELAY_THRESHOLD)
    low, high = number(vdd * SLEW_LOW), number(vdd * SLEW_HIGH)
    stop = STOP_NS * 1e-9
    lines += [".option method=gear noinit", ".control", f"tran 1p {number(stop)} 0 {MAX_STEP_PS}p",
              f"meas tran m0 trig v(c0) val={half} rise=1 targ v({carry}) val={half} rise=1",
              f"meas tran m1 trig v(c0) val={half} fall=1 targ v({carry}) val={half} fall=1",
              f"meas tran m2 find v({carry}) at={number(fall - 1e-11)}",
              f"meas tran m3 find v({carry}) at={number(stop - 1e-12)}",
              f"meas tran m4 trig v(c0) val={low} rise=1 targ v(c0) val={high} rise=1",
              f"meas tran m5 trig v(c0) val={high} fall=1 targ v(c0) val={low} fall=1",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", carry


MEASURES = {"m0": "delay of the rising carry", "m1": "delay of the falling carry",
            "m2": "carry level before it falls", "m3": "carry level at the end",
            "m4": "rising slew into the first merge", "m5": "falling slew into the first merge"}


def run_chain(chain, merge_netlist, buffer_netlist, folder, pdk_root=None, ties=None):
    """Rise and fall delays in ps from the first merge's GI to the last output of the chain."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    text, _ = deck_text(chain, merge_netlist, buffer_netlist, pdk_root, ties)
    log = run_batch(text, folder, chain.name, pdk_root)
    values = parse(log, list(MEASURES), chain.name, MEASURES.get)
    return delays(chain, values)


def delays(chain, values):
    """The two delays in ps, and the reason the carry failed to settle, or None."""
    vdd = chain.corner.vdd
    unsettled = None
    for name, level in (("m2", vdd), ("m3", 0.0)):
        if abs(values[name] - level) > SETTLED * vdd and unsettled is None:
            unsettled = f"the {MEASURES[name]} is {values[name]:.3f} V, not {level:.2f} V"
    rise, fall = values["m0"] * 1e12, values["m1"] * 1e12
    for edge, value in (("rising", rise), ("falling", fall)):
        if value <= 0:
            raise SimError(f"{chain.name}: the {edge} carry leaves the chain {value:.1f} ps before it enters")
    return {"rise": rise, "fall": fall, "unsettled": unsettled,
            "slew": {"rise": values["m4"] * 1e12, "fall": values["m5"] * 1e12}}


def choose(results):
    """The depth whose slowest edge at any corner is fastest, among depths that settle at every corner.

    A tie goes to the deeper, which has fewer buffers.
    """
    figures = {}
    for (depth, _), result in results.items():
        if result["unsettled"]:
            figures[depth] = None
        elif figures.get(depth, 0) is not None:
            figures[depth] = max(figures.get(depth, 0), result["rise"], result["fall"])
    usable = {depth: figure for depth, figure in figures.items() if figure is not None}
    if not usable:
        raise SimError("no buffer depth settles at every corner")
    return min(sorted(usable, reverse=True), key=lambda depth: usable[depth])


def run_study(corners, build, jobs=None):
    merge_netlist = Path(build) / "extracted" / f"{MERGE}.spice"
    buffer_netlist = Path(build) / "extracted" / f"{BUFFER}.spice"
    for netlist in (merge_netlist, buffer_netlist):
        if not netlist.exists():
            raise SimError(f"{netlist} is missing; run signoff extract signoff/arquet.toml first")
    chains = [Chain(depth, corner) for corner in corners for depth in DEPTHS]
    folder = Path(build) / "studies" / "drbuf_depth"
    found = processes.parallel(lambda chain: run_chain(chain, merge_netlist, buffer_netlist, folder / chain.name),
                               chains, jobs or processes.cores())
    return {(chain.depth, chain.corner.name): result for chain, result in zip(chains, found)}


def buffers(depth, levels=LEVELS):
    return len(Chain(depth, None, levels).buffered_after())


def report(results, corners, chosen):
    """The study's results page in reStructuredText."""
    lines = [
        "Buffer depth of the carry chain",
        "===============================",
        "",
        f".. Generated by arquet study drbuf-depth from the extracted netlists of {MERGE} and {BUFFER}; "
        "do not edit.",
        "",
        f"The carry of the demonstrator passes from merge to merge through the GI and GO pins of {MERGE}, "
        "and each merge passes it through two nMOS devices in series. An arq_drbuf_1 restores both rails "
        "after a number of merges, the buffer depth. This study times chains of "
        f"{LEVELS} merges with a buffer after every {', '.join(str(d) for d in DEPTHS[:-1])} "
        f"and {DEPTHS[-1]} merges at each corner, and picks the depth that the demonstrator uses.",
        "",
        "Bench",
        "-----",
        "",
        "Each chain is one ngspice transient on the netlists that ``signoff extract signoff/arquet.toml`` "
        "writes. Every merge holds G at 0, P at 1 and PI at 1, so that GO follows GI. An arq_drbuf_1 "
        f"whose inputs ramp in {NOMINAL_SLEW_NS} ns from 20% to 80% drives the first merge, and an "
        f"arq_drbuf_1 with {NOMINAL_LOAD_FF} fF on each output loads the last. The carry rises at "
        f"{RISE_NS} ns and falls at {FALL_NS} ns. A delay runs from the 50% crossing at the first merge's "
        "GI to the 50% crossing at the output of the last merge. A chain settles when its carry lies "
        f"within {SETTLED:.0%} of the rail 10 ps before the carry falls and at the end of the run at "
        f"{STOP_NS} ns.",
        "",
        "Results",
        "-------",
        "",
        "Every figure comes from the run ``arquet study drbuf-depth``, whose deck and log for each row "
        "lie in build/studies/drbuf_depth under the name in the last column.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - depth",
        "     - buffers",
        "     - corner",
        "     - rising carry (ps)",
        "     - falling carry (ps)",
        "     - settles",
        "     - run",
    ]
    for depth in DEPTHS:
        for corner in corners:
            result = results[(depth, corner.name)]
            chain = Chain(depth, corner)
            lines += [f"   * - {depth}", f"     - {buffers(depth)}", f"     - {corner.name}",
                      f"     - {result['rise']:.1f}", f"     - {result['fall']:.1f}",
                      f"     - {'no, ' + result['unsettled'] if result['unsettled'] else 'yes'}",
                      f"     - {chain.name}"]
    lines += [
        "",
        "Chosen depth",
        "------------",
        "",
        f"The demonstrator puts an arq_drbuf_1 after every {chosen} merges. Among the depths whose chains "
        "settle at every corner, this one has the smallest delay on its slower edge at its slower corner, "
        "and a tie would go to the deeper, which needs fewer buffers. The demonstrator's generator reads "
        "the depth from doc/results/drbuf_depth.toml, which the same run writes.",
        "",
    ]
    return "\n".join(lines)


def choice_text(chosen):
    return ("# Generated by arquet study drbuf-depth; do not edit.\n"
            f"# merges between two arq_drbuf_1 on the carry path of the demonstrator\n"
            f"depth = {chosen}\n")


def chosen_depth(path=CHOICE):
    """The buffer depth that the study chose, for the demonstrator's generator."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read the buffer depth from {path}: {error}") from None
    depth = table.get("depth")
    if set(table) != {"depth"} or not isinstance(depth, int) or isinstance(depth, bool) or depth not in DEPTHS:
        raise SimError(f"{path} must hold one depth out of {', '.join(map(str, DEPTHS))}, not {table}")
    return depth
