# ----------------------------------------------------------------------------
# histograms.py : delay histograms of the Monte Carlo samples
# ----------------------------------------------------------------------------

import io
import os
import re
import threading
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from toniq import statistics  # noqa: E402
from toniq.files import OutputError  # noqa: E402
from toniq.kit import shown  # noqa: E402
from toniq.mcreport import in_ns  # noqa: E402

NS     = 1e-9
DPI    = 100
SIZE   = (7.0, 4.5)                # inches
UNSAFE = re.compile(r"[^A-Za-z0-9_]")


def file_name(cell, edge):
    state = f"_when_{edge.when}" if edge.when else ""
    return UNSAFE.sub("_", f"{cell}_{edge.related}_{edge.output}{state}_{edge.edge}") + ".png"


def _write_bytes(path, data):
    """Write beside the target and rename, so no reader ever sees half a picture."""
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        with open(temporary, "wb") as stream:
            stream.write(data)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise OutputError(f"could not write {shown(path)}: {error.strerror or error}") from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def _picture(values, summary, title):
    figure, axes = plt.subplots(figsize=SIZE)
    try:
        axes.hist(values / NS, bins="auto", color="0.7", edgecolor="0.3")
        for value, name, style in ((summary.median, "median", "-"), (summary.p01, "1st percentile", "--"),
                                   (summary.p99, "99th percentile", ":")):
            axes.axvline(value / NS, color="black", linestyle=style, label=f"{name} {in_ns(value)} ns")
        axes.set_xlabel("Delay (ns)")
        axes.set_ylabel("Samples")
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=8)
        figure.tight_layout()
        stream = io.BytesIO()
        figure.savefig(stream, format="png", dpi=DPI, metadata={"Software": None})
        return stream.getvalue()
    finally:
        plt.close(figure)


def draw(samples, folder, run):
    """One delay histogram of every arc edge of a cell at its middle point; returns the paths written.

    Pyplot keeps global state, so draw must be called from one thread at a time.
    """
    plan = samples.plan
    folder = Path(folder)
    names = [file_name(plan.cell, edge) for edge in plan.edges]
    if len(set(names)) != len(names):
        raise OutputError(f"{plan.cell} at {plan.corner}: two arc edges give the same histogram name after "
                          "characters other than letters, digits and _ are replaced")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"could not make {shown(folder)}: {error.strerror or error}") from None

    written = []
    for edge, name in zip(plan.edges, names):
        column = edge.column(edge.middle, "delay")
        values = samples.figures(edge, edge.middle, "delay")
        summary = statistics.summarise(values, what=f"{plan.kit} at {plan.corner}, {plan.cell}, column {column}")
        state = f", when {edge.when}" if edge.when else ""
        title = (f"{plan.kit} at {plan.corner}, {plan.cell}\n{edge.name}{state} at {edge.middle}, "
                 f"{plan.samples} samples, run {run}")
        path = folder / name
        _write_bytes(path, _picture(values, summary, title))
        written.append(path)
    return written
