#!/usr/bin/env python3
# ============================================================================
# tisra_measure.py : figures of the lock, relock and DCO benches
# ============================================================================
"""Reads what the benches write and prints their figures as 'name = value'.

    python3 bench/tisra_measure.py lock   RUN_FOLDER [START]
    python3 bench/tisra_measure.py codes  RUN_FOLDER
    python3 bench/tisra_measure.py tau    RUN_FOLDER
    python3 bench/tisra_measure.py trips  RUN_FOLDER

START is the time in seconds from which reference periods are counted (the
release of RST_N). The relock bench (relock.py) calls lock_figures itself.

A figure is printed only when the loop ran. Any missing or unreadable input
raises MeasureError, which exits non-zero.
"""

import math
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Constants of the IP
# ----------------------------------------------------------------------------
REF_PERIOD = 500e-9
SAMPLE_PERIOD = REF_PERIOD / 32
POLE_HZ = 500e3
LAST_PERIODS = 16
REFERENCES = (0.78, 0.42)
MAX_ERROR = 2
ACC_RAILS = (0, 1023)
VREFP = 0.78
VREFN = 0.42
SAMPLE_EDGES = 32
MONITOR_COLUMNS = ("period", "time_ns", "sample_edges", "dco_edges", "code", "acc", "error", "locked", "step")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_vcd(path):
    """{signal name: [(time in s, '0' | '1' | 'x' | 'z'), ...]} of one-bit signals."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no VCD file {path}")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise MeasureError(f"{path} has no VCD header")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name.split(".")[-1].lower()
    if not codes:
        raise MeasureError(f"{path} declares no signal")
    changes = {name: [] for name in codes.values()}
    time = 0.0
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    for word in body.split():
        if word.startswith("#"):
            try:
                time = int(word[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time {word!r}") from None
        elif word in ("$dumpvars", "$end"):
            continue
        elif word[0] in "01xzXZ" and word[1:] in codes:
            changes[codes[word[1:]]].append((time, word[0].lower()))
        else:
            raise MeasureError(f"{path}: unreadable change {word!r}")
    return changes


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file; a repeated time column is dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) == 2 * columns:
            values = values[:1] + values[1::2]
        if len(values) != columns + 1:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns + 1}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds too few rows")
    return rows


# ----------------------------------------------------------------------------
# Digital traces
# ----------------------------------------------------------------------------
def rising_edges(changes):
    edges, level = [], None
    for time, value in changes:
        if value == "1" and level == "0":
            edges.append(time)
        level = value
    return edges


def value_at(changes, time):
    """The level of a one-bit trace just before time."""
    level = None
    for when, value in changes:
        if when >= time:
            break
        level = value
    return level


def bus_at(vcd, prefix, width, time):
    """An unsigned bus value, bit names PREFIX0 (LSB) to PREFIX{width-1}, just before time."""
    value = 0
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in vcd:
            raise MeasureError(f"the trace has no {name}")
        level = value_at(vcd[name], time)
        if level not in ("0", "1"):
            raise MeasureError(f"{name} is {level} at {time:.4g} s")
        value |= (level == "1") << bit
    return value


# ----------------------------------------------------------------------------
# Loop measures
# ----------------------------------------------------------------------------
def phase_errors(ref_edges, dco_edges):
    """e of each reference edge in sample counts: positive when the DCO leads (Dwn)."""
    errors = []
    for edge in ref_edges:
        near = [dco for dco in dco_edges if abs(dco - edge) < REF_PERIOD / 2]
        if not near:
            errors.append(math.inf)
            continue
        closest = min(near, key=lambda dco: abs(dco - edge))
        errors.append((edge - closest) / SAMPLE_PERIOD)
    return errors


def loop_ran(ref_edges, dco_edges, acc_last):
    """Why the loop did not run, or "" when the last periods show it locked and running."""
    if len(ref_edges) < LAST_PERIODS + 1:
        return f"only {len(ref_edges)} reference edges"
    start, stop = ref_edges[-LAST_PERIODS - 1], ref_edges[-1]
    count = sum(start < edge <= stop for edge in dco_edges)
    if abs(count - LAST_PERIODS) > 1:
        return f"{count} DCO_CLK edges in the last {LAST_PERIODS} reference periods"
    worst = max(abs(error) for error in phase_errors(ref_edges[-LAST_PERIODS:], dco_edges))
    if worst > MAX_ERROR:
        return f"|e| reached {worst:.3g} in the last {LAST_PERIODS} periods"
    if acc_last in ACC_RAILS:
        return f"A ended on a rail ({acc_last})"
    return ""


def release_index(ref_edges, dco_edges):
    """Index of the reference edge at which the DCO left its last halt.

    The halt is the last gap of over 1.5 periods between DCO_CLK edges. The
    first edge after it comes one DCO period after the release, so the release
    is the reference edge nearest to one reference period before that edge.
    """
    after = [later for earlier, later in zip(dco_edges, dco_edges[1:]) if later - earlier > 1.5 * REF_PERIOD]
    if not after or not ref_edges:
        raise MeasureError("no halt and release of the DCO was seen")
    wanted = after[-1] - REF_PERIOD
    return min(range(len(ref_edges)), key=lambda index: abs(ref_edges[index] - wanted))


def lock_cycles(codes, release):
    """Periods until the code stays within 1 LSB of its final value, never before release."""
    final = codes[-1]
    index = len(codes)
    while index > 0 and abs(codes[index - 1] - final) <= 1:
        index -= 1
    return max(index, release)


def pole_fit(rows, step_time, window=None):
    """(tau in s, pole error in %) from the differential step of the replica.

    window gives the two shares of the step between which tau is fitted. By
    default it is the span that the DCO's ramp crosses, P from VREFN to VREFP
    with N opposite, which is VREFN/VH to VREFP/VH of a step from -VH to +VH.
    The comparator loads are nonlinear, so a fit over any other span would
    judge the replica on a capacitance that the DCO never sees.
    """
    before = [row for row in rows if row[0] <= step_time]
    after = [row for row in rows if row[0] > step_time]
    if len(before) < 2 or len(after) < 3:
        raise MeasureError("the replica trace does not span its step")
    start = before[-1][1] - before[-1][2]
    final = after[-1][1] - after[-1][2]
    swing = final - start
    if abs(swing) < 0.1:
        raise MeasureError(f"the replica output moved only {swing:.3g} V")
    if window is None:
        if abs(swing) <= 2 * VREFP:
            raise MeasureError(f"the replica step of {swing:.3g} V does not span the DCO's window")
        window = (2 * VREFN / abs(swing), 2 * VREFP / abs(swing))
    low, high = window
    if not 0 < low < high < 1:
        raise MeasureError(f"the fit window {low:.3g} to {high:.3g} is not inside the step")

    def crossing(share):
        level = start + share * swing
        previous = before[-1]
        for row in after:
            now, then = row[1] - row[2], previous[1] - previous[2]
            if (now - level) * swing >= 0:
                return previous[0] + (row[0] - previous[0]) * (level - then) / (now - then) if now != then else row[0]
            previous = row
        raise MeasureError(f"the replica output never reached {share:.0%} of its step")

    settle = after[-1][0] - step_time
    tau = (crossing(high) - crossing(low)) / math.log((1 - low) / (1 - high))
    if settle < 6 * tau:
        raise MeasureError(f"the replica was watched for only {settle / tau:.2g} time constants")
    return tau, (1 / (2 * math.pi * tau) / POLE_HZ - 1) * 100


# ----------------------------------------------------------------------------
# DCO codes
# ----------------------------------------------------------------------------
CODES = 32
DRIVE_SETTLED = 1e-3
EDGES = 5
# The tap selects reach the array through the gate inverters a few ns after the
# bench's edge, so a period must start this much later to count for the new code.
SELECT_DELAY = 10e-9
# The counter logs each change after the DCO_CLK edge that it counted, late by
# the input cell, the bridge's 1 ns and at most one 4 ns time step. A change
# later than this means that the counter missed an edge.
CHANGE_LAG = 20e-9


def rising_crossings(rows, level, column=1):
    """Times where one trace of the rows rises through level, interpolated."""
    times = []
    for previous, row in zip(rows, rows[1:]):
        if previous[column] < level <= row[column]:
            times.append(previous[0] + (row[0] - previous[0]) * (level - previous[column]) / (row[column] - previous[column]))
    return times


def whole_periods(edges, start, stop):
    """(begin, end) of each period that starts after start and ends by stop."""
    return [(begin, end) for begin, end in zip(edges, edges[1:]) if begin >= start + SELECT_DELAY and end <= stop]


def window_period(edges, start, stop, name="the window"):
    """Mean of the whole periods that start after start and end by stop, at least two."""
    inside = whole_periods(edges, start, stop)
    if len(inside) < 2:
        raise MeasureError(f"{name}: {len(inside)} whole DCO_CLK periods after its change, at least 2 needed")
    return (inside[-1][1] - inside[0][0]) / len(inside)


def smallest_step(periods):
    """(step, code) of the smallest period increase from code to code + 1."""
    steps = [(later - earlier, code) for code, (earlier, later) in enumerate(zip(periods, periods[1:]))]
    if not steps:
        raise MeasureError("fewer than two codes")
    return min(steps)


def period_mean(rows, begin, end, column=1):
    """Mean of one trace from begin to end, by the trapezoid rule."""
    def at(time):
        for previous, row in zip(rows, rows[1:]):
            if previous[0] <= time <= row[0]:
                if row[0] == previous[0]:
                    return row[column]
                return previous[column] + (row[column] - previous[column]) * (time - previous[0]) / (row[0] - previous[0])
        raise MeasureError(f"the trace does not reach {time:.4g} s")

    points = [(begin, at(begin))] + [(row[0], row[column]) for row in rows if begin < row[0] < end] + [(end, at(end))]
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (end - begin)


def falling_crossings(rows, level, column=1):
    """Times where one trace of the rows falls through level, interpolated."""
    inverted = [[row[0]] + [-value for value in row[1:]] for row in rows]
    return rising_crossings(inverted, -level, column)


def read_sweep(path):
    """(settle, edges, codes) from the line 'settle S edges E codes N order interleaved'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no sweep file {path}")
    words = path.read_text(errors="replace").split()
    if len(words) != 8 or words[0::2] != ["settle", "edges", "codes", "order"] or words[7] != "interleaved":
        raise MeasureError(f"{path} is not 'settle S edges E codes N order interleaved'")
    try:
        settle, edges, codes = float(words[1]), int(words[3]), int(words[5])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not (settle > 0 and edges > 0 and codes > 0):
        raise MeasureError(f"{path} holds an impossible sweep")
    return settle, edges, codes


def sweep_order(codes):
    """Codes in sweep order: even codes up, odd codes down, and code 0 again to close."""
    return list(range(0, codes, 2)) + list(range(codes - 1 - codes % 2, 0, -2)) + [0]


def read_counter(path):
    """(start, code, at_rising) of each window the counter began, and the times it finished.

    The counter logs one line a window, 'time_ns window code edge', where edge
    is the DCO_CLK edge that it counted last, and a line with code 'done'
    where it finished.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no counter log {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["#", "time_ns", "window", "code", "edge"]:
        raise MeasureError(f"{path} has no counter header")
    windows, finished = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 4 or words[3] not in ("rising", "falling") or finished:
            raise MeasureError(f"{path}:{number}: not 'time_ns window code edge'")
        try:
            time, window = float(words[0]) * 1e-9, int(words[1])
            code = None if words[2] == "done" else int(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if window != len(windows) or not math.isfinite(time) or (windows and time <= windows[-1][0]):
            raise MeasureError(f"{path}:{number}: window {window} at {time:.6g} s is out of sequence")
        if code is None:
            finished.append(time)
        else:
            windows.append((time, code, words[3] == "rising"))
    return windows, finished


def counter_windows(windows, finished, codes):
    """The counter's windows and its finish, which must follow the interleaved
    order with the edges alternating from a falling edge at the first window."""
    if not windows:
        raise MeasureError("the counter never started")
    order = sweep_order(codes)
    selected = [code for _, code, _ in windows]
    if not finished:
        raise MeasureError(f"the counter did not finish: it reached window {len(windows)} of {len(order)} "
                           f"(code {selected[-1]}) at {windows[-1][0]:.6g} s")
    if selected != order:
        raise MeasureError(f"the counter selected {selected}, not the interleaved order")
    for index, (time, _, at_rising) in enumerate(windows):
        if at_rising != (index % 2 == 1):
            raise MeasureError(f"window {index} at {time:.6g} s follows the wrong DCO_CLK edge")
    return windows, finished[0]


def window_edges(rises, falls, start, end, at_rising, name):
    """The three like edges of one window, rising after a change at a falling
    edge and falling after a change at a rising edge.

    The change must follow an edge of the other kind, and the window must
    hold exactly two edges of that kind and end just after its third like
    edge, so that a lost or false edge fails.
    """
    like, other = (falls, rises) if at_rising else (rises, falls)
    before = [time for time in rises + falls if time <= start]
    if not before:
        raise MeasureError(f"{name}: no DCO_CLK edge before its start at {start:.6g} s")
    trigger = max(before)
    if trigger not in other or start - trigger > CHANGE_LAG:
        raise MeasureError(f"{name}: the change at {start:.6g} s does not follow a "
                           f"{'rising' if at_rising else 'falling'} DCO_CLK edge within {CHANGE_LAG * 1e9:.0f} ns")
    inside = [time for time in like if start < time <= end]
    between = [time for time in other if start < time <= end]
    if len(inside) != 3 or len(between) != 2:
        raise MeasureError(f"{name}: {len(inside)} like and {len(between)} other DCO_CLK edges from "
                           f"{start:.6g} s to {end:.6g} s, not 3 and 2")
    if end - inside[-1] > CHANGE_LAG:
        raise MeasureError(f"{name}: its end at {end:.6g} s does not follow its third like edge")
    return inside


def mean_period(edges):
    """Mean period between the first and the last of a window's like edges."""
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def codes_figures(folder):
    folder = Path(folder)
    settle, edges, codes = read_sweep(folder / "dco_codes_sweep.txt")
    if codes != CODES or edges != EDGES:
        raise MeasureError(f"the sweep covers {codes} codes at {edges} edges a code, not {CODES} at {EDGES}")
    windows, finished = counter_windows(*read_counter(folder / "dco_sweep.txt"), codes)
    if windows[0][0] < settle:
        raise MeasureError(f"the sweep began at {windows[0][0]:.6g} s, before its settling time of {settle:.6g} s")
    rows = read_table(folder / "dco_codes.txt", 2)
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasureError("the DCO trace holds a value that is not finite")
    if rows[-1][0] < finished:
        raise MeasureError(f"the DCO trace ends at {rows[-1][0]:.6g} s, before the counter finished at {finished:.6g} s")
    high = max(row[2] for row in rows)
    if high < 0.5:
        raise MeasureError(f"DCO_CLK never rose above {high:.3g} V")
    rises, falls = rising_crossings(rows, high / 2, column=2), falling_crossings(rows, high / 2, column=2)

    # two whole periods after each change
    ends = [start for start, _, _ in windows[1:]] + [finished]
    measured = []
    for index, ((start, code, at_rising), end) in enumerate(zip(windows, ends)):
        name = "closing window" if index == len(windows) - 1 else f"code {code}"
        measured.append(window_edges(rises, falls, start, end, at_rising, name))
    periods = [0.0] * codes
    for (_, code, _), inside in zip(windows[:-1], measured[:-1]):
        periods[code] = mean_period(inside)

    # VH ripples with the DCO, so its level is a mean over a whole period. The
    # closing window returns to code 0 from code 1 at the end of the sweep,
    # which gives the level that VH settles to under the first window's load.
    before = [(begin, stop) for begin, stop in zip(rises, rises[1:]) if stop <= windows[0][0]]
    if not before:
        raise MeasureError("no whole DCO_CLK period before the sweep")
    start_level, settled = period_mean(rows, *before[-1]), period_mean(rows, *measured[-1][1:])
    if abs(start_level - settled) > DRIVE_SETTLED:
        raise MeasureError(f"VH was {(start_level - settled) * 1e3:+.2f} mV from its settled {settled:.4f} V "
                           f"when the sweep began, more than {DRIVE_SETTLED * 1e3:.0f} mV")

    step, code = smallest_step(periods)
    figures = {f"period_ns_{index}": period * 1e9 for index, period in enumerate(periods)}
    return figures | {"min_step_ns": step * 1e9, "min_step_code": code,
                      "gain_pct_per_code": ((periods[-1] / periods[0]) ** (1 / (codes - 1)) - 1) * 100,
                      "period_ns_0_closing": mean_period(measured[-1]) * 1e9,
                      "vh_settled_v": settled, "vh_start_error_mv": (start_level - settled) * 1e3,
                      "sweep_us": (finished - windows[0][0]) * 1e6}


def lock_figures(folder, start=0.0):
    """Figures of a lock run, or {"loop_dead": why} when the loop did not lock."""
    folder = Path(folder)
    stopped = monitor_stop(folder / "monitor_stop.txt")
    if stopped:
        return {"loop_dead": f"the monitor ended the run early: {stopped}"}
    vcd = read_vcd(folder / "logic.vcd")
    for name in ("ref_clk", "dco_clk", "step_d", "locked"):
        if name not in vcd:
            raise MeasureError(f"the trace has no {name}")
    steps = rising_edges(vcd["step_d"])
    if not steps:
        raise MeasureError("the replica was never stepped")
    step = steps[0]
    all_ref = [edge for edge in rising_edges(vcd["ref_clk"]) if start < edge]
    ref_edges = [edge for edge in all_ref if edge <= step]
    dco_edges = [edge for edge in rising_edges(vcd["dco_clk"]) if edge <= step + REF_PERIOD / 2]
    acc_last = bus_at(vcd, "a", 10, step)
    why = loop_ran(ref_edges, dco_edges, acc_last)
    if why:
        return {"loop_dead": why}
    locked = [edge for edge in rising_edges(vcd["locked"]) if start < edge <= step]
    if not locked:
        return {"loop_dead": f"LOCKED did not rise in {len(ref_edges)} periods"}
    release = release_index(ref_edges, dco_edges)
    monitor_counts(read_monitor(folder / "monitor.txt"), ref_edges[release])

    # the judged code must hold while the replica settles
    code = bus_at(vcd, "c", 5, step)
    for edge in all_ref[len(ref_edges):]:
        later = bus_at(vcd, "c", 5, edge)
        if later != code:
            raise MeasureError(f"the filter code moved from {code} to {later} at {edge:.4g} s, "
                               "while the replica settled")

    codes = [bus_at(vcd, "c", 5, edge) for edge in ref_edges]
    window_start = sum(edge < locked[0] for edge in ref_edges) - LAST_PERIODS
    tau, error = pole_fit(read_table(folder / "replica.txt", 2), step)
    window = ref_edges[max(window_start, 0)]
    vrefp, vrefn = reference_ripple(read_table(folder / "references.txt", 2), window, step, REFERENCES)
    return {"vrefp_ripple_mv": vrefp, "vrefn_ripple_mv": vrefn, "cycles": max(lock_cycles(codes, release), window_start), "code": code, "acc": acc_last,
            "release": release, "locked_period": window_start + LAST_PERIODS - 1, "tau_ns": tau * 1e9,
            "pole_error_pct": error, "periods": len(ref_edges)}


def reference_ripple(rows, start, stop, nominal):
    """Largest departure of each reference from its source value over [start, stop], in mV."""
    inside = [row for row in rows if start <= row[0] <= stop]
    if len(inside) < 3:
        raise MeasureError(f"the reference trace holds {len(inside)} points between {start:.4g} s and {stop:.4g} s")
    return [max(abs(row[column] - level) for row in inside) * 1e3 for column, level in enumerate(nominal, 1)]


# ----------------------------------------------------------------------------
# DCO period against the replica's tau at one code
# ----------------------------------------------------------------------------
TAU_RUN_FROM, TAU_STEP = 4e-6, 7.2e-6


def tau_figures(folder):
    """Mean DCO period before the replica step, the replica's tau after it, and their ratio."""
    folder = Path(folder)
    clock = read_table(folder / "dco_clock.txt", 1)
    high = max(row[1] for row in clock)
    period = window_period(rising_crossings(clock, high / 2), TAU_RUN_FROM, TAU_STEP, "the DCO run")
    tau, error = pole_fit(read_table(folder / "replica.txt", 2), TAU_STEP)
    return {"period_ns": period * 1e9, "tau_ns": tau * 1e9, "period_per_tau": period / tau, "pole_error_pct": error}


# ----------------------------------------------------------------------------
# Trip delay of the free-running DCO
# ----------------------------------------------------------------------------
TRIP_COLUMNS = ("p", "vrefp", "vrefn", "up_trip", "down_trip", "dir", "dp", "dn", "vdda")
TRIPS_FROM = 2e-6
# Below the threshold of any trip input at every corner, so that every trip
# reaches it before the reversal turns the comparator back.
COMPARATOR_LEVEL = 0.3
# A reversal later than this after its threshold crossing belongs to no trip.
TRIP_WINDOW = 200e-9


def crossings(rows, value, rising):
    """Times where value(row) passes zero in one direction, interpolated."""
    times = []
    for previous, row in zip(rows, rows[1:]):
        before, after = value(previous), value(row)
        if (before < 0 <= after) if rising else (before > 0 >= after):
            times.append(previous[0] + (row[0] - previous[0]) * before / (before - after))
    return times


def first_after(times, start, name):
    later = [time for time in times if start <= time <= start + TRIP_WINDOW]
    if not later:
        raise MeasureError(f"no {name} within {TRIP_WINDOW * 1e9:.0f} ns of the trip at {start:.6g} s")
    return later[0]


def trip_delays(rows, start=TRIPS_FROM):
    """Mean delays in ns of both trips from the threshold crossing of P.

    A trip starts where P crosses its threshold. The comparator's delay ends
    where its output passes COMPARATOR_LEVEL, the latch's where DIR passes
    VDDA/2, and td where DP and DN cross. The bridge's share is the time from
    DIR to the reversal. The overshoot is P's furthest excursion beyond the
    threshold within the window, in mV.
    """
    at = {name: index for index, name in enumerate(("time",) + TRIP_COLUMNS)}
    half = lambda name: lambda row: row[at[name]] - row[at["vdda"]] / 2
    drive = lambda row: row[at["dp"]] - row[at["dn"]]
    figures = {}
    for side, threshold, output, rising in (("up", "vrefp", "up_trip", True), ("down", "vrefn", "down_trip", False)):
        sign = 1 if rising else -1
        trips = [time for time in crossings(rows, lambda row: row[at["p"]] - row[at[threshold]], rising)
                 if start <= time <= rows[-1][0] - TRIP_WINDOW]
        if len(trips) < 2:
            raise MeasureError(f"{len(trips)} {side} trips after {start:.3g} s, at least 2 needed")
        outputs = crossings(rows, lambda row: row[at[output]] - COMPARATOR_LEVEL, True)
        latches = crossings(rows, half("dir"), not rising)
        reversals = crossings(rows, drive, not rising)
        parts = {"comparator": [], "latch": [], "bridge": [], "td": [], "overshoot": []}
        for trip in trips:
            output_time = first_after(outputs, trip, f"{output} edge")
            latch_time = first_after(latches, trip, "DIR edge")
            reversal = first_after(reversals, latch_time, "drive reversal")
            parts["comparator"].append(output_time - trip)
            parts["latch"].append(latch_time - trip)
            parts["bridge"].append(reversal - latch_time)
            parts["td"].append(reversal - trip)
            span = [row for row in rows if trip <= row[0] <= trip + TRIP_WINDOW]
            parts["overshoot"].append(max(sign * (row[at["p"]] - row[at[threshold]]) for row in span))
        for name, values in parts.items():
            mean = sum(values) / len(values)
            if name == "overshoot":
                figures[f"overshoot_{side}_mv"] = mean * 1e3
            else:
                figures[f"{name}_{side}_ns"] = mean * 1e9
        figures[f"trips_{side}"] = len(trips)
        figures[f"td_{side}_spread_ns"] = (max(parts["td"]) - min(parts["td"])) * 1e9
    figures["td_ns"] = (figures["td_up_ns"] + figures["td_down_ns"]) / 2
    return figures


def trip_figures(folder):
    return trip_delays(read_table(Path(folder) / "trips.txt", len(TRIP_COLUMNS)))


def read_monitor(path):
    """Rows of the bench monitor's period log as dicts of ints (time_ns a float)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no monitor log {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split()[1:] != list(MONITOR_COLUMNS):
        raise MeasureError(f"{path} has no monitor header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(MONITOR_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(MONITOR_COLUMNS)}")
        try:
            row = {name: float(word) if name == "time_ns" else int(word) for name, word in zip(MONITOR_COLUMNS, words)}
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} logs no period")
    return rows


def monitor_stop(path):
    """The monitor's reason for ending a run early, or "" when it wrote none."""
    path = Path(path)
    if not path.exists():
        return ""
    reason = path.read_text(errors="replace").strip()
    if not reason:
        raise MeasureError(f"{path} gives no reason")
    return reason


def monitor_counts(rows, release_time):
    """Raise unless the logic saw every sampling edge, and the DCO ran after its release.

    While acquiring, a DCO up to 1.6 times slower than the reference skips a
    reference period now and then, so the DCO counts as stopped only when two
    periods in a row after the release hold no DCO_CLK edge.
    """
    silent = 0
    for row in rows:
        if row["sample_edges"] != SAMPLE_EDGES:
            raise MeasureError(f"the logic saw {row['sample_edges']} SAMPLE_CLK edges in period {row['period']}, "
                               f"not {SAMPLE_EDGES}")
        if row["time_ns"] * 1e-9 <= release_time + 1.5 * REF_PERIOD:
            continue
        silent = silent + 1 if row["dco_edges"] == 0 else 0
        if silent == 2:
            raise MeasureError(f"the logic saw no DCO_CLK edge in periods {row['period'] - 1} and {row['period']}, "
                               "after the release")


def cpu_seconds(path):
    """The analysis CPU time that 'rusage time' wrote into an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no ngspice log {path}")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{path} holds no analysis time")
    return float(found[-1])


def time_reversals(path):
    """Count of d_cosim's 'time reversal' lines in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no ngspice log {path}")
    return sum("time reversal" in line for line in path.read_text(errors="replace").splitlines())


def accumulator_trace(folder):
    """A in LSB at every period of the monitor log, as one line of text."""
    rows = read_monitor(Path(folder) / "monitor.txt")
    return "accumulator by period: " + " ".join(f"{row['acc'] / 32:.2f}" for row in rows)


def main(argv):
    if len(argv) not in (3, 4) or argv[1] not in ("lock", "codes", "tau", "trips"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        start = float(argv[3]) if len(argv) == 4 else 0.0
        if argv[1] == "codes":
            figures = codes_figures(argv[2])
            figures["time_reversals"] = time_reversals(Path(argv[2]) / "run.log")
            figures["cpu_s"] = cpu_seconds(Path(argv[2]) / "run.log")
        elif argv[1] == "tau":
            figures = tau_figures(argv[2])
        elif argv[1] == "trips":
            figures = trip_figures(argv[2])
        else:
            figures = lock_figures(argv[2], start)
            print(accumulator_trace(argv[2]))
            figures["time_reversals"] = time_reversals(Path(argv[2]) / "run.log")
            figures["cpu_s"] = cpu_seconds(Path(argv[2]) / "run.log")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    if "loop_dead" in figures:
        print(f"the loop did not lock: {figures.pop('loop_dead')}")
        figures = {name: value for name, value in figures.items() if name in ("time_reversals", "cpu_s")}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
