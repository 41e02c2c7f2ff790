import math
import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the production package, ahead of this script's own name
sys.path.insert(1, str(ROOT / "benches"))
from codes import read_table as read_wrdata  # noqa: E402
from production import BITS, Capture, CaptureError, Plan, Timing, measure, schedule  # noqa: E402

PLAN = Plan()
# The slowest Q edge at tt came 371 ns after its pad step, at 1021.0 mV with T6 less than
# 0.1 mV away, so a 2 us settle leaves about five times that.
TIMING = Timing(settle=2e-6, period=100e-9, edge=1e-9)
POWER_UP = 10e-6  # EN high to the first reset, VREG settles in about 1 us
RESET = 1e-6  # rst_n low
GAP = 1e-6  # last sample of a burst to the first edge of the next
MAX_STEP = 100e-9
OUTPUTS = [f"q{k}" for k in range(1, BITS + 1)]
SAVED = ["pad_drive", "clk_drive", "strobe_drive", "sdo", "bubble"] + OUTPUTS
PICO = 1e-12
# This ngspice drops an alter list of more than about 1000 numbers without a message
# (958 were taken, 1038 were not), so a burst is sent in segments of 8 readings.
SEGMENT = 8

FIGURE = re.compile(r"^\s*(t[fk][1-7])\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


# DECKS

def netlist_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {ROOT}/ip/tiq_window.spice",
            f".include {ROOT}/benches/fixture.spice", "",
            "xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window",
            "ven en_drive 0 {vddl}"]


def tester_deck(header, netlist, start_level):
    lines = ["TIQ production test through the pad, readout logic in Icarus", "* Written by benches/production.py"]
    lines += netlist_lines(header, netlist)
    lines += ["vtest test_drive 0 {vddl}",
              "vsense sense_drive 0 0",
              f"vpad pad_drive 0 dc {start_level:.6f} pwl(0 {start_level:.6f} 1u {start_level:.6f})",
              "vclk clk_drive 0 dc 0 pwl(0 0 1u 0)",
              "vstrobe strobe_drive 0 dc 0 pwl(0 0 1u 0)",
              "vrst rst_drive 0 dc 0 pwl(0 0 1u 0)",
              "",
              "* READOUT",
              "* Q1..Q7 and the tester's lines cross into the logic at VDDL/2.",
              "acontrol [clk_drive rst_drive strobe_drive] [clk rst_n strobe] level_in",
              "acode [q7 q6 q5 q4 q3 q2 q1] [code6 code5 code4 code3 code2 code1 code0] level_in",
              ".model level_in adc_bridge in_low={vddl/2} in_high={vddl/2}",
              "areadout [clk rst_n strobe code6 code5 code4 code3 code2 code1 code0] [sdo_bit bubble_bit] readout",
              '.model readout d_cosim simulation="ivlng" sim_args=["./readout.vvp"]',
              "* An unknown output lands at VDDL/2, which no sample reads as a bit.",
              "aout [sdo_bit bubble_bit] [sdo bubble] level_out",
              ".model level_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}",
              ".end"]
    return "\n".join(lines) + "\n"


def direct_deck(header, netlist):
    lines = ["TIQ direct thresholds, quasi-static SENSE ramp up and back down", "* Written by benches/production.py"]
    lines += netlist_lines(header, netlist)
    lines += ["vtest test_drive 0 0",
              "vsense sense_drive 0 dc 0 pwl(0 0 1n 0)",
              "vpad pad_drive 0 0",
              ".control",
              "set num_threads=1",
              "save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive)",
              "set both_directions",
              "set ramp_step = 100n",
              f".include {ROOT}/benches/find_thresholds.ctl",
              "print tk1 tk2 tk3 tk4 tk5 tk6 tk7 tf1 tf2 tf3 tf4 tf5 tf6 tf7",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def compile_readout(folder):
    """The RTL carries no timescale, and d_cosim needs one to place Icarus events in time."""
    top = folder / "readout_top.sv"
    top.write_text(f'// Written by benches/production.py\n`timescale 1ns/1ps\n`include "{ROOT}/rtl/tiq_readout.sv"\n')
    done = subprocess.run(["iverilog", "-g2012", "-s", "tiq_readout", "-o", str(folder / "readout.vvp"), str(top)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")


# WAVEFORMS

def read_table(path, names, start, end):
    """A wrdata table written with wr_singlescale and wr_vecnames, as columns by name.

    The table must cover start to end. The transient is stepped at most MAX_STEP, so two
    rows further apart mean that rows are missing.
    """
    try:
        table = read_wrdata(path)
    except (OSError, ValueError) as error:
        raise SimulationError(str(error)) from None
    wanted = ["time"] + [f"v({name})" for name in names]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise SimulationError(f"{path}: no data for {', '.join(missing)}")
    time = table["time"]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SimulationError(f"{path}: time runs backwards")
    if time[0] > start or time[-1] < end:
        raise SimulationError(f"{path}: the table runs from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                              f"and must cover {start * 1e6:.3f} to {end * 1e6:.3f} us")
    if len(steps) and steps.max() > MAX_STEP * (1 + 1e-6):
        where = int(np.argmax(steps))
        raise SimulationError(f"{path}: {len(time)} rows, with {steps[where] * 1e9:.1f} ns between the rows at "
                              f"{time[where] * 1e6:.3f} and {time[where + 1] * 1e6:.3f} us, "
                              f"more than the {MAX_STEP * 1e9:.0f} ns step limit")
    return {name.removeprefix("v(").removesuffix(")"): table[name] for name in wanted}


def sample(table, name, times):
    times = np.atleast_1d(times)
    if times.min() < table["time"][0] or times.max() > table["time"][-1]:
        raise SimulationError(f"{name}: a sample at {times.max() * 1e6:.3f} us lies outside the simulated time")
    return np.interp(times, table["time"], table[name])


def logic_level(value, vddl):
    """1 above 90% of VDDL, 0 below 10%, None in between."""
    if value > 0.9 * vddl:
        return 1
    if value < 0.1 * vddl:
        return 0
    return None


def crossings(time, values, level):
    """Times at which values cross level, by linear interpolation, in either direction."""
    above = values > level
    where = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[where]) / (values[where + 1] - values[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def settle_times(table, readings, vddl):
    """For each reading, the latest Q edge after its pad step. An edge at or after the first
    clk edge of a reading, once the synchroniser has started sampling, is a CaptureError."""
    edges = np.sort(np.concatenate([crossings(table["time"], table[name], vddl / 2) for name in OUTPUTS]))
    edges = edges[edges >= readings[0].pad_step]
    owners = np.searchsorted([reading.pad_step for reading in readings], edges, side="right") - 1
    latest = [0.0] * len(readings)
    for edge, owner in zip(edges, owners):
        reading = readings[owner]
        if edge >= reading.clock_edges[0]:
            raise CaptureError(f"reading at {reading.level * 1000:.3f} mV: a Q output moved {(edge - reading.clock_edges[0]) * 1e9:.1f} ns "
                               "after the first clk edge, so the settle time is too short")
        latest[owner] = max(latest[owner], float(edge - reading.pad_step))
    return latest


def check_pattern(table, readings, vddl):
    """Every reading got its clk edges and one strobe, as the schedule has them."""
    clock = crossings(table["time"], table["clk_drive"], vddl / 2)
    strobe = crossings(table["time"], table["strobe_drive"], vddl / 2)
    for reading in readings:
        expected = 2 * len(reading.clock_edges)
        inside = np.count_nonzero((clock >= reading.pad_step) & (clock < reading.end))
        strobes = np.count_nonzero((strobe >= reading.pad_step) & (strobe < reading.end))
        if inside != expected or strobes != 2:
            raise SimulationError(f"reading at {reading.level * 1000:.3f} mV: {inside} clk and {strobes} strobe transitions, "
                                  f"{expected} and 2 scheduled")


def captures_of(table, readings, vddl):
    captures = []
    for reading in readings:
        level = float(sample(table, "pad_drive", reading.clock_edges[0])[0])
        bits = tuple(logic_level(value, vddl) for value in sample(table, "sdo", reading.sdo_samples))
        bubble = logic_level(float(sample(table, "bubble", reading.bubble_sample)[0]), vddl)
        captures.append(Capture(level, bits, bubble))
    return captures


# NGSPICE

def last_lines(printed, count=3):
    lines = [line.strip() for line in printed if line.strip()]
    return " | ".join(lines[-count:]) if lines else "nothing printed"


def direct_thresholds(log_text):
    """T1..T7 rising and falling, V, from the direct run's printed tk and tf."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"direct run: {match.group(1)} is not a number: {match.group(2)}")
    names = [f"tk{k}" for k in range(1, BITS + 1)] + [f"tf{k}" for k in range(1, BITS + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"direct run: no {', '.join(missing)}")
    values = [found[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise SimulationError("direct run: a threshold is not finite")
    return tuple(values[:BITS]), tuple(values[BITS:])


class Ngspice:
    """ngspice in pipe mode, kept open so that each burst continues the same transient."""

    def __init__(self, folder, log_path):
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.lines = queue.Queue()
        self.log = open(log_path, "w")
        self.marks = 0
        # Read on a thread, so that ngspice never blocks on a full pipe while commands go in.
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Send commands and return what ngspice printed up to their end."""
        self.marks += 1
        mark = f"@@end_of_commands_{self.marks}"
        self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.lines.get()
            if line is None:
                raise SimulationError(f"ngspice exited with code {self.process.wait()}, last printed: {last_lines(printed)}")
            if line.strip() == mark:
                return printed
            printed.append(line)

    def close(self):
        """Quit ngspice, and return its exit status once all that it printed is in the log."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        status = self.process.wait()
        self.reader.join()
        self.log.close()
        return status


# SIMULATED TESTER

class SimulatedTester:
    """The tester of the production package, acting on the whole circuit in one transient.

    A burst runs as segments of a few readings. Before each segment every source gets a
    new PWL that starts where the last one ended and closes with a corner at the next
    segment's start. ngspice sets the next breakpoint of a PWL only when it reaches a
    corner, so that closing corner carries the chain of breakpoints into the next PWL.
    """

    def __init__(self, folder, start_level, vddl, timing=TIMING):
        self.folder, self.vddl, self.timing = folder, vddl, timing
        self.held = {"vpad": start_level, "vclk": 0.0, "vstrobe": 0.0, "vrst": 0.0}
        self.start = POWER_UP
        self.reset_pending = False
        self.started = False
        self.bursts = 0
        self.settle = []
        reading = timing.settle + (timing.sync_edges + BITS) * timing.period
        self.end = POWER_UP + PLAN.max_levels * (reading + GAP) + 4 * (RESET + GAP)
        self.spice = Ngspice(folder, folder / "tester.log")
        self.spice.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "source tester.sp",
                        "save " + " ".join(f"v({name})" for name in SAVED)])

    def reset(self):
        self.reset_pending = True

    def burst(self, levels):
        self.bursts += 1
        readings = []
        for first in range(0, len(levels), SEGMENT):
            readings += self.segment(levels[first:first + SEGMENT])
        table_path = f"burst{self.bursts}.txt"
        (self.folder / table_path).unlink(missing_ok=True)
        self.spice.run([f"wrdata {table_path} " + " ".join(f"v({name})" for name in SAVED)])
        table = read_table(self.folder / table_path, SAVED, readings[0].pad_step, readings[-1].bubble_sample)
        check_pattern(table, readings, self.vddl)
        self.settle += settle_times(table, readings, self.vddl)
        return captures_of(table, readings, self.vddl)

    def segment(self, levels):
        timing, high, time = self.timing, self.vddl, self.start
        corners = {source: [(picoseconds(time), value)] for source, value in self.held.items()}

        def corner(source, when, value):
            points = corners[source]
            if points[-1] == (picoseconds(when), value):
                return
            if picoseconds(when) <= points[-1][0]:
                raise SimulationError(f"{source}: a corner at {when * 1e6:.6f} us is out of order")
            points.append((picoseconds(when), value))

        def add(source, when, value):
            corner(source, when, corners[source][-1][1])
            corner(source, when + timing.edge, value)

        def pulse(source, rise, fall):
            add(source, rise, high)
            add(source, fall, 0.0)

        if self.reset_pending:
            add("vrst", time, 0.0)
            add("vrst", time + RESET, high)
            time += RESET + GAP
            self.reset_pending = False
        readings = schedule(levels, time, timing)
        for reading in readings:
            add("vpad", reading.pad_step, reading.level)
            for edge in reading.clock_edges:
                pulse("vclk", edge, edge + timing.period / 2)
            pulse("vstrobe", *reading.strobe)
        stop = readings[-1].bubble_sample + timing.period / 4
        self.start = readings[-1].end + GAP
        if self.start > self.end:
            raise SimulationError("the bursts run past the end of the transient")

        commands = []
        for source, points in corners.items():
            corner(source, self.start, points[-1][1])
            self.held[source] = points[-1][1]
            commands.append(f"alter {source} pwl = [ " + " ".join(f"{when}p {value:.6f}" for when, value in points) + " ]")
        if self.started:
            commands += ["delete all", f"stop when time > {stop:.12g}", "resume"]
        else:
            commands += [f"stop when time > {stop:.12g}", f"tran 100n {self.end:.12g} 0 {MAX_STEP:.12g}"]
        self.started = True
        # A transient that stops short is found from the burst's table. The stop message is
        # checked here as well, so that the run ends at the first segment that went wrong.
        printed = self.spice.run(commands)
        if not any("condition met" in line for line in printed):
            raise SimulationError(f"ngspice, burst {self.bursts}: the transient did not reach {stop * 1e6:.3f} us, "
                                  f"last printed: {last_lines(printed)}")
        return readings

    def close(self):
        return self.spice.close()


def picoseconds(time):
    """Corners on whole picoseconds, so that one repeated in the next PWL is the same number."""
    return round(time / PICO)


# REPORT

def report(result, direct_rising, direct_falling, settle):
    lines = []
    for k in range(BITS):
        lines += [f"t{k + 1}_rise_mv = {result.rising[k] * 1000:.3f}",
                  f"t{k + 1}_fall_mv = {result.falling[k] * 1000:.3f}",
                  f"t{k + 1}_direct_rise_mv = {direct_rising[k] * 1000:.3f}",
                  f"t{k + 1}_direct_fall_mv = {direct_falling[k] * 1000:.3f}"]
    errors = [abs(a - b) for a, b in zip(result.rising + result.falling, direct_rising + direct_falling)]
    lines += [f"gap_rise_min_mv = {min(result.rising_gaps) * 1000:.3f}",
              f"gap_fall_min_mv = {min(result.falling_gaps) * 1000:.3f}",
              f"hysteresis_max_mv = {max(abs(value) for value in result.hysteresis) * 1000:.3f}",
              f"error_max_mv = {max(errors) * 1000:.3f}",
              f"levels = {result.levels}",
              f"q_settle_max_ns = {max(settle) * 1e9:.1f}",
              f"bubbles = {len(result.bubbles)}",
              f"bin: {result.bin}"]
    return "\n".join(lines)


def run_direct(process, folder):
    """Rising and falling thresholds of the direct run, once it has ended."""
    status = process.wait()
    text = (folder / "direct.log").read_text()
    if status != 0:
        raise SimulationError(f"direct run: ngspice exited with code {status}, last printed: {last_lines(text.splitlines())}")
    return direct_thresholds(text)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        sys.exit(f"production: {missing} is not set; run this bench through signoff")

    (folder / "tester.sp").write_text(tester_deck(header, netlist, PLAN.bottom))
    (folder / "direct.sp").write_text(direct_deck(header, netlist))
    direct = tester = None
    try:
        compile_readout(folder)
        with open(folder / "direct.log", "w") as log:
            direct = subprocess.Popen(["ngspice", "-b", "direct.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        tester = SimulatedTester(folder, PLAN.bottom, vddl)
        result = measure(tester, PLAN)
        status = tester.close()
        if status != 0:
            raise SimulationError(f"tester run: ngspice exited with code {status}")
        direct_rising, direct_falling = run_direct(direct, folder)
    except (CaptureError, SimulationError, OSError) as error:
        sys.exit(f"production: {error}")
    finally:
        if tester:
            tester.close()
        if direct and direct.poll() is None:
            direct.kill()
            direct.wait()
    if result.missing:
        missing = ", ".join(f"T{k} {ramp}" for k, ramp in result.missing)
        sys.exit(f"production: the part bins {result.bin}, with no crossing inside the window for {missing}")
    print(report(result, direct_rising, direct_falling, tester.settle))


if __name__ == "__main__":
    main()
