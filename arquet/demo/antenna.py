import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from arquet import ROOT, processes

TIMEOUT_S = 600

# the areas of each signal pin that the block's cells use, then the checker's verdict on the routed nets
SCRIPT = """\
from openroad import Design, Tech

# the design holds no reference to its technology, so a Tech() passed straight in is freed and readDb crashes
tech = Tech()
design = Design(tech)
design.readDb({odb!r})
block = design.getBlock()
if block is None:
    raise SystemExit("antenna: {odb} holds no block")

seen = set()
for instance in block.getInsts():
    master = instance.getMaster()
    for term in master.getMTerms():
        if term.getSigType() != "SIGNAL" or (master.getName(), term.getName()) in seen:
            continue
        seen.add((master.getName(), term.getName()))
        gate = 0.0
        if term.hasDefaultAntennaModel():
            gate = sum(area for area, _ in term.getDefaultAntennaModel().getGateArea())
        diffusion = sum(area for area, _ in term.getDiffArea())
        print(f"antenna pin {{master.getName()}} {{term.getName()}} gate {{gate:.6f}} diffusion {{diffusion:.6f}}")

print("antenna nets", design.evalTclString("check_antennas -report_file {report}"))
"""

PIN_AREA = re.compile(r"^antenna pin (\S+) (\S+) gate (\d+\.\d+) diffusion (\d+\.\d+)$", re.M)
NET_TOTAL = re.compile(r"^antenna nets (\d+)$", re.M)
NET_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)
PIN_COUNT = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", re.M)

NET = re.compile(r"Net: (\S+)")
PIN = re.compile(r"Pin: +(\S+) \((\S+)\)")
LAYER = re.compile(r"Layer: (\S+)")
RATIO = re.compile(r"(Partial|Cumulative) area ratio: +(\d+\.\d+)")
REQUIRED = re.compile(r"Required ratio: +(\d+\.\d+) \((Gate area|Side area|Cumulative area|Cumulative side area)\)"
                      r"( \(VIOLATED\))?")


class AntennaCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Breach:
    """One ratio of a pin over its limit, with the checker's figures."""
    pin: str
    master: str
    layer: str
    rule: str
    ratio: float
    required: float

    def __str__(self):
        return (f"pin {self.pin} ({self.master}) on {self.layer}: {self.rule.lower()} ratio {self.ratio:.2f} "
                f"against {self.required:.2f}")


@dataclass
class Verdict:
    block: str
    nets: dict = field(default_factory=dict)
    net_count: int = 0
    pin_count: int = 0

    @property
    def pins(self):
        return sorted({(net, breach.pin) for net, breaches in self.nets.items() for breach in breaches})


def openroad():
    path = shutil.which("openroad")
    if path is None:
        raise AntennaCheckError("openroad is not on PATH")
    return path


def run_check(odb, folder):
    """The log and report of the checker on a routed database."""
    odb = Path(odb)
    if not odb.is_file():
        raise AntennaCheckError(f"{odb} is missing; route the block first with make blocks")
    program = openroad()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "antennas.rpt"
    report.unlink(missing_ok=True)
    (folder / "antenna.py").write_text(SCRIPT.format(odb=str(odb.resolve()), report=str(report)))
    try:
        result = processes.run([program, "-python", "-no_init", "-no_splash", "-exit", "antenna.py"], cwd=folder,
                               timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise AntennaCheckError(f"openroad ran past {TIMEOUT_S} s on {odb}") from None
    log = result.stdout + result.stderr
    (folder / "antenna.log").write_text(log)
    if result.returncode != 0:
        raise AntennaCheckError(f"openroad exits with {result.returncode}; see {folder / 'antenna.log'}")
    if not report.is_file():
        raise AntennaCheckError(f"openroad wrote no antenna report; see {folder / 'antenna.log'}")
    return log, report.read_text()


def unannotated(log):
    """The signal pins of the block's cells that carry neither gate nor diffusion area."""
    pins = PIN_AREA.findall(log)
    if not pins:
        raise AntennaCheckError("the antenna log lists no signal pin of the block's cells")
    return sorted(f"{master}/{pin}" for master, pin, gate, diffusion in pins
                  if float(gate) == 0 and float(diffusion) == 0)


def only(pattern, log, what):
    found = pattern.findall(log)
    if len(found) != 1:
        raise AntennaCheckError(f"the antenna log gives {len(found)} counts of {what}, not one")
    return int(found[0])


def read_report(text):
    """The violated ratios of each net, by net, from a report of check_antennas."""
    nets, net, pin, layer, ratio = {}, None, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := NET.fullmatch(line):
            net, pin, layer, ratio = match.group(1), None, None, None
            nets.setdefault(net, [])
        elif (match := PIN.fullmatch(line)) and net is not None:
            pin, layer, ratio = match.groups(), None, None
        elif (match := LAYER.fullmatch(line)) and pin is not None:
            layer, ratio = match.group(1), None
        elif (match := RATIO.fullmatch(line)) and layer is not None:
            ratio = float(match.group(2))
        elif (match := REQUIRED.fullmatch(line)) and ratio is not None:
            if match.group(3):
                nets[net].append(Breach(pin[0], pin[1], layer, match.group(2), ratio, float(match.group(1))))
            ratio = None
        else:
            raise AntennaCheckError(f"antenna report line {number} does not parse: {line!r}")
    return nets


def judge(block, log, report):
    missing = unannotated(log)
    if missing:
        raise AntennaCheckError(f"{block}: {missing[0]} carries no antenna area in the routed database"
                                f"{f' (and {len(missing) - 1} more pins)' if len(missing) > 1 else ''}, "
                                "so the block was routed from a LEF without antenna data; route it again")
    net_count = only(NET_COUNT, log, "violating nets")
    pin_count = only(PIN_COUNT, log, "violating pins")
    if only(NET_TOTAL, log, "nets that check_antennas returns") != net_count:
        raise AntennaCheckError(f"{block}: check_antennas returns another count of nets than it logs")
    nets = {net: breaches for net, breaches in read_report(report).items() if breaches}
    verdict = Verdict(block, nets, net_count, pin_count)
    if len(nets) != net_count or len(verdict.pins) != pin_count:
        raise AntennaCheckError(f"{block}: the antenna report names {len(nets)} nets and {len(verdict.pins)} pins, "
                                f"the log counts {net_count} and {pin_count}")
    return verdict


def check_block(block, odb, folder=None):
    folder = Path(folder or ROOT / "build" / "demo" / "antenna" / block)
    log, report = run_check(odb, folder)
    return judge(block, log, report)


def pending_key(block, net):
    return f"miss:antenna_{block}_{net}"


def unlisted(verdict, pending=None):
    """The violating nets that the pending list does not hold as open items."""
    from arquet.pending import rows

    listed = rows(pending) if verdict.nets else {}
    return [net for net in sorted(verdict.nets) if pending_key(verdict.block, net) not in listed]


def main(name, odb=None, folder=None, pending=None):
    """The antenna check of a routed block: its counts, each violation, and a failure for a check that
    cannot run or a violating net that the pending list does not hold."""
    from arquet.demo.blocks import BLOCKS
    from arquet.pending import PendingError

    odb = Path(odb or BLOCKS[name].results / "6_final.odb")
    try:
        verdict = check_block(name, odb, folder)
        open_nets = unlisted(verdict, pending)
    except (AntennaCheckError, PendingError) as error:
        print(f"arquet: {error}", file=sys.stderr)
        return 1
    for net, breaches in sorted(verdict.nets.items()):
        for breach in breaches:
            print(f"{name}: antenna violation on net {net}, {breach}")
    print(f"{name}: {verdict.net_count} violating nets and {verdict.pin_count} violating pins by check_antennas "
          f"on {odb}")
    for net in sorted(verdict.nets):
        if net not in open_nets:
            print(f"{name}: net {net} stands open on the pending list as {pending_key(name, net)}")
    if open_nets:
        print(f"arquet: {name}: {len(open_nets)} violating nets are not on the pending list, the first {open_nets[0]}",
              file=sys.stderr)
        return 1
    return 0
