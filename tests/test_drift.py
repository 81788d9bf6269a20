import os
import subprocess
import sys
from pathlib import Path

import pytest

from coqlo import drift
from coqlo.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The stand-in oscillator runs at 104 kHz at code 40, 27 C and 1.8 V, and moves by
# +100 ppm/K and +2 %/V from there.
EXPECTED = {(temperature, supply): 104 * (1 + 1e-4 * (temperature - 27) + 0.02 * (supply - 1.8))
            for temperature in drift.TEMPERATURES for supply in drift.SUPPLIES}


def environment(folder, **changes):
    settings = {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(CASES / "drift_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "drift_cells.spice"),
        "COQLO_TRIM_DECK": "tests/cases/drift_trim.sp",
        "COQLO_OSC_DECK": "tests/cases/drift_osc.sp",
    }
    settings.update(changes)
    return {name: value for name, value in settings.items() if value is not None}


def variant(tmp_path, case, old, new):
    """A copy of a case deck with one change, beside the files that it includes."""
    text = (CASES / case).read_text()
    assert old in text
    for name in ("drift_law.spice",):
        (tmp_path / name).write_text((CASES / name).read_text())
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return str(path)


def test_command_prints_code_drift_and_points(tmp_path):
    command = [sys.executable, "-m", "coqlo.drift"]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | environment(tmp_path / "runs"),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert printed["code"] == "40"
    assert float(printed["max_pct"]) == pytest.approx(1.14, abs=1e-4)
    assert float(printed["min_pct"]) == pytest.approx(-1.03, abs=1e-4)
    # 0.36 V at 2 %/V of 104 kHz, over the lowest 1.8 V value, at -40 C
    assert float(printed["supply_span_pct"]) == pytest.approx(72 / (100 - 0.67), abs=1e-4)
    assert printed["supply_span_temp"] == "-40"
    for (temperature, supply), value in EXPECTED.items():
        assert float(printed[f"f_{drift.tag(temperature)}_{drift.tag(supply)}_khz"]) == pytest.approx(value, abs=1e-4)
    assert len(printed) == 5 + len(EXPECTED)


def test_every_run_has_its_own_folder_and_conditions(tmp_path):
    code, frequencies, result, span = drift.measure_drift(environment(tmp_path), ROOT)
    assert code == 40
    assert frequencies == pytest.approx(EXPECTED, abs=1e-9)
    assert result.highest_at == (105, 1.98)
    assert result.lowest_at == (-40, 1.62)
    assert span.temperature == -40

    trim = (tmp_path / "trim" / "deck.sp").read_text()
    assert ".temp 27\n" in (tmp_path / "trim" / "header.spice").read_text()
    assert ".param vdd=1.8\n" in (tmp_path / "trim" / "header.spice").read_text()
    assert f'.include "{CASES / "drift_law.spice"}"' in trim
    assert "$ROOT" not in trim

    cold = tmp_path / "osc_m40_1v62"
    header = (cold / "header.spice").read_text()
    assert ".temp -40\n" in header and ".param vdd=1.62\n" in header
    assert ".temp 105" not in header and "vdd=1.98" not in header
    deck = (cold / "deck.sp").read_text().split("\n")
    assert deck[0] == (CASES / "drift_osc.sp").read_text().split("\n")[0]
    assert deck[1:3] == [f'.include "{cold / "header.spice"}"', f'.include "{CASES / "drift_cells.spice"}"']
    assert deck[-5:] == [".param vdd=1.62", ".param vref_err=0", ".param code=40", ".end", ""]
    assert f'.include "{CASES / "drift_law.spice"}"' in deck
    assert len(list(tmp_path.iterdir())) == 10


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_setting_fails(tmp_path, name):
    with pytest.raises(drift.DeckError, match=name):
        drift.measure_drift(environment(tmp_path, **{name: None}), ROOT)


@pytest.mark.parametrize("jobs", ["0", "two", "-1"])
def test_bad_job_count_fails(tmp_path, jobs):
    with pytest.raises(drift.DeckError, match="COQLO_JOBS"):
        drift.measure_drift(environment(tmp_path, COQLO_JOBS=jobs), ROOT)


def test_one_job_gives_the_same_points(tmp_path):
    _, frequencies, _, _ = drift.measure_drift(environment(tmp_path, COQLO_JOBS="1"), ROOT)
    assert frequencies == pytest.approx(EXPECTED, abs=1e-9)


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        drift.measure_drift(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice")), ROOT)


@pytest.mark.parametrize("header, message", [
    ("* no conditions\n.param vdd=1.8\n", "0 lines like '.temp 27'"),
    ("* two temperatures\n.temp 27\n.temp 105\n.param vdd=1.8\n", "2 lines like '.temp 27'"),
    ("* supply among others\n.temp 27\n.param vdd=1.8 vref_err=2.5\n", "0 lines like '.param vdd=1.8'"),
])
def test_garbled_header_fails(tmp_path, header, message):
    path = tmp_path / "header.spice"
    path.write_text(header)
    with pytest.raises(drift.DeckError, match=message):
        drift.measure_drift(environment(tmp_path / "runs", SIGNOFF_HEADER=str(path)), ROOT)


def test_netlist_without_cells_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(drift.DeckError, match="no subcircuit"):
        drift.measure_drift(environment(tmp_path / "runs", SIGNOFF_NETLIST=str(path)), ROOT)


def test_netlist_is_simulated(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "drift_cells.spice").read_text().replace("R2 mid 0 10k", "R2 mid 0 30k"))
    code, frequencies, _, _ = drift.measure_drift(environment(tmp_path / "runs", SIGNOFF_NETLIST=str(path)), ROOT)
    assert code == 60
    assert frequencies[27, 1.8] == pytest.approx(1.5 * 114)


@pytest.mark.parametrize("case, old, new, message", [
    ("drift_trim.sp", "let code = v(code)", "let code = v(code) + 24", "code = 64"),
    ("drift_trim.sp", "let code = v(code)", "let code = v(code) + 0.5", "code = 40.5"),
    ("drift_trim.sp", "let done = 1", "let done = 0", "done = 0"),
    ("drift_trim.sp", "print code", "", "no 'code = number'"),
    ("drift_osc.sp", "print freq_khz", "", "no .freq_khz = number."),
    ("drift_osc.sp", "Rfreq freq 0 1k", "Rfreq freq 0 1k\n.temp 50", "not -40 C"),
    ("drift_osc.sp", ".include drift_law.spice", ".include drift_absent.spice", "no file"),
    ("drift_osc.sp", ".include drift_law.spice", ".lib drift_law.spice fast", "no .lib"),
    ("drift_osc.sp", ".include drift_law.spice", ".include $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "models"),
    ("drift_osc.sp", "Xdivider top mid coqlo_stub", "Xdivider top mid nokit_stub", "unknown subckt"),
])
def test_failing_bench_fails(tmp_path, case, old, new, message):
    name = "COQLO_TRIM_DECK" if case == "drift_trim.sp" else "COQLO_OSC_DECK"
    settings = environment(tmp_path / "runs", **{name: variant(tmp_path, case, old, new)})
    with pytest.raises((SimulationError, drift.DeckError), match=message):
        drift.measure_drift(settings, ROOT)


def test_failing_run_makes_the_command_fail(tmp_path):
    deck = variant(tmp_path, "drift_osc.sp", "Xdivider top mid coqlo_stub", "Xdivider top mid nokit_stub")
    command = [sys.executable, "-m", "coqlo.drift"]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | environment(tmp_path / "runs", COQLO_OSC_DECK=deck),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "unknown subckt" in done.stderr


def test_sim_args_paths_are_linked(tmp_path):
    objects = tmp_path / "Build" / "Logic"
    objects.mkdir(parents=True)
    (objects / "Trim.vvp").write_text("")
    deck = tmp_path / "cosim.sp"
    deck.write_text('Co-simulation paths\n.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/Build/Logic/Trim.vvp"]\n.end\n')
    folder = tmp_path / "run"
    folder.mkdir()
    text = drift.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {}, folder)
    assert 'sim_args=["./cosim0"]' in text
    assert (folder / "cosim0").resolve() == objects / "Trim.vvp"

    deck.write_text('Co-simulation paths\n.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/Build/Absent.vvp"]\n.end\n')
    with pytest.raises(drift.DeckError, match="does not exist"):
        drift.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {}, tmp_path / "other")


def test_settings_replace_csparam_lines(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Settings\n.csparam stop_us=110\n.csparam code_only=0\n.end\n")
    text = drift.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {}, tmp_path,
                         {"stop_us": 80})
    assert ".csparam stop_us=80\n" in text
    assert ".csparam code_only=0\n" in text
    assert "stop_us=110" not in text

    with pytest.raises(drift.DeckError, match="csparam step_ns"):
        drift.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {}, tmp_path,
                      {"step_ns": 5})


@pytest.mark.parametrize("number, spelling", [(-40, "m40"), (27, "27"), (105, "105"), (1.62, "1v62"), (1.8, "1v80"), (1.98, "1v98")])
def test_tags(number, spelling):
    assert drift.tag(number) == spelling
