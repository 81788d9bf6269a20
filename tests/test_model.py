import json
import math

import numpy as np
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


def mismatch(current_pct=1.0, step_pct=0.0, delay_ns=2.0, code=33):
    return model.Mismatch(current_pct, step_pct, delay_ns, code)


def test_yield_is_seeded():
    first, _ = model.trim_yield(terms(), mismatch(), "m", draws=200)
    second, _ = model.trim_yield(terms(), mismatch(), "m", draws=200)
    assert first == second and 0.9 < first <= 1.0


def test_step_errors_cost_yield():
    clean, _ = model.trim_yield(terms(), mismatch(step_pct=0.0), "0", draws=300)
    rough, errors = model.trim_yield(terms(), mismatch(step_pct=1.0), "0", draws=300)
    assert clean == 1.0 and rough < 0.95 and np.max(np.abs(errors)) > model.TRIM_LIMIT_PCT


def test_global_scale_is_trimmed_out():
    rate, _ = model.trim_yield(terms(), mismatch(current_pct=5.0, delay_ns=20.0), "0", draws=300)
    assert rate == 1.0


def test_die_is_pinned_at_the_sigma_code():
    generator = np.random.default_rng(1)
    scales, shift = model.die(generator, mismatch(current_pct=0.0, step_pct=1.0, delay_ns=0.0, code=20))
    assert scales[20] == 1.0 and shift == 0.0
    assert len(scales) == model.CODES and np.std(np.diff(np.log(scales))) == pytest.approx(0.01, rel=0.2)


def test_scale_divides_the_charge_only():
    t = terms()
    charge = 7.8 * (600 + 5.0 + 0.5) / 1.0
    assert model.half_period_ns(t, 32, scale=1.1, shift_ns=3.0) == pytest.approx(charge / 1.1 + 100 + 3 + 210)


def test_slower_ramps_trip_later():
    t = terms()
    t.offset_ramp_mv = 0.1
    per_mv = 7.8 / 1.0
    charge = per_mv * (600 + 5.0 + 0.1 * per_mv + 0.5)
    assert model.half_period_ns(t, 32) == pytest.approx(charge + 100 + 210)
    assert model.first_pulse_ns(t, 32) == pytest.approx(per_mv * (600 + 5.0 + 0.1 * per_mv) + 100)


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
            "model_khz": 100.0, "transistor_khz": 100.0, "sigma_current_pct": 0.9, "sigma_step_pct": 0.01,
            "sigma_delay_ns": 2.0, "terms": json.loads(json.dumps(grid))}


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


def test_sweep_reads_every_corner_and_binds_only_the_sign_off_ones(parameters, capsys):
    (parameters / "ss_high_27.json").write_text(json.dumps(record() | {"corner": "ss_high_27"}))
    assert model.main(["sweep", "--codes", "32:33", "--parameters", str(parameters)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    statuses = {(row[0], row[1]): " ".join(row[7:]) for row in rows if len(row) > 7 and row[1] in ("-2.5", "+2.5")}
    assert statuses[("tt", "-2.5")] == "met" and statuses[("ss_high_27", "+2.5")] == "printed only"
    assert [row[0] for row in rows if row and row[0].endswith(":")][:4] == ["tt:", "ss:", "ff:", "ss_high_27:"]


def test_sweep_fails_without_a_sign_off_corner(parameters, capsys):
    (parameters / "ff.json").unlink()
    (parameters / "ff_low_27.json").write_text(json.dumps(record()))
    assert model.main(["sweep", "--parameters", str(parameters)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "sign-off corner ff" in captured.err


def test_sweep_fails_when_a_sign_off_yield_is_short(parameters, capsys):
    (parameters / "ss.json").write_text(json.dumps(record() | {"sigma_step_pct": 1.0}))
    (parameters / "ff_high_27.json").write_text(json.dumps(record() | {"sigma_step_pct": 1.0}))
    assert model.main(["sweep", "--codes", "32:33", "--parameters", str(parameters)]) == 1
    captured = capsys.readouterr()
    assert "missed" in captured.out and "ss -2.5%" in captured.err and "ff_high_27" not in captured.err


@pytest.mark.parametrize("change", [{"sigma_step_pct": None}, {"sigma_step_pct": "wide"}, {"sigma_delay_ns": -1.0},
                                    {"code": 64}])
def test_sweep_rejects_garbled_sigmas(parameters, capsys, change):
    broken = record() | change
    if change.get("sigma_step_pct", 0) is None:
        del broken["sigma_step_pct"]
    (parameters / "tt.json").write_text(json.dumps(broken))
    assert model.main(["sweep", "--parameters", str(parameters)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("model: tt:")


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


# Block runs and the unfitted points

def ramps_of(cap=7.8, delay=12.0, offset=10.0, slope=0.05, restart=-0.7):
    """Three ramps whose charges and delays follow the model exactly."""
    found = []
    for code, current, pulse, cmp_high in ((2, 0.76, 212.0, 49.0), (32, 1.0, 210.0, 47.0), (61, 1.27, 208.0, 45.0)):
        per_mv = cap / current
        found.append({"code": code, "current_ua": current, "charge_ns": per_mv * (600.0 - restart),
                      "delay_ns": delay + (offset + slope * per_mv) * per_mv, "vref06_mv": 600.0,
                      "restart_mv": restart, "pulse_ns": pulse, "cmp_high_ns": cmp_high})
    return found


def test_fitted_terms_known_answer():
    fitted = model.fitted_terms((27, 1.8), {"0": {}}, ramps_of())
    assert fitted.cap_pf == pytest.approx(7.8, rel=1e-9)
    assert fitted.offset_mv == pytest.approx(10.0, rel=1e-6)
    assert fitted.offset_ramp_mv == pytest.approx(0.05, rel=1e-6)
    assert fitted.delay_ns == pytest.approx(12.0, rel=1e-6)
    assert fitted.pulse_ns == pytest.approx(210.0) and fitted.cmp_high_ns == 49.0
    assert fitted.restart_mv == pytest.approx(-0.7)


def test_fitted_terms_give_back_the_ramps():
    found = ramps_of(offset=-4.0, slope=-0.2)
    fitted = model.fitted_terms((27, 1.8), {"0": {ramp["code"]: ramp["current_ua"] for ramp in found}}, found)
    for ramp in found:
        half = ramp["charge_ns"] + ramp["delay_ns"] + fitted.pulse_ns
        assert model.half_period_ns(fitted, ramp["code"]) == pytest.approx(half, rel=1e-9)


def test_supply_terms_give_back_their_ramp():
    partner = model.fitted_terms((27, 1.8), {"0": {}}, ramps_of())
    ramp = ramps_of(cap=7.7, delay=15.0, offset=11.0, slope=0.04, restart=-0.8)[1]
    terms = model.supply_terms((27, 1.62), {"0": {32: ramp["current_ua"]}}, ramp, partner)
    assert terms.cap_pf == pytest.approx(7.7, rel=1e-9) and terms.restart_mv == -0.8
    assert (terms.offset_mv, terms.offset_ramp_mv) == (partner.offset_mv, partner.offset_ramp_mv)
    half = ramp["charge_ns"] + ramp["delay_ns"] + ramp["pulse_ns"]
    assert model.half_period_ns(terms, 32) == pytest.approx(half, rel=1e-12)


def test_step_sigma_known_answer():
    base = 1.0088 ** np.arange(model.CODES)
    signs = np.where(np.arange(model.CODES - 1) % 2, 1.0, -1.0)
    tables = []
    for sign in (1.0, -1.0):
        steps = np.exp(sign * signs * 0.001)
        tables.append(list(base * np.concatenate(([1.0], np.cumprod(steps)))))
    # each step is 0.1% above and below its mean, so the pooled sigma with ddof 1 is sqrt(2) x 0.1%
    assert model.step_sigma_pct(tables) == pytest.approx(0.1 * math.sqrt(2), rel=1e-6)
    assert model.step_sigma_pct([list(base), list(2 * base)]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pairs, largest", [([(99.8, 100.0), (100.1, 100.0)], 0.2),
                                            ([(100.1, 100.0), (99.8, 100.0)], 0.2),
                                            ([(100.3, 100.0), (99.9, 100.0)], 0.3),
                                            ([(99.9, 100.0), (100.3, 100.0)], 0.3)])
def test_largest_difference_is_absolute(pairs, largest):
    assert model.largest_difference_pct(pairs) == pytest.approx(largest)


def test_largest_difference_needs_points():
    with pytest.raises(model.ModelError):
        model.largest_difference_pct([])


def linear_terms():
    """Period 2 x 4800 / I ns, with I from 0.5 to 1.13 uA, and no delay, pulse or offset."""
    table = {code: 0.5 + 0.01 * code for code in range(model.CODES)}
    return model.Terms(27, 1.8, {"0": table}, 8.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def test_edge_and_lowest_code_known_answer():
    t = linear_terms()
    start = 6000 + 4800 / 0.6, 10
    # the seventh rising edge comes with the 13th pulse, 12 half periods after the first
    assert model.edge_ns(t, 10, start, 7) == pytest.approx(6000 + 13 * 4800 / 0.6)
    # the start-up is a fixed charge, 6 us at 0.6 uA
    assert model.edge_ns(t, 20, start, 7) == pytest.approx(6000 * 0.6 / 0.7 + 13 * 4800 / 0.7)
    # (3600 + 13 x 4800) / I <= 110e3 - 0.5e3 needs I >= 0.6046, so code 11
    assert model.lowest_code(t, start, 110.0, 7) == 11
    assert model.lowest_code(t, start, 300.0, 7) == 0
    with pytest.raises(model.ModelError):
        model.lowest_code(t, start, 50.0, 7)


def test_unfitted_points():
    assert model.unfitted_points(33, 0) == [("code63", 27, 1.8, 63), ("lowest", 27, 1.8, 0),
                                            ("m40", -40, 1.8, 25), ("105", 105, 1.8, 25)]
    assert [point[3] for point in model.unfitted_points(4, 0)[2:]] == [0, 0]


OSC = """Coqlo osc bench: whole macro at a forced code
.csparam stop_us=110
.csparam periods=4
.control
let last = 3 + periods
meas tran rise3 when v(clk_out)=$&half rise=3
meas tran rise_end when v(clk_out)=$&half rise=$&last
.endc
"""


def test_osc_window(tmp_path):
    deck = tmp_path / "osc.sp"
    deck.write_text(OSC)
    assert model.osc_window(deck, 4) == (110.0, 7)
    assert model.osc_window(deck, 2) == (110.0, 5)
    for missing in (".csparam stop_us=110\n", ".csparam periods=4\n", "let last = 3 + periods\n"):
        deck.write_text(OSC.replace(missing, ""))
        with pytest.raises(model.DeckError):
            model.osc_window(deck, 2)


def test_current_table():
    log = "i_0_0 = 0.75\ni_0_63 = 1.3\ni_m_0 = 0.73\ni_0_9 = 0.8\n"
    assert model.current_table(log) == {"0": {0: 0.75, 63: 1.3, 9: 0.8}, "m": {0: 0.73}}


@pytest.mark.parametrize("log", ["i_0_0 = 0.75\n", "i_0_0 = 0.75\ni_0_63 = -1.3\n", "i_0_0 = 0.75\ni_0_63 = 1.3\ni_0_64 = 1.4\n",
                                 "i_m_0 = 0.75\ni_m_63 = 1.3\n", "i_0_0 = 0.75\ni_0_63 = failed\n"])
def test_current_table_rejects_a_short_or_garbled_log(log):
    with pytest.raises(model.SimulationError):
        model.current_table(log)


RAMP_LOG = """first_code = 48
first_current_ua = 1.15
first_delay_ns = 78.3
first_pulse_ns = 211.9
first_cmp_high_ns = 45.2
first_vref06_mv = 599.99
first_charge_ns = 4089.2
first_restart_mv = -0.68
third_code = 61
third_current_ua = 1.28
third_delay_ns = 71.0
third_pulse_ns = 211.9
third_cmp_high_ns = 44.0
third_vref06_mv = 599.99
"""


def test_ramp_figures():
    ramps = model.ramp_figures(RAMP_LOG)
    assert sorted(ramps) == ["first", "third"]
    assert ramps["first"]["code"] == 48 and ramps["first"]["charge_ns"] == 4089.2
    assert ramps["third"]["delay_ns"] == 71.0 and "charge_ns" not in ramps["third"]


@pytest.mark.parametrize("line", ["first_delay_ns = 78.3", "first_restart_mv = -0.68", "third_code = 61"])
def test_ramp_figures_reject_a_missing_figure(line):
    with pytest.raises(model.SimulationError):
        model.ramp_figures(RAMP_LOG.replace(line + "\n", ""))
