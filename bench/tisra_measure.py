#!/usr/bin/env python3
# ============================================================================
# tisra_measure.py : figures of the lock, relock and DCO benches
# ============================================================================
"""Reads what the benches write and prints their figures as 'name = value'.

    python3 bench/tisra_measure.py lock   RUN_FOLDER [START]
    python3 bench/tisra_measure.py codes  RUN_FOLDER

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
MAX_ERROR = 2
ACC_RAILS = (0, 1023)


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


def pole_fit(rows, step_time):
    """(tau in s, pole error in %) from the differential step of the replica."""
    before = [row for row in rows if row[0] <= step_time]
    after = [row for row in rows if row[0] > step_time]
    if len(before) < 2 or len(after) < 3:
        raise MeasureError("the replica trace does not span its step")
    start = before[-1][1] - before[-1][2]
    final = after[-1][1] - after[-1][2]
    swing = final - start
    if abs(swing) < 0.1:
        raise MeasureError(f"the replica output moved only {swing:.3g} V")

    def crossing(share):
        level = start + share * swing
        previous = before[-1]
        for row in after:
            now, then = row[1] - row[2], previous[1] - previous[2]
            if (now - level) * swing >= 0:
                return previous[0] + (row[0] - previous[0]) * (level - then) / (now - then) if now != then else row[0]
            previous = row
        raise MeasureError(f"the replica output never reached {share:.0%} of its step")

    t10, t90 = crossing(0.1), crossing(0.9)
    settle = after[-1][0] - step_time
    tau = (t90 - t10) / math.log(9)
    if settle < 6 * tau:
        raise MeasureError(f"the replica was watched for only {settle / tau:.2g} time constants")
    return tau, (1 / (2 * math.pi * tau) / POLE_HZ - 1) * 100


def rising_crossings(rows, level):
    """Times where the first trace of the rows rises through level, interpolated."""
    times = []
    for previous, row in zip(rows, rows[1:]):
        if previous[1] < level <= row[1]:
            times.append(previous[0] + (row[0] - previous[0]) * (level - previous[1]) / (row[1] - previous[1]))
    return times


def code_periods(edges, window, codes=32):
    """The last whole period in each code's window, in s."""
    periods = []
    for code in range(codes):
        inside = [edge for edge in edges if code * window < edge <= (code + 1) * window]
        if len(inside) < 3:
            raise MeasureError(f"code {code}: {len(inside)} DCO_CLK edges in its window, at least 3 needed")
        periods.append(inside[-1] - inside[-2])
    return periods


def smallest_step(periods):
    """(step, code) of the smallest period increase from code to code + 1."""
    steps = [(later - earlier, code) for code, (earlier, later) in enumerate(zip(periods, periods[1:]))]
    if not steps:
        raise MeasureError("fewer than two codes")
    return min(steps)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def codes_figures(folder, window=2.6e-6):
    rows = read_table(Path(folder) / "dco_clk.txt", 1)
    high = max(row[1] for row in rows)
    if high < 0.5:
        raise MeasureError(f"DCO_CLK never rose above {high:.3g} V")
    periods = code_periods(rising_crossings(rows, high / 2), window)
    step, code = smallest_step(periods)
    figures = {f"period_ns_{index}": period * 1e9 for index, period in enumerate(periods)}
    return figures | {"min_step_ns": step * 1e9, "min_step_code": code,
                      "gain_pct_per_code": ((periods[-1] / periods[0]) ** (1 / 31) - 1) * 100}


def lock_figures(folder, start=0.0):
    vcd = read_vcd(Path(folder) / "logic.vcd")
    for name in ("ref_clk", "dco_clk", "step_d"):
        if name not in vcd:
            raise MeasureError(f"the trace has no {name}")
    steps = rising_edges(vcd["step_d"])
    if not steps:
        raise MeasureError("the replica was never stepped")
    step = steps[0]
    ref_edges = [edge for edge in rising_edges(vcd["ref_clk"]) if start < edge <= step]
    dco_edges = [edge for edge in rising_edges(vcd["dco_clk"]) if edge <= step + REF_PERIOD / 2]
    acc_last = bus_at(vcd, "a", 10, step)
    why = loop_ran(ref_edges, dco_edges, acc_last)
    if why:
        return {"loop_dead": why}
    codes = [bus_at(vcd, "c", 5, edge) for edge in ref_edges]
    release = release_index(ref_edges, dco_edges)
    tau, error = pole_fit(read_table(Path(folder) / "replica.txt", 2), step)
    return {"cycles": lock_cycles(codes, release), "code": codes[-1], "acc": acc_last,
            "release": release, "tau_ns": tau * 1e9, "pole_error_pct": error,
            "periods": len(ref_edges)}


def main(argv):
    if len(argv) not in (3, 4) or argv[1] not in ("lock", "codes"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        start = float(argv[3]) if len(argv) == 4 else 0.0
        figures = codes_figures(argv[2]) if argv[1] == "codes" else lock_figures(argv[2], start)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    if "loop_dead" in figures:
        print(f"the loop did not run: {figures['loop_dead']}")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
