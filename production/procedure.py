from dataclasses import dataclass

from .tester import BITS, CaptureError, read_code, thermometer_count

MICROVOLT = 1e-6

# Bins in the order they are checked. A part with a missing threshold has gaps that cannot
# be read and can read bubbles through a stuck output, and a crossed part reads bubbles
# between its crossed thresholds, so these two come first.
BINS = ("no_crossing", "crossed", "bubble", "gap_rising", "gap_falling", "hysteresis", "pass")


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
    hysteresis_max: float = 0.004  # hysteresis row, rising minus falling, either sign, V
    pad_agreement: float = 0.002  # the specification's, pad against direct input at typical, V
    # The hysteresis row ramps SENSE, so it reads twice its ramp's lag on top of the part's
    # own hysteresis, and held pad levels read none. The row's worst figure in the CI run of
    # 8763fd2 (0.3807 mV, rounded up) bounds that share.
    ramp_lag: float = 0.000381  # V

    def gap_test(self, step):
        """Smallest gap that passes. Each of the two readings may be off by half a step plus the pad agreement."""
        return round(self.gap_min + 2 * (step / 2 + self.pad_agreement), 9)

    def hysteresis_test(self, step):
        """Largest hysteresis that passes. The pad path is common to both readings of one
        comparator and drops out, which leaves their half steps and the row's ramp lag."""
        return round(self.hysteresis_max - 2 * (step / 2) - self.ramp_lag, 9)


@dataclass(frozen=True)
class Result:
    rising: tuple  # T1..T7, V, None where Q_k did not cross inside the window
    falling: tuple
    levels: int  # pad levels read
    limits: Limits = Limits()
    bubbles: tuple = ()  # pad levels whose code was not a thermometer code, V, in reading order
    step: float = Plan.fine_step  # fine step of the plan, V

    # Differences are kept to whole nanovolts, so that a gap of exactly the limit meets it.
    @property
    def rising_gaps(self):
        return differences(self.rising[1:], self.rising)

    @property
    def falling_gaps(self):
        return differences(self.falling[1:], self.falling)

    @property
    def hysteresis(self):
        return differences(self.rising, self.falling)

    @property
    def missing(self):
        """(k, ramp) of every threshold that did not cross inside the window."""
        return tuple((k, ramp) for ramp, values in (("rising", self.rising), ("falling", self.falling))
                     for k, value in enumerate(values, 1) if value is None)

    @property
    def bin(self):
        if self.missing:
            return "no_crossing"
        gap_min = self.limits.gap_test(self.step)
        found = {"crossed": min(self.rising_gaps + self.falling_gaps) < 0,
                 "bubble": bool(self.bubbles),
                 "gap_rising": min(self.rising_gaps) < gap_min,
                 "gap_falling": min(self.falling_gaps) < gap_min,
                 "hysteresis": max(abs(value) for value in self.hysteresis) > self.limits.hysteresis_test(self.step),
                 "pass": True}
        return next(name for name in BINS[1:] if found[name])


def differences(first, second):
    return tuple(None if a is None or b is None else round(a - b, 9) for a, b in zip(first, second))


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
    inside the bracket. When a step ahead of the first reading or past the last fits as
    well as any, Q_k did not cross inside the ramp and its bracket is None. On a fine ramp
    a bracket must be at most resolution wide, or the ramp did not resolve that crossing.
    """
    check_ramp(levels, codes, rising)
    found = []
    for k in range(1, BITS + 1):
        wrong = misfits([code[k - 1] for code in codes], 1 if rising else 0)
        best = [index for index, count in enumerate(wrong) if count == min(wrong)]
        if best[0] == 0 or best[-1] == len(levels):
            found.append(None)
            continue
        before, after = levels[best[0] - 1], levels[best[-1]]
        if resolution is not None and abs(after - before) > resolution + MICROVOLT / 2:
            raise CaptureError(f"T{k} crosses between {before * 1000:.3f} and {after * 1000:.3f} mV, "
                               f"more than a {resolution * 1000:.3f} mV step apart")
        found.append((before, after))
    return found


def thresholds(levels, codes, rising, resolution):
    """Each threshold at the midpoint of its bracket, so the error is at most half a step."""
    return tuple(None if pair is None else (pair[0] + pair[1]) / 2 for pair in brackets(levels, codes, rising, resolution))


def bubble_levels(levels, codes):
    return tuple(level for level, code in zip(levels, codes) if thermometer_count(code) is None)


def fine_ramp(start, pairs, step):
    """A monotonic ramp from start through fine steps across every bracket, or no level without one."""
    pairs = [pair for pair in pairs if pair is not None]
    if not pairs:
        return []
    direction = 1 if pairs[0][1] > pairs[0][0] else -1
    levels = {round(start / MICROVOLT)}
    for before, after in pairs:
        levels.update(round(level / MICROVOLT) for level in grid(before, after, step))
    return [volts(value) for value in sorted(levels, reverse=direction < 0)]


def fine_thresholds(levels, codes, rising, pairs, opposite, step):
    """Thresholds of a fine ramp, which must cross wherever the coarse ramp did.

    A comparator that did not cross the other coarse ramp (opposite) can start this ramp
    on the far side of its threshold already. It then cannot cross, and its threshold is
    None. Any other difference between the two ramps is a fault of the tester.
    """
    if not levels:
        return (None,) * BITS
    found = thresholds(levels, codes, rising, step)
    for k, (pair, value) in enumerate(zip(pairs, found), 1):
        if pair is None and value is not None:
            raise CaptureError(f"T{k} crosses the fine ramp at {value * 1000:.3f} mV, and not the coarse ramp")
        started_across = opposite[k - 1] is None and codes[0][k - 1] == (1 if rising else 0)
        if pair is not None and value is None and not started_across:
            raise CaptureError(f"T{k} crosses the coarse ramp between {pair[0] * 1000:.3f} and {pair[1] * 1000:.3f} mV, "
                               "and not the fine ramp")
    return found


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
    if limits.hysteresis_test(plan.fine_step) < 0:
        raise ValueError("limits: the guard band of a fine step leaves no hysteresis that can pass")
    up = plan.coarse_levels()
    down = up[::-1]
    codes = run_burst(tester, up + down, plan, 0)
    rising_pairs = brackets(up, codes[:len(up)], True)
    falling_pairs = brackets(down, codes[len(up):], False)
    bubbles = bubble_levels(up + down, codes)

    # A part with no crossing on either ramp gets no second burst.
    fine_up = fine_ramp(plan.bottom, rising_pairs, plan.fine_step)
    fine_down = fine_ramp(plan.top, falling_pairs, plan.fine_step)
    codes = run_burst(tester, fine_up + fine_down, plan, len(up + down)) if fine_up + fine_down else []
    rising = fine_thresholds(fine_up, codes[:len(fine_up)], True, rising_pairs, falling_pairs, plan.fine_step)
    falling = fine_thresholds(fine_down, codes[len(fine_up):], False, falling_pairs, rising_pairs, plan.fine_step)
    bubbles += bubble_levels(fine_up + fine_down, codes)
    return Result(rising, falling, len(up + down) + len(fine_up + fine_down), limits, bubbles, plan.fine_step)
