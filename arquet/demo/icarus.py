import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from arquet import ROOT, processes

WIDTH = 8
TOTAL = 1 << (2 * WIDTH + 1)
BENCH = ROOT / "demo" / "cla8" / "cla8_tb.v"
MODELS = ROOT / "verilog"
TOP = "cla8_tb"
VECTORS = "cla8_vectors.txt"
TIMEOUT_S = 300

CHECKED = re.compile(r"checked (\d+) vectors")
FATAL = re.compile(r"FATAL: .+?:\d+: (.*)")
WHERE = re.compile(rf"\s+Time: \d+\s+Scope: {TOP}")
MISMATCH = re.compile(r"mismatch at vector (\d+): (\d+) \+ (\d+) \+ ([01]) = (\d+), "
                      r"got (\d+|[xXzZ]) \(CO ([01xz]), S ([01xz]{8})\)")
BANK = re.compile(r"bank mismatch at vector (\d+): (\d+) \+ (\d+) \+ ([01]) = (\d+), "
                  r"got S_DCVS ([01xz]{8}), S_CMOS ([01xz]{8})")
ERROR = re.compile(r"error: (.+)")


class DemoCheckError(RuntimeError):
    def __init__(self, message, mismatch=None):
        super().__init__(message)
        self.mismatch = mismatch


@dataclass(frozen=True)
class Mismatch:
    index: int
    a: int
    b: int
    carry_in: int
    expected: int
    got: str
    bits: str

    def __str__(self):
        return f"{self.a} + {self.b} + {self.carry_in} = {self.expected}, got {self.got} ({{CO,S}} = {self.bits})"


@dataclass(frozen=True)
class BankMismatch:
    index: int
    a: int
    b: int
    carry_in: int
    expected: int
    dcvs: str
    cmos: str

    def __str__(self):
        return f"{self.a} + {self.b} + {self.carry_in} = {self.expected}, got S_DCVS {self.dcvs}, S_CMOS {self.cmos}"


def vector(index):
    a, b, carry_in = index >> (WIDTH + 1), (index >> 1) & ((1 << WIDTH) - 1), index & 1
    return a, b, carry_in, a + b + carry_in


def write_vectors(path):
    """All 2^17 vectors in the order of {A, B, CI}, after a line with their count."""
    lines = [f"vectors {TOTAL}\n"]
    for index in range(TOTAL):
        a, b, carry_in, total = vector(index)
        lines.append(f"{a:02x} {b:02x} {carry_in:x} {total:03x}\n")
    path = Path(path)
    path.write_text("".join(lines))
    return path


def model_files(models):
    entries = [models] if isinstance(models, (str, Path)) else list(models)
    files = []
    for entry in map(Path, entries):
        if entry.is_dir():
            found = sorted(entry.glob("*.v"))
            if not found:
                raise DemoCheckError(f"{entry} holds no cell model")
            files += found
        elif entry.is_file():
            files.append(entry)
        else:
            raise DemoCheckError(f"cell model {entry} does not exist")
    if not files:
        raise DemoCheckError("no cell model given")
    return [file.resolve() for file in files]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise DemoCheckError(f"{name} is not on PATH")
    return path


def mismatch_from(match, line, number, title):
    index, a, b, carry_in, expected = (int(match[group]) for group in range(1, 6))
    got, co, s = match[6], match[7], match[8]
    bits = co + s
    consistent = (a < 1 << WIDTH and b < 1 << WIDTH and expected == a + b + carry_in
                  and index == (a << (WIDTH + 1) | b << 1 | carry_in)
                  and got != str(expected)
                  and (bits.isdigit() and int(got) == int(bits, 2) if got.isdigit() else not bits.isdigit()))
    if not consistent:
        raise DemoCheckError(f"{title}: line {number} of the bench output is garbled: {line!r}")
    return Mismatch(index, a, b, carry_in, expected, got, f"{co}_{s}")


def bank_mismatch_from(match, line, number, title):
    index, a, b, carry_in, expected = (int(match[group]) for group in range(1, 6))
    dcvs, cmos = match[6], match[7]
    low = f"{expected & (1 << WIDTH) - 1:0{WIDTH}b}"
    consistent = (a < 1 << WIDTH and b < 1 << WIDTH and expected == a + b + carry_in
                  and index == (a << (WIDTH + 1) | b << 1 | carry_in) and (dcvs != low or cmos != low))
    if not consistent:
        raise DemoCheckError(f"{title}: line {number} of the bench output is garbled: {line!r}")
    return BankMismatch(index, a, b, carry_in, expected, dcvs, cmos)


def parse_output(text, status, title="cla8"):
    """The number of vectors that the bench output shows checked, or a DemoCheckError."""
    counts, mismatches, errors = [], [], []
    previous = ""
    for number, line in enumerate(text.splitlines(), 1):
        if match := CHECKED.fullmatch(line):
            counts.append(int(match[1]))
        elif match := FATAL.fullmatch(line):
            if found := MISMATCH.fullmatch(match[1]):
                mismatches.append(mismatch_from(found, line, number, title))
            elif found := BANK.fullmatch(match[1]):
                mismatches.append(bank_mismatch_from(found, line, number, title))
            elif found := ERROR.fullmatch(match[1]):
                errors.append(found[1])
            else:
                raise DemoCheckError(f"{title}: line {number} of the bench output is garbled: {line!r}")
        elif not (WHERE.fullmatch(line) and FATAL.fullmatch(previous)):
            raise DemoCheckError(f"{title}: line {number} of the bench output is not one the bench prints: "
                                 f"{line!r}")
        previous = line

    if mismatches:
        first = mismatches[0]
        raise DemoCheckError(f"{title} fails at vector {first.index}: {first}", first)
    if errors:
        raise DemoCheckError(f"{title}: the bench stops: {errors[0]}")
    if status != 0:
        raise DemoCheckError(f"{title}: vvp exits with {status}")
    if not counts:
        raise DemoCheckError(f"{title}: the bench output has no count line")
    if len(counts) > 1:
        raise DemoCheckError(f"{title}: the bench output has {len(counts)} count lines")
    if counts[0] != TOTAL:
        raise DemoCheckError(f"{title}: the bench checked {counts[0]} vectors, not {TOTAL}")
    return counts[0]


def check(netlist_path, models, folder, vectors=None, banks=True):
    """Runs the bench on the netlist and returns the number of vectors it checked. With banks, the
    netlist is cla8 and its rival sums are checked too, and without, it is cla8_dcvspg."""
    netlist_path = Path(netlist_path).resolve()
    title = netlist_path.name
    if not netlist_path.is_file():
        raise DemoCheckError(f"netlist {netlist_path} does not exist")
    if not BENCH.is_file():
        raise DemoCheckError(f"bench {BENCH} does not exist")
    models = model_files(models)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if vectors is None:
        vectors = write_vectors(folder / VECTORS)
    vectors = Path(vectors).resolve()
    if not vectors.is_file():
        raise DemoCheckError(f"vector file {vectors} does not exist")

    # compile
    # -Wno-timescale because a netlist has no timescale of its own, nor any delay that would
    # need one. -Ttyp picks the typical delay of the specify blocks, which iverilog otherwise
    # warns about at every min:typ:max triple.
    image = folder / f"{TOP}.vvp"
    command = [iverilog, "-g2005", "-gno-specify", "-Wall", "-Wno-timescale", "-Ttyp", "-s", TOP,
               *(["-DBANKS"] if banks else []), "-o", str(image), str(BENCH), str(netlist_path), *map(str, models)]
    try:
        result = processes.run(command, cwd=folder, timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise DemoCheckError(f"{title}: iverilog ran past {TIMEOUT_S} s in {folder}") from None
    log = (result.stdout + result.stderr).strip()
    (folder / "iverilog.log").write_text(log + "\n" if log else "")
    first = "; ".join(log.splitlines()[:3])
    if result.returncode != 0:
        raise DemoCheckError(f"{title}: iverilog exits with {result.returncode}: {first}")
    if log:
        raise DemoCheckError(f"{title}: iverilog warns: {first}")

    # simulate
    try:
        result = processes.run([vvp, "-N", str(image), f"+vectors={vectors}"], cwd=folder, timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise DemoCheckError(f"{title}: vvp ran past {TIMEOUT_S} s in {folder}") from None
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    return parse_output(result.stdout + result.stderr, result.returncode, title)
