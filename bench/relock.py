#!/usr/bin/env python3
# ============================================================================
# relock.py : lock at one temperature, re-lock 30 C hotter
# ============================================================================
"""Command bench. Two analyses cannot share a simulator state, so the
accumulator that the first run locks to is restored through ACC_LOAD in the
second, which is 30 C hotter. Uses $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_TEMP."""

import os
import subprocess
import sys
from pathlib import Path

import tisra_measure as measure

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
COLDEST, HOTTEST, STEP = -20.0, 85.0, 30.0
PD_FALL = 2e-6


def temperatures(corner_temp):
    """(lock, relock) in C, both inside the range: the corner's own is one of them."""
    lock = corner_temp - STEP if corner_temp - STEP >= COLDEST else corner_temp
    if lock + STEP > HOTTEST:
        raise measure.MeasureError(f"no 30 C step fits above {lock:g} C")
    return lock, lock + STEP


def restore_stimulus(acc):
    """PD high with IBIAS off, ACC_IN set, one ACC_LOAD pulse, then PD low."""
    lines = ["* restore of the retained accumulator, PD falls at 2 us",
             "VRST RST_SRC 0 PWL(0 0 200n 0 200.5n {vddd})",
             "RRST RST_SRC RST_N 50",
             "VPD  PD_SRC 0 PWL(0 {vddd} 2u {vddd} 2.0005u 0)",
             "RPD  PD_SRC PD 1k",
             "VLD  LD_SRC 0 PWL(0 0 0.8u 0 0.8005u {vddd} 1.2u {vddd} 1.2005u 0)",
             "RLD  LD_SRC ACC_LOAD 1k",
             "VBON BIAS_ON 0 PWL(0 0 2u 0 2.0005u 1)"]
    for bit in range(10):
        level = "{vddd}" if acc >> bit & 1 else "0"
        lines += [f"VAI{bit} AI{bit}_SRC 0 {level}", f"RAI{bit} AI{bit}_SRC ACC_IN{bit} 1k"]
    return "\n".join(lines) + "\n"


def run(folder, temp, stimulus):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/tisra_cosim.vvp")
    cosim = (BENCH / "logic_cosim.inc").read_text().replace("$ROOT/build/rtl/tisra_cosim.vvp", "./cosim.vvp")
    deck = "\n".join([
        f"* relock bench run at {temp:g} C",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f".temp {temp:g}",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        cosim,
        (BENCH / "tisra_lock_dut.inc").read_text().replace("$ROOT", str(ROOT)),
        stimulus,
        (BENCH / "lock_run.inc").read_text(),
        ".end", ""])
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise measure.MeasureError(f"ngspice failed at {temp:g} C; see {folder / 'run.log'}")


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    lock_temp, relock_temp = temperatures(float(os.environ["SIGNOFF_TEMP"]))
    stimulus = (BENCH / "cold_start.inc").read_text()
    run(out / "lock", lock_temp, stimulus)
    print(f"lock_time_reversals = {measure.time_reversals(out / 'lock' / 'run.log')}")
    print(f"lock_cpu_s = {measure.cpu_seconds(out / 'lock' / 'run.log'):.1f}")
    locked = measure.lock_figures(out / "lock", 200e-9)
    if "loop_dead" in locked:
        raise measure.MeasureError(f"the lock at {lock_temp:g} C did not lock: {locked['loop_dead']}")
    print(f"lock_temp_c = {lock_temp:g}")
    print(f"lock_code = {locked['code']}")
    print(f"lock_acc = {locked['acc']}")
    print(f"lock_cycles = {locked['cycles']}")
    run(out / "relock", relock_temp, restore_stimulus(locked["acc"]))
    print(f"relock_time_reversals = {measure.time_reversals(out / 'relock' / 'run.log')}")
    print(f"relock_cpu_s = {measure.cpu_seconds(out / 'relock' / 'run.log'):.1f}")
    print(measure.accumulator_trace(out / "relock"))
    relocked = measure.lock_figures(out / "relock", PD_FALL)
    if "loop_dead" in relocked:
        print(f"the re-lock did not lock: {relocked['loop_dead']}")
        return 0
    print(f"relock_temp_c = {relock_temp:g}")
    print(f"code = {relocked['code']}")
    print(f"pole_error_pct = {relocked['pole_error_pct']:.4g}")
    if abs(relocked["pole_error_pct"]) <= 4:
        print(f"cycles = {relocked['cycles']}")
    else:
        print("relock figure withheld: the replica pole is more than 4 % off")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"relock error: {error}", file=sys.stderr)
        sys.exit(1)
