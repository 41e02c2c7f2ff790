#!/usr/bin/env python3
"""Writes ip/tiq_window4.spice, the 4-bit quantizer's core and top (python3 ip/tiq_window4.py)."""
from pathlib import Path

COMPARATORS = 15
LINES = 11
OUT = Path(__file__).resolve().parent / "tiq_window4.spice"

trims = " ".join(f"TR{k}_{i}" for k in range(1, COMPARATORS + 1) for i in range(LINES))
q = " ".join(f"Q{k}" for k in range(1, COMPARATORS + 1))
c = " ".join(f"C{k}" for k in range(1, COMPARATORS + 1))

rows = [
    "* Written by ip/tiq_window4.py (python3 ip/tiq_window4.py).",
    "",
    "* OUTPUT HOLD",
    "* CLRQ clears every shifter while the regulator's CLR is high, and also while TRIMMED and TEST",
    "* are both low, so an untrimmed or half-loaded bank never reaches the buck loop.",
    ".subckt tiq_hold4 CLR TRIMMED TEST VDDL VSS CLRQ",
    "xn1 hold TRIMMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum",
    "xn2 hold TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum",
    "xp1 h1 TRIMMED VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS",
    "xp2 hold TEST h1 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS",
    "xn3 clrn CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum",
    "xn4 clrn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum",
    "xp3 h2 CLR VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS",
    "xp4 clrn hold h2 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS",
    "xn5 CLRQ clrn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives fifteen shifters' CLR",
    "xp5 CLRQ clrn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS",
    ".ends tiq_hold4",
    "",
    "* CORE",
    "* FB and FBIN stay apart here so that the loop bench can break the loop between them.",
    f".subckt tiq_core4 VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST {trims} TRIMMED {q} FB FBIN",
    "xreg VIN VDDL VSS VREF IBIAS EN FB FBIN VREG CLR tiq_regulator",
    "xmux SENSE PAD TEST VIN VDDL VSS IN tiq_test_mux",
    f"xbank IN VREG VSS {trims} {c} tiq_bank4",
    "xhold CLR TRIMMED TEST VDDL VSS CLRQ tiq_hold4",
]
rows += [f"xsh{k} C{k} CLRQ VDDL VSS Q{k} tiq_shifter" for k in range(1, COMPARATORS + 1)]
rows += [
    "",
    "* ESTIMATED WIRE LOADS",
    "cw_in IN VSS 40f $ mux to the bank's IN pin, twice the 3-bit bank's length, estimated",
    "cw_vreg VREG VSS 80f $ regulator to the bank's VREG pin, estimated",
    "cw_clrq CLRQ VSS 20f $ along fifteen shifters, estimated",
]
rows += [f"cw_c{k} C{k} VSS 5f $ bank edge to shifter input, estimated" for k in range(1, COMPARATORS + 1)]
rows += [
    ".ends tiq_core4",
    "",
    "* TOP",
    f".subckt tiq_window4 VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST {trims} TRIMMED {q}",
    f"xcore VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST {trims} TRIMMED {q} FB FB tiq_core4",
    ".ends tiq_window4",
    "",
]


def wrap(row, width=100):
    """A long instance or subcircuit line as SPICE continuation lines."""
    if len(row) <= width or row.startswith("*") or "$" in row:
        return [row]
    lines, line = [], ""
    for word in row.split(" "):
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


OUT.write_text("\n".join(line for row in rows for line in wrap(row)))


# ZERO CODE FOR THE BENCHES
# Every comparator at the zero code (segment level 63: B0..B3 and U0..U2 high), TRIMMED high.
ZERO_LEVEL = 63
BENCH = OUT.parent.parent / "benches" / "window4" / "zero_code.spice"
lines = ["* Written by ip/tiq_window4.py: every trim line at the zero code, and TRIMMED high."]
for k in range(1, COMPARATORS + 1):
    for i in range(LINES):
        high = (ZERO_LEVEL >> i) & 1 if i < 4 else int((ZERO_LEVEL >> 4) > i - 4)
        lines.append(f"vtr{k}_{i} tr{k}_{i} 0 {'{vddl}' if high else '0'}")
lines.append("vtrimmed trimmed 0 {vddl}")
BENCH.write_text("\n".join(lines) + "\n")

# DEVICE UNDER TEST FOR THE BENCHES
# The fixture, the extra loads, and the quantizer at the zero code with every port named
# as the fixture names it.
DUT = OUT.parent.parent / "benches" / "window4" / "dut.spice"
ports = " ".join(f"tr{k}_{i}" for k in range(1, COMPARATORS + 1) for i in range(LINES))
outputs = " ".join(f"q{k}" for k in range(1, COMPARATORS + 1))
rows = ["* Written by ip/tiq_window4.py: the 4-bit quantizer in the shared fixture.",
        ".include ../../ip/tiq_window4.spice", ".include ../fixture.spice", ".include loads.spice", "",
        f"xdut vin vddl 0 vref ibias en sense pad test {ports} trimmed {outputs} tiq_window4", ""]
DUT.write_text("\n".join(line for row in rows for line in wrap(row)))

# DEVICE UNDER TEST FOR THE LOOP BENCH
# The core in the same fixture, with FB and FBIN apart for the loop bench's probe.
LOOP = DUT.parent / "dut_loop.spice"
rows = ["* Written by ip/tiq_window4.py: the 4-bit core in the shared fixture, FB and FBIN apart.",
        ".include ../../ip/tiq_window4.spice", ".include ../fixture.spice", ".include loads.spice", "",
        f"xdut vin vddl 0 vref ibias en sense pad test {ports} trimmed {outputs} fb fbin tiq_core4", ""]
LOOP.write_text("\n".join(line for row in rows for line in wrap(row)))
