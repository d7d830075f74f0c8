# ============================================================================
# test_measure.py : tests of the bench measurement code
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import tisra_measure as measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
TAU = 1 / (2 * math.pi * 500e3)


# ----------------------------------------------------------------------------
# Helpers writing synthetic bench output
# ----------------------------------------------------------------------------
def write_vcd(path, signals):
    """signals: {name: [(time in ps, '0' or '1'), ...]}"""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} xlogic.{name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    events = sorted((time, codes[name] , value) for name, changes in signals.items() for time, value in changes)
    now = None
    for time, code, value in events:
        if time != now:
            lines.append(f"#{time}")
            now = time
        lines.append(f"{value}{code}")
    path.write_text("\n".join(lines) + "\n")


def clock(period_ps, count, start_ps=0, high_ps=None):
    high_ps = high_ps or period_ps // 2
    changes = [(0, "0")]
    for index in range(count):
        edge = start_ps + index * period_ps
        changes += [(edge, "1"), (edge + high_ps, "0")]
    return changes


def constant_bus(prefix, width, value):
    return {f"{prefix}{bit}": [(0, "1" if value >> bit & 1 else "0")] for bit in range(width)}


def step_rows(tau, step_time, swing=2.0, stop=8e-6, points=4000):
    rows = []
    for index in range(points + 1):
        time = stop * index / points
        shape = 0.0 if time <= step_time else 1 - math.exp(-(time - step_time) / tau)
        outp = 0.5 - swing / 4 + swing / 2 * shape
        rows.append((time, outp, 1.0 - outp))
    return rows


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_vcd_edges_exact(tmp_path):
    write_vcd(tmp_path / "a.vcd", {"ref_clk": clock(500_000, 3, 100_000)})
    edges = measure.rising_edges(measure.read_vcd(tmp_path / "a.vcd")["ref_clk"])
    assert edges == pytest.approx([100e-9, 600e-9, 1100e-9])


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(tmp_path / "absent.vcd")


def test_garbled_vcd_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    write_vcd(path, {"ref_clk": clock(500_000, 2)})
    path.write_text(path.read_text().replace("#500000", "#5e5x"))
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path)
    path.write_text("not a trace\n")
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path)


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 2\n1 1 2\n2 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 1)
    path.write_text("0 1\n1 oops\n2 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 1)


def test_bus_reads_lsb_first(tmp_path):
    write_vcd(tmp_path / "b.vcd", constant_bus("c", 5, 0b10110))
    assert measure.bus_at(measure.read_vcd(tmp_path / "b.vcd"), "c", 5, 1e-6) == 22


# ----------------------------------------------------------------------------
# Loop measures
# ----------------------------------------------------------------------------
def test_phase_error_sign_and_scale():
    reference = [1e-6, 1.5e-6]
    leading = [edge - 2 * measure.SAMPLE_PERIOD for edge in reference]
    lagging = [edge + 3 * measure.SAMPLE_PERIOD for edge in reference]
    assert measure.phase_errors(reference, leading) == pytest.approx([2, 2])
    assert measure.phase_errors(reference, lagging) == pytest.approx([-3, -3])


def test_phase_error_without_dco_is_infinite():
    assert measure.phase_errors([1e-6], []) == [math.inf]


def test_loop_ran_accepts_a_locked_loop_and_refuses_a_dead_one():
    reference = [index * 500e-9 for index in range(40)]
    assert measure.loop_ran(reference, [edge - 10e-9 for edge in reference], 400) == ""
    assert "DCO_CLK" in measure.loop_ran(reference, [], 400)
    assert "DCO_CLK" in measure.loop_ran(reference, reference[::2], 400)
    assert "rail" in measure.loop_ran(reference, reference, 0)
    assert "rail" in measure.loop_ran(reference, reference, 1023)
    assert "|e|" in measure.loop_ran(reference, [edge + 3.5 * measure.SAMPLE_PERIOD for edge in reference], 400)


def test_lock_cycles_counts_to_the_last_excursion():
    codes = [18, 18, 18, 18, 18, 18, 20, 22, 24, 25, 26, 25, 26, 26, 25, 26]
    assert measure.lock_cycles(codes, 6) == 9
    assert measure.lock_cycles([18] * 10, 6) == 6


def test_lock_cycles_never_before_release():
    assert measure.lock_cycles([17, 17, 17, 17], 3) == 3


def test_release_is_found_after_the_halt_gap():
    reference = [index * 500e-9 for index in range(12)]
    dco = [edge + 20e-9 for edge in reference[:5]] + [edge + 20e-9 for edge in reference[8:]]
    assert measure.release_index(reference, dco) == 7
    with pytest.raises(measure.MeasureError):
        measure.release_index(reference, [edge + 20e-9 for edge in reference])


def test_pole_fit_known_tau_and_factor_two():
    tau, error = measure.pole_fit(step_rows(TAU, 1e-6), 1e-6)
    assert tau == pytest.approx(TAU, rel=2e-3)
    assert error == pytest.approx(0, abs=0.2)
    tau, error = measure.pole_fit(step_rows(2 * TAU, 1e-6, stop=12e-6), 1e-6)
    assert error == pytest.approx(-50, abs=0.2)


def test_pole_fit_either_step_direction():
    rising = measure.pole_fit(step_rows(1.04 * TAU, 1e-6), 1e-6)[1]
    falling = measure.pole_fit(step_rows(1.04 * TAU, 1e-6, swing=-2.0), 1e-6)[1]
    assert rising == pytest.approx(falling, abs=0.05)
    assert rising == pytest.approx((1 / 1.04 - 1) * 100, abs=0.2)


def test_pole_fit_refuses_an_unsettled_or_flat_trace():
    with pytest.raises(measure.MeasureError):
        measure.pole_fit(step_rows(TAU, 1e-6, stop=2e-6), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.pole_fit(step_rows(TAU, 1e-6, swing=0.01), 1e-6)


# ----------------------------------------------------------------------------
# DCO codes
# ----------------------------------------------------------------------------
def test_smallest_step_in_both_orders():
    assert measure.smallest_step([1.0, 1.3, 1.4, 1.8]) == pytest.approx((0.1, 1))
    assert measure.smallest_step([1.0, 1.1, 1.5, 1.8]) == pytest.approx((0.1, 0))
    assert measure.smallest_step([1.0, 1.2, 1.1, 1.5])[0] == pytest.approx(-0.1)


def test_code_periods_take_the_last_period_of_each_window():
    window = 2e-6
    edges = []
    for code in range(4):
        period = 400e-9 + 10e-9 * code
        edges += [code * window + 100e-9 + index * period for index in range(4)]
    periods = measure.code_periods(edges, window, codes=4)
    assert periods == pytest.approx([400e-9, 410e-9, 420e-9, 430e-9])
    with pytest.raises(measure.MeasureError):
        measure.code_periods(edges[:-3], window, codes=4)


# ----------------------------------------------------------------------------
# Whole bench outputs
# ----------------------------------------------------------------------------
def test_recorded_dead_loop_gives_no_figure():
    figures = measure.lock_figures(CASES / "dead_loop")
    assert set(figures) == {"loop_dead"}


def test_running_loop_gives_figures(tmp_path):
    periods = 60
    step_ps = periods * 500_000 + 100_000
    reference = clock(500_000, periods + 8, 100_000)
    dco = clock(500_000, 6, 120_000) + clock(500_000, periods - 8, 9 * 500_000 + 110_000)[1:]
    signals = {"ref_clk": reference, "dco_clk": dco, "step_d": [(0, "0"), (step_ps, "1")]}
    signals |= constant_bus("a", 10, 480) | constant_bus("c", 5, 17)
    write_vcd(tmp_path / "logic.vcd", signals)
    write_rows(tmp_path / "replica.txt", step_rows(TAU * 0.98, step_ps * 1e-12, stop=step_ps * 1e-12 + 4e-6))
    figures = measure.lock_figures(tmp_path)
    assert figures["code"] == 17
    assert figures["release"] == 8
    assert figures["cycles"] == 8
    assert figures["pole_error_pct"] == pytest.approx((1 / 0.98 - 1) * 100, abs=0.2)
