#!/usr/bin/env python3
# ============================================================================
# locked_current.py : supply current while tracking, logic on transistors
# ============================================================================
"""Command bench in two runs, because the synthesised logic on transistors
costs about 2 CPU s per simulated ns. Uses $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import tisra_measure as measure

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
TESTBENCH = ROOT / "tb/tisra_cosim.sv"
COSIM = ROOT / "build/rtl/tisra_cosim.vvp"
GATES = ROOT / "build/synth/tisra_logic_gates.sp"
CELLS = ROOT / "build/synth/tisra_logic_cells.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

PERIOD = measure.REF_PERIOD
SAMPLE_PERIOD = PERIOD / 32

# ----------------------------------------------------------------------------
# Restore and windows
# ----------------------------------------------------------------------------
# ACC_IN near the accumulator that the restored loop settles to at tt
LOCK_ACC = 504
RESET_RISE = 200e-9
LOAD_PULSE = (400e-9, 600e-9)
PD_FALL = 800e-9
# The restored loop tracks from its release on, so 8 periods show it tracking
# and keep the restore run within its 15 CPU minutes on the extracted core.
TRACK_PERIODS = 8
LOGIC_PERIODS = 1
# the loop is released 8 or 9 reference edges after PD falls
LATEST_RELEASE = 10

# ----------------------------------------------------------------------------
# Logic run
# ----------------------------------------------------------------------------
EDGE = 0.5e-9
QUIET = 6e-9
OUTPUT_LOAD = "20f"
# The charge that each clock source pushes into the logic is counted in the
# total, because the chip's clock driver, the REF_CLK cell and the DCO's clock
# buffer deliver it from a supply. Run 1 drives only the bridges with them.
CLOCK_SOURCES = {"ref_clk": "i(vref)", "sample_clk": "i(vsmp)", "dco_clk": "i(vdco)"}
# KLU halves the cost of each iteration. The logic stays at the sign-off's
# reltol of 1e-4: at 1e-3 a false pulse of the gated warm-up clock flipped two
# flip-flops 52 ns into the window.
LOGIC_OPTIONS = "klu chgtol=1e-12"
# The logic run stops now and then with a timestep too small at one of the
# first SAMPLE_CLK edges after a DCO_CLK edge, at every setting tried, and
# the time points decide where. A run that stops is repeated with the next
# step. The 1 ns step costs most and ran through where 1.5 ns and 2 ns stopped.
LOGIC_STEPS = ("1n", "1.5n", "2n")
# eprvcd takes at most 93 nodes
EPRVCD_LIMIT = 60
# The charge meters integrate each supply current with the simulator's own
# integration formula. A trapezoid over the saved points of a Gear run misses
# the short switching spikes by several percent.
METER = "100p"

# The start state is held through the operating point by a pull on each net
# and latch node that vanishes once the transient starts. A .ic on the same
# nodes made ngspice clear its matrix row against every node at each
# operating-point iteration, about 0.6 s an iteration here, and the gmin
# stepping after a singular first Newton step takes several hundred.
HOLD = "10m"

# Storage node of each sequential kit cell, held while its clock is low. The
# dfrbpq master is then transparent, and its slave latch holds Q on net5. The
# lgcp latch is transparent with its clock low.
STORAGE = {
    "sg13g2_dfrbpq_1": "net5",
    "sg13g2_lgcp_1": None,
}
# master node of a flip-flop whose clock is high, and whether it holds Q inverted
MASTER = {
    "sg13g2_dfrbpq_1": ("net6", True),
}
SEQUENTIAL = re.compile(r"sg13g2_(df|dl|sdf|lgcp|sigh)")


class BenchError(measure.MeasureError):
    pass


class StepCollapse(BenchError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


# ============================================================================
# Netlist readers
# ============================================================================
def spice_lines(text):
    """Logical lines of a SPICE file, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_pins(path):
    """{subcircuit: [pins]} of a SPICE file."""
    return {words[1]: words[2:] for words in map(str.split, spice_lines(Path(path).read_text()))
            if words[0].lower() == ".subckt"}


def testbench_ports():
    """(input bits, output bits) of the co-simulated top, in port order, buses from the top bit down."""
    text = TESTBENCH.read_text()
    header = re.search(r"module\s+tisra_cosim\b.*?\)\s*\((.*?)\);", text, re.S)
    if not header:
        raise BenchError(f"no port list of tisra_cosim in {TESTBENCH}")
    bits = {"input": [], "output": []}
    for direction, high, low, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header[1]):
        if high:
            bits[direction] += [f"{name}{bit}" for bit in range(int(high), int(low) - 1, -1)]
        else:
            bits[direction].append(name)
    return bits["input"], bits["output"]


def cosim_interface():
    """Each logic port bit with its event node and deck node, from the co-simulation decks."""
    cosim = spice_lines((BENCH / "logic_cosim.inc").read_text())
    dut = spice_lines((BENCH / "tisra_lock_dut.inc").read_text().replace("$ROOT", str(ROOT)))
    subckt = next((line.split() for line in cosim if line.lower().startswith(".subckt")), None)
    if not subckt:
        raise BenchError("logic_cosim.inc holds no subcircuit")
    kinds = {words[1].lower(): words[2].lower() for words in (line.split() for line in cosim)
             if words[0].lower() == ".model" and len(words) > 2}
    bridges, cosim_vectors = {}, None
    for line in cosim:
        if not line[0] in "aA":
            continue
        vectors = [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
        kind = kinds.get(line.rsplit("]", 1)[-1].split()[0].lower())
        if kind == "d_cosim":
            cosim_vectors = vectors
        elif kind in ("adc_bridge", "dac_bridge"):
            bridges.update(zip(vectors[0], vectors[1]))
            bridges.update(zip(vectors[1], vectors[0]))
    if not cosim_vectors or len(cosim_vectors) != 2:
        raise BenchError("logic_cosim.inc holds no d_cosim instance with an input and an output vector")
    instance = next((line.split() for line in dut if line[0] in "xX" and line.split()[-1] == subckt[1]), None)
    if not instance or len(instance) - 2 != len(subckt) - 2:
        raise BenchError(f"tisra_lock_dut.inc does not place {subckt[1]} with all its ports")
    top = dict(zip(subckt[2:], instance[1:-1]))

    inputs, outputs = testbench_ports()
    interface = []
    for direction, ports, events in (("in", inputs, cosim_vectors[0]), ("out", outputs, cosim_vectors[1])):
        if len(ports) != len(events):
            raise BenchError(f"tisra_cosim has {len(ports)} {direction}put bits, its d_cosim vector {len(events)}")
        for port, event in zip(ports, events):
            analog = bridges.get(event)
            interface.append({"port": port, "event": f"{instance[0]}.{event}".lower(),
                              "node": top.get(analog) if analog else None})
    return interface


def header_vddd():
    match = re.search(r"^\.param\s+vddd\s*=\s*([0-9.eE+-]+)", Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.M)
    if not match:
        raise BenchError("the header gives no vddd")
    return float(match[1])


def max_step():
    """The maximum time step of the lock bench's transient."""
    for line in spice_lines((BENCH / "lock_run.inc").read_text()):
        words = line.split()
        if words[0].lower() == "tran" and len(words) >= 5:
            return words[4]
    raise BenchError("lock_run.inc gives no maximum time step")


# ============================================================================
# Simulation
# ============================================================================
def simulate(folder, deck):
    """Run one ngspice deck in folder; its CPU seconds."""
    (folder / "run.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
                if re.search(r"error|too small|aborted|stepping failed", line, re.I) and "time reversal" not in line]
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if done.returncode != 0 or failures:
        why = failures[0].strip() if failures else f"exit status {done.returncode}"
        message = f"ngspice failed in {folder.name} after {cpu:.0f} CPU s: {why}; see {folder / 'run.log'}"
        raise StepCollapse(message, cpu) if "too small" in why else BenchError(message)
    return cpu


def solver_counts(path):
    """Time points, rejected points, Newton iterations and operating-point seconds from a log's rusage table."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    found = {}
    for key, label in (("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                       ("iterations", "Transient iterations"), ("total_s", "Total analysis time (seconds)"),
                       ("tran_s", "Transient analysis time")):
        match = re.search(rf"^{re.escape(label)} = ([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"{path} holds no '{label}' line")
        found[key] = float(match[1])
    found["op_s"] = found.pop("total_s") - found["tran_s"]
    return found


def report_run(name, folder, cpu, length):
    counts = solver_counts(folder / "run.log")
    print(f"{name}_cpu_s = {cpu:.1f}")
    print(f"{name}_simulated_ns = {length * 1e9:.1f}")
    print(f"{name}_time_points = {counts['points']:.0f}")
    print(f"{name}_rejected_points = {counts['rejected']:.0f}")
    print(f"{name}_newton_iterations = {counts['iterations']:.0f}")
    print(f"{name}_operating_point_s = {counts['op_s']:.1f}")


def charge_meter(name, source, sign):
    """A current-controlled source into a capacitor, whose voltage is the delivered charge over METER."""
    nodes = f"Q{name} 0" if sign > 0 else f"0 Q{name}"
    return [f"FQ{name} {nodes} {source} 1", f"CQ{name} Q{name} 0 {METER}", f"RQ{name} Q{name} 0 1e15",
            f".ic v(q{name.lower()})=0"]


def mean_current(rows, column, begin, end):
    """Mean current from a charge meter's trace between two times."""
    def at(time):
        for earlier, later in zip(rows, rows[1:]):
            if earlier[0] <= time <= later[0]:
                share = (time - earlier[0]) / (later[0] - earlier[0]) if later[0] > earlier[0] else 0
                return earlier[column] + share * (later[column] - earlier[column])
        raise BenchError(f"the trace does not reach {time:.4g} s")
    meter = float(METER.rstrip("p")) * 1e-12
    return (at(end) - at(begin)) * meter / (end - begin)


def crossings(rows, column, level, rising=True):
    times = []
    for earlier, later in zip(rows, rows[1:]):
        low, high = (earlier, later) if rising else (later, earlier)
        if low[column] < level <= high[column]:
            share = (level - earlier[column]) / (later[column] - earlier[column])
            times.append(earlier[0] + (later[0] - earlier[0]) * share)
    return times


# ============================================================================
# Run 1: the IP with its co-simulated logic
# ============================================================================
def restore_stimulus(acc):
    lines = ["* reset, then one ACC_LOAD pulse while PD is high",
             f"VRST RST_SRC 0 PWL(0 0 {RESET_RISE:g} 0 {RESET_RISE + 0.5e-9:g} {{vddd}})",
             "RRST RST_SRC RST_N 50",
             f"VPD  PD_SRC 0 PWL(0 {{vddd}} {PD_FALL:g} {{vddd}} {PD_FALL + 0.5e-9:g} 0)",
             "RPD  PD_SRC PD 1k",
             f"VLD  LD_SRC 0 PWL(0 0 {LOAD_PULSE[0]:g} 0 {LOAD_PULSE[0] + 0.5e-9:g} {{vddd}} "
             f"{LOAD_PULSE[1]:g} {{vddd}} {LOAD_PULSE[1] + 0.5e-9:g} 0)",
             "RLD  LD_SRC ACC_LOAD 1k",
             f"VBON BIAS_ON 0 PWL(0 0 {PD_FALL:g} 0 {PD_FALL + 0.5e-9:g} 1)"]
    for bit in range(10):
        level = "{vddd}" if acc >> bit & 1 else "0"
        lines += [f"VAI{bit} AI{bit}_SRC 0 {level}", f"RAI{bit} AI{bit}_SRC ACC_IN{bit} 1k"]
    return lines


def run_ip(folder, interface):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    if not COSIM.is_file():
        raise BenchError(f"no {COSIM}; run make rtl")
    link.symlink_to(COSIM)
    nodes = {entry["port"]: entry["node"] for entry in interface}
    if not nodes.get("ref_clk") or not nodes.get("dco_clk") or not nodes.get("sample_clk"):
        raise BenchError("the logic's clock inputs have no deck node")
    stop = PD_FALL + (LATEST_RELEASE + TRACK_PERIODS + 1) * PERIOD
    events = [entry["event"] for entry in interface]
    cosim = (BENCH / "logic_cosim.inc").read_text().replace("$ROOT/build/rtl/tisra_cosim.vvp", "./cosim.vvp")
    deck = [
        "* locked_current: the IP with co-simulated logic from a restored lock",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        cosim,
        (BENCH / "tisra_lock_dut.inc").read_text().replace("$ROOT", str(ROOT)),
        *restore_stimulus(LOCK_ACC),
        "",
        "* charge meters",
        *charge_meter("DDA", "VDDA", +1),
        *charge_meter("BIAS", "VIBIAS", -1),
        *charge_meter("DDD", "VDDD", +1),
        "",
        ".control",
        f"save v(qdda) v(qbias) v(qddd) v({nodes['ref_clk']}) v({nodes['sample_clk']}) v({nodes['dco_clk']})",
        f"tran 5n {stop:.6g} 0 {max_step()}",
        "rusage all",
        "wrdata supplies.txt v(qdda) v(qbias) v(qddd)",
        f"wrdata clocks.txt v({nodes['ref_clk']}) v({nodes['sample_clk']}) v({nodes['dco_clk']})",
        *[f"eprvcd {' '.join(events[first:first + EPRVCD_LIMIT])} > logic{first // EPRVCD_LIMIT}.vcd"
          for first in range(0, len(events), EPRVCD_LIMIT)],
        ".endc",
        ".end", ""]
    return simulate(folder, "\n".join(deck)), stop


def ip_window(folder, interface, vddd):
    """Reference edges of the 16 tracked periods, as the logic's REF_CLK input crosses VDDD/2."""
    vcd = {}
    for path in sorted(folder.glob("logic[0-9]*.vcd")):
        vcd.update(measure.read_vcd(path))
    names = {entry["event"].split(".")[-1]: entry["port"] for entry in interface}
    traces = {names[name]: changes for name, changes in vcd.items() if name in names}
    for port in ("pd", "dco_en"):
        if port not in traces:
            raise BenchError(f"the logic trace has no {port}")
    pd_falls = [time for time, value in traces["pd"] if value == "0" and time > RESET_RISE]
    if not pd_falls:
        raise BenchError("the logic never saw PD fall")
    enables = [edge for edge in measure.rising_edges(traces["dco_en"]) if edge > pd_falls[0]]
    if len(enables) < 2:
        raise BenchError(f"DCO_EN rose {len(enables)} times after PD fell, so the loop was never released")
    release = enables[1]

    clocks = measure.read_table(folder / "clocks.txt", 3)
    edges = crossings(clocks, 1, vddd / 2)
    first = max(index for index, edge in enumerate(edges) if edge < release)
    after_pd = sum(edge > pd_falls[0] for edge in edges[:first + 1])
    if after_pd > LATEST_RELEASE:
        raise BenchError(f"the loop was released {after_pd} periods after PD fell, later than {LATEST_RELEASE}")
    window = edges[first:first + TRACK_PERIODS + 1]
    if len(window) != TRACK_PERIODS + 1:
        raise BenchError(f"the run ended {len(window) - 1} periods after the release")
    return window, traces, clocks


def check_tracking(folder, window):
    """e of each tracked period, after the monitor's counts are checked.

    The tick after a period's closing edge takes its e, and the monitor logs
    it at the next reference edge.
    """
    rows = measure.read_monitor(folder / "monitor.txt")
    measure.monitor_counts(rows, window[0])

    def logged(begin, end):
        return [row for row in rows if begin + PERIOD / 2 < row["time_ns"] * 1e-9 <= end + PERIOD / 2]

    inside = logged(window[0], window[-1])
    if len(inside) != TRACK_PERIODS:
        raise BenchError(f"the monitor logged {len(inside)} of the {TRACK_PERIODS} tracked periods")
    edges = sum(row["dco_edges"] for row in inside)
    if abs(edges - TRACK_PERIODS) > 1:
        raise BenchError(f"DCO_CLK gave {edges} edges in the {TRACK_PERIODS} tracked periods")
    errors = [row["error"] for row in logged(window[1], window[-1] + PERIOD)]
    if len(errors) != TRACK_PERIODS:
        raise BenchError(f"the monitor logged e for {len(errors)} of the {TRACK_PERIODS} tracked periods")
    return errors


def logic_window(window, errors):
    """The latest LOGIC_PERIODS tracked periods in a row with |e| at most 2."""
    for first in range(TRACK_PERIODS - LOGIC_PERIODS, -1, -1):
        if all(abs(error) <= measure.MAX_ERROR for error in errors[first:first + LOGIC_PERIODS]):
            return window[first], window[first + LOGIC_PERIODS]
    raise BenchError(f"the loop never held |e| at most {measure.MAX_ERROR} for {LOGIC_PERIODS} periods: e = {errors}")


# ============================================================================
# Replay of the gate netlist in Icarus
# ============================================================================
def verilog_identifier(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def kit_directions():
    """{cell: {pin: 'input' | 'output'}} from the kit's Verilog models."""
    text = (KIT / "verilog/sg13g2_stdcell.v").read_text()
    cells = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", text, re.S | re.M):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[name] = pins
    return cells


def gate_netlist():
    """(ports, instances) of the synthesised subcircuit: instances as (name, cell, {pin: net})."""
    if not GATES.is_file():
        raise BenchError(f"no {GATES}; run make synth")
    lines = spice_lines(GATES.read_text())
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if not header:
        raise BenchError(f"{GATES} holds no subcircuit")
    kit = subckt_pins(KIT / "spice/sg13g2_stdcell.spice")
    instances = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        cell = words[-1]
        if cell not in kit or len(kit[cell]) != len(words) - 2:
            raise BenchError(f"{words[0]} of {GATES.name} is not a kit cell with its pins")
        instances.append((words[0], cell, dict(zip(kit[cell], words[1:-1]))))
    return header[1], header[2:], instances


def check_cells(cells):
    """Raise unless the extracted cell file defines each cell with the kit schematic's pins in order."""
    if not CELLS.is_file():
        raise BenchError(f"no {CELLS}; run make synth")
    extracted = subckt_pins(CELLS)
    kit = subckt_pins(KIT / "spice/sg13g2_stdcell.spice")
    for cell in cells:
        if cell not in extracted:
            raise BenchError(f"{CELLS.name} has no extracted {cell}")
        if extracted[cell] != kit.get(cell):
            raise BenchError(f"the extracted {cell} has pins {' '.join(extracted[cell])}, the kit's schematic "
                             f"{' '.join(kit.get(cell, []))}")


def wire_capacitance(path):
    """Sum of the estimated wire capacitors in the gate netlist, in F."""
    total = 0.0
    for words in map(str.split, spice_lines(Path(path).read_text())):
        if words[0][0] in "cC" and len(words) >= 4:
            total += float(words[3])
    return total


def write_gate_verilog(path, module, ports, instances):
    directions = kit_directions()
    driven = {net for _, cell, pins in instances for pin, net in pins.items()
              if directions.get(cell, {}).get(pin) == "output"}
    signals = [port for port in ports if port not in ("VDDD", "VSS")]
    text = [f"module {module} ("]
    text.append(",\n".join(f"    {'output' if port in driven else 'input'} wire {verilog_identifier(port)}"
                           for port in signals))
    text.append(");")
    nets = sorted({net for _, _, pins in instances for net in pins.values()} - set(ports))
    text += [f"    wire {verilog_identifier(net)};" for net in nets]
    for name, cell, pins in instances:
        if cell not in directions:
            raise BenchError(f"the kit has no Verilog model of {cell}")
        connections = ", ".join(f".{pin}({verilog_identifier(net)})" for pin, net in pins.items()
                                if pin in directions[cell])
        text.append(f"    {cell} {verilog_identifier(name)} ({connections});")
    text.append("endmodule")
    path.write_text("\n".join(text) + "\n")
    return signals, driven


def check_instants(traces, begin, end):
    """Settled instants for comparing outputs: falling SAMPLE_CLK edges away from REF_CLK and DCO_CLK events."""
    quiet = sorted(time for port in ("ref_clk", "dco_clk") for time, _ in traces[port])
    return [time for time, value in traces["sample_clk"]
            if value == "0" and begin < time < end and not any(abs(time - other) < QUIET for other in quiet)]


def replay(folder, module, ports, instances, traces, instants, state_time):
    """Sequential states and sampled outputs of the gate netlist, driven by the events that run 1's logic saw."""
    folder.mkdir(parents=True, exist_ok=True)
    signals, driven = write_gate_verilog(folder / "gates.v", module, ports, instances)
    inputs = [port for port in signals if port not in driven]
    outputs = [port for port in signals if port in driven]
    missing = [port for port in inputs if port not in traces]
    if missing:
        raise BenchError(f"run 1 traced no {', '.join(missing)}")
    events = sorted((round(time * 1e12), port, value) for port in inputs for time, value in traces[port])
    sequential = [(name, cell) for name, cell, _ in instances if SEQUENTIAL.match(cell)]
    internal = sorted({net for _, _, pins in instances for net in pins.values()} - set(ports))

    def delays(times):
        now = 0
        for time in times:
            yield time - now
            now = time

    text = ["`timescale 1ps/1ps", "module replay;"]
    text += [f"    reg {verilog_identifier(port)};" for port in inputs]
    text += [f"    wire {verilog_identifier(port)};" for port in outputs]
    connections = ", ".join(f".{verilog_identifier(port)}({verilog_identifier(port)})" for port in signals)
    text.append(f"    {module} gates ({connections});")
    text += ["    integer samples, state;", "", "    initial begin"]
    for delay, (_, port, value) in zip(delays([event[0] for event in events]), events):
        text.append(f"        #{delay} {verilog_identifier(port)} = 1'b{value};")
    text += ["    end", "", "    initial begin", '        samples = $fopen("samples.txt", "w");']
    bits = ", ".join(verilog_identifier(port) for port in outputs)
    for delay in delays([round(instant * 1e12) - 1 for instant in instants]):
        text.append(f'        #{delay} $fdisplay(samples, "%0t %b", $time, {{{bits}}});')
    text += ["        $fclose(samples);", "    end", "", "    initial begin",
             f"        #{round(state_time * 1e12)};", '        state = $fopen("state.txt", "w");']
    for name, cell in sequential:
        output = "GCLK" if "lgcp" in cell else "Q"
        text.append(f'        $fdisplay(state, "{name} %b %b", gates.{verilog_identifier(name)}.CLK, '
                    f"gates.{verilog_identifier(name)}.{output});")
    text += ["        $fclose(state);", '        state = $fopen("nets.txt", "w");']
    text += [f'        $fdisplay(state, "{net} %b", gates.{verilog_identifier(net)});' for net in internal]
    text += ["        $fclose(state);", "    end", "",
             f"    initial #{round(max(instants[-1], state_time) * 1e12) + 1000} $finish;", "endmodule"]
    (folder / "replay.v").write_text("\n".join(text) + "\n")

    models = [str(KIT / "verilog/sg13g2_stdcell.v"), str(KIT / "verilog/sg13g2_udp.v")]
    with open(folder / "replay.log", "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", "replay.v", "gates.v", *models],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed; see {folder / 'replay.log'}")
        ran = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    written = [folder / name for name in ("state.txt", "nets.txt", "samples.txt")]
    if ran.returncode != 0 or not all(path.is_file() for path in written):
        raise BenchError(f"the replay failed; see {folder / 'replay.log'}")
    states = {}
    for line in (folder / "state.txt").read_text().splitlines():
        name, clock, value = line.split()
        states[name] = (clock, value)
    net_levels = dict(line.split() for line in (folder / "nets.txt").read_text().splitlines())
    if sorted(net_levels) != internal:
        raise BenchError(f"the replay wrote {len(net_levels)} of the {len(internal)} internal nets")
    samples = []
    for line in (folder / "samples.txt").read_text().splitlines():
        time, levels = line.split()
        if len(levels) != len(outputs):
            raise BenchError(f"the replay sampled {len(levels)} outputs, not {len(outputs)}")
        samples.append((int(time) * 1e-12, dict(zip(outputs, levels))))
    if len(samples) != len(instants):
        raise BenchError(f"the replay sampled {len(samples)} of {len(instants)} instants")
    return states, net_levels, samples, outputs


def compare_outputs(traces, samples):
    """Raise unless the gate netlist drives the outputs of run 1's logic at every sampled instant."""
    for time, levels in samples:
        for port, found in levels.items():
            if port not in traces:
                raise BenchError(f"run 1 traced no output {port}")
            expected = measure.value_at(traces[port], time)
            if expected != found:
                raise BenchError(f"the gate netlist drives {port} = {found} at {time:.6g} s, "
                                 f"where run 1's logic drove {expected}")
    if len(samples) < 100:
        raise BenchError(f"only {len(samples)} instants could be compared")


# ============================================================================
# Run 2: the synthesised logic on transistors
# ============================================================================
def start_time(begin, traces, clocks, vddd):
    """A start in a low half of SAMPLE_CLK before begin, with REF_CLK and DCO_CLK low and quiet."""
    dco_edges = crossings(clocks, 3, vddd / 2) + crossings(clocks, 3, vddd / 2, rising=False)
    events = [time for port in ("ref_clk", "dco_clk") for time, _ in traces[port]]
    for periods in range(2, 16):
        start = begin - periods * SAMPLE_PERIOD
        near = [time for time in dco_edges + events if start - QUIET < time < start + QUIET]
        levels = [measure.value_at(traces[port], start) for port in ("ref_clk", "dco_clk")]
        if not near and levels == ["0", "0"]:
            return start
    raise BenchError("no quiet start with every clock low before the logic window")


def pwl(rows, column, start, stop, tolerance):
    """PWL points of one trace from start to stop, shifted to start at zero.

    Every PWL corner is a breakpoint, after which ngspice cuts its step, so
    points that a straight line passes within tolerance are dropped.
    """
    points = [(0.0, interpolate(rows, column, start))]
    for row in rows:
        if start < row[0] <= stop and row[0] - start > points[-1][0]:
            points.append((row[0] - start, row[column]))
    kept = [points[0]]
    anchor = 0
    for index in range(2, len(points)):
        (t0, v0), (t1, v1) = points[anchor], points[index]
        if any(abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) > tolerance for t, v in points[anchor + 1:index]):
            anchor = index - 1
            kept.append(points[anchor])
    kept.append(points[-1])
    return " ".join(f"{time:.6e} {value:.5g}" for time, value in kept)


def interpolate(rows, column, time):
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= time <= later[0]:
            share = (time - earlier[0]) / (later[0] - earlier[0]) if later[0] > earlier[0] else 0
            return earlier[column] + share * (later[column] - earlier[column])
    raise BenchError(f"the trace does not reach {time:.4g} s")


def sample_phase(clocks, begin, end, vddd):
    """Delay of SAMPLE_CLK's rising crossings after the reference edges in run 1."""
    edges = [edge for edge in crossings(clocks, 2, vddd / 2) if begin <= edge <= end]
    if len(edges) < 32:
        raise BenchError(f"run 1 shows only {len(edges)} SAMPLE_CLK edges in the logic window")
    offsets = sorted((edge - begin) % SAMPLE_PERIOD for edge in edges)
    return offsets[len(offsets) // 2]


def run_logic(folder, module, ports, outputs, instances, states, net_levels, traces, clocks, begin, end, start, vddd):
    folder.mkdir(parents=True, exist_ok=True)
    stop = end - start + 2e-9
    sample = sample_phase(clocks, begin, end, vddd)

    check_cells(sorted({cell for _, cell, _ in instances}))

    clock_pins = list(CLOCK_SOURCES)
    static = {}
    for port in [port for port in ports if port not in outputs + clock_pins + ["VDDD", "VSS"]]:
        seen = {measure.value_at(traces[port], time) for time in (start, end)}
        changes = [time for time, _ in traces[port] if start <= time <= end]
        if changes or seen - {"0", "1"} or len(seen) != 1:
            raise BenchError(f"{port} is not steady through the logic window")
        static[port] = seen.pop() == "1"

    lines = ["* locked_current: synthesised logic on the kit's extracted cells",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{CELLS}"',
             f'.include "{GATES}"',
             f".option {LOGIC_OPTIONS}",
             "",
             "VDDD VDDD 0 {vddd}",
             "VSS  VSS  0 0",
             "",
             "* clocks at run 1's phases, 0.5 ns edges through 50 Ohm",
             f"VREF REF_SRC 0 PULSE(0 {{vddd}} {begin - start - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
             f"{PERIOD / 2 - EDGE:g} {PERIOD:g})",
             "RREF REF_SRC REF_CLK 50",
             f"VSMP SMP_SRC 0 PULSE(0 {{vddd}} {(begin + sample - start) % SAMPLE_PERIOD - EDGE / 2:.6e} "
             f"{EDGE:g} {EDGE:g} {SAMPLE_PERIOD / 2 - EDGE:g} {SAMPLE_PERIOD:g})",
             "RSMP SMP_SRC SAMPLE_CLK 50",
             f"VDCO DCO_CLK 0 PWL({pwl(clocks, 3, start, end + 2e-9, 0.01 * vddd)})",
             "",
             "",
             "* static pins"]
    for port, high in static.items():
        lines.append(f"V_{port} {port.upper()} 0 {'{vddd}' if high else 0}")
    nodes = [f"OUT_{port}" if port in outputs else port.upper() for port in ports]
    lines += ["", "* the logic, each output loaded by its wire and the gate it drives",
              "XLOGIC " + " ".join(nodes) + f" {module}"]
    lines += [f"C_{port} OUT_{port} 0 {OUTPUT_LOAD}" for port in outputs]
    lines += ["", *charge_meter("DDD", "VDDD", +1), ""]

    # start state from the replay, explained in the deck
    lines += ["* The logic starts in run 1's tracking state, taken from the gate netlist",
              "* replayed in Icarus on run 1's logic events. Every net, the slave latch of",
              "* a flip-flop whose clock is low and the master latch of one whose clock is",
              "* high (the one clocked by DCO_CLK's falling edge) are pulled to their",
              "* levels through the operating point, and the pulls vanish for t > 0."]
    held = []
    for net, level in sorted(net_levels.items()):
        if level in ("0", "1"):
            held.append((f"xlogic.{net.lower()}", level == "1"))
    storage = []
    for name, cell, _ in instances:
        if not SEQUENTIAL.match(cell):
            continue
        if cell not in STORAGE:
            raise BenchError(f"no storage nodes known for {cell}")
        clock, value = states[name]
        if value not in ("0", "1") or clock not in ("0", "1") or (clock == "1" and cell not in MASTER):
            raise BenchError(f"{name} ({cell}) has clock {clock} and state {value} at the start")
        if clock == "1":
            master, inverted = MASTER[cell]
            node, high = f"xlogic.{name.lower()}.{master}", (value == "1") != inverted
        elif STORAGE[cell]:
            node, high = f"xlogic.{name.lower()}.{STORAGE[cell]}", value == "1"
        else:
            continue
        storage.append((node, high))
    for index, (node, high) in enumerate(held + storage):
        lines.append(f"BHOLD{index} {node} 0 I={{(v({node}) - {vddd if high else 0:g}) * {HOLD} * (time > 0 ? 0 : 1)}}")

    saved = " ".join(f"v(out_{port.lower()})" for port in outputs)
    latches = " ".join(f"v({node})" for node, _ in storage)
    lines += ["", ".control",
              f"save v(qddd) {' '.join(CLOCK_SOURCES.values())} {saved} {latches}",
              f"tran 0.1n {stop:.6e} 0 {{step}}",
              "rusage all",
              f"wrdata supply.txt v(qddd) {' '.join(CLOCK_SOURCES.values())}",
              f"wrdata outputs.txt {saved}",
              f"wrdata storage.txt {latches}",
              ".endc", ".end", ""]
    cpu = 0.0
    for attempt, step in enumerate(LOGIC_STEPS, 1):
        try:
            cpu += simulate(folder, "\n".join(lines).replace("{step}", step))
            break
        except StepCollapse as error:
            cpu += error.cpu
            if attempt == len(LOGIC_STEPS):
                raise
            (folder / "run.log").rename(folder / f"run_{step}.log")
            print(f"logic run with a {step} maximum step stopped, see run_{step}.log")
    return cpu, attempt, storage, begin - start, end - start, stop


def logic_levels(rows, outputs, time, vddd):
    """{port: '0' | '1' | 'x'} of the transistor logic's outputs at one time."""
    levels = {}
    for column, port in enumerate(outputs, 1):
        value = interpolate(rows, column, time)
        levels[port] = "1" if value > 0.8 * vddd else "0" if value < 0.2 * vddd else "x"
    return levels


def check_start(rows, outputs, replayed, at, vddd):
    """Raise unless the transistor logic starts with the outputs of the replayed state."""
    levels = logic_levels(rows, outputs, at, vddd)
    wrong = [port for port in outputs if levels[port] != replayed[port]]
    if wrong:
        raise BenchError(f"the transistor logic did not start in the replayed state: {', '.join(wrong)}")


def check_storage(rows, storage, at, vddd):
    """Raise unless every latch set at the start still holds its replayed level."""
    wrong = [node for column, (node, high) in enumerate(storage, 1)
             if (interpolate(rows, column, at) > vddd / 2) != high]
    if wrong:
        raise BenchError(f"{len(wrong)} latches of the transistor logic lost their start state, {wrong[0]} first")


def bus(levels, prefix, width):
    return sum((levels.get(f"{prefix}{bit}") == "1") << bit for bit in range(width))


def pin_current(rows, column, begin, end):
    """Mean current that a source delivers into its pin, counting only the charge it pushes in."""
    area = 0.0
    for earlier, later in zip(rows, rows[1:]):
        if begin <= earlier[0] and later[0] <= end:
            area += (later[0] - earlier[0]) * (max(-earlier[column], 0) + max(-later[column], 0)) / 2
    return area / (end - begin)


# ============================================================================
# Figures
# ============================================================================
def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    vddd = header_vddd()
    interface = cosim_interface()

    # the IP with co-simulated logic
    ip = out / "ip"
    ip_cpu, ip_length = run_ip(ip, interface)
    report_run("ip", ip, ip_cpu, ip_length)
    print(f"ip_time_reversals = {measure.time_reversals(ip / 'run.log')}")
    window, traces, clocks = ip_window(ip, interface, vddd)
    errors = check_tracking(ip, window)
    print(f"track_error_max = {max(map(abs, errors))}")
    print("e by tracked period: " + " ".join(map(str, errors)))
    supplies = measure.read_table(ip / "supplies.txt", 3)
    vdda_total = mean_current(supplies, 1, window[0], window[-1])
    ibias = mean_current(supplies, 2, window[0], window[-1])
    vddd_cells = mean_current(supplies, 3, window[0], window[-1])

    # logic state at the start of run 2
    module, ports, instances = gate_netlist()
    begin, end = logic_window(window, errors)
    first = window.index(begin)
    print(f"logic window: tracked periods {first + 1} to {first + LOGIC_PERIODS} of {TRACK_PERIODS}")
    start = start_time(begin, traces, clocks, vddd)
    state_time = start + 1.5e-9
    instants = check_instants(traces, PD_FALL, start) + [state_time + 1e-12]
    states, net_levels, samples, outputs = replay(out / "replay", module, ports, instances, traces, instants, state_time)
    compare_outputs(traces, samples)
    print(f"replay_instants = {len(samples)}")

    # the logic on transistors
    logic = out / "logic"
    logic_cpu, attempts, storage, begin_at, end_at, logic_length = run_logic(
        logic, module, ports, outputs, instances, states, net_levels, traces, clocks, begin, end, start, vddd)
    report_run("logic", logic, logic_cpu, logic_length)
    print(f"logic_attempts = {attempts}")
    rows = measure.read_table(logic / "supply.txt", 1 + len(CLOCK_SOURCES))
    vddd_logic = mean_current(rows, 1, begin_at, end_at)
    pin_currents = {pin: pin_current(rows, column, begin_at, end_at) for column, pin in enumerate(CLOCK_SOURCES, 2)}
    levels = measure.read_table(logic / "outputs.txt", len(outputs))
    check_start(levels, outputs, samples[-1][1], state_time - start, vddd)
    check_storage(measure.read_table(logic / "storage.txt", len(storage)), storage, state_time - start, vddd)
    final = logic_levels(levels, outputs, end_at - 2e-9, vddd)
    expected = {port: measure.value_at(traces[port], end - 2e-9) for port in outputs}
    for port in ("ana_en", "dco_en"):
        if final[port] != "1":
            raise BenchError(f"the transistor logic left tracking: {port} is {final[port]} at the end")
    print(f"logic run: ACC {bus(final, 'acc', 10)} at the end, run 1 {bus(expected, 'acc', 10)}; "
          f"{sum(final[port] != expected[port] for port in outputs)} output bits differ")

    # IBIAS hangs from VDDA, and the IP's own kit cells on VDDD ran in run 1
    vdda = vdda_total - ibias
    vddd_sum = vddd_logic + vddd_cells
    print(f"vdda_ua = {vdda * 1e6:.4g}")
    print(f"ibias_ua = {ibias * 1e6:.4g}")
    print(f"vddd_ua = {vddd_sum * 1e6:.4g}")
    print(f"vddd_logic_ua = {vddd_logic * 1e6:.4g}")
    for pin, current in pin_currents.items():
        print(f"{pin}_pin_ua = {current * 1e6:.4g}")
    print(f"logic_wire_pf = {wire_capacitance(GATES) * 1e12:.4g}")
    print(f"total_ua = {(vdda + ibias + vddd_sum + sum(pin_currents.values())) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"locked_current error: {error}", file=sys.stderr)
        sys.exit(1)
