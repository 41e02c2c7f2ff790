#!/usr/bin/env python3
"""Sizes the trimmed 4-bit bank by simulation and writes ip/tiq_bank4.spice.

    python3 ip/tiq_bank4.py solve      sizes every comparator at tt, 27 C, VREG 1.80 V
    python3 ip/tiq_bank4.py netlist    writes the netlist from ip/tiq_bank4.sizes.json
"""
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "ip" / "tiq_bank4.sizes.json"
NETLIST = ROOT / "ip" / "tiq_bank4.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

COMPARATORS = 15
BINARY = 4
UNARY = 7
LINES = BINARY + UNARY
ZERO = 63                      # segment level s of the zero code; s = 63 - code
LSB = 0.03                     # first guess of the binary LSB as a share of the binary device's current
STEP = 2.3e-3                  # mean step aimed at in the zero code's group
RATIO = 1 + 16 * LSB           # one unary step is sixteen binary steps
CURRENT = 15e-6                # inverter 1 at its switching point
VREG = 1.8
VDDL = 1.8
MIN_W = 0.42
STACK_MIN_L = 0.3              # shortest piece of an NMOS stack but the last, which may be 0.15 um
REST_MIN_L = 0.5               # the piece left when every stack piece is shorted
STACKED = 4                    # unary steps made by shorting stack pieces; the rest are parallel
SPLIT = 7                      # comparators from here up trim an NMOS stack; below, PMOS segments

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NSWITCH = "sky130_fd_pr__nfet_01v8"
PSWITCH = "sky130_fd_pr__pfet_01v8_hvt"


def threshold(k):
    return 0.69 + (k - 1) * 0.03


def lines(s):
    """Line levels of segment level s: B0..B3 then U0..U6, 1 = high (lowers the threshold)."""
    return [(s >> i) & 1 for i in range(BINARY)] + [int((s >> 4) > j) for j in range(UNARY)]


# DEVICES

def device(name, d, g, s, b, model, w, l):
    w = round(w, 2)
    l = round(l, 2)
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 2)
    return f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={a} as={a} pd={p} ps={p}"


def chain(name, d, g, s, b, model, w, l, count=1, node=lambda n: n):
    """count series devices of w and l, each split again where longer than 8 um."""
    parts = count * max(1, math.ceil(l / 8))
    length = l * count / parts
    nets = [d] + [node(f"{name}_{n}") for n in range(1, parts)] + [s]
    suffix = lambda n: "" if parts == 1 else chr(ord("a") + n)
    return [device(f"{name}{suffix(n)}", nets[n], g, nets[n + 1], b, model, w, length) for n in range(parts)]


def sized(ratio, l_min=0.15, w_min=MIN_W):
    """Width and length for a W/L: the minimum width on a long gate, or the shortest gate allowed."""
    l = w_min / ratio
    if l >= l_min:
        return w_min, l
    return ratio * l_min, l_min


def comparator(k, c, inp, out, trim, vreg="VREG", vss="VSS", node=lambda n: n):
    """Inverter 1 with its segments and inverter 2, as netlist lines."""
    o = node(f"o{k}")
    rows = []
    binary_type = c["binary"]
    # BINARY SEGMENTS, parallel, on the device whose total they do not change
    # Every bit is built of one unit gate: eight, four and two in series, and one.
    model = PFET if binary_type == "p" else NFET
    rail = vreg if binary_type == "p" else vss
    for i in range(BINARY):
        seg = node(f"b{i}_{k}")
        count, width = [(8, 1), (4, 1), (2, 1), (1, 1)][i]
        rows += chain(f"x{binary_type}b{i}_{k}", o, inp, seg, rail, model, c["bw"][i] * width, c["bl"][i],
                      count, node)
        if binary_type == "p":
            rows.append(device(f"xsb{i}_{k}", seg, trim[i], vreg, vreg, PSWITCH, 1.5, 0.5))
        else:
            rows.append(device(f"xsb{i}_{k}", seg, trim[i], vss, vss, NSWITCH, 0.42, 0.15))
    if binary_type == "p":
        rows.append(device(f"xp1_{k}", o, inp, vreg, vreg, PFET, c["xw"], c["xl"]))
        # UNARY STACK, NMOS: line U_j ties the tap below piece j to the drain, shorting pieces 0..j.
        # The last steps are parallel segments on the stack's last piece length, because
        # shorting down to one short piece steps far more than the length ratio says.
        taps = [node(f"u{j}_{k}") for j in range(STACKED)]
        above = o
        for j in range(STACKED):
            rows += chain(f"xnu{j}_{k}", above, inp, taps[j], vss, NFET, c["sw"], c["sl"][j], node=node)
            rows.append(device(f"xsu{j}_{k}", o, trim[BINARY + j], taps[j], vss, NSWITCH, 1.0, 0.15))
            above = taps[j]
        rows += chain(f"xn1_{k}", above, inp, vss, vss, NFET, c["sw"], c["sl"][STACKED], node=node)
        for j in range(STACKED, UNARY):
            seg = node(f"u{j}_{k}")
            rows += chain(f"xnu{j}_{k}", o, inp, seg, vss, NFET, c["uw"][j - STACKED], c["ul"][j - STACKED], node=node)
            rows.append(device(f"xsu{j}_{k}", seg, trim[BINARY + j], vss, vss, NSWITCH, 1.0, 0.15))
    else:
        rows.append(device(f"xn1_{k}", o, inp, vss, vss, NFET, c["xw"], c["xl"]))
        # UNARY SEGMENTS, parallel PMOS, graded
        rows += chain(f"xp1_{k}", o, inp, vreg, vreg, PFET, c["yw"], c["yl"], node=node)
        for j in range(UNARY):
            seg = node(f"u{j}_{k}")
            rows += chain(f"xpu{j}_{k}", o, inp, seg, vreg, PFET, c["uw"][j], c["ul"][j], node=node)
            rows.append(device(f"xsu{j}_{k}", seg, trim[BINARY + j], vreg, vreg, PSWITCH, 1.5, 0.5))
    # INVERTER 2
    rows.append(device(f"xn2_{k}", out, o, vss, vss, NFET, *c["n2"]))
    rows.append(device(f"xp2_{k}", out, o, vreg, vreg, PFET, *c["p2"]))
    return rows


# SIZES FROM LOG WEIGHTS

def kind(k):
    return "p" if k >= SPLIT else "n"


def build(k, x, b, g, bits, lsb=None, kind=None):
    """Device sizes of comparator k.

    x: W/L of the binary device's base; b: W/L of the unary device at the zero code;
    g: the seven unary log weights; bits: the four binary W/L as shares of x.
    """
    c = {"binary": "p" if k >= SPLIT else "n"}
    # unit gate: the LSB is eight units in series. The binary device works near its threshold,
    # so its base and every unit share one length; bits trims each bit's width.
    l_min = 0.5
    share = lsb or LSB
    lsb = x * share
    length = max(l_min, MIN_W / (8 * lsb))
    unit = 8 * lsb * length
    c["bw"], c["bl"] = [], []
    for i in range(BINARY):
        w = unit * bits[i]
        c["bw"].append(max(w, MIN_W))
        c["bl"].append(length * max(1, MIN_W / w))
    c["xl"] = length
    c["xw"] = x * length
    if c["binary"] == "p":
        # stack lengths: L_m after shorting U0..U(m-1); N at the zero code is sw / L_3
        scale = [math.exp(-sum(g[:m])) for m in range(STACKED + 1)]
        pieces = [scale[j] - scale[j + 1] for j in range(STACKED)] + [scale[STACKED]]
        length0 = max(STACK_MIN_L / min(pieces[:STACKED - 1]), 0.15 / pieces[STACKED - 1],
                      REST_MIN_L / pieces[STACKED], MIN_W / b / scale[3])
        sw = b * length0 * scale[3]
        c["sw"] = sw
        c["sl"] = [length0 * piece for piece in pieces]
        c["uw"], c["ul"] = [], []
        for j in range(STACKED, UNARY):
            w = sw * math.exp(sum(g[STACKED:j])) * (math.exp(g[j]) - 1)
            c["uw"].append(max(w, MIN_W))
            c["ul"].append(c["sl"][STACKED] * max(1, MIN_W / w))
        n_zero, p_zero = b, x
    else:
        # P with U_m..U6 on is P_min exp(g_m + ... + g_6); the zero code has U3..U6 on
        p_min = b / math.exp(sum(g[3:]))
        c["yw"], c["yl"] = sized(p_min, l_min=0.35)
        uw, ul = [], []
        for j in range(UNARY):
            ratio = p_min * math.exp(sum(g[j + 1:])) * (math.exp(g[j]) - 1)
            w, l = sized(ratio, l_min=0.35)
            uw.append(w)
            ul.append(l)
        c["uw"], c["ul"] = uw, ul
        n_zero, p_zero = x * (1 + 15 * share), b
    c["n2"] = list(sized(n_zero, l_min=0.5))
    c["p2"] = list(sized(p_zero, l_min=0.5))
    return c


# SIMULATION

def header(corner="tt"):
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{corner}.spice"]
    return "\n".join([".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
                      ".param process_mc_factor=1 mismatch_factor=1"]
                     + [f".include {PDK / f}" for f in files])


def switching_points(comps, levels, corner="tt", temp=27, vreg=VREG, vddl=VDDL):
    """Inverter 1 switching point and current of each comparator at each segment level."""
    deck = ["* inverter 1 switching points", header(corner), f".temp {temp}",
            f"vreg vreg 0 {vreg}"]
    for i in range(LINES):
        deck.append(f"vl{i} l{i} 0 0")
    for k, c in comps.items():
        rows = comparator(k, c, f"in{k}", f"c{k}", [f"l{i}" for i in range(LINES)],
                          vreg=f"r{k}", vss="0")
        deck += [r for r in rows if not r.startswith(("xn2_", "xp2_"))]
        deck.append(f"vi{k} vreg r{k} 0")
        deck.append(f"ef{k} in{k} 0 o{k} 0 1")
    probes = " ".join(f"v(in{k}) i(vi{k})" for k in comps)
    control = [".control", "set num_threads=1", "option noinit"]
    for s in levels:
        for i, level in enumerate(lines(s)):
            control.append(f"alter vl{i} dc={level * vddl}")
        control += ["op", f"echo level {s}", f"print {probes}"]
    deck += control + [".endc", ".end"]
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text("\n".join(deck) + "\n")
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    result, level = {}, None
    for line in out.splitlines():
        m = re.match(r"level (\d+)", line)
        if m:
            level = int(m.group(1))
            result[level] = {}
            continue
        m = re.match(r"(v\(in|i\(vi)(\d+)\)\s*=\s*(\S+)", line)
        if m and level is not None:
            kind = "v" if m.group(1) == "v(in" else "i"
            result[level].setdefault(int(m.group(2)), {})[kind] = float(m.group(3))
    for s in levels:
        for k in comps:
            if "v" not in result.get(s, {}).get(k, {}):
                sys.exit(f"no switching point for comparator {k} at level {s}\n{out[-3000:]}")
    return result


# SOLVER

def clamp(factor, low=0.7, high=1.4):
    return min(high, max(low, factor))


def solve(rounds=6, warm=False):
    start = {}
    # zero-code W/L of NMOS and PMOS for about 15 uA, from the 3-bit bank's sizes
    table = [(0.72, 1.79, 1.33), (0.78, 1.2, 1.78), (0.84, 0.867, 2.09), (0.90, 0.66, 2.86),
             (0.96, 0.523, 3.94), (1.02, 0.408, 4.975), (1.08, 0.337, 7.17)]
    for k in range(1, COMPARATORS + 1):
        t = threshold(k)
        lo = max(i for i in range(len(table) - 1) if table[i][0] <= t) if t >= table[0][0] else 0
        (t0, n0, p0), (t1, n1, p1) = table[lo], table[lo + 1]
        f = (t - t0) / (t1 - t0)
        n = math.exp(math.log(n0) + f * (math.log(n1) - math.log(n0)))
        p = math.exp(math.log(p0) + f * (math.log(p1) - math.log(p0)))
        binary = "p" if k >= SPLIT else "n"
        x, b = (p, n) if binary == "p" else (n / (1 + 15 * LSB), p)
        start[k] = {"x": x, "b": b, "g": [math.log(RATIO)] * UNARY, "bits": [1.0] * BINARY, "lsb": LSB}
    state = start
    if warm:
        previous = {int(k): v for k, v in json.loads(SIZES.read_text()).items()}
        state = {k: previous[k] if k in previous and previous[k].get("kind", kind(k)) == kind(k) else v
                 for k, v in start.items()}
    for k, v in state.items():
        v["kind"] = kind(k)
    every = list(range(128))
    for round_ in range(rounds):
        # zero code on its threshold at 15 uA
        for _ in range(6):
            comps = {k: build(k, **v) for k, v in state.items()}
            r = switching_points(comps, [ZERO - 3, ZERO])
            worst = 0
            for k, v in state.items():
                vm, cur = r[ZERO][k]["v"], r[ZERO][k]["i"]
                slope = (r[ZERO - 3][k]["v"] - r[ZERO][k]["v"]) / 3 / v["lsb"]   # volts per unit log
                error = threshold(k) - vm
                worst = max(worst, abs(error))
                sign = -1 if comps[k]["binary"] == "p" else 1   # unary device: NMOS lowers, PMOS raises
                v["b"] *= clamp(math.exp(sign * error / max(slope, 0.02)))
                v["x"] *= clamp(CURRENT / cur)
                v["b"] *= clamp(CURRENT / cur)
            print(f"  zero code: worst {worst * 1e3:.2f} mV", flush=True)
            if worst < 0.2e-3:
                break
        # every code: unary carries equal to the local binary step, binary weights in ratio
        comps = {k: build(k, **v) for k, v in state.items()}
        r = switching_points(comps, every)
        report = []
        for k, v in state.items():
            vm = [r[s][k]["v"] for s in every]
            steps = [vm[s - 1] - vm[s] for s in range(1, 128)]
            for j in range(UNARY):
                c = 16 * (j + 1)
                group = ((vm[c - 16] - vm[c - 1]) + (vm[c] - vm[c + 15])) / 2
                local = (vm[c - 2] - vm[c - 1] + vm[c] - vm[c + 1]) / 2
                effect = vm[c - 1] - vm[c] + group
                v["g"][j] *= clamp((local + group) / effect if effect > 0 else 2, 0.5, 2)
            base = 48
            e0 = vm[base] - vm[base + 1]
            for i in range(1, BINARY):
                ei = vm[base + 2 ** i - 1] - vm[base + 2 ** i] + (vm[base] - vm[base + 2 ** i - 1])
                v["bits"][i] *= clamp(2 ** i * e0 / ei if ei > 0 else 2, 0.5, 2)
            # LSB share for a mean step of STEP at the zero code's group
            mean = (vm[48] - vm[63]) / 15
            new = min(0.08, max(0.02, v["lsb"] * STEP / mean))
            if abs(new / v["lsb"] - 1) > 0.05:
                for j in range(UNARY):
                    v["g"][j] *= math.log(1 + 16 * new) / math.log(1 + 16 * v["lsb"])
                v["lsb"] = new
            report.append((k, min(steps) * 1e3, max(steps) * 1e3, (vm[0] - vm[ZERO]) * 1e3,
                           (vm[ZERO] - vm[127]) * 1e3))
        print(f"round {round_}: " + "; ".join(
            f"T{k} step {a:.2f}..{b:.2f} up {u:.0f} down {d:.0f}" for k, a, b, u, d in report), flush=True)
    # zero code once more after the last weights
    for _ in range(6):
        comps = {k: build(k, **v) for k, v in state.items()}
        r = switching_points(comps, [ZERO - 3, ZERO])
        for k, v in state.items():
            vm, cur = r[ZERO][k]["v"], r[ZERO][k]["i"]
            slope = (r[ZERO - 3][k]["v"] - r[ZERO][k]["v"]) / 3 / v["lsb"]
            sign = -1 if comps[k]["binary"] == "p" else 1
            v["b"] *= clamp(math.exp(sign * (threshold(k) - vm) / max(slope, 0.02)))
            v["x"] *= clamp(CURRENT / cur)
            v["b"] *= clamp(CURRENT / cur)
    SIZES.write_text(json.dumps(state, indent=1) + "\n")


# NETLIST

def reasons(k, c, v):
    """A short reason for each device of comparator k, by name."""
    binary = "PMOS" if c["binary"] == "p" else "NMOS"
    unit = f"one unit of the {v['lsb'] * 100:.1f}% LSB, same length as the {binary} base"
    why = {
        f"x{c['binary']}b0": "LSB: eight units in series, " + unit,
        f"x{c['binary']}b1": "2 LSB: four units in series, " + unit,
        f"x{c['binary']}b2": "4 LSB: two units in series, " + unit,
        f"x{c['binary']}b3": "8 LSB: one unit, " + unit,
        "xsb": ("hvt and 0.5 um long, gate at VDDL when off, so it leaks little at fs 125 C"
                if c["binary"] == "p" else "on the VDDL-level bit, in series at the source"),
        "xn2": "inverter 1's NMOS W/L at the zero code",
        "xp2": "inverter 1's PMOS W/L at the zero code",
    }
    if c["binary"] == "p":
        why["xp1"] = "base: zero code on its threshold at 15 uA"
        why["xn1"] = "last piece of the stack, always in"
        why["xnu"] = "stack piece, sized for one unary step equal to sixteen LSBs at tt"
        for j in range(STACKED, UNARY):
            why[f"xnu{j}"] = "parallel unary segment on the stack's last piece length"
        why["xsu"] = "ties a stack tap to the drain on the VDDL-level bit"
    else:
        why["xn1"] = "base: zero code on its threshold at 15 uA"
        why["xp1"] = "PMOS left with every unary segment off"
        why["xpu"] = "graded unary segment, one step equal to sixteen LSBs at tt"
        why["xsu"] = "hvt and 0.5 um long, gate at VDDL when off, so it leaks little at fs 125 C"
    return why


def write_netlist():
    state = {int(k): v for k, v in json.loads(SIZES.read_text()).items()}
    out = ["* Written by ip/tiq_bank4.py from ip/tiq_bank4.sizes.json (python3 ip/tiq_bank4.py netlist).",
           "* The sizes come from python3 ip/tiq_bank4.py solve at tt, 27 C, VREG 1.80 V.", ""]
    out += ["* T0..T3 are the binary lines and T4..T10 the unary ones. A high line lowers the",
            "* threshold.", ""]
    trims = " ".join(f"T{i}" for i in range(LINES))
    for k in sorted(state):
        v = state[k]
        c = build(k, **v)
        why = reasons(k, c, v)
        kind = ("PMOS binary segments, NMOS stack for the unary steps" if c["binary"] == "p"
                else "NMOS binary segments, graded PMOS segments for the unary steps")
        out += [f"* COMPARATOR {k}, {threshold(k):.2f} V AT THE ZERO CODE",
                f"* {kind}",
                f".subckt tiq_bank4_c{k} IN VREG VSS {trims} C"]
        for row in comparator(k, c, "IN", "C", [f"T{i}" for i in range(LINES)]):
            letters, digit = re.match(r"(x[a-z]+)(\d?)", row).groups()
            out.append(f"{row} $ {why.get(letters + digit, why.get(letters, ''))}")
        out += [f".ends tiq_bank4_c{k}", ""]
    ports = " ".join(f"TR{k}_{i}" for k in range(1, COMPARATORS + 1) for i in range(LINES))
    outputs = " ".join(f"C{k}" for k in range(1, COMPARATORS + 1))
    out.append(f".subckt tiq_bank4 IN VREG VSS {ports} {outputs}")
    for k in range(1, COMPARATORS + 1):
        lines_k = " ".join(f"TR{k}_{i}" for i in range(LINES))
        out.append(f"x{k} IN VREG VSS {lines_k} C{k} tiq_bank4_c{k}")
    out += [".ends tiq_bank4", ""]
    NETLIST.write_text("\n".join(out))


if __name__ == "__main__":
    if sys.argv[1:] == ["solve"]:
        solve()
    elif sys.argv[1:] == ["netlist"]:
        write_netlist()
    else:
        sys.exit(__doc__)
