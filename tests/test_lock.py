# ============================================================================
# test_lock.py : tests of the lock measurement and the replica fit
# ============================================================================
import math
import unittest

from traces import TAU, TraceCase, clock, measure, step_rows, write_rows, write_vcd

PERIOD_PS = 500_000
FIRST_EDGE_PS = 100_000


# ----------------------------------------------------------------------------
# Synthetic lock run
# ----------------------------------------------------------------------------
def bus_changes(prefix, width, values):
    """{name: changes} of a bus that takes values[index] just after reference edge index."""
    signals = {f"{prefix}{bit}": [(0, "1" if values[0] >> bit & 1 else "0")] for bit in range(width)}
    for index, (before, after) in enumerate(zip(values, values[1:]), 1):
        for bit in range(width):
            if (before ^ after) >> bit & 1:
                time = FIRST_EDGE_PS + index * PERIOD_PS + 20_000
                signals[f"{prefix}{bit}"].append((time, "1" if after >> bit & 1 else "0"))
    return signals


def reference_rows(stop, kicks=()):
    """(time, VREFP, VREFN) at 0.78 V and 0.42 V, with (time, dp, dn) kicks of one point each."""
    rows = [(index * 10e-9, 0.78, 0.42) for index in range(int(stop / 10e-9) + 1)]
    for time, kick_p, kick_n in kicks:
        rows.append((time, 0.78 + kick_p, 0.42 + kick_n))
    return sorted(rows)


def lock_run(folder, codes, locked_edge, extra=6, sample_edges=None, dco_edges=None, acc=400, tau=TAU, kicks=()):
    """Writes logic.vcd, replica.txt, monitor.txt and run.log of a lock run.

    codes[index] is the filter code after reference edge index. The DCO halts
    over edges 5 and 6 and runs 20 ns behind the reference from edge 7 on.
    LOCKED rises 60 ns after edge locked_edge, the replica steps at the next
    edge, and the run ends extra edges later.
    """
    step_edge = locked_edge + 1
    last_edge = step_edge + extra
    codes = codes + [codes[-1]] * (last_edge + 1 - len(codes))
    reference = clock(PERIOD_PS, last_edge + 1, FIRST_EDGE_PS)
    dco = clock(PERIOD_PS, 5, FIRST_EDGE_PS + 20_000) + clock(PERIOD_PS, last_edge - 6, 7 * PERIOD_PS + FIRST_EDGE_PS + 20_000)[1:]
    step_ps = FIRST_EDGE_PS + step_edge * PERIOD_PS
    signals = {"ref_clk": reference, "dco_clk": dco, "step_d": [(0, "0"), (step_ps, "1")],
               "locked": [(0, "0"), (FIRST_EDGE_PS + locked_edge * PERIOD_PS + 60_000, "1")]}
    signals |= bus_changes("c", 5, codes) | bus_changes("a", 10, [acc] * len(codes))
    write_vcd(folder / "logic.vcd", signals)
    step = step_ps * 1e-12
    write_rows(folder / "replica.txt", step_rows(tau, step, stop=step + 4e-6))
    write_rows(folder / "references.txt", reference_rows(step + 4e-6, kicks))
    counts, skips = sample_edges or {}, dco_edges or {}
    lines = ["# period time_ns sample_edges dco_edges code acc error locked step"]
    for period in range(1, last_edge + 1):
        seen = 0 if period in (5, 6) else skips.get(period, 1)
        lines.append(f"{period} {(FIRST_EDGE_PS + period * PERIOD_PS) / 1000:.3f} {counts.get(period, 32)} "
                     f"{seen} {codes[period]} {acc} 0 {int(period > locked_edge)} {int(period > step_edge)}")
    (folder / "monitor.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Circuit: lock\nError: time reversal (1e-09) in Icarus Shim VPI!\n")


class LockTests(TraceCase):
    def test_reference_ripple_inside_the_lock_window(self):
        # LOCKED after edge 30 sets the window from edge 15 (7.6 us) to the step
        # at edge 31 (15.6 us); the larger kicks at 5 us and 15.7 us lie outside
        kicks = [(5e-6, 9e-3, -9e-3), (10e-6, 1.5e-3, -0.5e-3), (12e-6, -0.2e-3, -2.5e-3), (15.7e-6, 8e-3, 8e-3)]
        lock_run(self.folder, [16] * 40, 30, kicks=kicks)
        figures = measure.lock_figures(self.folder)
        self.assertAlmostEqual(figures["vrefp_ripple_mv"], 1.5, places=6)
        self.assertAlmostEqual(figures["vrefn_ripple_mv"], 2.5, places=6)

    def test_reference_ripple_needs_its_trace(self):
        lock_run(self.folder, [16] * 40, 30)
        (self.folder / "references.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)

    def test_reference_ripple_needs_points_in_the_window(self):
        with self.assertRaises(measure.MeasureError):
            measure.reference_ripple([(0.0, 0.78, 0.42), (1e-6, 0.78, 0.42), (2e-6, 0.78, 0.42)], 5e-6, 6e-6, (0.78, 0.42))

    def test_cycles_take_the_later_of_settling_and_lock_window(self):
        # the code is within 1 LSB from the period ending at edge 12, and the
        # 16 periods that set LOCKED after edge 30 begin with the one ending at 15
        lock_run(self.folder, [16] * 10 + [14, 13] + [12] * 30, locked_edge=30)
        figures = measure.lock_figures(self.folder)
        self.assertEqual(figures["cycles"], 15)
        self.assertEqual(figures["code"], 12)
        self.assertEqual(figures["locked_period"], 30)

        # now the code settles with the period ending at edge 28, after that
        lock_run(self.folder, [16] * 25 + [14, 12, 11] + [10] * 20, locked_edge=30)
        self.assertEqual(measure.lock_figures(self.folder)["cycles"], 28)

    def test_release_and_pole_of_a_locked_run(self):
        lock_run(self.folder, [12] * 40, locked_edge=30, tau=TAU * 1.05)
        figures = measure.lock_figures(self.folder)
        self.assertEqual(figures["release"], 6)
        self.assertApprox(figures["pole_error_pct"], (1 / 1.05 - 1) * 100, rel=0, abs=0.05)

    def test_code_moving_after_the_step_fails(self):
        codes = [12] * 32 + [13] * 10
        lock_run(self.folder, codes, locked_edge=30)
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)

    def test_without_locked_there_is_no_figure(self):
        lock_run(self.folder, [12] * 40, locked_edge=30)
        vcd = (self.folder / "logic.vcd").read_text()
        lines = vcd.splitlines()
        locked_code = next(line.split()[3] for line in lines if line.endswith("xlogic.locked $end"))
        kept = [line for line in lines if line != f"1{locked_code}"]
        (self.folder / "logic.vcd").write_text("\n".join(kept) + "\n")
        figures = measure.lock_figures(self.folder)
        self.assertEqual(set(figures), {"loop_dead"})

    def test_a_missed_sampling_edge_fails(self):
        lock_run(self.folder, [12] * 40, locked_edge=30, sample_edges={17: 31})
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)
        lock_run(self.folder, [12] * 40, locked_edge=30, sample_edges={3: 33})
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)

    def test_a_stopped_dco_fails_but_a_skipped_period_does_not(self):
        lock_run(self.folder, [12] * 40, locked_edge=30, dco_edges={12: 0, 14: 0, 15: 2})
        self.assertEqual(measure.lock_figures(self.folder)["code"], 12)
        lock_run(self.folder, [12] * 40, locked_edge=30, dco_edges={12: 0, 13: 0})
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)

    def test_missing_or_garbled_monitor_fails(self):
        lock_run(self.folder, [12] * 40, locked_edge=30)
        monitor = self.folder / "monitor.txt"
        text = monitor.read_text()
        monitor.write_text(text.replace("\n20 ", "\n20 x"))
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)
        monitor.unlink()
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)

    def test_cpu_time_is_the_last_analysis_time(self):
        log = self.folder / "run.log"
        log.write_text("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 412.25\n")
        self.assertEqual(measure.cpu_seconds(log), 412.25)
        log.write_text("no time here\n")
        with self.assertRaises(measure.MeasureError):
            measure.cpu_seconds(log)

    def test_time_reversals_are_counted(self):
        log = self.folder / "run.log"
        log.write_text("a\nError: time reversal (3e-9) in Icarus Shim VPI!\nb\n"
                       "Error: time reversal (1e-9) in Icarus Shim VPI!\n")
        self.assertEqual(measure.time_reversals(log), 2)
        with self.assertRaises(measure.MeasureError):
            measure.time_reversals(self.folder / "absent.log")


# ----------------------------------------------------------------------------
# Replica fit over the DCO's window
# ----------------------------------------------------------------------------
def nonlinear_step(tau_inside, tau_outside, step_time, low=0.42, high=0.78, stop=6e-6, points=60000):
    """Step from -1 V to +1 V whose local time constant is tau_inside between
    the shares low and high of the step and tau_outside elsewhere."""
    rows, level, dt = [], -1.0, stop / points
    for index in range(points + 1):
        time = index * dt
        if time > step_time:
            share = (level + 1) / 2
            tau = tau_inside if low <= share <= high else tau_outside
            level += (1.0 - level) * (1 - math.exp(-dt / tau))
        rows.append((time, 0.5 + level / 2, 0.5 - level / 2))
    return rows


class ReplicaFitTests(TraceCase):
    def test_fit_sees_only_the_dco_window(self):
        rows = nonlinear_step(TAU, 2 * TAU, 0.5e-6)
        tau, _ = measure.pole_fit(rows, 0.5e-6)
        self.assertApprox(tau, TAU, rel=0.005)
        wide, _ = measure.pole_fit(rows, 0.5e-6, window=(0.1, 0.9))
        self.assertGreater(wide, 1.2 * TAU)

    def test_window_scales_with_the_drive_level(self):
        # a step of -0.9 V to +0.9 V puts the window at 0.42/0.9 to 0.78/0.9
        rows = [(time, 0.45 + 0.9 * (outp - 0.5), 0.45 + 0.9 * (outn - 0.5))
                for time, outp, outn in nonlinear_step(TAU, 3 * TAU, 0.5e-6, low=0.42 / 0.9, high=0.78 / 0.9)]
        tau, error = measure.pole_fit(rows, 0.5e-6)
        self.assertApprox(tau, TAU, rel=0.01)
        self.assertApprox(error, 0.0, rel=0, abs=1.0)

    def test_a_step_smaller_than_the_window_fails(self):
        rows = [(time, 0.5 + 0.7 * (outp - 0.5), 0.5 + 0.7 * (outn - 0.5))
                for time, outp, outn in step_rows(TAU, 0.5e-6, stop=4e-6)]
        with self.assertRaises(measure.MeasureError):
            measure.pole_fit(rows, 0.5e-6)


if __name__ == "__main__":
    unittest.main()
