import os
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

# a child's group gets this long to end after SIGTERM before it is killed
GRACE_S = 2.0

_lock = threading.Lock()
_running = {}
_stopping = threading.Event()


class Interrupted(RuntimeError):
    pass


class TimedOut(RuntimeError):
    pass


@dataclass
class Finished:
    returncode: int
    stdout: str
    stderr: str
    cpu_s: float


def run(command, cwd=None, env=None, timeout=None):
    """Runs a tool in a process group of its own, so that an interrupt stops it and its children by
    their ids, and returns its exit, its output and the CPU time of the group's leader and the
    children it waited for."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        with _lock:
            if _stopping.is_set():
                raise Interrupted("interrupted")
            process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=out, stderr=err,
                                       start_new_session=True)
            _running[process.pid] = process
        expired = threading.Event()

        def expire():
            expired.set()
            _signal_group(process.pid, signal.SIGKILL)

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.daemon = True
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except ChildProcessError:
            raise Interrupted("interrupted") from None
        except BaseException:
            _end(process)
            raise
        finally:
            if timer:
                timer.cancel()
            with _lock:
                _running.pop(process.pid, None)
        process.returncode = os.waitstatus_to_exitcode(status)
        if _stopping.is_set():
            raise Interrupted("interrupted")
        if expired.is_set():
            raise TimedOut(f"{command[0]} ran past {timeout} s")
        out.seek(0)
        err.seek(0)
        return Finished(process.returncode, out.read().decode(errors="replace"), err.read().decode(errors="replace"),
                        usage.ru_utime + usage.ru_stime)


def _signal_group(pid, number):
    try:
        os.killpg(pid, number)
    except (ProcessLookupError, PermissionError):
        pass


def _end(process):
    _signal_group(process.pid, signal.SIGTERM)
    try:
        process.wait(GRACE_S)
    except subprocess.TimeoutExpired:
        _signal_group(process.pid, signal.SIGKILL)
        process.wait()
    # a tool's own children may outlive it in the group
    _signal_group(process.pid, signal.SIGKILL)


def stop_all():
    """Refuses every new child and ends the groups of those running, which their own threads reap."""
    _stopping.set()
    with _lock:
        running = list(_running)
    for pid in running:
        _signal_group(pid, signal.SIGTERM)
    deadline = time.monotonic() + GRACE_S
    while time.monotonic() < deadline:
        with _lock:
            if not any(pid in _running for pid in running):
                break
        time.sleep(0.05)
    for pid in running:
        _signal_group(pid, signal.SIGKILL)


def cores():
    """The cores this process may run on, which taskset and CI limits narrow."""
    return len(os.sched_getaffinity(0)) or 1


def stopping():
    return _stopping.is_set()


def parallel(work, items, jobs):
    """work applied to each item on up to jobs threads, results in the order of the items; after any
    failure queued items never start, and after an interrupt the running tools are stopped too."""
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = [pool.submit(work, item) for item in items]
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        stop_all()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
