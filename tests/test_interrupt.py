import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from arquet import ROOT
from test_commands import project, views  # noqa: F401

# an interrupted command must be gone within this many seconds of Ctrl-C
PROMPT_S = 5


def start(args, cwd):
    # a shell that starts pytest in the background leaves SIGINT ignored, which the command would inherit
    return subprocess.Popen([sys.executable, "-m", "arquet", *args], cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def processes_in(folder):
    """The name of every process whose working folder lies in folder, by process id."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if cwd == str(folder) or cwd.startswith(f"{folder}{os.sep}"):
            found[int(entry.name)] = name
    return found


def children(pid):
    found = []
    for entry in Path("/proc").iterdir():
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[1]) == pid:
            found.append(int(entry.name))
    return found


def wait_for(condition, seconds, process):
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        if condition():
            return
        if process.poll() is not None:
            _, stderr = process.communicate()
            pytest.fail(f"the command ended with {process.returncode} before it could be interrupted: {stderr}")
        time.sleep(0.1)
    process.kill()
    _, stderr = process.communicate()
    pytest.fail(f"the command never reached the point to interrupt in {seconds} s: {stderr}")


def interrupt(process, folder):
    process.send_signal(signal.SIGINT)
    sent = time.monotonic()
    try:
        _, stderr = process.communicate(timeout=60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        for pid in processes_in(folder):
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        pytest.fail("the command ran on for a minute after SIGINT")
    return process.returncode, stderr, time.monotonic() - sent


def one_interrupted_line(code, stderr, took):
    assert "Traceback" not in stderr, stderr
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("arquet:"), stderr
    assert code == 130, stderr
    assert took < PROMPT_S, took


def files(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


def test_interrupted_sim_stops_its_ngspice_and_writes_no_view(tmp_path):
    name = "arq_merge_dcvspg_1"
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract first")
    out = tmp_path / "build"
    (out / "extracted").mkdir(parents=True)
    shutil.copyfile(netlist, out / "extracted" / netlist.name)
    if (ROOT / "build" / "lef").is_dir():
        shutil.copytree(ROOT / "build" / "lef", out / "lef")
    inputs = files(out)

    process = start(["sim", name, "--corner", "typ", "--jobs", "1", "--out", str(out)], cwd=ROOT)
    wait_for(lambda: "ngspice" in processes_in(tmp_path).values(), 60, process)
    time.sleep(2)
    code, stderr, took = interrupt(process, tmp_path)
    one_interrupted_line(code, stderr, took)
    assert processes_in(tmp_path) == {}
    for folder in ("lib", "v", "datasheets", "results"):
        assert not (out / folder).exists(), folder

    # decks and logs of the runs stopped lie in build/sim, and nothing else is new
    assert [path for path in files(out) if path not in inputs and path.relative_to(out).parts[0] != "sim"] == []


def test_interrupted_build_ends_its_workers_and_writes_no_view(project, tmp_path):
    before = views(project)
    out = tmp_path / "build"
    process = start(["build", "--all", "--update", "--jobs", "2", "--out", str(out)], cwd=project)
    wait_for(lambda: sum(processes_in(project).get(pid, "").startswith("python") for pid in children(process.pid))
             >= 2, 60, process)
    time.sleep(2)
    code, stderr, took = interrupt(process, project)
    one_interrupted_line(code, stderr, took)
    assert processes_in(project) == {}
    assert views(project) == before
    assert not out.exists() or files(out) == []
