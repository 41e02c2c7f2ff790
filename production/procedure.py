from dataclasses import dataclass

from .tester import BITS, CaptureError, read_code, thermometer_count

MICROVOLT = 1e-6

# Bins in the order they are checked. A crossed part also reads bubbles between its
# crossed thresholds, so crossed comes first.
BINS = ("crossed", "bubble", "gap_rising", "gap_falling", "hysteresis", "pass")


def volts(microvolts):
    return microvolts / 1e6


@dataclass(frozen=True)
class Plan:
    bottom: float = 0.55  # window, V
    top: float = 1.25
    coarse_step: float = 0.020
    fine_step: float = 0.001
    max_levels: int = 400  # pad levels over the whole procedure

    def __post_init__(self):
        span, coarse, fine = (round(value / MICROVOLT) for value in (self.top - self.bottom, self.coarse_step, self.fine_step))
        if fine <= 0 or coarse % fine or span <= 0 or span % coarse:
            raise ValueError("plan: the window must hold whole coarse steps, and a coarse step whole fine steps")

    def coarse_levels(self):
        return grid(self.bottom, self.top, self.coarse_step)


@dataclass(frozen=True)
class Limits:
    gap_min: float = 0.025  # the specification's smallest adjacent gap, V
    hysteresis_max: float = 0.004  # rising minus falling, either sign, V


@dataclass(frozen=True)
class Result:
    rising: tuple  # T1..T7, V
    falling: tuple
    levels: int  # pad levels read
    limits: Limits = Limits()
    bubbles: tuple = ()  # pad levels whose code was not a thermometer code, V, in reading order

    # Differences are kept to whole nanovolts, so that a gap of exactly the limit meets it.
    @property
    def rising_gaps(self):
        return tuple(round(high - low, 9) for low, high in zip(self.rising, self.rising[1:]))

    @property
    def falling_gaps(self):
        return tuple(round(high - low, 9) for low, high in zip(self.falling, self.falling[1:]))

    @property
    def hysteresis(self):
        return tuple(round(up - down, 9) for up, down in zip(self.rising, self.falling))

    @property
    def bin(self):
        found = {"crossed": min(self.rising_gaps + self.falling_gaps) < 0,
                 "bubble": bool(self.bubbles),
                 "gap_rising": min(self.rising_gaps) < self.limits.gap_min,
                 "gap_falling": min(self.falling_gaps) < self.limits.gap_min,
                 "hysteresis": max(abs(value) for value in self.hysteresis) > self.limits.hysteresis_max,
                 "pass": True}
        return next(name for name in BINS if found[name])


# RAMPS

def grid(start, stop, step):
    """Levels from start to stop inclusive, on whole microvolts, in either direction."""
    first, last, size = (round(value / MICROVOLT) for value in (start, stop, abs(step)))
    direction = 1 if last >= first else -1
    return [volts(value) for value in range(first, last + direction, direction * size)]


def check_ramp(levels, codes, rising):
    """Levels in ramp order, and thermometer codes that never go back against the ramp.

    Bubbles are left out of the comparison. Thermometer codes that go back mean that the
    comparators agree on an input that moved against the ramp, which is a fault of the pad
    drive and not of the part.
    """
    if len(levels) != len(codes) or len(levels) < 2:
        raise CaptureError("a ramp needs a code for each of at least two levels")
    direction = 1 if rising else -1
    for before, after in zip(levels, levels[1:]):
        if (after - before) * direction <= 0:
            raise CaptureError(f"pad levels {before * 1000:.3f} and {after * 1000:.3f} mV are not in ramp order")
    last = None
    for level, code in zip(levels, codes):
        count = thermometer_count(code)
        if count is None:
            continue
        if last is not None and (count - last) * direction < 0:
            raise CaptureError(f"code goes backwards from {last} to {count} at {level * 1000:.3f} mV")
        last = count


def misfits(bits, after):
    """For a step ahead of each reading and one past the last, the readings it gets wrong."""
    wrong = [sum(1 for bit in bits if bit != after)]
    for bit in bits:
        wrong.append(wrong[-1] + (1 if bit == after else -1))
    return wrong


def brackets(levels, codes, rising, resolution=None):
    """For each threshold, the last level before its own comparator crosses and the first after.

    Q_k crosses at the step that fits its own readings with the fewest wrong, so a bubble
    elsewhere on the ramp leaves T_k where it is. Steps that fit equally well are all kept
    inside the bracket. On a fine ramp a bracket must be at most resolution wide, or the
    ramp did not resolve that crossing.
    """
    check_ramp(levels, codes, rising)
    found = []
    for k in range(1, BITS + 1):
        wrong = misfits([code[k - 1] for code in codes], 1 if rising else 0)
        best = [index for index, count in enumerate(wrong) if count == min(wrong)]
        if best[0] == 0 or best[-1] == len(levels):
            raise CaptureError(f"T{k} has no crossing inside the ramp from {levels[0] * 1000:.3f} to {levels[-1] * 1000:.3f} mV")
        before, after = levels[best[0] - 1], levels[best[-1]]
        if resolution is not None and abs(after - before) > resolution + MICROVOLT / 2:
            raise CaptureError(f"T{k} crosses between {before * 1000:.3f} and {after * 1000:.3f} mV, "
                               f"more than a {resolution * 1000:.3f} mV step apart")
        found.append((before, after))
    return found


def thresholds(levels, codes, rising, resolution):
    """Each threshold at the midpoint of its bracket, so the error is at most half a step."""
    return tuple((before + after) / 2 for before, after in brackets(levels, codes, rising, resolution))


def bubble_levels(levels, codes):
    return tuple(level for level, code in zip(levels, codes) if thermometer_count(code) is None)


def fine_ramp(start, pairs, step):
    """A monotonic ramp from start through fine steps across every bracket."""
    direction = 1 if pairs[0][1] > pairs[0][0] else -1
    levels = {round(start / MICROVOLT)}
    for before, after in pairs:
        levels.update(round(level / MICROVOLT) for level in grid(before, after, step))
    return [volts(value) for value in sorted(levels, reverse=direction < 0)]


# PROCEDURE

def run_burst(tester, levels, plan, used):
    """Codes (Q1 first) of one burst after a reset, with the bubble flag checked against them.

    The flag is loaded from the same code as the shift register and holds until the next
    reset, so it must be set from the first bubble of the burst on and clear before it.
    """
    if used + len(levels) > plan.max_levels:
        raise CaptureError(f"{used + len(levels)} pad levels needed, the plan allows {plan.max_levels}")
    tester.reset()
    captures = list(tester.burst(levels))
    if len(captures) != len(levels):
        raise CaptureError(f"{len(levels)} pad levels set, {len(captures)} captures returned")
    codes = []
    first_bubble = None
    for level, capture in zip(levels, captures):
        if capture is None:
            raise CaptureError(f"pad level {level * 1000:.3f} mV has no capture")
        if abs(capture.level - level) > MICROVOLT / 2:
            raise CaptureError(f"pad level {level * 1000:.3f} mV has a capture at {capture.level * 1000:.3f} mV")
        code = read_code(capture)
        where = f"reading at {level * 1000:.3f} mV"
        if first_bubble is None and thermometer_count(code) is None:
            first_bubble = level
        if capture.bubble and first_bubble is None:
            raise CaptureError(f"{where}: bubble flag set, but every code since the reset is a thermometer code")
        if not capture.bubble and first_bubble is not None:
            raise CaptureError(f"{where}: bubble flag clear after the bubble at {first_bubble * 1000:.3f} mV")
        codes.append(code)
    return codes


def measure(tester, plan=Plan(), limits=Limits()):
    """Ramp the pad up and down in coarse steps, then in fine steps across each crossing."""
    up = plan.coarse_levels()
    down = up[::-1]
    codes = run_burst(tester, up + down, plan, 0)
    rising_pairs = brackets(up, codes[:len(up)], True)
    falling_pairs = brackets(down, codes[len(up):], False)
    bubbles = bubble_levels(up + down, codes)

    fine_up = fine_ramp(plan.bottom, rising_pairs, plan.fine_step)
    fine_down = fine_ramp(plan.top, falling_pairs, plan.fine_step)
    codes = run_burst(tester, fine_up + fine_down, plan, len(up + down))
    rising = thresholds(fine_up, codes[:len(fine_up)], True, plan.fine_step)
    falling = thresholds(fine_down, codes[len(fine_up):], False, plan.fine_step)
    bubbles += bubble_levels(fine_up + fine_down, codes)
    return Result(rising, falling, len(up + down) + len(fine_up + fine_down), limits, bubbles)
