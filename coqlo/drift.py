"""Frequency drift at the trimmed code over temperature and supply (sign-off command bench)."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import MeasureError, drift, supply_span
from .ngspice import SimulationError, figure, figures, run

TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.62, 1.8, 1.98)
REFERENCE = (27, 1.8)
CODES = range(64)
# Two settled periods give the same frequency as four within 10 ppm. The fifth
# rising edge came at 52.6 us at the latest over the nine points of every corner.
OSC_PERIODS = 2
OSC_STOP_US = 60
WORKERS = 9
SECONDS = 2700

TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+\S+[ \t]*$")
VDD_LINE = re.compile(r"(?im)^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")
INCLUDE_LINE = re.compile(r"""(?i)^\s*\.(inc\w*|lib)\s+(?:"([^"]+)"|'([^']+)'|(\S+))""")
ROOT_WORD = re.compile(r"\$ROOT\b|\$\{ROOT\}")
SIM_ARGS_PATH = re.compile(r"""(sim_args\s*=\s*\[[^\]]*?")(/[^"]+)(")""", re.I)


class DeckError(ValueError):
    """A deck or a header that cannot be made into a run."""


def tag(number):
    """A name-safe spelling of a temperature or a supply: -40 is m40, 1.8 is 1v80."""
    if float(number).is_integer():
        return f"{int(number)}".replace("-", "m")
    return f"{number:.2f}".replace(".", "v").replace("-", "m")


def at_conditions(header, temperature, supply):
    """The header with its .temp and .param vdd lines set to the given values."""
    for pattern, line in ((TEMP_LINE, f".temp {temperature:g}"), (VDD_LINE, f".param vdd={supply:g}")):
        header, count = pattern.subn(lambda match: line, header)
        if count != 1:
            raise DeckError(f"the header holds {count} lines like '{line}', one is needed")
    return header


def _included(line, deck):
    """The include line with its file's absolute path, which must exist."""
    match = INCLUDE_LINE.match(line)
    if match[1].lower() == "lib":
        raise DeckError(f"{deck}: '{line.strip()}': the header brings the models, so a deck has no .lib")
    name = os.path.expandvars(next(part for part in match.groups()[1:] if part))
    path = Path(name) if os.path.isabs(name) else deck.parent / name
    if "/libs.tech/" in path.as_posix():
        raise DeckError(f"{deck}: '{line.strip()}': the header brings the models")
    if not path.is_file():
        raise DeckError(f"{deck}: '{line.strip()}': no file {path}")
    return f'.include "{path.resolve()}"'


def _linked(text, folder):
    """Point every absolute sim_args path at a link in the run folder.

    ngspice lowers the case of sim_args, so a path with capitals would reach Icarus
    as a file that does not exist, and the run can then hang.
    """
    count = 0

    def link(match):
        nonlocal count
        target = Path(match[2])
        if not target.is_file():
            raise DeckError(f"sim_args names {target}, which does not exist")
        place = folder / f"cosim{count}"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return SIM_ARGS_PATH.sub(link, text)


def compose(deck, header, netlist, root, overrides, folder, settings=None):
    """A run deck: the bench's title, the header, the cells, the bench and the overriding .param lines.

    Relative .include paths are made absolute from the bench's own folder, since the run
    happens elsewhere, and $ROOT becomes the project root. Settings replace the deck's
    own .csparam lines, each of which must be there once.
    """
    deck = Path(deck).resolve()
    title, _, body = deck.read_text(errors="replace").partition("\n")
    body = ROOT_WORD.sub(lambda match: str(root), body)
    for name, value in (settings or {}).items():
        body, found = re.subn(rf"(?m)^\.csparam {re.escape(name)}=\S+$", f".csparam {name}={value}", body)
        if found != 1:
            raise DeckError(f"{deck} has no single '.csparam {name}=' line")

    lines = []
    for line in body.split("\n"):
        if line.strip().lower() == ".end":
            break
        lines.append(_included(line, deck) if INCLUDE_LINE.match(line) else line)

    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *lines,
                      *(f".param {name}={value}" for name, value in overrides.items()), ".end"])
    return _linked(text, Path(folder)) + "\n"


def simulate(deck, header, netlist, root, folder, temperature, supply, overrides, settings=None):
    """Run one bench at one temperature and supply, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(at_conditions(header, temperature, supply))
    text = compose(deck, copy, netlist, root, {"vdd": f"{supply:g}", **overrides}, folder, settings)

    log = run(text, folder, SECONDS)

    used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not used:
        raise SimulationError(f"{folder}: the run did no analysis")
    if any(abs(value - temperature) > 0.01 for value in used):
        raise SimulationError(f"{folder}: the run was at {used} C, not {temperature} C")
    return log


def trimmed_code(log):
    code = figure(log, "code")
    if not code.is_integer() or int(code) not in CODES:
        raise SimulationError(f"the trim search gave code = {code}")
    done = figures(log).get("done")
    if done is not None and done != 1:
        raise SimulationError(f"the trim search ended with done = {done:g}")
    return int(code)


def measure_drift(environ, root):
    """(code, {(temperature, supply): kHz}, Drift, SupplySpan) for the cells and corner that the environment names."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set")
    runs = Path(environ["SIGNOFF_DIR"]).resolve()
    header = Path(environ["SIGNOFF_HEADER"]).read_text(errors="replace")
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    if not re.search(r"(?im)^\s*\.subckt\s", netlist.read_text(errors="replace")):
        raise DeckError(f"{netlist} holds no subcircuit")
    jobs = environ.get("COQLO_JOBS", str(WORKERS))
    if not jobs.isdigit() or int(jobs) < 1:
        raise DeckError(f"COQLO_JOBS = {jobs!r} is not a count of runs")
    trim_deck = root / environ.get("COQLO_TRIM_DECK", "benches/trim.sp")
    osc_deck = root / environ.get("COQLO_OSC_DECK", "benches/osc.sp")
    common = {"vref_err": 0}

    # Code at 27 C and 1.8 V; the search's run ends at DONE
    log = simulate(trim_deck, header, netlist, root, runs / "trim", *REFERENCE, common, {"code_only": 1})
    code = trimmed_code(log)

    # Every temperature and supply at that code
    def oscillate(point):
        temperature, supply = point
        folder = runs / f"osc_{tag(temperature)}_{tag(supply)}"
        log = simulate(osc_deck, header, netlist, root, folder, temperature, supply, common | {"code": code},
                       {"stop_us": OSC_STOP_US, "periods": OSC_PERIODS})
        return figure(log, "freq_khz")

    points = [(temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES]
    with ThreadPoolExecutor(int(jobs)) as pool:
        futures = [pool.submit(oscillate, point) for point in points]
    failures = [str(future.exception()) for future in futures if future.exception()]
    if failures:
        raise SimulationError("; ".join(failures))
    frequencies = {point: future.result() for point, future in zip(points, futures)}

    points = [(*point, value) for point, value in frequencies.items()]
    return code, frequencies, drift(points, REFERENCE), supply_span(points, REFERENCE[1])


def main():
    try:
        code, frequencies, result, span = measure_drift(os.environ, Path.cwd())
    except (DeckError, SimulationError, MeasureError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"max_pct = {result.highest:.4f}")
    print(f"min_pct = {result.lowest:.4f}")
    print(f"supply_span_pct = {span.percent:.4f}")
    print(f"supply_span_temp = {span.temperature:g}")
    for (temperature, supply), value in frequencies.items():
        print(f"f_{tag(temperature)}_{tag(supply)}_khz = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
