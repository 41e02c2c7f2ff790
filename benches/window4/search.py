#!/usr/bin/env python3
"""Trim search of the 4-bit quantizer, then its trimmed rows, at one corner and sample.

The search runs at 27 C through the pad, as the tester does: an untrimmed staircase in
20 mV steps, successive approximation on all fifteen comparators at once (trial codes
loaded, the pad at each nominal T_k, Q_k read), then the last code and its neighbour
measured in 1 mV steps within 4 mV of nominal, and the nearer kept. Every code is shifted
into tiq_trim, which runs in Icarus through d_cosim and drives the bank's trim lines.
With the codes kept, SENSE ramps check the code in normal mode at 27 C and measure the
trimmed thresholds at -40, 27 and 125 C.
"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from codes import read_table  # noqa: E402

COMPARATORS = 15
LINES = 11
CODE_BITS = 7
NOMINAL = [0.69 + 0.03 * k for k in range(COMPARATORS)]
OUTPUTS = [f"q{k}" for k in range(1, COMPARATORS + 1)]

SLOT = 10e-9          # one serial bit; the register has no timing of its own in Icarus
EDGE = 1e-9
DWELL = 100e-9        # a pad level
FINE_DWELL = 300e-9   # a 1 mV level, where a comparator with 1 mV of overdrive is slow
MAX_STEP = 50e-9
COARSE = 0.02
FINE = 0.001
WINDOW = 0.004
SLOW = 8e3            # V/s, the SENSE ramp through 6 mV either side of each nominal threshold
NEAR = 0.006
FAST = 80e3           # V/s, the full ramp at each temperature; its lag of a few mV is common to
                      # every threshold, so gaps and the stretch figure keep it
TEMPERATURES = (-40, 27, 125)


class BenchError(RuntimeError):
    pass


# WAVEFORMS

class Waveform:
    """PWL corners of every driven source, built up in time order."""

    def __init__(self, vddl, pad, sense, test, codes=None):
        self.vddl = vddl
        self.direct = codes is not None  # trim lines from sources, else from tiq_trim
        self.time = 0.0
        self.points = {"vclk": [(0.0, 0.0)], "vtdi": [(0.0, 0.0)], "vtload": [(0.0, 0.0)],
                       "vtrst": [(0.0, vddl)], "vpad": [(0.0, pad)], "vsense": [(0.0, sense)],
                       "vtest": [(0.0, test)]}
        if self.direct:
            for k, code in enumerate(codes, start=1):
                for i, high in enumerate(segment_lines(code)):
                    self.points[f"vtr{k}_{i}"] = [(0.0, high * vddl)]
        self.samples = []

    def codes(self, codes):
        """Trial codes on the trim lines from now, as the register's decode gives them."""
        for k, code in enumerate(codes, start=1):
            for i, high in enumerate(segment_lines(code)):
                self.set(f"vtr{k}_{i}", high * self.vddl)

    def set(self, source, value, when=None, edge=EDGE):
        when = self.time if when is None else when
        points = self.points[source]
        if points[-1][1] == value:
            return
        if when < points[-1][0]:
            raise BenchError(f"{source}: corner out of order")
        points.append((when, points[-1][1]))
        points.append((when + edge, value))

    def wait(self, span):
        self.time += span

    def reset(self):
        """A falling edge on trim_rst_n; Icarus sees no edge from a level held low at time 0."""
        self.wait(20e-9)
        self.set("vtrst", 0.0)
        self.wait(50e-9)
        self.set("vtrst", self.vddl)
        self.wait(50e-9)

    def load(self, codes):
        """Shift {code15 .. code1}, most significant bit first, then pulse tload."""
        bits = []
        for code in reversed(codes):
            if not -64 <= code <= 63:
                raise BenchError(f"code {code} outside -64..63")
            word = code & (2 ** CODE_BITS - 1)
            bits += [(word >> bit) & 1 for bit in reversed(range(CODE_BITS))]
        for bit in bits + [None]:
            if bit is None:
                self.set("vtload", self.vddl)
            else:
                self.set("vtdi", bit * self.vddl)
            self.set("vclk", self.vddl, self.time + 0.4 * SLOT)
            self.set("vclk", 0.0, self.time + 0.8 * SLOT)
            self.wait(SLOT)
        self.set("vtload", 0.0)
        self.wait(SLOT)

    def staircase(self, levels, label, dwell=DWELL):
        for level in levels:
            self.set("vpad", level)
            self.wait(dwell)
            self.samples.append((label, level, self.time - 2e-9))

    def ramp(self, source, start, stop, rate, settle=200e-9):
        self.set(source, start)
        self.wait(settle)
        span = abs(stop - start) / rate
        self.set(source, stop, edge=span)
        self.wait(span)

    def sources(self):
        lines = []
        nodes = {"vclk": "clk_drive", "vtdi": "tdi_drive", "vtload": "tload_drive", "vtrst": "trst_drive",
                 "vpad": "pad_drive", "vsense": "sense_drive", "vtest": "test_drive"}
        for source, points in self.points.items():
            node = nodes.get(source, source[1:])
            if len(points) == 1:
                lines.append(f"{source} {node} 0 {points[0][1]:.6f}")
                continue
            corners = " ".join(f"{when:.12g} {value:.6f}" for when, value in points)
            lines.append(f"{source} {node} 0 pwl({corners})")
        if self.direct:
            lines.append(f"vtrimmed trimmed 0 {self.vddl}")
        return lines


# DECKS

def deck(header, netlist, waveform, temperature, saved, table):
    trim_nodes = " ".join(f"tr{k}_{i}" for k in range(1, COMPARATORS + 1) for i in reversed(range(LINES)))
    trim_bits = " ".join(f"b{k}_{i}" for k in range(1, COMPARATORS + 1) for i in reversed(range(LINES)))
    lines = ["TIQ 4-bit trim search step", "* Written by benches/window4/search.py",
             f".include {header}", f".include {netlist}", f".include {ROOT}/benches/window4/dut.spice",
             f".temp {temperature}", "", "ven en_drive 0 {vddl}"]
    lines += waveform.sources()
    if not waveform.direct:
        lines += register_lines(trim_bits, trim_nodes)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in saved),
              f"tran 1n {waveform.time:.12g} 0 {MAX_STEP:.12g}",
              f"wrdata {table} " + " ".join(f"v({name})" for name in saved),
              ".endc", ".end"]
    return "\n".join(wrap(line) for line in lines) + "\n"


def segment_lines(code):
    """Levels of B0..B3 and U0..U6 for a code, as tiq_trim decodes it: s = 63 - code."""
    s = 63 - code
    return [(s >> i) & 1 for i in range(4)] + [int((s >> 4) > j) for j in range(7)]


def register_lines(trim_bits, trim_nodes):
    return ["", "* TRIM REGISTER",
              "* The serial lines cross into the logic at VDDL/2, and the register drives the trim",
              "* lines and TRIMMED at VDDL. An unknown output lands at VDDL/2.",
              "actl [clk_drive trst_drive tdi_drive tload_drive] [clk trst tdi tload] level_in",
              ".model level_in adc_bridge in_low={vddl/2} in_high={vddl/2}",
              f"atrim [clk trst tdi tload] [tdo_bit trimmed_bit {trim_bits}] trim_logic",
              '.model trim_logic d_cosim simulation="ivlng" sim_args=["./trim.vvp"]',
              f"aout [trimmed_bit {trim_bits}] [trimmed {trim_nodes}] level_out",
              ".model level_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}"]


def wrap(line, width=100):
    if len(line) <= width or line.startswith("*"):
        return line
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(out + [current])


def compile_trim(folder):
    """tiq_trim in a wrapper with one 11-bit port per comparator.

    The RTL carries no timescale, and d_cosim needs one to place Icarus events in time.
    d_cosim with Icarus hung at the first reset edge with the register's 165-bit trim port,
    and runs with fifteen ports of eleven bits.
    """
    ports = "".join(f",\n  output logic [{LINES - 1}:0] trim{k}" for k in range(1, COMPARATORS + 1))
    split = "".join(f"\n  assign trim{k} = trim[{LINES * k - 1}:{LINES * (k - 1)}];" for k in range(1, COMPARATORS + 1))
    top = folder / "trim_top.sv"
    top.write_text("// Written by benches/window4/search.py\n`timescale 1ns/1ps\n"
                   f'`include "{ROOT}/rtl/tiq_trim.sv"\n'
                   "module trim_cosim (\n  input  logic clk, trim_rst_n, tdi, tload,\n  output logic tdo, trimmed"
                   f"{ports}\n);\n  logic [{COMPARATORS * LINES - 1}:0] trim;\n"
                   "  tiq_trim register (.clk, .trim_rst_n, .tdi, .tload, .tdo, .trimmed, .trim);"
                   f"{split}\nendmodule\n")
    done = subprocess.run(["iverilog", "-g2012", "-s", "trim_cosim", "-o", str(folder / "trim.vvp"), str(top)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")


def finished(path, stop, name):
    """A run's table, which must reach the end of its transient."""
    try:
        data = read_table(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {data['time'][-1] * 1e6:.3f} us")
    return data


def pipe_class():
    """The pipe-mode ngspice of the 3-bit production bench, loaded from its file."""
    spec = importlib.util.spec_from_file_location("production_bench", ROOT / "benches" / "production.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.Ngspice, module.SimulationError


class Session:
    """One ngspice session at one temperature with the trim lines on sources.

    The models load once, which costs more than a short transient; each run then alters
    the sources and starts a new transient from its own operating point.
    """

    def __init__(self, folder, header, netlist, vddl, temperature, saved):
        Ngspice, self.failure = pipe_class()
        self.folder, self.vddl, self.saved = folder, vddl, saved
        self.name = f"session_{temperature if temperature >= 0 else 'm' + str(-temperature)}c"
        wave = Waveform(vddl, 0.5, 0.5, 0.0, codes=[0] * COMPARATORS)
        lines = ["TIQ 4-bit trim search session", "* Written by benches/window4/search.py",
                 f".include {header}", f".include {netlist}", f".include {ROOT}/benches/window4/dut.spice",
                 f".temp {temperature}", "", "ven en_drive 0 {vddl}"]
        for source, points in wave.points.items():
            if source in ("vclk", "vtdi", "vtload", "vtrst"):
                continue
            node = {"vpad": "pad_drive", "vsense": "sense_drive", "vtest": "test_drive"}.get(source, source[1:])
            lines.append(f"{source} {node} 0 pwl(0 {points[0][1]:.6f} 1 {points[0][1]:.6f})")
        lines += [f"vtrimmed trimmed 0 {vddl}", ".end"]
        (folder / f"{self.name}.sp").write_text("\n".join(wrap(line) for line in lines) + "\n")
        self.spice = Ngspice(folder, folder / f"{self.name}.log")
        self.count = 0
        try:
            self.spice.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                            f"source {self.name}.sp", "save " + " ".join(f"v({name})" for name in saved)])
        except self.failure as error:
            raise BenchError(f"{self.name}: {error}") from None

    def run(self, waveform):
        self.count += 1
        table = f"{self.name}_{self.count}.txt"
        (self.folder / table).unlink(missing_ok=True)
        stop = waveform.time
        commands = []
        for source, points in waveform.points.items():
            if source in ("vclk", "vtdi", "vtload", "vtrst"):
                continue
            corners = points + [(stop + 1e-6, points[-1][1])]
            commands.append(f"alter {source} pwl = [ " + " ".join(f"{when:.12g} {value:.6f}" for when, value in corners) + " ]")
        commands += [f"tran 1n {stop:.12g} 0 {MAX_STEP:.12g}",
                     f"wrdata {table} " + " ".join(f"v({name})" for name in self.saved), "destroy all"]
        try:
            printed = self.spice.run(commands)
        except self.failure as error:
            raise BenchError(f"{self.name}, run {self.count}: {error}") from None
        failed = [line.strip() for line in printed
                  if line.strip().lower().startswith("error") or "aborted" in line or "too small" in line]
        if failed:
            raise BenchError(f"{self.name}, run {self.count}: " + " | ".join(failed)[:400])
        return finished(self.folder / table, stop, f"{self.name}, run {self.count}")

    def close(self):
        if self.spice.close() != 0:
            raise BenchError(f"{self.name}: ngspice exited with an error")


class Runner:
    """A deck of its own for each run, for the runs through the trim register."""

    def __init__(self, folder, header, netlist, vddl):
        self.folder, self.header, self.netlist, self.vddl = folder, header, netlist, vddl
        self.count = 0

    def run(self, waveform, temperature, saved):
        self.count += 1
        name = f"step{self.count}"
        table = f"{name}.txt"
        (self.folder / f"{name}.sp").write_text(deck(self.header, self.netlist, waveform, temperature, saved, table))
        (self.folder / table).unlink(missing_ok=True)
        with open(self.folder / f"{name}.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if status != 0 or "rror" in text and "simulation(s) aborted" in text:
            raise BenchError(f"{name}: ngspice exited with {status}, see {name}.log")
        return finished(self.folder / table, waveform.time, name)


def bits_at(data, vddl, times):
    """Q1..Q15 at each time, read against VDDL/2 as the readout's synchroniser would.

    A level exactly on a threshold can leave an output on its way between the rails when
    it is read; the tester reads whichever side it is on then.
    """
    return np.array([[int(np.interp(when, data["time"], data[f"v({name})"]) > vddl / 2) for name in OUTPUTS]
                     for when in times])


def rising_crossings(data, vddl, drive):
    """The drive's level at each output's first rise through VDDL/2, or nan."""
    found = []
    for name in OUTPUTS:
        q = data[f"v({name})"] - vddl / 2
        where = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
        if not len(where):
            found.append(float("nan"))
            continue
        i = where[0]
        share = -q[i] / (q[i + 1] - q[i])
        found.append(float(data[f"v({drive})"][i] + share * (data[f"v({drive})"][i + 1] - data[f"v({drive})"][i])))
    return found


# SEARCH

def search(session, vddl):

    # UNTRIMMED STAIRCASE, THEN THE FIRST APPROXIMATION
    # u = code + 64 rises with the threshold, and a bit stays set while Q_k reads high at
    # nominal T_k, so u ends at the largest code whose threshold lies below nominal. The
    # first trial, u = 64, is the zero code, so it shares the untrimmed run.
    wave = Waveform(vddl, 0.5, 0.0, vddl, codes=[0] * COMPARATORS)
    levels = np.round(np.arange(0.55, 1.25 + 1e-9, COARSE), 6)
    wave.staircase(levels, "coarse")
    wave.set("vpad", 0.5)
    wave.wait(200e-9)
    wave.staircase(NOMINAL, "sar")
    data = session.run(wave)
    bits = bits_at(data, vddl, [when for label, _, when in wave.samples if label == "coarse"])
    untrimmed = []
    for k in range(COMPARATORS):
        high = np.nonzero(bits[:, k])[0]
        if not len(high) or high[0] == 0:
            raise BenchError(f"T{k + 1} untrimmed: no crossing inside 0.55 to 1.25 V")
        untrimmed.append(levels[high[0]] - COARSE / 2)
    read = bits_at(data, vddl, [when for label, _, when in wave.samples if label == "sar"])
    u = [64 if read[k, k] else 0 for k in range(COMPARATORS)]

    # SUCCESSIVE APPROXIMATION
    for bit in reversed(range(CODE_BITS - 1)):
        trial = [value | (1 << bit) for value in u]
        wave = Waveform(vddl, 0.5, 0.0, vddl, codes=[value - 64 for value in trial])
        wave.wait(100e-9)
        wave.staircase(NOMINAL, "sar")
        data = session.run(wave)
        read = bits_at(data, vddl, [when for _, _, when in wave.samples])
        u = [trial[k] if read[k, k] else u[k] for k in range(COMPARATORS)]

    # NEAREST OF TWO
    # Each code in a run of its own, met from below by an ascending staircase. One
    # staircase for both would pass the thousand numbers that an alter list can carry.
    pair = [(value, value + 1) if value < 127 else (value - 1, value) for value in u]
    fine = [round(t + step * FINE, 6) for t in NOMINAL for step in range(-4, 5)]
    measured = [[None] * COMPARATORS, [None] * COMPARATORS]
    for which in (0, 1):
        wave = Waveform(vddl, 0.5, 0.0, vddl, codes=[p[which] - 64 for p in pair])
        wave.wait(100e-9)
        wave.staircase(fine, which, FINE_DWELL)
        data = session.run(wave)
        read = bits_at(data, vddl, [when for _, _, when in wave.samples])
        for k in range(COMPARATORS):
            column = read[9 * k:9 * k + 9, k]
            high = np.nonzero(column)[0]
            if not len(high):
                measured[which][k] = NOMINAL[k] + WINDOW + FINE / 2
            elif high[0] == 0:
                measured[which][k] = NOMINAL[k] - WINDOW - FINE / 2
            else:
                measured[which][k] = NOMINAL[k] + (high[0] - 4) * FINE - FINE / 2
    kept, pad_error = [], []
    for k in range(COMPARATORS):
        errors = [abs(measured[w][k] - NOMINAL[k]) for w in (0, 1)]
        which = 0 if errors[0] <= errors[1] else 1
        kept.append(pair[k][which] - 64)
        pad_error.append(errors[which])
    return kept, untrimmed, pad_error


# TRIMMED ROWS

def function_errors(run, vddl, codes, register):
    """Code errors of a SENSE ramp up and down in normal mode, as the 3-bit ramp bench.
    With register, the codes are shifted into tiq_trim, which drives the trim lines."""
    if register:
        wave = Waveform(vddl, 0.0, 0.55, 0.0)
        wave.reset()
        wave.load(codes)
    else:
        wave = Waveform(vddl, 0.0, 0.55, 0.0, codes=codes)
        wave.wait(100e-9)
    wave.ramp("vsense", 0.55, 1.25, 0.5e6)
    wave.ramp("vsense", 1.25, 0.55, 0.5e6)
    wave.wait(200e-9)
    data = run(wave)
    q = np.stack([data[f"v({name})"] > data["v(vddl)"] / 2 for name in OUTPUTS], axis=1)
    peak = int(np.argmax(data["v(sense_drive)"]))
    errors = 0
    for part, rising in ((q[:peak + 1], True), (q[peak:], False)):
        codes_seen = [part[0]]
        for row in part[1:]:
            if not np.array_equal(row, codes_seen[-1]):
                codes_seen.append(row)
        levels = []
        for row in codes_seen:
            level = int(np.count_nonzero(row))
            if all(row[:level]):
                levels.append(level)
            else:
                errors += 1
        errors += len(set(range(COMPARATORS + 1)) - set(levels))
        errors += len(levels) - len(set(levels))
        sign = 1 if rising else -1
        errors += sum(1 for a, b in zip(levels, levels[1:]) if sign * (b - a) < 0)
    return errors


def trimmed_thresholds(run, vddl, codes, temperature):
    """Rising thresholds in normal mode from one ramp across the window, and at 27 C also
    from a slower ramp through each nominal threshold."""
    wave = Waveform(vddl, 0.0, 0.5, 0.0, codes=codes)
    wave.wait(100e-9)
    windows = []
    if temperature == 27:
        # each ramp starts 18 mV above the last one's end, so every comparator is met from below
        for k in range(COMPARATORS):
            start = wave.time
            wave.ramp("vsense", NOMINAL[k] - NEAR, NOMINAL[k] + NEAR, SLOW, settle=100e-9)
            windows.append((start, wave.time))
        wave.set("vsense", 0.5)
        wave.wait(200e-9)
    start = wave.time
    wave.ramp("vsense", 0.55, 1.25, FAST)
    wave.wait(100e-9)
    data = run(wave)

    def part(begin, end):
        inside = (data["time"] >= begin) & (data["time"] <= end)
        return {key: value[inside] for key, value in data.items()}

    near = [rising_crossings(part(*windows[k]), vddl, "sense_drive")[k] for k in range(len(windows))]
    return rising_crossings(part(start, wave.time), vddl, "sense_drive"), near


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        sys.exit(f"search: {missing} is not set; run this bench through signoff")
    saved = ["vddl", "pad_drive", "sense_drive"] + OUTPUTS
    sessions = []
    try:
        compile_trim(folder)
        room = Session(folder, header, netlist, vddl, 27, saved)
        sessions.append(room)
        codes, untrimmed, pad_error = search(room, vddl)
        # At tt the trimmed ramp loads its codes through tiq_trim in Icarus; elsewhere the
        # codes go on the trim lines from sources, which saves a deck's model load.
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            runner = Runner(folder, header, netlist, vddl)
            errors = function_errors(lambda wave: runner.run(wave, 27, saved), vddl, codes, True)
        else:
            errors = function_errors(room.run, vddl, codes, False)
        found, near = {}, None
        for t in TEMPERATURES:
            session = room if t == 27 else Session(folder, header, netlist, vddl, t, saved)
            if session is not room:
                sessions.append(session)
            found[t], windows = trimmed_thresholds(session.run, vddl, codes, t)
            near = windows if t == 27 else near
        for session in sessions:
            session.close()
        sessions = []
    except BenchError as error:
        sys.exit(f"search: {error}")
    finally:
        for session in sessions:
            session.spice.close()
    for t, values in found.items():
        missing = [k + 1 for k, value in enumerate(values) if not np.isfinite(value)]
        if missing:
            sys.exit(f"search: no crossing at {t} C for T{', T'.join(map(str, missing))}")
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"untrimmed_error_max_mv = {max(abs(a - b) for a, b in zip(untrimmed, NOMINAL)) * 1000:.1f}")
    print(f"pad_error_max_mv = {max(pad_error) * 1000:.2f}")
    print(f"code_errors = {errors}")
    for k in range(COMPARATORS):
        print(f"t{k + 1}_mv = {found[27][k] * 1000:.2f}")
    # A threshold outside its slow ramp is taken from the fast one, whose lag of a few mV
    # is small against an error of more than 6 mV.
    outside = [k + 1 for k, value in enumerate(near) if not np.isfinite(value)]
    near = [value if np.isfinite(value) else found[27][k] for k, value in enumerate(near)]
    print(f"trimmed_outside_near_ramp = {len(outside)}")
    print(f"trimmed_error_max_mv = {max(abs(a - b) for a, b in zip(near, NOMINAL)) * 1000:.2f}")
    gaps = [min(np.diff(found[t])) for t in TEMPERATURES]
    for t, gap in zip(TEMPERATURES, gaps):
        print(f"gap_{'m' if t < 0 else ''}{abs(t)}c_mv = {gap * 1000:.2f}")
    print(f"trimmed_gap_min_mv = {min(gaps) * 1000:.2f}")
    absolute = max(abs(a - b) for t in TEMPERATURES for a, b in zip(found[t], NOMINAL))
    print(f"trimmed_absolute_max_mv = {absolute * 1000:.2f}")


if __name__ == "__main__":
    main()
