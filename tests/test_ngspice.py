import math

import numpy as np
import pytest

from coqlo import measure
from coqlo.ngspice import (SimulationError, check, failed_measures, figure, figures, read_wrdata, run,
                           single_thread)

DIVIDER = """\
Resistor divider
Vin in 0 2.4
Rtop in mid 3k
Rbottom mid 0 1k
.op
.control
run
let mid = v(mid)
print mid
.endc
.end
"""

# 1 kOhm and 1 nF after a step at 1 us, so the output reaches 1 - 1/e at 2 us
RC_STEP = """\
RC step
Vin in 0 PULSE(0 1 1u 1n 1n 1 2)
Rseries in out 1k
Cload out 0 1n
.tran 5n 8u
.meas tran t_tau when v(out)=0.6321206 rise=1
.meas tran t_half when v(out)=0.5 rise=1
.control
run
{extra}
.endc
.end
"""


def test_divider_prints_its_ratio(tmp_path):
    log = run(DIVIDER, tmp_path / "divider", 60)
    assert figure(log, "mid") == pytest.approx(0.6, abs=1e-9)
    assert "set num_threads=1" in (tmp_path / "divider" / "deck.sp").read_text()
    assert (tmp_path / "divider" / "run.log").read_text() == log


def test_rc_step_measures_and_waveform(tmp_path):
    extra = "wrdata pairs.txt v(out) v(in)\nset wr_singlescale\nset wr_vecnames\nwrdata single.txt v(out) v(in)"
    log = run(RC_STEP.format(extra=extra), tmp_path, 60)
    values = figures(log)
    assert values["t_tau"] == pytest.approx(2.0005e-6, rel=2e-3)
    assert values["t_half"] == pytest.approx(1.0005e-6 + 1e-6 * math.log(2), rel=2e-3)

    for name in ("pairs.txt", "single.txt"):
        time, columns = read_wrdata(tmp_path / name)
        assert columns.shape == (time.size, 2)
        assert measure.crossings(time, columns[:, 0], 1 - math.exp(-1), "rise") == pytest.approx([values["t_tau"]], rel=1e-3)
        assert measure.crossings(time, columns[:, 1], 0.5, "rise") == pytest.approx([1.0005e-6], rel=1e-3)


def test_failed_measure_raises(tmp_path):
    deck = RC_STEP.format(extra="").replace("v(out)=0.5", "v(out)=1.5")
    with pytest.raises(SimulationError, match="t_half found no event"):
        run(deck, tmp_path, 60)


def test_error_line_raises(tmp_path):
    deck = DIVIDER.replace("Rbottom mid 0 1k", "Xbottom mid 0 nokit_resistor")
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(deck, tmp_path, 60)


def test_missing_include_raises(tmp_path):
    deck = DIVIDER.replace(".op", ".include absent.spice\n.op")
    with pytest.raises(SimulationError, match="include"):
        run(deck, tmp_path, 60)


def test_time_out_raises(tmp_path):
    deck = RC_STEP.format(extra="").replace(".tran 5n 8u", ".tran 1p 1 0 1p")
    with pytest.raises(SimulationError, match="ran over"):
        run(deck, tmp_path, 1)


def test_non_zero_exit_raises(tmp_path):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\necho 'mid = 0.6'\nexit 3\n")
    program.chmod(0o755)
    with pytest.raises(SimulationError, match="exited with 3"):
        run(DIVIDER, tmp_path / "run", 60, program=str(program))


def test_missing_program_raises(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        run(DIVIDER, tmp_path, 60, program=str(tmp_path / "absent"))


def test_one_folder_per_run(tmp_path):
    run(DIVIDER, tmp_path, 60)
    with pytest.raises(SimulationError, match="already holds a run"):
        run(DIVIDER, tmp_path, 60)


# Decks

def test_single_thread_goes_into_the_control_section():
    lines = single_thread(DIVIDER).split("\n")
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines.count(".control") == 1


def test_single_thread_adds_a_control_section_before_end():
    lines = single_thread("Plain\nR1 a 0 1k\n.op\n.end\n").split("\n")
    assert lines[-5:] == [".control", "set num_threads=1", ".endc", ".end", ""]


# Logs

GOOD_LOG = """\
Circuit: stand-in
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1019
freq_khz            =  9.870000e+01
tdiff = 5.000000e-06 targ= 6.000000e-06 trig= 1.000000e-06
v(out) = 1.0
Mid = -6.0e-01
"""


def test_figures_of_a_good_log():
    assert figures(GOOD_LOG) == {"freq_khz": 98.7, "tdiff": 5e-6, "mid": -0.6}
    check(GOOD_LOG)


@pytest.mark.parametrize("line, message", [
    ("Error: unknown subckt: x1 a 0 nosuch", "unknown subckt"),
    ("ERROR: fatal error in ngspice, exit(1)", "fatal"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", "Timestep"),
    ("Undefined parameter [code]", "Undefined"),
    ("/work/build/nosuch.vvp: Unable to open input file.", "Unable"),
    ("Instance: adut   Message: Warning: mismatched XSPICE/co-simulator input counts: 1/0.", "mismatched"),
    ("foo: no such command available in ngspice", "no such command"),
])
def test_error_lines_fail(line, message):
    with pytest.raises(SimulationError, match=message):
        check(GOOD_LOG + line + "\n")


@pytest.mark.parametrize("line", [
    " meas tran t_half when v(out)=1.5 rise=1 failed!",
    "Error: measure  t_half  when(WHEN) : out of interval",
    "t_half = failed",
])
def test_failed_measure_lines_fail(line):
    assert failed_measures(GOOD_LOG + line) == ["t_half"]
    with pytest.raises(SimulationError, match="t_half found no event"):
        check(GOOD_LOG + line)


@pytest.mark.parametrize("log", [
    "",
    "freq_khz = 9.87e",
    "freq_khz = failed",
    "freq_khz =",
    "freq_khz: 98.7",
    "Circuit: stand-in\nfreq_khz_x = 98.7\n",
])
def test_garbled_logs_lack_the_figure(log):
    with pytest.raises(SimulationError, match="freq_khz"):
        figure(log, "freq_khz")


def test_infinite_figure_fails():
    with pytest.raises(SimulationError, match="inf"):
        figure("freq_khz = 1e999", "freq_khz")


# wrdata files

def test_wrdata_layouts(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    first, second = np.array([0.0, 0.5, 1.0]), np.array([1.8, 1.7, 1.6])
    layouts = {
        "pairs.txt": np.column_stack([time, first, time, second]),
        "single.txt": np.column_stack([time, first, second]),
    }
    for name, data in layouts.items():
        np.savetxt(tmp_path / name, data)
        read_time, columns = read_wrdata(tmp_path / name)
        assert read_time == pytest.approx(time)
        assert columns[:, 0] == pytest.approx(first)
        assert columns[:, 1] == pytest.approx(second)

    (tmp_path / "named.txt").write_text(" time v(a) v(b) v(c)\n 0 1 2 3\n 1 1 2 3\n")
    read_time, columns = read_wrdata(tmp_path / "named.txt")
    assert columns.shape == (2, 3)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " 0 1 0 2\n 1e-9 1 1e-9\n",
    " 0 1\n 1e-9 one\n",
    " 0 1\n 1e-9 nan\n",
    " 0\n 1e-9\n",
    " time v(a) v(b)\n 0 1\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt")
