# ----------------------------------------------------------------------------
# guard.py : tool calls with a hang guard
# ----------------------------------------------------------------------------

import math
import os
import signal
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from toniq import files

# Seconds before a call counts as hung, each hundreds of times the longest call measured
# (Characterisation method, section 9). A guard turns a hang into an error and never
# cuts a working run short.
HANG_GUARD = {
    "ngspice": 1800.0,
    "sta":     300.0,
    "yosys":   300.0,
}

# One guard for every tool, in seconds, so that a test of a hang ends in seconds. The product
# never sets it; a run reads it once, when it starts.
GUARD_VARIABLE = "TONIQ_HANG_GUARD"


class HangError(RuntimeError):
    """A tool that gave no result within its hang guard, with what it was running."""


@dataclass
class Call:
    returncode: int
    stdout: str
    stderr: str
    seconds: float

    @property
    def output(self):
        return self.stdout + self.stderr


# ----------------------------------------------------------------------------
# Longest calls of this process
# ----------------------------------------------------------------------------

_longest = {}
_lock = threading.Lock()


def longest():
    """The longest call of each tool so far, as {tool: (seconds, subject)}."""
    with _lock:
        return dict(_longest)


def _note(tool, seconds, subject):
    with _lock:
        if seconds > _longest.get(tool, (-1.0, ""))[0]:
            _longest[tool] = (seconds, str(subject))


# ----------------------------------------------------------------------------
# Live calls
# ----------------------------------------------------------------------------

# Seconds to wait for a killed tool's pipes to close. A child that left the tool's process
# group can hold them open for ever, so after this the pipes are abandoned.
DRAIN = 5.0

_live = set()
_stopping = threading.Event()
_failure = None
_override = None


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _drain(process):
    """Collect a killed tool; its output is dropped."""
    try:
        process.communicate(timeout=DRAIN)
    except subprocess.TimeoutExpired:
        for stream in (process.stdout, process.stderr):
            stream.close()
        process.wait()


def resume():
    """Ready for a new run: tools may start again, and no failure is held."""
    global _failure
    with _lock:
        _failure = None
        _stopping.clear()


def interrupt():
    """Kill every running tool and refuse to start more, so that a stopped run ends promptly."""
    _stopping.set()
    with _lock:
        running = list(_live)
    for process in running:
        _kill(process)


def stopped():
    return _stopping.is_set()


def fail(error):
    """Stop the whole run on ERROR; the first failure is kept, and what it stops later is not."""
    global _failure
    with _lock:
        if not _stopping.is_set():
            _failure = error
            _stopping.set()
    interrupt()


def first_failure():
    """The failure that stopped the run, or None where it was stopped from outside or not at all."""
    return _failure


def configure(environment=None):
    """Read the guard override of GUARD_VARIABLE, once a run; a value that is no positive number fails."""
    global _override
    text = (os.environ if environment is None else environment).get(GUARD_VARIABLE)
    value = None
    if text is not None:
        try:
            value = float(text)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or value <= 0:
            raise HangError(f"{GUARD_VARIABLE}={text!r} is not a number of seconds above 0")
    _override = value


def limit_of(tool):
    return _override if _override is not None else HANG_GUARD[Path(tool).name]


# ----------------------------------------------------------------------------
# Threads that stop together
# ----------------------------------------------------------------------------

def each(function, items, threads=None):
    """FUNCTION of every item, each on a thread, with the results in the order of ITEMS.

    The first item to fail stops the run: queued items are dropped, running tools are killed,
    and the failure that came first is raised, not one of those it caused.
    """
    items = list(items)
    if not items:
        return []

    def guarded(item):
        try:
            return function(item)
        except BaseException as error:
            fail(error)
            raise

    pool = ThreadPoolExecutor(max_workers=threads or len(items))
    try:
        futures = [pool.submit(guarded, item) for item in items]
        wait(futures, return_when=FIRST_EXCEPTION)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    raised = [future.exception() for future in futures if not future.cancelled() and future.exception()]
    if raised or any(future.cancelled() for future in futures):
        raise _failure or (raised[0] if raised else HangError("work was dropped: the run was interrupted"))
    return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Call
# ----------------------------------------------------------------------------

def call(tool, arguments, subject, cwd=None, env=None, limit=None, log=None, error=HangError):
    """Run TOOL with ARGUMENTS; past its hang guard the whole process group is killed.

    The tool runs in a session of its own, because a wrapper script's children would
    otherwise keep the pipes open after the wrapper itself was killed. A hang is raised
    as ERROR, and the output of a finished call is written to LOG.
    """
    limit = limit_of(tool) if limit is None else limit
    if _stopping.is_set():
        raise error(f"{tool} not started on {subject}: the run was interrupted")
    started = time.monotonic()
    process = subprocess.Popen([tool, *arguments], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    with _lock:
        _live.add(process)
    try:
        stdout, stderr = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        _kill(process)
        _drain(process)
        raise error(f"{tool} gave no result within its hang guard of {limit:g} s on {subject}") from None
    except BaseException:
        _kill(process)
        _drain(process)
        raise
    finally:
        with _lock:
            _live.discard(process)
    if _stopping.is_set():
        raise error(f"{tool} was stopped on {subject}: the run was interrupted")
    seconds = time.monotonic() - started
    _note(tool, seconds, subject)
    answer = Call(process.returncode, stdout, stderr, seconds)
    if log:
        files.write_text(log, answer.output)
    return answer
