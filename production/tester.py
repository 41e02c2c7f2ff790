from dataclasses import dataclass
from typing import Protocol, Sequence

BITS = 7  # Q7..Q1, shifted out MSB first


class CaptureError(ValueError):
    """Captures from which the procedure can give no result, so the part gets no bin."""


@dataclass(frozen=True)
class Capture:
    level: float  # pad level, V
    bits: tuple  # sdo after the load edge and after each of the next six clk edges
    bubble: bool  # bubble flag read after the last bit


class Tester(Protocol):
    def reset(self) -> None:
        """Pulse rst_n low ahead of the next burst."""

    def burst(self, levels: Sequence[float]) -> list:
        """One reading per pad level, in order, as a list of Capture."""


# READING PATTERN

@dataclass(frozen=True)
class Timing:
    settle: float = 2e-6  # pad step to the first clk edge, s
    period: float = 100e-9  # clk period, s
    edge: float = 1e-9  # pad, clk and strobe transitions, s
    sync_edges: int = 2  # clk edges ahead of the load edge

    def __post_init__(self):
        if self.sync_edges < 2:
            raise ValueError("the readout's synchroniser needs at least two clk edges before the load edge")
        if not 0 < 2 * self.edge < self.period / 2 or self.settle <= 0:
            raise ValueError("timing: edges must fit in half a clk period, and settle must be positive")


@dataclass(frozen=True)
class Reading:
    level: float
    pad_step: float  # start of the pad transition
    clock_edges: tuple  # start of each rising clk edge
    strobe: tuple  # strobe rise and fall
    sdo_samples: tuple  # Q7 first
    bubble_sample: float
    end: float  # clk low and stopped, the next reading may start


def schedule(levels, start, timing=Timing()):
    """Event times of a burst that starts with the first pad step at start.

    Strobe changes on falling clk edges, so it is stable around the load edge. Each bit
    of sdo is sampled half a period after the rising edge that presents it.
    """
    readings = []
    time = start
    for level in levels:
        edges = tuple(time + timing.settle + index * timing.period for index in range(timing.sync_edges + BITS))
        load = edges[timing.sync_edges]
        half = timing.period / 2
        samples = tuple(edge + half for edge in edges[timing.sync_edges:])
        readings.append(Reading(level, time, edges, (load - half, load + half), samples, samples[-1], edges[-1] + timing.period))
        time = readings[-1].end
    return readings


# DECODING

def read_code(capture):
    """Q1..Q7 of one capture, once its bits and bubble flag are each 0 or 1."""
    if capture is None:
        raise CaptureError("a pad level has no capture")
    bits = tuple(capture.bits)
    where = f"reading at {capture.level * 1000:.3f} mV"
    if len(bits) != BITS:
        raise CaptureError(f"{where}: {len(bits)} bits on sdo, {BITS} expected")
    if any(bit not in (0, 1) for bit in bits):
        raise CaptureError(f"{where}: sdo bits {bits} are not all 0 or 1")
    if capture.bubble not in (0, 1):
        raise CaptureError(f"{where}: bubble flag {capture.bubble} is not 0 or 1")
    return tuple(int(bit) for bit in bits[::-1])


def thermometer_count(code):
    """Number of high comparators, or None when the code (Q1 first) is a bubble."""
    count = sum(code)
    return count if tuple(code) == (1,) * count + (0,) * (BITS - count) else None
