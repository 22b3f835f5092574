"""ngspice runs for the command benches, which simulate plain decks from benches/
with the models and cells that signoff hands them."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["mustra_bias", "mustra_vstart", "mustra_core", "mustra_buffer", "mustra_comparator", "mustra_drive"]


class MeasurementError(Exception):
    pass


def run(command, environment, what, cwd=None):
    result = subprocess.run(command, env=environment, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise MeasurementError(f"{what} failed with exit code {result.returncode}")
    return result


def deck_text(template, includes, parameters=None):
    """A bench deck with the given files included after its title line.

    The deck in benches/ is plain ngspice and includes none of the files that
    only exist in a run folder: models, extracted cells, generated netlists.
    """
    template = Path(template)
    if not template.is_file():
        raise MeasurementError(f"{template}: no such deck")
    lines = template.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{template}: no title line")
    added = [f".include {Path(path).resolve()}" for path in includes]
    for name, value in (parameters or {}).items():
        added.append(f".param {name}={value}")
    return "\n".join([lines[0]] + added + lines[1:]) + "\n"


def simulate(work, name, deck):
    """Runs one deck in the folder work and returns its CPU seconds."""
    work = Path(work)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    (work / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], os.environ, f"ngspice {name}", cwd=work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (work / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError(f"ngspice {name}: " + "; ".join(errors[:3]))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_columns(path, names):
    # ngspice wrdata with wr_singlescale and wr_vecnames
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    header = [name.lower() for name in lines[0]]
    wanted = [header[0]] + [name.lower() for name in names]
    if header[0] not in ("time", "frequency", "v-sweep", "i-sweep") or header != wanted:
        raise MeasurementError(f"{path}: columns {header}, expected a scale and {names}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise MeasurementError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if header[0] == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    scale = "time" if header[0] == "time" else header[0]
    return {name: data[:, index] for index, name in enumerate([scale] + list(names))}


def top_netlist(work, netlist_path):
    """The whole circuit for a run folder, the channel and the top level in one file, with the
    path of the logic's compiled RTL filled in."""
    channel = ROOT / "cells/mustra_channel.spice"
    top = ROOT / "cells/mustra_top.spice"
    if not channel.is_file():
        raise MeasurementError(f"{channel} is missing")
    logic = ROOT / "build/rtl/mustra_ctrl_cosim.vvp"
    if not logic.is_file():
        raise MeasurementError(f"{logic} is missing (make rtl)")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist_path).read_text(),
                             re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    if missing:
        raise MeasurementError("the bench's cell list lacks " + ", ".join(missing))
    path = Path(work) / "mustra_top.spice"
    path.write_text(channel.read_text() + top.read_text().replace("$ROOT", str(ROOT)))
    return path
