"""Trim-logic bench and reset test under Icarus (sign-off command bench)."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/coqlo_trim.sv",)
BENCHES = {
    "coqlo_trim_tb": ("tb/coqlo_trim_tb.sv", "failures"),
    "coqlo_trim_reset_tb": ("tb/coqlo_trim_reset_tb.sv", "x_outputs"),
}
TABLE_LINES = 64
SECONDS = 600


class BenchError(RuntimeError):
    """A step of the bench that did not give its result."""


def call(command, log, folder=None):
    """Run a command, keep its output in the file log, and return the output."""
    try:
        done = subprocess.run(command, cwd=folder or log.parent, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {SECONDS} s") from None
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return text


def count(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} lines '{name} = N', one is needed")
    return int(found[0])


def period_table(folder, root):
    """Write the model's period table into folder and return its path."""
    table = folder / "period_table.txt"
    table.unlink(missing_ok=True)
    call([sys.executable, "-m", "coqlo.model", "table", str(table)], folder / "model.log", root)
    if not table.is_file():
        raise BenchError(f"the model wrote no {table}")
    lines = [line for line in table.read_text().splitlines() if line.strip()]
    if len(lines) != TABLE_LINES:
        raise BenchError(f"{table} holds {len(lines)} lines, not {TABLE_LINES}")
    return table


def run_benches(folder, root):
    table = period_table(folder, root)
    figures = {}
    for top, (bench, name) in BENCHES.items():
        program = folder / f"{top}.vvp"
        sources = [str(root / path) for path in (*SOURCES, bench)]
        call(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *sources], folder / f"{top}.compile.log")
        text = call(["vvp", "-n", str(program), f"+table={table}"], folder / f"{top}.log")
        figures[name] = count(text, name)
        for line in text.splitlines():
            if line.startswith("FAIL "):
                print(line, file=sys.stderr)
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_benches(folder, Path.cwd())
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
