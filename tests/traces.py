# ============================================================================
# traces.py : synthetic bench output for the tests
# ============================================================================
import bisect
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import tisra_measure as measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
TAU = 1 / (2 * math.pi * 500e3)


# ----------------------------------------------------------------------------
# Test case with a scratch folder
# ----------------------------------------------------------------------------
class TraceCase(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def assertApprox(self, actual, expected, rel=1e-6, abs=1e-12):
        """Element by element, within rel of expected or abs, whichever is larger."""
        if isinstance(expected, (list, tuple)):
            self.assertIsInstance(actual, (list, tuple))
            self.assertEqual(len(actual), len(expected), f"{actual} against {expected}")
            for got, wanted in zip(actual, expected):
                self.assertApprox(got, wanted, rel, abs)
            return
        tolerance = max(rel * math.fabs(expected), abs)
        self.assertLessEqual(math.fabs(actual - expected), tolerance, f"{actual} is not {expected} +- {tolerance:.3g}")


# ----------------------------------------------------------------------------
# Logic traces
# ----------------------------------------------------------------------------
def write_vcd(path, signals):
    """signals: {name: [(time in ps, '0' or '1'), ...]}"""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} xlogic.{name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    events = sorted((time, codes[name], value) for name, changes in signals.items() for time, value in changes)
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


# ----------------------------------------------------------------------------
# Analog tables
# ----------------------------------------------------------------------------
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


def sweep_run(periods, settle, lag=3e-9, delay=5e-9, drift=0.0, drift_tau=2.2e-6, ripple=5e-3, step=4e-9, high=1.2, duty=0.45,
              edges_per_code=5):
    """Rows of (time, VH, DCO_CLK) and the counter's changes, as the DCO codes bench records them.

    The counter starts at the first falling edge after settle, counts both
    edges and logs the next code in sweep order lag after every fifth edge.
    The code reaches the DCO delay later. The DCO's phase advances at the rate of the code in force, so the
    half period in which a change falls mixes two codes. VH carries a
    triangular ripple locked to the DCO and is drift low at settle,
    recovering with drift_tau. The changes are (time, code, at_rising), the
    last one with code None where the counter finishes.
    """
    order = measure.sweep_order(len(periods))
    changes, pending = [], []
    code, count, window, active = 0, 0, 0, False
    edges, time, rising = [], 100e-9, True
    while True:
        edges.append((time, rising))
        if not active:
            active = time >= settle and not rising
            if active:
                changes.append((time + lag, 0, False))
        else:
            count += 1
            if count == edges_per_code:
                count = 0
                if window == len(order) - 1:
                    changes.append((time + lag, None, rising))
                    break
                window += 1
                changes.append((time + lag, order[window], rising))
                pending.append((time + lag + delay, order[window]))
        remaining = duty if rising else 1 - duty
        while remaining > 0:
            if pending and pending[0][0] <= time:
                code = pending.pop(0)[1]
            boundary = pending[0][0] if pending else math.inf
            period = periods[code]
            if (boundary - time) / period >= remaining:
                time += remaining * period
                remaining = 0
            else:
                remaining -= (boundary - time) / period
                time = boundary
        rising = not rising
    end = changes[-1][0] + 2e-9

    corners = [(0.0, 0.0)]
    for edge, edge_rising in edges:
        before, after = (0.0, high) if edge_rising else (high, 0.0)
        corners += [(edge - 0.5e-9, before), (edge + 0.5e-9, after)]
    corner_times = [corner[0] for corner in corners]

    def clock_at(time):
        index = bisect.bisect_right(corner_times, time) - 1
        if index + 1 >= len(corners):
            return corners[index][1]
        (start, low), (stop, top) = corners[index], corners[index + 1]
        return low + (top - low) * (time - start) / (stop - start)

    rises = [edge for edge, edge_rising in edges if edge_rising]

    def drive_at(time):
        index = bisect.bisect_right(rises, time) - 1
        if index < 0 or index + 1 >= len(rises):
            phase = 0.0
        else:
            phase = (time - rises[index]) / (rises[index + 1] - rises[index])
        level = 1.0 - drift * math.exp(-max(time - settle, -drift_tau) / drift_tau)
        return level + ripple * (1 - 2 * abs(2 * phase - 1))

    grid = [index * step for index in range(math.ceil(end / step))] + [end]
    times = sorted(set(grid) | {corner for corner in corner_times[1:] if 0 < corner < end})
    return [(time, drive_at(time), clock_at(time)) for time in times], changes


def write_counter(path, changes):
    """The counter's log, as the DCO codes bench writes it, from sweep_run's changes."""
    lines = ["# time_ns window code edge"]
    for window, (time, code, at_rising) in enumerate(changes):
        lines.append(f"{time * 1e9:.3f} {window} {'done' if code is None else code} {'rising' if at_rising else 'falling'}")
    path.write_text("\n".join(lines) + "\n")


def trip_rows(half=500e-9, halves=10, comparator=(10e-9, 12e-9), control=(4e-9, 5e-9), bridge=(6e-9, 7e-9),
              step=0.5e-9, vdd=1.2, vh=1.0):
    """Rows in the order of the trip delay bench for a DCO with known delays.

    P ramps between 0.40 V and 0.80 V in straight halves, so it crosses VREFP
    and VREFN 475 ns into each half and overshoots each by 20 mV. The first
    tuple element of each delay is for the rising half, the second for the
    falling half. Edges are 1 ns linear ramps centred on their times, except
    the comparator outputs, which pass 0.3 V (a quarter of 1.2 V) at theirs.
    """
    def ramp(time, centre):
        return min(max((time - centre) / 1e-9 + 0.5, 0.0), 1.0)

    rows = []
    for index in range(round(halves * half / step) + 1):
        time = index * step
        number = min(int(time // half), halves - 1)
        phase = (time - number * half) / half
        rising = number % 2 == 0
        p = 0.40 + 0.40 * phase if rising else 0.80 - 0.40 * phase
        up = down = 0.0
        direction = 1.0
        for previous in range(number + 1):
            trip = previous * half + 0.95 * half
            side = previous % 2
            out = trip + comparator[side]
            latch = out + control[side]
            reverse = latch + bridge[side]
            pulse = ramp(time, out + 0.25e-9) * (1 - ramp(time, out + 100e-9))
            if side == 0:
                up = max(up, pulse)
                direction = 1 - ramp(time, latch)
                drive = 1 - ramp(time, reverse)
            else:
                down = max(down, pulse)
                direction = ramp(time, latch)
                drive = ramp(time, reverse)
        if number == 0 and time < 0.95 * half + comparator[0] + control[0] + bridge[0] - 1e-9:
            drive = 1.0
        rows.append((time, p, 0.78, 0.42, up * vdd, down * vdd, direction * vdd, drive * vh, (1 - drive) * vh, vdd))
    return rows


def write_codes_sweep(path, settle, edges=5, codes=32):
    path.write_text(f"settle {settle:.6E} edges {edges} codes {codes} order interleaved\n")
