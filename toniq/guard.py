# ----------------------------------------------------------------------------
# guard.py : tool calls with a hang guard
# ----------------------------------------------------------------------------

import os
import signal
import subprocess
import threading
import time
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
    _stopping.clear()


def interrupt():
    """Kill every running tool and refuse to start more, so that a stopped run ends promptly."""
    _stopping.set()
    with _lock:
        running = list(_live)
    for process in running:
        _kill(process)


# ----------------------------------------------------------------------------
# Call
# ----------------------------------------------------------------------------

def call(tool, arguments, subject, cwd=None, env=None, limit=None, log=None, error=HangError):
    """Run TOOL with ARGUMENTS; past its hang guard the whole process group is killed.

    The tool runs in a session of its own, because a wrapper script's children would
    otherwise keep the pipes open after the wrapper itself was killed. A hang is raised
    as ERROR, and the output of a finished call is written to LOG.
    """
    limit = HANG_GUARD[Path(tool).name] if limit is None else limit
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
