"""Batch ngspice runs, their logs and their data files."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")

# ngspice writes a failed measure as a plain message and goes on, so these are
# looked for separately from the error lines.
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*\bfailed!|(\w+)\s*=\s*failed\s*$)", re.I)
ERROR_LINE = re.compile(
    r"^\s*(?:error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|undefined parameter|cannot compute substitute|could not find include file|unknown subckt|no simulations run"
    r"|no such command|unable to open|too (?:few|many) parameters for subcircuit|message: .*(?:failed to|cannot open|mismatched)",
    re.I)


class SimulationError(RuntimeError):
    """An ngspice run whose results cannot be used."""


def single_thread(deck):
    """The deck with 'set num_threads=1' in its .control section, which is added where there is none."""
    lines = deck.rstrip("\n").split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if starts:
        lines.insert(starts[0] + 1, "set num_threads=1")
    else:
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
        place = ends[-1] if ends else len(lines)
        lines[place:place] = [".control", "set num_threads=1", ".endc"]
    return "\n".join(lines) + "\n"


def run(deck, folder, seconds, program="ngspice"):
    """Run the deck's text in batch mode in folder, which holds no other run, and return the log.

    Any error line, a non-zero exit, a failed measure or running past seconds raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / "deck.sp", folder / "run.log"
    if path.exists() or log.exists():
        raise SimulationError(f"{folder} already holds a run")
    path.write_text(single_thread(deck))

    # stdout and stderr are read apart, so that a message cannot land inside a printed number.
    try:
        done = subprocess.run([program, "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired as error:
        log.write_text(_text(error.stdout) + _text(error.stderr))
        raise SimulationError(f"ngspice ran over {seconds:g} s in {folder}") from None
    except OSError as error:
        raise SimulationError(f"cannot start {program}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)

    check(text, done.returncode, f"ngspice in {folder}")
    return text


def _text(output):
    if isinstance(output, bytes):
        return output.decode(errors="replace")
    return output or ""


def check(text, returncode=0, where="ngspice"):
    if errors := error_lines(text):
        raise SimulationError(f"{where}: {errors[0]}")
    if returncode != 0:
        raise SimulationError(f"{where} exited with {returncode}")
    if failed := failed_measures(text):
        raise SimulationError(f"{where}: the measure {', '.join(failed)} found no event")


def error_lines(text):
    return [line.strip() for line in text.split("\n") if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]


def failed_measures(text):
    names = [next(name for name in match.groups() if name).lower()
             for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names))


def figures(text):
    """{name: value} of the log's 'name = number' lines, names in lower case. A name printed twice keeps its last value."""
    found = {}
    for match in filter(None, map(FIGURE.match, text.split("\n"))):
        found[match[1].lower()] = float(match[2])
    return found


def figure(text, name):
    """One figure of the log, which must be there and finite."""
    value = figures(text).get(name.lower())
    if value is None:
        raise SimulationError(f"the log prints no '{name} = number' line")
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {value}")
    return value


def read_wrdata(path):
    """(time, columns) of a file from ngspice's wrdata, one column per vector.

    Both layouts are read: a scale column before every vector (the default) and one
    scale column alone (wr_singlescale), with or without the names line of wr_vecnames.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")

    names = None
    if not re.fullmatch(NUMBER, lines[0][0]):
        names, lines = lines[0], lines[1:]
    try:
        rows = [[float(word) for word in line] for line in lines]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not rows:
        raise SimulationError(f"{path} holds no samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or (names is not None and widths != {len(names)}):
        raise SimulationError(f"{path} has rows of {sorted(widths)} columns")
    data = np.array(rows)
    if data.shape[1] < 2:
        raise SimulationError(f"{path} holds no vector")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds NaN or infinity")

    width = data.shape[1]
    if names is not None:
        paired = width % 2 == 0 and all(name == names[0] for name in names[0::2])
    else:
        paired = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, index]) for index in range(2, width, 2))
    return data[:, 0], data[:, 1::2] if paired else data[:, 1:]
