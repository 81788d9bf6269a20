"""Period model of the oscillator, its sign-off bench and its sweep.

T = 2 (t1 + tau + tr), t1 = C (VREF06 + offset(I) - restart) / I(code), offset(I) = offset0 + k C / I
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
YIELD_MIN_PCT = 99.7
TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.62, 1.8, 1.98)
REFERENCE = (27, 1.8)
VREF06_MV = 600.0
OFFSETS = {"m": -2.5, "0": 0.0, "p": 2.5}
CORNERS = ("tt", "ss", "ff")

# block and core runs
FIT_CODES = (2, 32, 61)
SPARSE_STEP = 9
SEEDS = 30
WORKERS = 3
# enable at 1 us and the bias's start, before the first ramp of a core run
STARTUP_US = 9.0
# The core run's cycle that ends at this discharge pulse is compared with the
# model. The comparator's input filter settles for about five cycles after enable.
CORE_CYCLE = 7

# osc runs at points no term was fitted on
UNFITTED_STEP = 8
UNFITTED_TEMPERATURES = (-40, 105)
EDGE_MARGIN_US = 0.5
# two settled periods give the same frequency as four within 10 ppm
OSC_PERIODS = 2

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
    offset_mv: float      # comparator offset against a ramp, offset0
    delay_ns: float       # d0, comparator and shaper delay on a step, and the ramp's lag after a pulse
    pulse_ns: float       # discharge pulse, the longer of the hold and the comparator's high time
    cmp_high_ns: float
    restart_mv: float
    offset_ramp_mv: float = 0.0   # k, offset added per ns/mV of C / I: slower ramps trip later


@dataclass
class Mismatch:
    """Sigmas over seeds: the current at one code, each step of the string, and the delay."""

    current_pct: float
    step_pct: float
    delay_ns: float
    code: int             # where the current's sigma was taken


def current(terms, code, offset="0"):
    """I(code), interpolated linearly where the run measured only some codes."""
    table = terms.current_ua[offset]
    codes = sorted(table)
    return float(np.interp(code, codes, [table[c] for c in codes]))


def ramp_offset_mv(terms, per_mv):
    """offset(I) on a ramp that takes per_mv ns for each mV."""
    return terms.offset_mv + terms.offset_ramp_mv * per_mv


def half_period_ns(terms, code, offset="0", scale=1.0, shift_ns=0.0):
    vref06_mv = VREF06_MV * (1 + OFFSETS[offset] / 100)
    per_mv = terms.cap_pf / (scale * current(terms, code, offset))
    t1 = per_mv * (vref06_mv + ramp_offset_mv(terms, per_mv) - terms.restart_mv)
    return t1 + terms.delay_ns + shift_ns + terms.pulse_ns


def frequency_khz(terms, code, offset="0", scale=1.0, shift_ns=0.0):
    return 1e6 / (2 * half_period_ns(terms, code, offset, scale, shift_ns))


def first_pulse_ns(terms, code):
    """From the ramp's release at zero to its first pulse."""
    per_mv = terms.cap_pf / current(terms, code)
    return per_mv * (VREF06_MV + ramp_offset_mv(terms, per_mv)) + terms.delay_ns


def edge_ns(terms, code, start, edge):
    """Time of CLK_OUT's rising edge number edge, which comes with every second pulse.

    start is the time of the first pulse after enable in a core run and the code it
    ran at. What comes before the first ramp is taken as a fixed charge, so it
    scales as 1 / I. At low codes that places the edges up to 2 us late (ss), on the
    safe side of the osc deck's window.
    """
    first_ns, measured = start
    startup_ns = (first_ns - first_pulse_ns(terms, measured)) * current(terms, measured) / current(terms, code)
    return startup_ns + first_pulse_ns(terms, code) + (edge - 1) * 2 * half_period_ns(terms, code)


def lowest_code(terms, start, window_us, edge):
    """The lowest code whose edge comes EDGE_MARGIN_US before the end of the window."""
    for code in range(CODES):
        if edge_ns(terms, code, start, edge) <= 1e3 * (window_us - EDGE_MARGIN_US):
            return code
    raise ModelError(f"no code gives rising edge {edge} of CLK_OUT within {window_us:g} us")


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


def die(generator, mismatch):
    """One die's current scale at every code and its delay shift.

    The scale at the code the sigma was taken at is drawn whole; away from it the
    string's step errors add up code by code, as the segments do.
    """
    scale = 1 + generator.normal(0, mismatch.current_pct / 100)
    shift = generator.normal(0, mismatch.delay_ns)
    walk = np.concatenate(([0.0], np.cumsum(generator.normal(0, mismatch.step_pct / 100, CODES - 1))))
    return scale * np.exp(walk - walk[mismatch.code]), shift


def trim_yield(terms, mismatch, offset, draws=DRAWS, seed=DRAW_SEED):
    """Share of dies trimmed within 0.75% of 100 kHz, and the trimmed errors, over seeded mismatch draws."""
    generator = np.random.default_rng(seed)
    errors = []
    for _ in range(draws):
        scales, shift = die(generator, mismatch)
        phases = iter(generator.random(7))

        def khz(code):
            return frequency_khz(terms, code, offset, scales[code], shift)

        code = trimmed_code(lambda trial: count(khz(trial), next(phases)))
        errors.append(khz(code) - 100.0)
    errors = np.array(errors)
    return float(np.mean(np.abs(errors) <= TRIM_LIMIT_PCT)), errors


def largest_difference_pct(pairs):
    """Largest |model / transistors - 1| in percent over (model, transistors) pairs."""
    if not pairs:
        raise ModelError("no points to compare")
    return max(abs(100 * (model / transistors - 1)) for model, transistors in pairs)


# Block runs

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


def osc_window(deck, periods):
    """The osc deck's own run time in us, and the last rising edge of CLK_OUT that a run of some periods measures."""
    text = Path(deck).read_text(errors="replace")
    stop = re.findall(r"(?m)^\.csparam stop_us=(\d+(?:\.\d*)?)\s*$", text)
    first = re.findall(r"(?m)^let last = (\d+) \+ periods\s*$", text)
    if len(stop) != 1 or len(first) != 1 or not re.search(r"(?m)^\.csparam periods=\d+\s*$", text):
        raise DeckError(f"{deck} has no single '.csparam stop_us=' or '.csparam periods=' line, "
                        "or no single 'let last = N + periods' line")
    return float(stop[0]), int(first[0]) + periods


def current_table(log):
    """{offset: {code: uA}} of a current run's log; offset 0 must hold both end codes."""
    table = {}
    for key, value in figures(log).items():
        if match := re.fullmatch(r"i_([m0p])_(\d+)", key):
            table.setdefault(match[1], {})[int(match[2])] = value
    if not {0, CODES - 1} <= set(table.get("0", {})):
        raise SimulationError("the current run printed no currents at codes 0 and 63 at offset 0")
    if any(value <= 0 or not 0 <= code < CODES for row in table.values() for code, value in row.items()):
        raise SimulationError("the current run printed a code outside 0 to 63 or a current that is not positive")
    return table


def ramp_figures(log):
    """{first|second|third: {name: value}} of a ramp run's log; a ramp after a pulse also gives its charge."""
    ramps = {}
    for key, value in figures(log).items():
        if match := re.fullmatch(r"(first|second|third)_(\w+)", key):
            ramps.setdefault(match[1], {})[match[2]] = value
    needed = {"code", "current_ua", "delay_ns", "pulse_ns", "cmp_high_ns", "vref06_mv"}
    charged = {"charge_ns", "restart_mv"}
    for which, values in ramps.items():
        if missing := (needed | (charged if charged & set(values) else set())) - set(values):
            raise SimulationError(f"the ramp run printed no {', '.join(sorted(missing))} for its {which} ramp")
        values["code"] = int(values["code"])
    return ramps


def filled(full, sparse):
    """Every code of a sparse current table, from the full one times the ratio of the two between its codes."""
    codes = sorted(sparse)
    ratios = [sparse[code] / full[code] for code in codes]
    return {code: value * float(np.interp(code, codes, ratios)) for code, value in full.items()}


class Bench:
    """The corner's header and cells, and the runs made with them."""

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
        self.current_deck = root / "benches/model_igen.sp"
        self.ramp_deck = root / "benches/model_ramp.sp"
        self.core_deck = root / "benches/model_core.sp"
        self.osc_deck = root / "benches/osc.sp"
        self.commit = _commit(root)

    def _run(self, deck, name, point, overrides=None, settings=None, header=None):
        return simulate(deck, header or self.header, self.netlist, self.root, self.runs / name, *point,
                        {"vref_err": 0, **(overrides or {})}, settings)

    def currents(self, point, name, settings=None, header=None):
        return current_table(self._run(self.current_deck, f"igen_{name}", point, settings=settings, header=header))

    def ramps(self, point, name, settings=None, header=None):
        return ramp_figures(self._run(self.ramp_deck, f"ramp_{name}", point, settings=settings, header=header))

    def core(self, code, stop_us):
        """Time of the first pulse after enable, and a settled cycle, at 27 C and 1.8 V."""
        log = self._run(self.core_deck, f"core_{code}", REFERENCE, {"code": code},
                        {"stop_us": f"{stop_us:.1f}", "cycle": CORE_CYCLE})
        return figure(log, "first_ns"), figure(log, "cycle_ns")

    def osc(self, name, point, code, stop_us):
        log = self._run(self.osc_deck, f"osc_{name}", point, {"code": code},
                        {"stop_us": f"{stop_us:.1f}", "periods": OSC_PERIODS})
        return figure(log, "freq_khz")


def fitted_terms(point, currents, ramps):
    """Terms at one point from ramps at three codes.

    C is the middle ramp's charge times its current over its swing. Each ramp's
    charge and delay take C (VREF06 - restart) / I + d0 + offset(I) C / I, so with
    u = C / I the rest is d0 + offset0 u + k u^2, three unknowns for three ramps.
    The ramp's lag after a pulse is a fixed time, so d0 holds it.
    """
    middle = ramps[1]
    cap = middle["current_ua"] * middle["charge_ns"] / (middle["vref06_mv"] - middle["restart_mv"])
    restart = float(np.mean([ramp["restart_mv"] for ramp in ramps]))
    per_mv = np.array([cap / ramp["current_ua"] for ramp in ramps])
    rest = [ramp["charge_ns"] + ramp["delay_ns"] - u * (VREF06_MV - restart) for ramp, u in zip(ramps, per_mv)]
    delay, offset, slope = np.linalg.solve(np.column_stack([np.ones(3), per_mv, per_mv ** 2]), rest)
    return Terms(point[0], point[1], currents, cap, float(offset), float(delay),
                 float(np.mean([ramp["pulse_ns"] for ramp in ramps])), max(ramp["cmp_high_ns"] for ramp in ramps),
                 restart, float(slope))


def supply_terms(point, currents, ramp, partner):
    """Terms at another supply from one ramp after a pulse, exact at the ramp's code.

    The comparator's offset0 and k come from the partner, the terms at 1.8 V and the
    same temperature.
    """
    cap = ramp["current_ua"] * ramp["charge_ns"] / (ramp["vref06_mv"] - ramp["restart_mv"])
    per_mv = cap / ramp["current_ua"]
    swing = VREF06_MV - ramp["restart_mv"] + ramp_offset_mv(partner, per_mv)
    delay = ramp["charge_ns"] + ramp["delay_ns"] - per_mv * swing
    return Terms(point[0], point[1], currents, cap, partner.offset_mv, delay, ramp["pulse_ns"], ramp["cmp_high_ns"],
                 ramp["restart_mv"], partner.offset_ramp_mv)


def step_sigma_pct(tables):
    """Sigma of a string step's size, pooled over the steps of every seed, in percent of the current."""
    steps = np.diff(np.log(np.array(tables, dtype=float)), axis=1)
    return 100 * float(np.sqrt(np.mean(np.var(steps, axis=0, ddof=1))))


def unfitted_points(code, lowest):
    """(name, temperature, supply, code) of the osc runs at points no term was fitted on."""
    below = max(code - UNFITTED_STEP, 0)
    return [("code63", 27, 1.8, CODES - 1), ("lowest", 27, 1.8, lowest),
            *((tag(temperature), temperature, 1.8, below) for temperature in UNFITTED_TEMPERATURES)]


def measure(bench):
    """Every run of one corner, the model's trimmed code and its frequency against the transistors'."""
    window_us, edge = osc_window(bench.osc_deck, OSC_PERIODS)
    points = [(t, v) for t in TEMPERATURES for v in SUPPLIES]
    early = [REFERENCE, *((t, REFERENCE[1]) for t in UNFITTED_TEMPERATURES)]
    sparse = {"zero_step": SPARSE_STEP, "end_step": 0}
    fit = dict(zip(("first_code", "second_code", "third_code"), FIT_CODES))

    def name(point):
        return f"{tag(point[0])}_{tag(point[1])}"

    with ThreadPoolExecutor(WORKERS) as pool:
        # the reference, and the temperatures of the unfitted runs
        full = pool.submit(bench.currents, REFERENCE, name(REFERENCE), {"zero_step": 1, "end_step": SPARSE_STEP})
        ramps = {point: pool.submit(bench.ramps, point, name(point), fit) for point in early}
        currents = {point: pool.submit(bench.currents, point, name(point), sparse) for point in early[1:]}
        reference = full.result()
        table = {"0": reference["0"], **{offset: filled(reference["0"], reference[offset]) for offset in ("m", "p")}}

        def terms(point):
            local = table if point == REFERENCE else {"0": filled(reference["0"], currents[point].result()["0"])}
            measured = ramps[point].result()
            if point in early:
                return fitted_terms(point, local, [measured[which] for which in ("first", "second", "third")])
            return supply_terms(point, local, measured["first"], grid[(point[0], REFERENCE[1])])

        grid = {point: terms(point) for point in early}
        centre = grid[REFERENCE]
        code, model_khz = trim(centre)

        # the transistors at the trimmed code, and the start-up that places the osc runs' edges;
        # the other supplies serve the sweep's drift at the trimmed code, so one code does
        stop = STARTUP_US + 1 + (first_pulse_ns(centre, code) + (CORE_CYCLE - 1) * half_period_ns(centre, code)) / 1e3
        core = pool.submit(bench.core, code, stop)
        limit = {"cap_limit_pf": f"{1.1 * centre.cap_pf:.2f}"}
        single = {"first_code": code, "second_code": -1, "third_code": -1} | limit
        for point in points:
            if point not in grid:
                ramps[point] = pool.submit(bench.ramps, point, name(point), single)
                currents[point] = pool.submit(bench.currents, point, name(point), sparse)
        first_ns, cycle_ns = core.result()
        start = first_ns, code
        lowest = lowest_code(centre, start, window_us, edge)

        # osc runs where no term was fitted, then the seeds
        unfitted = unfitted_points(code, lowest)
        runs = []
        for label, temperature, supply, at in unfitted:
            stop = min(window_us, 1.03 * edge_ns(grid[(temperature, supply)], at, start, edge) / 1e3 + 2)
            runs.append(pool.submit(bench.osc, label, (temperature, supply), at, stop))
        seeded = single | {"ramps": 1}
        seeds = [(pool.submit(bench.currents, REFERENCE, f"seed{seed}", {"zero_step": 1, "end_step": 0}, header),
                  pool.submit(bench.ramps, REFERENCE, f"seed{seed}", seeded, header))
                 for seed, header in ((seed, with_mismatch(bench.header, seed)) for seed in range(1, SEEDS + 1))]

        grid.update({point: terms(point) for point in points if point not in grid})
        comparisons = [{"name": label, "temperature": temperature, "supply": supply, "code": at,
                        "model_khz": frequency_khz(grid[(temperature, supply)], at), "transistor_khz": run.result()}
                       for (label, temperature, supply, at), run in zip(unfitted, runs)]
        tables = [[seed_currents.result()["0"][c] for c in range(CODES)] for seed_currents, _ in seeds]
        delays = np.array([seed_ramps.result()["first"]["delay_ns"] for _, seed_ramps in seeds])

    at_code = np.array([row[code] for row in tables])
    return {
        "generated_by": "python3 -m coqlo.model, the model bench of signoff/coqlo.toml; make model-params copies it into coqlo/params",
        "corner": bench.corner,
        "netlist": os.path.relpath(bench.netlist, bench.root),
        "extracted": bench.extracted,
        "commit": bench.commit,
        "code": code,
        "model_khz": model_khz,
        "transistor_khz": 1e6 / (2 * cycle_ns),
        "fit_codes": list(FIT_CODES),
        "first_pulse_us": first_ns / 1e3,
        "lowest_code": lowest,
        "unfitted": comparisons,
        "model_unfitted_pct": largest_difference_pct([(point["model_khz"], point["transistor_khz"])
                                                      for point in comparisons]),
        "sigma_current_pct": float(100 * np.std(at_code, ddof=1) / np.mean(at_code)),
        "sigma_step_pct": step_sigma_pct(tables),
        "sigma_delay_ns": float(np.std(delays, ddof=1)),
        "terms": [asdict(grid[point]) for point in points],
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


def mismatch_of(record):
    try:
        mismatch = Mismatch(float(record["sigma_current_pct"]), float(record["sigma_step_pct"]),
                            float(record["sigma_delay_ns"]), int(record["code"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the parameters hold no usable sigmas and code: {error!r}") from None
    sigmas = (mismatch.current_pct, mismatch.step_pct, mismatch.delay_ns)
    if not all(math.isfinite(value) and value >= 0 for value in sigmas) or not 0 <= mismatch.code < CODES:
        raise ModelError(f"the sigmas {sigmas} or the code {mismatch.code} cannot be drawn from")
    return mismatch


def bench_main():
    try:
        record = measure(Bench(os.environ, Path.cwd()))
    except (DeckError, SimulationError, ModelError, OSError, KeyError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    runs = Path(os.environ["SIGNOFF_DIR"])
    (runs / "params.json").write_text(json.dumps(record, indent=1) + "\n")
    centre = load_terms(record)[REFERENCE]
    rate, _ = trim_yield(centre, mismatch_of(record), "0")
    print(f"code = {record['code']}")
    print(f"model_khz = {record['model_khz']:.4f}")
    print(f"transistor_khz = {record['transistor_khz']:.4f}")
    print(f"err_pct = {100 * (record['model_khz'] / record['transistor_khz'] - 1):.4f}")
    print(f"lowest_code = {record['lowest_code']}")
    for point in record["unfitted"]:
        print(f"unfitted_{point['name']}_code = {point['code']}")
        print(f"unfitted_{point['name']}_pct = {100 * (point['model_khz'] / point['transistor_khz'] - 1):.4f}")
    print(f"model_unfitted_pct = {record['model_unfitted_pct']:.4f}")
    # offset and delay from the crossing of VREF06 to the pulse, on the trimmed code's ramp
    per_mv = centre.cap_pf / current(centre, record["code"])
    print(f"i_ua = {current(centre, 32):.5f}")
    print(f"cap_pf = {centre.cap_pf:.4f}")
    print(f"offset_mv = {ramp_offset_mv(centre, per_mv):.3f}")
    print(f"delay_ns = {centre.delay_ns + per_mv * ramp_offset_mv(centre, per_mv):.2f}")
    print(f"pulse_ns = {centre.pulse_ns:.2f}")
    print(f"hold_margin_ns = {centre.pulse_ns - centre.cmp_high_ns:.2f}")
    print(f"sigma_current_pct = {record['sigma_current_pct']:.4f}")
    print(f"sigma_step_pct = {record['sigma_step_pct']:.4f}")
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


def read_parameters(folder, corners=None):
    """{corner: (record, grid)} for the corners named, or for every file in folder, sign-off corners first.

    Without names, each sign-off corner must be there.
    """
    folder = Path(folder)
    if corners is None:
        found = sorted(path.stem for path in folder.glob("*.json"))
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise ModelError(f"{folder} holds no parameters for the sign-off corner {', '.join(missing)}")
        corners = [*CORNERS, *(corner for corner in found if corner not in CORNERS)]
    result = {}
    for corner in corners:
        path = folder / f"{corner}.json"
        try:
            record = json.loads(path.read_text())
            result[corner] = record, load_terms(record)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"cannot read {path}: {error}") from None
    return result


def terms_at(grid, temperature, supply):
    """Terms at any temperature: each term quadratic through -40, 27 and 105 C at the supply given."""
    rows = [grid[(t, supply)] for t in TEMPERATURES]

    def fit(values):
        return float(np.polyval(np.polyfit(TEMPERATURES, values, 2), temperature))

    table = {"0": {code: fit([current(row, code) for row in rows]) for code in range(CODES)}}
    return Terms(temperature, supply, table, fit([row.cap_pf for row in rows]), fit([row.offset_mv for row in rows]),
                 fit([row.delay_ns for row in rows]), fit([row.pulse_ns for row in rows]),
                 fit([row.cmp_high_ns for row in rows]), fit([row.restart_mv for row in rows]),
                 fit([row.offset_ramp_mv for row in rows]))


def sweep(arguments):
    codes = span(arguments.codes, "--codes", 0, CODES - 1)
    temperatures = span(arguments.temp, "--temp", TEMPERATURES[0], TEMPERATURES[-1])
    found = read_parameters(arguments.parameters)
    mismatches = {}
    for corner, (record, _) in found.items():
        try:
            mismatches[corner] = mismatch_of(record)
        except ModelError as error:
            raise ModelError(f"{corner}: {error}") from None

    lines = []
    for corner, (record, grid) in found.items():
        cells = ", ".join(record["extracted"]) or "none"
        lines.append(f"{corner}: parameters from the model bench at corner {record['corner']}, "
                     f"netlist {record['netlist']} (extracted: {cells}; the other cells schematic)")

    lines += ["", "Frequency per code at 27 C and 1.8 V (kHz)", "code " + " ".join(f"{c:>10}" for c in found)]
    for code in range(codes[0], codes[1] + 1):
        lines.append(f"{code:4d} " + " ".join(f"{frequency_khz(grid[REFERENCE], code):10.3f}" for _, grid in found.values()))

    steps = range(temperatures[0], temperatures[1] + 1, 5)
    lines += ["", "Drift at the trimmed code against 27 C and 1.8 V (%)"]
    for corner, (record, grid) in found.items():
        code, trimmed = trim(grid[REFERENCE])
        lines.append(f"{corner}: code {code}, {trimmed:.3f} kHz at 27 C and 1.8 V")
        lines.append("temp " + " ".join(f"{v:>8.2f} V" for v in SUPPLIES))
        for temperature in list(steps) + ([temperatures[1]] if temperatures[1] not in steps else []):
            values = [100 * (frequency_khz(terms_at(grid, temperature, supply), code) / trimmed - 1) for supply in SUPPLIES]
            lines.append(f"{temperature:4d} " + " ".join(f"{value:+10.3f}" for value in values))

    lines += ["", f"Trim yield over {DRAWS} draws of current, string step and delay mismatch "
                  f"(within {TRIM_LIMIT_PCT}% after trim; at least {YIELD_MIN_PCT}% at {', '.join(CORNERS)})"]
    lines.append("corner      offset  sigma_I%  sigma_step%  sigma_d_ns  yield%  worst_err%  status")
    missed = []
    for corner, (record, grid) in found.items():
        mismatch = mismatches[corner]
        for offset in ("m", "p"):
            rate, errors = trim_yield(grid[REFERENCE], mismatch, offset)
            if corner not in CORNERS:
                status = "printed only"
            elif 100 * rate >= YIELD_MIN_PCT:
                status = "met"
            else:
                status = "missed"
                missed.append(f"{corner} {OFFSETS[offset]:+g}%")
            lines.append(f"{corner:11} {OFFSETS[offset]:+6.1f}  {mismatch.current_pct:8.3f}  {mismatch.step_pct:11.4f}  "
                         f"{mismatch.delay_ns:10.3f}  {100 * rate:6.2f}  {np.max(np.abs(errors)):10.3f}  {status}")
    print("\n".join(lines))
    if missed:
        raise ModelError(f"trim yield under {YIELD_MIN_PCT}% at {', '.join(missed)}")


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
