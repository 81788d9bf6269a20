#!/usr/bin/env python3
"""Draw the datasheet's drift, code and trim curves into doc/ from a sign-off run and the model's parameters."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coqlo import model  # noqa: E402
from coqlo.drift import tag  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SUPPLY_COLOURS = {1.62: "tab:orange", 1.8: "tab:blue", 1.98: "tab:purple"}
OFFSET_COLOURS = {"m": "tab:orange", "p": "tab:purple"}
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by Magic$")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


class PlotError(ValueError):
    """An input the figures cannot be drawn without."""


# Run inputs

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def netlist_label(rows, cell_files):
    """How signoff simulated the rows: a mixed run is labelled schematic, so the cells tell us what was extracted."""
    kinds = {row["netlist"] for row in rows}
    if kinds and "schematic" not in kinds:
        return "transistors, extracted layout"
    if not cell_files:
        raise PlotError("the run keeps no cells.spice to tell which cells were extracted")
    extracted = set()
    for path in cell_files:
        extracted.update(EXTRACTED.findall(read_text(path)))
    return "transistors, core extracted" if extracted else "transistors, schematic"


def values(folder):
    path = folder / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        rows = list(reader)
    if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
        raise PlotError(f"{path} lacks a row, where, value or netlist column")
    return rows


def drift_points(folder, corner):
    """The drift bench's trimmed code and its frequency at every temperature and supply."""
    path = folder / "spec/drift" / corner / "command.log"
    if not path.is_file():
        raise PlotError(f"no {path}")
    text = read_text(path)

    def printed(name):
        match = re.search(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        try:
            return float(match[1])
        except (TypeError, ValueError):
            raise PlotError(f"{path} prints no number for '{name}'") from None

    code = printed("code")
    frequencies = {(t, v): printed(f"f_{tag(t)}_{tag(v)}_khz") for t in model.TEMPERATURES for v in model.SUPPLIES}
    return int(code), frequencies


def drift_run(folder):
    found = {corner: drift_points(folder, corner) for corner in model.CORNERS}
    rows = [row for row in values(folder) if row["row"] in ("drift_high", "drift_low")]
    label = netlist_label(rows, sorted((folder / "spec/drift").glob("*/cells.spice")))
    return found, label


def trim_run(folder):
    """The trim bench's error in % per corner and reference offset."""
    rows = [row for row in values(folder) if row["row"] == "trim_freq"]
    errors = {}
    for row in rows:
        match = re.fullmatch(r"(\w+) temp=27 vdd=1\.8 vref_err=(-?[\d.]+)", row["where"].strip())
        if match:
            offset = {-2.5: "m", 2.5: "p"}.get(float(match[2]))
            try:
                value = float(row["value"])
            except ValueError:
                raise PlotError(f"trim_freq at {row['where']} is not a number: {row['value']}") from None
            if offset:
                errors[(match[1], offset)] = value
    missing = [f"{corner} {model.OFFSETS[offset]:+g}%" for corner in model.CORNERS for offset in ("m", "p")
               if (corner, offset) not in errors]
    if missing:
        raise PlotError(f"{folder / 'spec/values.csv'} has no trim_freq row at {', '.join(missing)}")
    label = netlist_label(rows, sorted((folder / "spec/trim").glob("*/cells.spice")))
    return errors, label


def model_label(found):
    commits = sorted({str(record.get("commit", "unknown")) for record, _ in found.values()})
    extracted = all(record.get("extracted") for record, _ in found.values())
    fitted = "transistors, core extracted" if extracted else "transistors, schematic"
    return f"model fitted on {fitted}, parameters of commit {', '.join(commits)}"


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


# Figures

def plot_drift(found, label, run, output):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI, sharey=True)
    for axis, corner in zip(axes, model.CORNERS):
        code, frequencies = found[corner]
        for supply in model.SUPPLIES:
            axis.plot(model.TEMPERATURES, [frequencies[(t, supply)] for t in model.TEMPERATURES], "o-",
                      color=SUPPLY_COLOURS[supply], label=f"{supply:.2f} V", markersize=4)
        axis.set_title(f"{corner}, code {code}")
        axis.set_xticks(model.TEMPERATURES)
        axis.set_xlabel("Temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Frequency (kHz)")
    axes[0].legend(loc="lower right")
    figure.suptitle("Frequency at the trimmed code against temperature")
    footnote(figure, f"{run}, drift bench ({label})")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output / "drift.png")
    plt.close(figure)


def plot_codes(parameters, drift, run, output):
    found, drift_label = drift
    codes = np.arange(model.CODES)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(100 * (1 - model.TRIM_LIMIT_PCT / 100), 100 * (1 + model.TRIM_LIMIT_PCT / 100),
                 color="0.85", label=f"100 kHz \u00b1{model.TRIM_LIMIT_PCT}%")
    axis.axhline(100, color="0.3", linestyle="--", linewidth=0.8)
    for corner, (record, grid) in parameters.items():
        terms = grid[model.REFERENCE]
        axis.plot(codes, [model.frequency_khz(terms, code) for code in codes], color=COLOURS[corner], label=corner)

        # trimmed code of the transistors, from the drift bench
        code, frequencies = found[corner]
        khz = frequencies[model.REFERENCE]
        axis.plot(code, khz, "D", color=COLOURS[corner], markeredgecolor="black", markersize=5)
        right = code < 48
        axis.annotate(f"code {code}, {khz:.2f} kHz", (code, khz), textcoords="offset points",
                      xytext=(4 if right else -4, -12), ha="left" if right else "right", fontsize=7,
                      color=COLOURS[corner])
    axis.set_xlim(0, model.CODES - 1)
    axis.set_xlabel("Code")
    axis.set_ylabel("Frequency (kHz)")
    axis.set_title("Frequency per code at 27 C and 1.8 V")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    footnote(figure, f"Lines: {model_label(parameters)}. Diamonds: trimmed code and frequency, "
                     f"{run}, drift bench ({drift_label}).")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output / "codes.png")
    plt.close(figure)


def plot_trim(parameters, trimmed, run, output):
    errors, trim_label = trimmed
    figure, axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI, sharey=True)
    bins = np.linspace(-1.5, 1.5, 61)
    for axis, corner in zip(axes, model.CORNERS):
        record, grid = parameters[corner]
        for offset in ("m", "p"):
            rate, drawn = model.trim_yield(grid[model.REFERENCE], model.mismatch_of(record), offset)
            colour = OFFSET_COLOURS[offset]
            axis.hist(np.clip(drawn, bins[0], bins[-1]), bins=bins, histtype="step", color=colour,
                      label=f"{model.OFFSETS[offset]:+g}%, {100 * rate:.1f}% in")
            axis.plot(errors[(corner, offset)], 0, "v", color=colour, markeredgecolor="black", markersize=6,
                      clip_on=False, transform=axis.get_xaxis_transform(), zorder=3)
        for limit in (-model.TRIM_LIMIT_PCT, model.TRIM_LIMIT_PCT):
            axis.axvline(limit, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("Error after trim (%)")
        axis.legend(loc="upper center", title="Reference, yield", title_fontsize=7, fontsize=6.5)
    axes[0].set_ylim(0, 1.5 * axes[0].get_ylim()[1])
    axes[0].set_ylabel(f"Dies of {model.DRAWS}")
    figure.suptitle("Trimmed frequency error over mismatch")
    footnote(figure, f"Histograms: {model_label(parameters)}. Triangles: trim bench, {run} ({trim_label}).")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output / "trim.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw doc/drift.png, doc/codes.png and doc/trim.png.")
    parser.add_argument("--run", required=True, help='the run named in every figure, e.g. "CI run of commit abc1234"')
    parser.add_argument("--folder", type=Path, default=ROOT / "build/signoff/coqlo", help="the sign-off run folder")
    parser.add_argument("--trim-folder", type=Path, help="a separate folder for the trim rows (default --folder)")
    parser.add_argument("--parameters", type=Path, default=model.PARAMETERS)
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    # read every input before drawing, so a missing one leaves no figure half made
    try:
        if not arguments.run.strip():
            raise PlotError("--run is empty")
        if not arguments.folder.is_dir():
            raise PlotError(f"no run folder {arguments.folder}")
        drift = drift_run(arguments.folder)
        trimmed = trim_run(arguments.trim_folder or arguments.folder)
        # the extremes of ss and ff devices against R and C are tabled in the datasheet, not drawn
        parameters = {corner: entry for corner, entry in model.read_parameters(arguments.parameters).items()
                      if corner in model.CORNERS}
    except (PlotError, model.ModelError, KeyError) as error:
        print(f"plot_figures: {error}", file=sys.stderr)
        return 1

    arguments.output.mkdir(parents=True, exist_ok=True)
    plot_drift(*drift, arguments.run, arguments.output)
    plot_codes(parameters, drift, arguments.run, arguments.output)
    plot_trim(parameters, trimmed, arguments.run, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
