import math
import os
import re
import shutil
from pathlib import Path

from arquet import processes
from arquet.errors import SimError
from arquet.sim.spice import spiceinit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:targ|from|at)=\s*{NUMBER})*(?:\s+(?:trig|to)=\s*{NUMBER})*\s*$")
VALUE = re.compile(rf"{NUMBER}\Z")

# what ngspice 45 prints in batch mode when all goes well
CHATTER = [re.compile(pattern) for pattern in (
    r"Note: No compatibility mode selected!$",
    r"Circuit: \* .*$",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"Using (?:SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"No\. of Data Rows : \d+$",
    r"ngspice-\d+ done$",
    r"Note: Starting dynamic gmin stepping$",
    r"Note: Dynamic gmin stepping completed$",
    r"Note: Starting true gmin stepping$",
    r"Note: True gmin stepping completed$",
    r"Note: Starting source stepping$",
    r"Note: Source stepping completed$",
    r"Note: Simulation executed from \.control section$",
)]

# a failed gmin stepping is no failure where a later method of the operating point completes
STEPPING_FAILED = re.compile(r"Warning: (?:Dynamic|True) gmin stepping failed$")
STEPPING_DONE = re.compile(r"Note: (?:True gmin|Source) stepping completed$")

# a breakpoint that ends a run prints these lines in turn, and only in turn are they no failure; ngspice
# 45 names the pause by either of the two messages below, the second when the pause falls inside a time
# step's iterations, and in both cases the run holds every time point accepted up to the breakpoint
STOPPED = [re.compile(pattern) for pattern in (
    r"\d+\s*: condition met: stop\s+when .*$",
    r"doAnalyses: (?:pause requested|Too many iterations without convergence)$",
    r"tran simulation interrupted$",
)]

PROBLEMS = re.compile(r"error|fail|warning|too small|singular|abort|interrupted|not found|cannot|can't|unknown",
                      re.IGNORECASE)


# a run past this has hung, since the longest session here takes a few minutes
TIMEOUT_S = 1800


def run_batch(text, folder, title, pdk_root=None, timeout=TIMEOUT_S, usage=None):
    """The log of one ngspice batch run of the deck text in the folder, on one thread; the run's CPU
    seconds are added to usage["cpu_s"] where a dictionary is given."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimError(f"{title}: ngspice is not on PATH")
    try:
        result = processes.run([ngspice, "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                               timeout=timeout)
    except processes.TimedOut:
        raise SimError(f"{title}: ngspice ran past {timeout} s in {folder}") from None
    if usage is not None:
        usage["cpu_s"] = usage.get("cpu_s", 0.0) + result.cpu_s
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"{title}: ngspice exited with {result.returncode}; see {folder / 'deck.log'}")
    return log


def parse(log, expected, where="", describe=None):
    """Measured values by name, from the log of one ngspice session."""
    prefix = f"{where}: " if where else ""
    values = {}
    wanted = set(expected)
    problem = None
    stepping = None
    stopped = 0
    for number, raw in enumerate(log.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if STOPPED[stopped].match(line):
            stopped = (stopped + 1) % len(STOPPED)
            continue
        if stopped and problem is None:
            problem = f"ngspice reports at log line {number}: {line}, where a run ended by its breakpoint should end"
            culprit = next((name for name in expected if name not in values), None)
        if STEPPING_FAILED.match(line):
            stepping = stepping or (number, line)
            continue
        if STEPPING_DONE.match(line):
            stepping = None
        match = RESULT.match(line)
        if match and match.group(1) in wanted:
            name, text = match.groups()
            if not VALUE.match(text):
                raise SimError(f"{prefix}measure {name}{about(describe, name)} has no number: {line!r}")
            value = float(text)
            if not math.isfinite(value):
                raise SimError(f"{prefix}measure {name}{about(describe, name)} is not finite: {line!r}")
            if name in values:
                raise SimError(f"{prefix}measure {name}{about(describe, name)} is printed twice")
            values[name] = value
            continue
        if problem is None:
            if PROBLEMS.search(line):
                problem = f"ngspice reports at log line {number}: {line}"
            elif not any(pattern.match(line) for pattern in CHATTER):
                problem = f"unparsed log line {number}: {line}"
            if problem:
                named = [word for word in re.findall(r"\w+", line) if word in wanted]
                culprit = named[0] if named else next((name for name in expected if name not in values), None)

    if stopped and problem is None:
        problem = "the log ends inside the lines of a run ended by its breakpoint"
        culprit = next((name for name in expected if name not in values), None)
    if stepping and problem is None:
        problem = f"ngspice reports at log line {stepping[0]}: {stepping[1]}, and no later method completes"
        culprit = next((name for name in expected if name not in values), None)

    # the first measure not read places a failed run, which prints no measure name
    if problem:
        raise SimError(f"{prefix}{problem}{about(describe, culprit, ' at ')}")
    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SimError(f"{prefix}{len(missing)} measures missing: {shown}{about(describe, missing[0], ', first ')}")
    return values


def about(describe, name, joint=" ("):
    if describe is None or name is None:
        return ""
    return f"{joint}{describe(name)}" + (")" if joint == " (" else "")
