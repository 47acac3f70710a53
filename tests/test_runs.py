# ----------------------------------------------------------------------------
# test_runs.py : tests of run records, output stamps and the hang guard
# ----------------------------------------------------------------------------

import errno
import json
import os
import threading
import time

import pytest

from toniq import characterise, files, guard, runs, spice
from toniq.runs import StageError

PROFILE = {"name": "ci"}


def finished(build, status):
    run = runs.Run(build, PROFILE, ["toniq", "test"]).start()
    run.save(status)
    run.release()
    return run


# ----------------------------------------------------------------------------
# Stamps
# ----------------------------------------------------------------------------

def test_output_of_passed_run_is_taken(tmp_path):
    writer = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    path = writer.write_json(tmp_path / "char" / "cell.json", {"cell": "inv"})
    writer.save(runs.PASSED)
    writer.release()
    reader = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    assert reader.name != writer.name
    assert reader.read_json(path, "run again") == {"cell": "inv"}


def test_own_output_is_taken_while_running(tmp_path):
    run = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    path = run.write(tmp_path / "out.lib", "library (x) { }\n")
    assert run.read_text(path, "run again") == "library (x) { }\n"


@pytest.mark.parametrize("status, words", [
    (runs.FAILED, "which failed"),
    (runs.RUNNING, "which did not finish"),
])
def test_output_of_unfinished_run_is_refused(tmp_path, status, words):
    writer = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    path = writer.write_json(tmp_path / "char" / "reference.json", {"c1": 1e-15})
    writer.save(status)
    writer.release()
    reader = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match=f"written by run {writer.name}, {words}: run toniq characterise first"):
        reader.read_json(path, "run toniq characterise first")


def test_unstamped_output_is_refused(tmp_path):
    path = files.write_text(tmp_path / "reference.json", "{}")
    run = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match="written by no recorded run"):
        run.check(path, "run again")


def test_missing_output_is_refused(tmp_path):
    run = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match="missing: run toniq liberty first"):
        run.check(tmp_path / "none.lib", "run toniq liberty first")


@pytest.mark.parametrize("record, words", [(None, "without a record"), ('{"status": ', "with a garbled record")])
def test_writer_record_lost_or_garbled(tmp_path, record, words):
    writer = finished(tmp_path, runs.PASSED)
    path = tmp_path / "out.json"
    runs.stamp_of(path).write_text(writer.name + "\n")
    path.write_text("{}")
    if record is None:
        writer.record.unlink()
    else:
        writer.record.write_text(record)
    reader = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match=words):
        reader.check(path, "run again")


@pytest.mark.parametrize("stamp", [b"../../../elsewhere/forged\n", b"\xff\xfe\n", b"\n"])
def test_stamp_naming_no_run(tmp_path, stamp):
    path = files.write_text(tmp_path / "cells.lib", "library (x) { }\n")
    runs.stamp_of(path).write_bytes(stamp)
    run = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match="has a stamp that names no run"):
        run.check(path, "run again")


@pytest.mark.parametrize("status", ['["passed"]', '{"passed": 1}', '"passed" '])
def test_status_of_other_type(tmp_path, status):
    writer = finished(tmp_path, runs.PASSED)
    writer.record.write_text(writer.record.read_text().replace('"status": "passed"', f'"status": {status}'))
    path = tmp_path / "out.json"
    runs.stamp_of(path).write_text(writer.name + "\n")
    path.write_text("{}")
    reader = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    if status.strip() == '"passed"':
        assert reader.check(path, "run again") == path
    else:
        with pytest.raises(StageError, match="with a garbled record"):
            reader.check(path, "run again")


def test_truncated_record_names_file(tmp_path):
    run = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    path = run.write(tmp_path / "char" / "cell.json", '{"cell": "inv", "arcs": [')
    with pytest.raises(StageError, match=r"cell\.json is not complete JSON"):
        run.read_json(path, "run toniq characterise first")


def test_same_second_runs_get_own_folders(tmp_path):
    first = runs.Run(tmp_path, PROFILE, ["toniq"])
    second = runs.Run(tmp_path, PROFILE, ["toniq"])
    second.name, second.folder = first.name, first.folder
    first.start()
    first.release()
    second.start()
    assert second.name == f"{first.name}-2" and second.record.is_file()
    assert json.loads(first.record.read_text())["status"] == runs.RUNNING


def test_second_command_on_one_build_stops(tmp_path):
    first = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match=f"in use by run {first.name} \\(process {os.getpid()}\\)"):
        runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    first.release()
    runs.Run(tmp_path, PROFILE, ["toniq"]).start().release()


def test_record_keeps_error_and_latest(tmp_path):
    run = finished(tmp_path, runs.PASSED)
    run.save(runs.FAILED, error="deck x.sp did not converge")
    record = json.loads(run.record.read_text())
    assert record["status"] == runs.FAILED and record["error"] == "deck x.sp did not converge"
    assert (tmp_path / "runs" / "latest").read_text().strip() == run.name


# ----------------------------------------------------------------------------
# Writes cut short
# ----------------------------------------------------------------------------

class FullDisk:
    """A stream that takes half of what it is given and then reports a full disk."""

    def __init__(self, stream):
        self.stream = stream

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.stream.close()

    def write(self, text):
        self.stream.write(text[: len(text) // 2])
        self.stream.flush()
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))


def fill_disk(monkeypatch):
    opener = os.fdopen
    monkeypatch.setattr(files.os, "fdopen", lambda *arguments: FullDisk(opener(*arguments)))


def test_full_disk_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "lib" / "cells.lib"
    files.write_text(path, "library (old) { }\n")
    fill_disk(monkeypatch)
    with pytest.raises(files.OutputError, match=r"could not write .*cells\.lib: No space left on device"):
        files.write_text(path, "library (new) { cell (a) { } }\n" * 100)
    assert path.read_text() == "library (old) { }\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["cells.lib"]


def test_full_disk_leaves_output_refused(tmp_path, monkeypatch):
    """The stamp goes first, so a good old file under a cut-short write is refused as well."""
    good = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    path = good.write(tmp_path / "lib" / "cells.lib", "library (old) { }\n")
    good.save(runs.PASSED)
    good.release()

    cut = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    opener, opened = os.fdopen, []

    # The stamp is written whole, and the disk fills during the library itself
    def second_write_fails(handle, mode):
        opened.append(handle)
        return FullDisk(opener(handle, mode)) if len(opened) == 2 else opener(handle, mode)
    monkeypatch.setattr(files.os, "fdopen", second_write_fails)
    with pytest.raises(files.OutputError, match="No space left"):
        cut.write(path, "library (new) { }\n" * 100)
    monkeypatch.undo()
    cut.save(runs.FAILED)
    cut.release()

    assert path.read_text() == "library (old) { }\n"
    later = runs.Run(tmp_path, PROFILE, ["toniq"]).start()
    with pytest.raises(StageError, match=f"run {cut.name}, which failed"):
        later.check(path, "run toniq liberty first")


def test_file_in_place_of_folder(tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    with pytest.raises(files.OutputError, match=r"could not write .*build/char/x\.json"):
        files.write_text(tmp_path / "build" / "char" / "x.json", "{}")


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_progress_at_most_every_few_seconds():
    now, lines = [0.0], []
    progress = runs.Progress("characterising inv_1 at tt_027C_1v20", every=5.0, clock=lambda: now[0],
                             out=lines.append)
    progress.plan(4, "arc edges")
    for moment in (1.0, 4.9, 6.1, 7.0):
        now[0] = moment
        progress.step()
    assert lines == ["characterising inv_1 at tt_027C_1v20: 3 of 4 arc edges done",
                     "characterising inv_1 at tt_027C_1v20: 4 of 4 arc edges done"]


def test_progress_just_inside_the_interval_is_quiet():
    now, lines = [0.0], []
    progress = runs.Progress("cell", every=5.0, clock=lambda: now[0], out=lines.append)
    progress.plan(3, "arc edges")
    now[0] = 4.999
    progress.step()
    now[0] = 5.0
    progress.step()
    assert lines == ["cell: 2 of 3 arc edges done"]


# ----------------------------------------------------------------------------
# Hang guard
# ----------------------------------------------------------------------------

def test_guard_kills_the_whole_group(tmp_path, fake_tool):
    """A wrapper whose child sleeps on holds the pipes; the guard must still return promptly."""
    fake_tool("sta", "sleep 120 &\nsleep 120\nwait")
    started = time.monotonic()
    with pytest.raises(guard.HangError, match="sta gave no result within its hang guard of 1 s on chain.tcl"):
        guard.call("sta", [], "chain.tcl", cwd=tmp_path, limit=1.0)
    assert time.monotonic() - started < 30


def test_guard_returns_output_and_notes_longest(tmp_path, fake_tool):
    fake_tool("yosys", "echo mapped; echo warned >&2; exit 2")
    answer = guard.call("yosys", ["-p", "stat"], "comb.v", cwd=tmp_path)
    assert (answer.returncode, answer.stdout, answer.stderr) == (2, "mapped\n", "warned\n")
    assert guard.longest()["yosys"][0] >= answer.seconds


def test_longest_keeps_the_greater(monkeypatch):
    monkeypatch.setattr(guard, "_longest", {})
    guard._note("ngspice", 2.0, "b.sp")
    guard._note("ngspice", 1.0, "a.sp")
    assert guard.longest()["ngspice"] == (2.0, "b.sp")
    guard._note("ngspice", 3.0, "c.sp")
    assert guard.longest()["ngspice"] == (3.0, "c.sp")


def test_output_mode_follows_umask(tmp_path):
    path = files.write_text(tmp_path / "cells.lib", "library (x) { }\n")
    assert path.stat().st_mode & 0o777 == 0o666 & ~files._UMASK


@pytest.fixture
def short_guard(monkeypatch):
    """Every tool's hang guard at 1 s, as TONIQ_HANG_GUARD sets it for a run."""
    guard.configure({guard.GUARD_VARIABLE: "1"})
    yield
    guard.configure({})


def test_hung_version_query_is_unavailable(tmp_path, fake_tool, short_guard):
    fake_tool("ngspice", "sleep 120")
    started = time.monotonic()
    assert runs.ngspice_version().startswith("unavailable (ngspice gave no result")
    assert time.monotonic() - started < 30


def test_hung_version_query_is_asked_once(tmp_path, fake_tool, short_guard):
    """A hung ngspice -v costs one guard: the run record and every later deck take the kept answer."""
    fake_tool("ngspice", "sleep 120")
    started = time.monotonic()
    assert runs.ngspice_version().startswith("unavailable (ngspice gave no result")
    with pytest.raises(spice.SpiceError, match="gave no result within its hang guard of 1 s"):
        spice.simulator()
    assert runs.ngspice_version().startswith("unavailable (ngspice gave no result")
    assert time.monotonic() - started < 5


def test_version_line_past_banner(fake_tool):
    """ngspice -v opens with a line of stars; the record keeps the line that names the version."""
    fake_tool("ngspice", "printf '******\\n** ngspice-45 : Circuit level simulation program\\n** Compiled\\n'")
    assert runs.ngspice_version() == "ngspice-45 : Circuit level simulation program"


def test_version_of_installed_ngspice():
    assert runs.ngspice_version().startswith("ngspice-45 ")


def test_version_of_banner_alone(fake_tool):
    fake_tool("ngspice", "printf '******\\n**\\n'")
    assert runs.ngspice_version().startswith("unavailable (") and "printed no version" in runs.ngspice_version()


def test_version_asked_when_the_run_starts(tmp_path, fake_tool):
    fake_tool("ngspice", "printf 'ngspice-45 : Circuit level simulation program\\n'")
    run = runs.Run(tmp_path, {"name": "ci"}, ["toniq", "run"]).start()
    try:
        run.note_tools()
        record = json.loads(run.record.read_text())
    finally:
        run.release()
    assert record["status"] == "running"
    assert record["tools"]["ngspice"] == "ngspice-45 : Circuit level simulation program"


@pytest.mark.parametrize("usable", [{0, 1}, {0, 1, 2, 3, 4}])
def test_record_counts_usable_cores(tmp_path, monkeypatch, usable):
    """A CI job pinned to two cores of an eight-core machine records two."""
    monkeypatch.setattr(runs.os, "sched_getaffinity", lambda pid: usable)
    run = runs.Run(tmp_path, {"name": "ci"}, ["toniq", "run"])
    run.jobs = 3
    run.start()
    run.save(runs.PASSED)
    run.release()
    record = json.loads(run.record.read_text())
    assert (record["cores"], record["jobs"]) == (len(usable), 3)


def test_guard_escaped_child(tmp_path, fake_tool, monkeypatch):
    """A child in a session of its own keeps the pipes open after the tool has gone."""
    fake_tool("ngspice", "setsid sleep 20 &\nexit 0")
    monkeypatch.setattr(guard, "DRAIN", 1.0)
    started = time.monotonic()
    with pytest.raises(guard.HangError, match="hang guard of 1 s on escaped.sp"):
        guard.call("ngspice", ["-b", "escaped.sp"], "escaped.sp", cwd=tmp_path, limit=1.0)
    assert time.monotonic() - started < 10


def test_interrupt_kills_running_and_refuses_new(tmp_path, fake_tool):
    fake_tool("sta", "sleep 60")
    caught = []

    def timed():
        try:
            guard.call("sta", [], "chain.tcl", cwd=tmp_path)
        except guard.HangError as error:
            caught.append(str(error))
    worker = threading.Thread(target=timed)
    started = time.monotonic()
    worker.start()
    time.sleep(0.5)
    try:
        guard.interrupt()
        worker.join(30)
        with pytest.raises(guard.HangError, match="sta not started on chain.tcl: the run was interrupted"):
            guard.call("sta", [], "chain.tcl", cwd=tmp_path)
    finally:
        guard.resume()
    assert caught == ["sta was stopped on chain.tcl: the run was interrupted"]
    assert time.monotonic() - started < 10


# ----------------------------------------------------------------------------
# A failure stops the whole run
# ----------------------------------------------------------------------------

HANGING_NGSPICE = """case "$1" in -v) echo 'ngspice-45 : Circuit level simulation program'; exit 0 ;; esac
echo "$2" >> {calls}
sleep 120"""


def test_first_hang_stops_queued_decks(tmp_path, fake_tool, short_guard):
    """One slot and three decks: the first hangs, and the two queued behind it never start."""
    calls = tmp_path / "calls.txt"
    fake_tool("ngspice", HANGING_NGSPICE.format(calls=calls))
    workers = characterise.Workers(tmp_path / "work", 1)
    started = time.monotonic()
    with pytest.raises(spice.SpiceError) as caught:
        guard.each(lambda name: workers.run(f"* {name}\n.end\n", [], [], name), ["first", "second", "third"])
    assert time.monotonic() - started < 10
    ran = calls.read_text().split()
    assert len(ran) == 1
    assert str(caught.value) == f"ngspice gave no result within its hang guard of 1 s on {tmp_path}/work/w0/{ran[0]}"
    assert guard.first_failure() is caught.value


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_first_failure_in_time_is_raised(order):
    """The failure raised is the one that came first, wherever it stands in the list."""
    def work(name):
        if name == "slow":
            while not guard.stopped():
                time.sleep(0.01)
            raise guard.HangError("slow was stopped")
        time.sleep(0.2)
        raise ValueError("fast failed")
    with pytest.raises(ValueError, match="fast failed"):
        guard.each(work, order)
    assert str(guard.first_failure()) == "fast failed"


def test_each_keeps_order_of_results():
    assert guard.each(lambda value: value * 2, [3, 1, 2]) == [6, 2, 4]
    assert guard.each(lambda value: value, []) == []


def test_queued_items_dropped_after_failure():
    seen = []

    def work(value):
        seen.append(value)
        if value == 0:
            raise ValueError("first item failed")
        return value
    with pytest.raises(ValueError, match="first item failed"):
        guard.each(work, range(50), threads=1)
    assert seen == [0]


def test_stop_from_outside_is_no_failure(tmp_path, fake_tool):
    guard.interrupt()
    guard.fail(ValueError("after the stop"))
    assert guard.first_failure() is None
    with pytest.raises(spice.SpiceError, match="deck late not started: the run was stopped"):
        characterise.Workers(tmp_path / "work", 1).run("* late\n.end\n", [], [], "late")


@pytest.mark.parametrize("text", ["abc", "0", "-1", "nan", "inf", ""])
def test_guard_override_refused(text):
    with pytest.raises(guard.HangError, match=f"{guard.GUARD_VARIABLE}='{text}' is not a number of seconds above 0"):
        guard.configure({guard.GUARD_VARIABLE: text})


def test_guard_override_and_product_guards():
    guard.configure({guard.GUARD_VARIABLE: "2.5"})
    assert [guard.limit_of(tool) for tool in ("ngspice", "sta", "yosys")] == [2.5] * 3
    guard.configure({})
    assert [guard.limit_of(tool) for tool in ("ngspice", "sta", "yosys")] == [1800.0, 300.0, 300.0]


@pytest.mark.parametrize("written, wanted, taken", [(250, 250, True), (125, 250, False), (250, 125, False)])
def test_tables_of_other_settings_refused(tmp_path, written, wanted, taken):
    writer = runs.Run(tmp_path, {"name": "ci", "steps_per_window": written}, ["toniq"]).start()
    path = writer.write_json(tmp_path / "char" / "cell.json", {"cell": "inv"})
    writer.save(runs.PASSED)
    writer.release()
    reader = runs.Run(tmp_path, {"name": "ci", "steps_per_window": wanted}, ["toniq"]).start()
    if taken:
        assert reader.check(path, "run again", ("steps_per_window",)) == path
    else:
        with pytest.raises(StageError, match=f"with steps_per_window = {written}, not {wanted} as profile ci sets"):
            reader.check(path, "run again", ("steps_per_window",))
    assert reader.check(path, "run again") == path
