"""Period model of the oscillator, its sign-off bench and its sweep.

T = 2 (t1 + tau + tr), t1 = C (VREF06 + offset - restart) / I(code)
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .drift import DeckError, simulate, tag
from .ngspice import SimulationError, figure, figures

CODES = 64
CLOCK_HZ = 16e6
PERIODS = 4
TARGET_COUNT = 640
TRIM_LIMIT_PCT = 0.75
TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.62, 1.8, 1.98)
REFERENCE = (27, 1.8)
OFFSETS = {"m": -2.5, "0": 0.0, "p": 2.5}
CORNERS = ("tt", "ss", "ff")

# block runs
SPARSE_STEP = 8
NEIGHBOUR = 6
CURRENT_SEEDS = 30
DELAY_SEEDS = 8
WORKERS = 3
DRAWS = 1000
DRAW_SEED = 20261224
PARAMETERS = Path(__file__).with_name("params")

MC_SWITCH = re.compile(r"(?im)^[ \t]*\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*\S+[ \t]*$")
SEED_OPTION = re.compile(r"(?im)^([ \t]*\.option\b.*?\bseed[ \t]*=[ \t]*)\d+")


class ModelError(ValueError):
    """Parameters or arguments the model cannot use."""


@dataclass
class Terms:
    """The period's terms at one temperature and supply, as the block runs measured them."""

    temperature: float
    supply: float
    current_ua: dict      # reference offset -> {code: uA}
    cap_pf: float         # ramp capacitance, charged from the restart level to VREF06
    offset_mv: float      # comparator offset against a ramp
    delay_ns: float       # comparator and shaper delay at zero overdrive
    pulse_ns: float       # discharge pulse, the longer of the hold and the comparator's high time
    cmp_high_ns: float
    restart_mv: float


def current(terms, code, offset="0"):
    """I(code), interpolated linearly where the run measured only some codes."""
    table = terms.current_ua[offset]
    codes = sorted(table)
    return float(np.interp(code, codes, [table[c] for c in codes]))


def half_period_ns(terms, code, offset="0", current_scale=1.0, delay_shift_ns=0.0):
    vref06_mv = 600.0 * (1 + OFFSETS[offset] / 100)
    charge = terms.cap_pf * (vref06_mv + terms.offset_mv - terms.restart_mv) / (current(terms, code, offset) * current_scale)
    return charge + terms.delay_ns + delay_shift_ns + terms.pulse_ns


def frequency_khz(terms, code, offset="0", **mismatch):
    return 1e6 / (2 * half_period_ns(terms, code, offset, **mismatch))


def count(frequency, phase=None):
    """CLK_TRIM edges over four output periods; with a phase in [0, 1) the whole count the logic sees."""
    exact = PERIODS * CLOCK_HZ / (frequency * 1e3)
    return exact if phase is None else math.floor(exact + phase)


def trimmed_code(count_at):
    """The code the trim logic holds: bits 5 to 0 kept while slow, then the nearer of result and result + 1."""
    kept, low, high = 0, None, None
    for bit in range(5, -1, -1):
        trial = kept | 1 << bit
        counted = count_at(trial)
        if counted > TARGET_COUNT:
            kept, low = trial, counted
        else:
            high = counted
    if low is None:
        low = count_at(0)
    if high is not None and abs(high - TARGET_COUNT) < abs(low - TARGET_COUNT):
        return kept + 1
    return kept


def trim(terms, offset="0"):
    code = trimmed_code(lambda trial: count(frequency_khz(terms, trial, offset)))
    return code, frequency_khz(terms, code, offset)


def trim_yield(terms, sigma_current_pct, sigma_delay_ns, offset, draws=DRAWS, seed=DRAW_SEED):
    """Share of dies trimmed within 0.75% of 100 kHz, and the trimmed errors, over seeded mismatch draws."""
    generator = np.random.default_rng(seed)
    errors = []
    for _ in range(draws):
        scale = 1 + generator.normal(0, sigma_current_pct / 100)
        shift = generator.normal(0, sigma_delay_ns)
        phases = generator.random(7)
        mismatch = {"current_scale": scale, "delay_shift_ns": shift}
        trials = iter(phases)
        code = trimmed_code(lambda trial: count(frequency_khz(terms, trial, offset, **mismatch), next(trials)))
        errors.append(frequency_khz(terms, code, offset, **mismatch) - 100.0)
    errors = np.array(errors)
    return float(np.mean(np.abs(errors) <= TRIM_LIMIT_PCT)), errors


# Block runs

def _csparams(deck, settings, folder):
    """A copy of the deck in folder with its .csparam settings replaced and its includes made absolute."""
    deck = Path(deck).resolve()
    text = deck.read_text()
    for name, value in settings.items():
        text, found = re.subn(rf"(?m)^\.csparam {name}=\S+$", f".csparam {name}={value}", text)
        if found != 1:
            raise DeckError(f"{deck} has no single '.csparam {name}=' line")
    text = re.sub(r"(?m)^\.include (?![/$])(\S+)$", lambda match: f".include {(deck.parent / match[1]).resolve()}", text)
    copy = Path(folder) / deck.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return copy


def with_mismatch(header, seed):
    header, switched = MC_SWITCH.subn(".param MC_MM_SWITCH=1", header)
    header, seeded = SEED_OPTION.subn(lambda match: f"{match[1]}{seed}", header)
    if switched != 1 or seeded != 1:
        raise DeckError("the header has no single MC_MM_SWITCH parameter and seed option to set")
    return header


def _commit(root):
    """The commit the runs are made from, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with changes" if state.stdout.strip() else "")


class Bench:
    """The corner's header and cells, and the block runs made with them."""

    def __init__(self, environ, root):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
        if missing:
            raise DeckError(f"{', '.join(missing)} not set")
        self.root = root
        self.runs = Path(environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(environ["SIGNOFF_HEADER"]).read_text(errors="replace")
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.corner = environ.get("SIGNOFF_CORNER", "unnamed")
        cells = self.netlist.read_text(errors="replace")
        if not re.search(r"(?im)^\s*\.subckt\s", cells):
            raise DeckError(f"{self.netlist} holds no subcircuit")
        self.extracted = sorted(set(re.findall(r"(?m)^\* (\S+), extracted by Magic$", cells)))
        self.igen = root / "benches/model_igen.sp"
        self.core = root / "benches/model_core.sp"
        self.commit = _commit(root)

    def _run(self, deck, name, point, overrides, header=None):
        return simulate(deck, header or self.header, self.netlist, self.root, self.runs / name, *point, overrides)

    def currents(self, point, name, settings=None, header=None):
        deck = self.igen if not settings else _csparams(self.igen, settings, self.runs / f"{name}_deck")
        log = self._run(deck, name, point, {"vref_err": 0, "code": 0}, header)
        table = {}
        for key, value in figures(log).items():
            match = re.fullmatch(r"i_([m0p])_(\d+)", key)
            if match:
                table.setdefault(match[1], {})[int(match[2])] = value
        if not table:
            raise SimulationError(f"{self.runs / name}: no currents printed")
        return table

    def core_run(self, point, name, code, header=None, stop_us=None):
        deck = self.core if stop_us is None else _csparams(self.core, {"stop_us": f"{stop_us:.1f}"}, self.runs / f"{name}_deck")
        log = self._run(deck, name, point, {"vref_err": 0, "code": code}, header)
        return {key: figure(log, key) for key in
                ("cycle_ns", "charge_ns", "delay_ns", "pulse_ns", "cmp_high_ns", "restart_mv", "vref06_mv")}


def capacitance_pf(run, current_ua):
    return current_ua * run["charge_ns"] / (run["vref06_mv"] - run["restart_mv"])


def fitted_terms(point, currents, runs):
    """Terms from two core runs at codes either side of the trimmed one.

    The delay from the ramp's crossing of VREF06 to the pulse is d0 + offset C / I,
    so two currents give the comparator's offset and its delay at zero overdrive.
    """
    (code_a, run_a), (code_b, run_b) = runs
    i_a, i_b = currents["0"][code_a], currents["0"][code_b]
    cap = (capacitance_pf(run_a, i_a) + capacitance_pf(run_b, i_b)) / 2
    inverse_a, inverse_b = cap / i_a, cap / i_b
    offset = (run_a["delay_ns"] - run_b["delay_ns"]) / (inverse_a - inverse_b)
    delay = run_a["delay_ns"] - offset * inverse_a
    return Terms(point[0], point[1], currents, cap, offset, delay,
                 (run_a["pulse_ns"] + run_b["pulse_ns"]) / 2, max(run_a["cmp_high_ns"], run_b["cmp_high_ns"]),
                 (run_a["restart_mv"] + run_b["restart_mv"]) / 2)


def point_terms(point, currents, run, centre, code):
    """Terms at another temperature or supply from one core run at the trimmed code; the offset is the centre's."""
    i = currents["0"][code]
    cap = capacitance_pf(run, i)
    delay = run["delay_ns"] - centre.offset_mv * cap / i
    return Terms(point[0], point[1], currents, cap, centre.offset_mv, delay, run["pulse_ns"], run["cmp_high_ns"],
                 run["restart_mv"])


def filled(full, sparse):
    """Every code of a sparse current table, from the full one times the ratio of the two between its codes."""
    codes = sorted(sparse)
    ratios = [sparse[code] / full[code] for code in codes]
    return {code: value * float(np.interp(code, codes, ratios)) for code, value in full.items()}


def stop_us(terms, code):
    """Run time for three ramps after enable, with most of a fourth to spare, and at most the deck's own."""
    return min(28.0, 2 + 3.8 * half_period_ns(terms, code) / 1e3)


def merged(*tables):
    result = {}
    for table in tables:
        for offset, values in table.items():
            result.setdefault(offset, {}).update(values)
    return result


def measure(bench):
    """Every block run of one corner, the model's trimmed code and the transistors' frequency there."""
    with ThreadPoolExecutor(WORKERS) as pool:
        # centre: every code in two halves, the reference offsets at every eighth code, a first core run
        halves = [pool.submit(bench.currents, REFERENCE, f"igen_27_1v80_{first}",
                              {"code_first": first, "code_step": 2, "end_offsets": 0}) for first in (0, 1)]
        ends = pool.submit(bench.currents, REFERENCE, "igen_27_1v80_ends", {"code_step": SPARSE_STEP, "zero_offset": 0})
        first = pool.submit(bench.core_run, REFERENCE, "core_32", 32)
        currents = merged(*(future.result() for future in halves), ends.result())
        for offset in ("m", "p"):
            currents[offset] = filled(currents["0"], currents[offset])
        first = first.result()

        # core runs either side of the code that the first run points at
        rough = Terms(*REFERENCE, currents, capacitance_pf(first, currents["0"][32]), 0.0, first["delay_ns"],
                      first["pulse_ns"], first["cmp_high_ns"], first["restart_mv"])
        guess, _ = trim(rough)
        low = min(max(guess - NEIGHBOUR, 0), CODES - 1 - 2 * NEIGHBOUR)
        pair = (low, low + 2 * NEIGHBOUR)
        stop = stop_us(rough, low)
        runs = [pool.submit(bench.core_run, REFERENCE, f"core_{code}", code, None, stop) for code in pair]
        centre = fitted_terms(REFERENCE, currents, [(code, run.result()) for code, run in zip(pair, runs)])
        code, model_khz = trim(centre)

        # the whole macro at the model's code, the other temperatures and supplies, and mismatch
        stop = stop_us(centre, code)
        points = [(t, v) for t in TEMPERATURES for v in SUPPLIES]
        sparse = {"code_step": SPARSE_STEP, "end_offsets": 0}
        point_currents = {point: pool.submit(bench.currents, point, f"igen_{tag(point[0])}_{tag(point[1])}", sparse)
                          for point in points if point != REFERENCE}
        point_runs = {point: pool.submit(bench.core_run, point, f"core_{tag(point[0])}_{tag(point[1])}", code, None, stop)
                      for point in points}
        single = {"code_first": code, "code_step": CODES, "end_offsets": 0}
        seeded_currents = [pool.submit(bench.currents, REFERENCE, f"igen_seed{seed}", single,
                                       with_mismatch(bench.header, seed)) for seed in range(1, CURRENT_SEEDS + 1)]
        seeded_runs = [pool.submit(bench.core_run, REFERENCE, f"core_seed{seed}", code,
                                   with_mismatch(bench.header, seed), stop) for seed in range(1, DELAY_SEEDS + 1)]
        transistor_khz = 1e6 / (2 * point_runs[REFERENCE].result()["cycle_ns"])

        grid = {REFERENCE: centre}
        for point in points:
            if point == REFERENCE:
                continue
            scaled = {"0": filled(currents["0"], point_currents[point].result()["0"])}
            grid[point] = point_terms(point, scaled, point_runs[point].result(), centre, code)
        sampled_currents = np.array([future.result()["0"][code] for future in seeded_currents])
        sampled_delays = np.array([future.result()["delay_ns"] for future in seeded_runs])

    return {
        "generated_by": "python3 -m coqlo.model, the model bench of signoff/coqlo.toml; make model-params copies it into coqlo/params",
        "corner": bench.corner,
        "netlist": os.path.relpath(bench.netlist, bench.root),
        "extracted": bench.extracted,
        "commit": bench.commit,
        "code": code,
        "model_khz": model_khz,
        "transistor_khz": transistor_khz,
        "sigma_current_pct": float(100 * np.std(sampled_currents, ddof=1) / np.mean(sampled_currents)),
        "sigma_delay_ns": float(np.std(sampled_delays, ddof=1)),
        "terms": [asdict(terms) for terms in grid.values()],
    }


def load_terms(record):
    grid = {}
    for entry in record["terms"]:
        entry = dict(entry)
        entry["current_ua"] = {offset: {int(code): float(value) for code, value in table.items()}
                               for offset, table in entry["current_ua"].items()}
        terms = Terms(**entry)
        grid[(terms.temperature, terms.supply)] = terms
    if REFERENCE not in grid:
        raise ModelError("the parameters hold no terms at 27 C and 1.8 V")
    return grid


def bench_main():
    try:
        record = measure(Bench(os.environ, Path.cwd()))
    except (DeckError, SimulationError, ModelError, OSError, KeyError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    runs = Path(os.environ["SIGNOFF_DIR"])
    (runs / "params.json").write_text(json.dumps(record, indent=1) + "\n")
    centre = load_terms(record)[REFERENCE]
    rate, _ = trim_yield(centre, record["sigma_current_pct"], record["sigma_delay_ns"], "0")
    print(f"code = {record['code']}")
    print(f"model_khz = {record['model_khz']:.4f}")
    print(f"transistor_khz = {record['transistor_khz']:.4f}")
    print(f"err_pct = {100 * (record['model_khz'] / record['transistor_khz'] - 1):.4f}")
    print(f"i_ua = {current(centre, 32):.5f}")
    print(f"cap_pf = {centre.cap_pf:.4f}")
    print(f"offset_mv = {centre.offset_mv:.3f}")
    print(f"delay_ns = {centre.delay_ns:.2f}")
    print(f"pulse_ns = {centre.pulse_ns:.2f}")
    print(f"hold_margin_ns = {centre.pulse_ns - centre.cmp_high_ns:.2f}")
    print(f"sigma_current_pct = {record['sigma_current_pct']:.4f}")
    print(f"sigma_delay_ns = {record['sigma_delay_ns']:.3f}")
    print(f"yield_pct = {100 * rate:.2f}")
    return 0


# Sweep and table from the committed parameters

def span(text, name, lowest, highest):
    match = re.fullmatch(r"\s*(-?\d+)\s*:\s*(-?\d+)\s*", text or "")
    if not match:
        raise ModelError(f"{name} '{text}' is not a range FIRST:LAST of whole numbers")
    first, last = int(match[1]), int(match[2])
    if not lowest <= first <= last <= highest:
        raise ModelError(f"{name} {first}:{last} is outside {lowest}:{highest} or runs backwards")
    return first, last


def read_parameters(folder, corners=CORNERS):
    found = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        try:
            record = json.loads(path.read_text())
            grid = load_terms(record)
            sigmas = float(record["sigma_current_pct"]), float(record["sigma_delay_ns"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        if not all(math.isfinite(value) for value in sigmas):
            raise ModelError(f"{path}: a sigma is not a number")
        found[corner] = record, grid
    return found


def terms_at(grid, temperature, supply):
    """Terms at any temperature: each term quadratic through -40, 27 and 105 C at the supply given."""
    rows = [grid[(t, supply)] for t in TEMPERATURES]
    def fit(values):
        return float(np.polyval(np.polyfit(TEMPERATURES, values, 2), temperature))
    centre = grid[REFERENCE]
    table = {"0": {code: fit([current(row, code) for row in rows]) for code in range(CODES)}}
    return Terms(temperature, supply, table, fit([row.cap_pf for row in rows]), centre.offset_mv,
                 fit([row.delay_ns for row in rows]), fit([row.pulse_ns for row in rows]),
                 fit([row.cmp_high_ns for row in rows]), fit([row.restart_mv for row in rows]))


def sweep(arguments):
    codes = span(arguments.codes, "--codes", 0, CODES - 1)
    temperatures = span(arguments.temp, "--temp", TEMPERATURES[0], TEMPERATURES[-1])
    found = read_parameters(arguments.parameters)
    lines = []
    for corner, (record, grid) in found.items():
        cells = ", ".join(record["extracted"]) or "none"
        lines.append(f"{corner}: parameters from the model bench at corner {record['corner']}, "
                     f"netlist {record['netlist']} (extracted: {cells}; the other cells schematic)")

    lines += ["", "Frequency per code at 27 C and 1.8 V (kHz)", "code " + " ".join(f"{c:>9}" for c in found)]
    for code in range(codes[0], codes[1] + 1):
        lines.append(f"{code:4d} " + " ".join(f"{frequency_khz(grid[REFERENCE], code):9.3f}" for _, grid in found.values()))

    steps = range(temperatures[0], temperatures[1] + 1, 5)
    lines += ["", "Drift at the trimmed code against 27 C and 1.8 V (%)"]
    for corner, (record, grid) in found.items():
        code, trimmed = trim(grid[REFERENCE])
        lines.append(f"{corner}: code {code}, {trimmed:.3f} kHz at 27 C and 1.8 V")
        lines.append("temp " + " ".join(f"{v:>8.2f} V" for v in SUPPLIES))
        for temperature in list(steps) + ([temperatures[1]] if temperatures[1] not in steps else []):
            values = [100 * (frequency_khz(terms_at(grid, temperature, supply), code) / trimmed - 1) for supply in SUPPLIES]
            lines.append(f"{temperature:4d} " + " ".join(f"{value:+10.3f}" for value in values))

    lines += ["", f"Trim yield over {DRAWS} draws of current and delay mismatch (within {TRIM_LIMIT_PCT}% after trim)"]
    lines.append("corner offset  sigma_I%  sigma_d_ns  yield%  worst_err%")
    for corner, (record, grid) in found.items():
        for offset in ("m", "p"):
            rate, errors = trim_yield(grid[REFERENCE], record["sigma_current_pct"], record["sigma_delay_ns"], offset)
            lines.append(f"{corner:6} {OFFSETS[offset]:+6.1f}  {record['sigma_current_pct']:8.3f}  "
                         f"{record['sigma_delay_ns']:10.3f}  {100 * rate:6.2f}  {np.max(np.abs(errors)):10.3f}")
    print("\n".join(lines))


def table(arguments):
    """Period per code at tt, 27 C and 1.8 V for each reference offset, in ps, for the logic's testbench."""
    (record, grid), = read_parameters(arguments.parameters, ("tt",)).values()
    rows = []
    for code in range(CODES):
        periods = [round(2e3 * half_period_ns(grid[REFERENCE], code, offset)) for offset in ("m", "0", "p")]
        rows.append(f"{code} " + " ".join(str(value) for value in periods))
    Path(arguments.output).write_text("\n".join(rows) + "\n")


class Parser(argparse.ArgumentParser):
    """Argument errors end as one line, like every other error of the model."""

    def error(self, message):
        raise ModelError(message)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        return bench_main()

    parser = Parser(prog="python -m coqlo.model")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_parser = commands.add_parser("sweep", help="frequency per code, drift and trim yield")
    sweep_parser.add_argument("--codes", default="0:63")
    sweep_parser.add_argument("--temp", default="-40:105")
    sweep_parser.add_argument("--parameters", default=str(PARAMETERS))
    table_parser = commands.add_parser("table", help="period per code for the logic's testbench")
    table_parser.add_argument("output")
    table_parser.add_argument("--parameters", default=str(PARAMETERS))
    # a range that starts below zero would read as an option
    for index, word in enumerate(argv[:-1]):
        if word in ("--codes", "--temp"):
            argv[index:index + 2] = [f"{word}={argv[index + 1]}", None]
    argv = [word for word in argv if word is not None]
    try:
        arguments = parser.parse_args(argv)
        (sweep if arguments.command == "sweep" else table)(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
