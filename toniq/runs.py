# ----------------------------------------------------------------------------
# runs.py : run records and the outputs each run wrote
# ----------------------------------------------------------------------------

import datetime
import fcntl
import json
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from toniq import files, guard, spice
from toniq.kit import ROOT

NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")

RUNNING = "running"
PASSED  = "passed"
FAILED  = "failed"


class StageError(RuntimeError):
    """An input that is missing, incomplete or written by a run that did not end well."""


def stamp_of(path):
    """The file beside an output that names the run which wrote it."""
    path = Path(path)
    return path.with_name(f".{path.name}.run")


# ----------------------------------------------------------------------------
# Versions
# ----------------------------------------------------------------------------

def ngspice_version():
    """The first line of `ngspice -v` that says something, without its banner stars, or why there is none.

    ngspice -v opens with a line of stars, so the first line alone named no version.
    """
    try:
        text = spice.version()
    except (OSError, spice.SpiceError) as error:
        return f"unavailable ({error})"
    lines = [line.strip().strip("*").strip() for line in text.splitlines()]
    return next((line for line in lines if re.search(r"[A-Za-z0-9]", line)), "unavailable")


def usable_cores():
    """Cores this process may run on, which a CI job's affinity can set below the machine's count."""
    return len(os.sched_getaffinity(0))


def commit():
    """HEAD, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return (head or "unknown") + (" with uncommitted changes" if changed.strip() else "")


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

class Progress:
    """Steps done of steps planned, printed at most once every EVERY seconds and at the end."""

    EVERY = 5.0

    def __init__(self, label, every=None, clock=time.monotonic, out=None):
        self.label = label
        self.every = self.EVERY if every is None else every
        self.clock = clock
        self.out = out or (lambda line: print(line, flush=True))
        self.planned = 0
        self.done = 0
        self.unit = "steps"
        self.lock = threading.Lock()
        self.last = None

    def plan(self, count, unit):
        with self.lock:
            self.planned, self.done, self.unit = count, 0, unit
            self.last = self.clock()

    def step(self):
        with self.lock:
            self.done += 1
            now = self.clock()
            if self.done < self.planned and now - self.last < self.every:
                return
            self.last = now
            self.out(f"{self.label}: {self.done} of {self.planned} {self.unit} done")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

class Run:
    """One toniq command: its record under build/runs/ and the stamps of what it wrote.

    An output is written after its stamp, so an output whose write was cut short is
    left with a stamp naming the run that failed, and no later stage takes it.
    """

    def __init__(self, build, profile, command):
        self.build = Path(build)
        self.runs = self.build / "runs"
        self.profile = profile
        self.command = command
        self.started = time.time()
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
        self.name = f"{profile['name']}-{stamp}"
        self.folder = self.runs / self.name
        self.handle = None
        self.jobs = None
        self.tools = {}

    @property
    def record(self):
        return self.folder / "run.json"

    def start(self):
        """Lock the build folder and claim a fresh run folder in it.

        Two commands on one build folder would share worker folders and could cache one
        another's results, so a second command stops while the first holds the lock. A
        second run in the same second gets a numbered name.
        """
        for folder in (self.build, self.runs):
            if folder.exists() and not folder.is_dir():
                raise StageError(f"{files.shown(folder)} is not a folder; move it away, because runs are kept in it")
        self.runs.mkdir(parents=True, exist_ok=True)
        self.lock()
        try:
            base, count = self.name, 1
            while True:
                try:
                    self.folder.mkdir()
                    break
                except FileExistsError:
                    count += 1
                    self.name = f"{base}-{count}"
                    self.folder = self.runs / self.name
            self.save(RUNNING)
        except BaseException:
            self.release()
            raise
        return self

    def note_tools(self):
        """Ask the tools for their versions once, at the start, and keep them in the record."""
        self.tools = {"ngspice": ngspice_version(), "python": sys.version.split()[0]}
        self.save(RUNNING)

    def lock(self):
        path = self.build / ".lock"
        handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.read(handle, 200).decode(errors="replace").strip() or "another command"
            os.close(handle)
            raise StageError(f"{files.shown(self.build)} is in use by {holder}; two commands must not share "
                             "a build folder") from None
        os.ftruncate(handle, 0)
        os.write(handle, f"run {self.name} (process {os.getpid()})\n".encode())
        self.handle = handle

    def release(self):
        if self.handle is not None:
            os.close(self.handle)
            self.handle = None

    def save(self, status, error=None):
        record = {"run": self.name, "status": status, "command": self.command, "profile": self.profile,
                  "commit": commit(), "seconds": round(time.time() - self.started, 1), "cores": usable_cores(),
                  "jobs": self.jobs,
                  "tools": self.tools,
                  "longest_calls": {tool: {"seconds": round(seconds, 2), "subject": subject}
                                    for tool, (seconds, subject) in sorted(guard.longest().items())}}
        if error:
            record["error"] = error
        files.write_text(self.record, json.dumps(record, indent=1) + "\n")
        if status != RUNNING:
            files.write_text(self.runs / "latest", self.name + "\n")

    # ------------------------------------------------------------------------
    # Outputs
    # ------------------------------------------------------------------------

    def write(self, path, text):
        files.write_text(stamp_of(path), self.name + "\n")
        return files.write_text(path, text)

    def write_json(self, path, data):
        return self.write(path, json.dumps(data, indent=1) + "\n")

    def record_of(self, name):
        """Status and profile of a run, or a status that says why its record can't be read."""
        record = self.runs / name / "run.json"
        try:
            data = json.loads(record.read_text())
            status, profile = data["status"], data["profile"]
        except FileNotFoundError:
            return "without a record", {}
        except (OSError, ValueError, KeyError, TypeError):
            return "with a garbled record", {}
        if not isinstance(status, str) or not isinstance(profile, dict):
            return "with a garbled record", {}
        return status, profile

    def check(self, path, hint, shaped_by=()):
        """PATH, if it is complete and was written by this run or by one that passed with the
        same values of the profile keys SHAPED_BY."""
        path = Path(path)
        shown = files.shown(path)
        if not path.is_file():
            raise StageError(f"{shown} is missing: {hint}")
        stamp = stamp_of(path)
        if not stamp.is_file():
            raise StageError(f"{shown} was written by no recorded run: {hint}")
        try:
            writer = stamp.read_text().strip()
        except (OSError, UnicodeDecodeError):
            writer = None
        if writer is None or not NAME.fullmatch(writer):
            raise StageError(f"{shown} has a stamp that names no run: {hint}")
        if writer == self.name:
            return path
        status, profile = self.record_of(writer)
        if status != PASSED:
            said = {RUNNING: "which did not finish", FAILED: "which failed"}.get(status, status)
            raise StageError(f"{shown} was written by run {writer}, {said}: {hint}")
        for key in shaped_by:
            if profile.get(key) != self.profile.get(key):
                raise StageError(f"{shown} was made by run {writer} with {key} = {profile.get(key)!r}, not "
                                 f"{self.profile.get(key)!r} as profile {self.profile['name']} sets: {hint}")
        return path

    def read_text(self, path, hint, shaped_by=()):
        try:
            return self.check(path, hint, shaped_by).read_text()
        except UnicodeDecodeError:
            raise StageError(f"{files.shown(Path(path))} is not text: {hint}") from None

    def read_json(self, path, hint, check=None, shaped_by=()):
        """A stored JSON output; CHECK raises ValueError on data that is not whole."""
        text = self.read_text(path, hint, shaped_by)
        try:
            data = json.loads(text)
        except ValueError as error:
            raise StageError(f"{files.shown(Path(path))} is not complete JSON ({error}): {hint}") from None
        if check:
            try:
                check(data)
            except ValueError as error:
                raise StageError(f"{files.shown(Path(path))} is not whole: {error}; {hint}") from None
        return data
