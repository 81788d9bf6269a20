import json
import math

import pytest

from coqlo import model


def law(khz_at_33=100.0, step=1.0088):
    """A count per code from a geometric frequency law, as the logic would see it."""
    return lambda code: model.count(khz_at_33 * step ** (code - 33))


def nearest(count_at):
    return min(range(64), key=lambda code: (abs(count_at(code) - 640), code))


@pytest.mark.parametrize("khz", [80.0, 92.5, 100.0, 100.44, 108.0, 125.0])
def test_trim_finds_the_nearest_code(khz):
    count_at = law(khz)
    assert model.trimmed_code(count_at) == nearest(count_at)


def test_trim_ends_of_the_range():
    assert model.trimmed_code(law(300.0)) == 0
    assert model.trimmed_code(law(30.0)) == 63


def test_zero_trial_counts_code_zero():
    calls = []

    def count_at(code):
        calls.append(code)
        return 500 + code

    # all six trials fast, so code 0 is counted and 1, the nearer, is held
    assert model.trimmed_code(count_at) == 1
    assert calls == [32, 16, 8, 4, 2, 1, 0]


def test_tie_keeps_the_lower_code():
    counts = {32: 641, 48: 600, 40: 600, 36: 600, 34: 600, 33: 639}
    assert model.trimmed_code(lambda code: counts[code]) == 32


def terms(cap_pf=7.8, delay_ns=100.0, pulse_ns=210.0):
    table = {code: 1.0 * 1.0088 ** (code - 32) for code in range(64)}
    return model.Terms(27, 1.8, {"m": table, "0": table, "p": table}, cap_pf, 5.0, delay_ns, pulse_ns, 50.0, -0.5)


def test_period_is_the_sum_of_its_terms():
    t = terms()
    charge = 7.8 * (600 + 5.0 + 0.5) / 1.0
    assert model.half_period_ns(t, 32) == pytest.approx(charge + 100 + 210)
    assert model.frequency_khz(t, 32) == pytest.approx(1e6 / (2 * (charge + 310)))


def test_higher_code_is_faster():
    t = terms()
    assert model.frequency_khz(t, 40) > model.frequency_khz(t, 39)


def test_trimmed_error_within_half_a_step():
    code, khz = model.trim(terms())
    assert abs(khz - 100) < 0.6


def test_yield_is_seeded():
    first, _ = model.trim_yield(terms(), 1.0, 2.0, "m", draws=200)
    second, _ = model.trim_yield(terms(), 1.0, 2.0, "m", draws=200)
    assert first == second and 0.9 < first <= 1.0


def test_filled_keeps_the_ratio():
    full = {code: 1.0 + code for code in range(64)}
    sparse = {0: 2.0, 63: 2 * 64.0}
    assert model.filled(full, sparse)[30] == pytest.approx(2 * 31.0)


def record():
    grid = []
    for temperature in model.TEMPERATURES:
        for supply in model.SUPPLIES:
            entry = terms(delay_ns=100 + temperature / 10)
            entry.temperature, entry.supply = temperature, supply
            grid.append(model.asdict(entry))
    return {"corner": "tt", "netlist": "cells", "extracted": ["coqlo_ota"], "commit": "abc", "code": 33,
            "model_khz": 100.0, "transistor_khz": 100.0, "sigma_current_pct": 0.9, "sigma_delay_ns": 2.0,
            "terms": json.loads(json.dumps(grid))}


@pytest.fixture
def parameters(tmp_path):
    for corner in model.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(record()))
    return tmp_path


def test_sweep_prints_codes_drift_and_yield(parameters, capsys):
    assert model.main(["sweep", "--codes", "30:33", "--temp", "-40:105", "--parameters", str(parameters)]) == 0
    out = capsys.readouterr().out
    assert "netlist cells (extracted: coqlo_ota" in out
    assert "  33 " in out and "  34 " not in out
    assert " 105 " in out and "Trim yield" in out


@pytest.mark.parametrize("option, value", [("--codes", "0:64"), ("--codes", "5:2"), ("--codes", "a:b"),
                                           ("--temp", "-55:105"), ("--temp", "-40:125"), ("--temp", "27")])
def test_sweep_rejects_a_bad_range(parameters, capsys, option, value):
    assert model.main(["sweep", option, value, "--parameters", str(parameters)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().split("\n")) == 1


def test_sweep_rejects_unreadable_parameters(parameters, capsys):
    (parameters / "ss.json").write_text("{ not json")
    assert model.main(["sweep", "--parameters", str(parameters)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ss.json" in captured.err


def test_sweep_rejects_an_unknown_option(capsys):
    assert model.main(["sweep", "--codez", "1:2"]) == 1
    assert len(capsys.readouterr().err.strip().split("\n")) == 1


def test_table_has_a_period_per_code(parameters, tmp_path):
    out = tmp_path / "periods.txt"
    assert model.main(["table", str(out), "--parameters", str(parameters)]) == 0
    rows = [line.split() for line in out.read_text().splitlines()]
    assert len(rows) == 64 and all(len(row) == 4 for row in rows)
    assert int(rows[0][2]) > int(rows[63][2]) > 0
    assert math.isclose(int(rows[32][2]) / 1e6, 2 * model.half_period_ns(terms(delay_ns=102.7), 32) / 1e3, rel_tol=1e-5)


def test_mismatch_header():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n"
    assert model.with_mismatch(header, 7) == ".param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-4\n"
    with pytest.raises(model.DeckError):
        model.with_mismatch(".option seed=1\n", 7)
