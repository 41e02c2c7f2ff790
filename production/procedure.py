from dataclasses import dataclass

from .tester import BITS, CaptureError, code_count

MICROVOLT = 1e-6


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
        if min(self.rising_gaps) < self.limits.gap_min:
            return "gap_rising"
        if min(self.falling_gaps) < self.limits.gap_min:
            return "gap_falling"
        if max(abs(value) for value in self.hysteresis) > self.limits.hysteresis_max:
            return "hysteresis"
        return "pass"


# RAMPS

def grid(start, stop, step):
    """Levels from start to stop inclusive, on whole microvolts, in either direction."""
    first, last, size = (round(value / MICROVOLT) for value in (start, stop, abs(step)))
    direction = 1 if last >= first else -1
    return [volts(value) for value in range(first, last + direction, direction * size)]


def brackets(levels, counts, rising, resolution):
    """For each threshold, the last level before it and the first after it on one ramp.

    The crossing of T_k is where the count of high comparators reaches k on a rising ramp,
    and where it drops below k on a falling one. Both levels of a bracket must be at most
    resolution apart, or the ramp did not resolve that crossing.
    """
    if len(levels) != len(counts) or len(levels) < 2:
        raise CaptureError("a ramp needs a count for each of at least two levels")
    direction = 1 if rising else -1
    for before, after, count_before, count_after in zip(levels, levels[1:], counts, counts[1:]):
        if (after - before) * direction <= 0:
            raise CaptureError(f"pad levels {before * 1000:.3f} and {after * 1000:.3f} mV are not in ramp order")
        if (count_after - count_before) * direction < 0:
            raise CaptureError(f"code goes backwards from {count_before} to {count_after} at {after * 1000:.3f} mV")
    found = []
    for k in range(1, BITS + 1):
        crossed = [index for index, count in enumerate(counts) if (count >= k) == rising]
        if not crossed or crossed[0] == 0:
            raise CaptureError(f"T{k} has no crossing inside the ramp from {levels[0] * 1000:.3f} to {levels[-1] * 1000:.3f} mV")
        before, after = levels[crossed[0] - 1], levels[crossed[0]]
        if abs(after - before) > resolution + MICROVOLT / 2:
            raise CaptureError(f"T{k} crosses between {before * 1000:.3f} and {after * 1000:.3f} mV, "
                               f"more than a {resolution * 1000:.3f} mV step apart")
        found.append((before, after))
    return found


def thresholds(levels, counts, rising, resolution):
    """Each threshold at the midpoint of its bracket, so the error is at most half a step."""
    return tuple((before + after) / 2 for before, after in brackets(levels, counts, rising, resolution))


def fine_ramp(start, pairs, step):
    """A monotonic ramp from start through fine steps across every bracket."""
    direction = 1 if pairs[0][1] > pairs[0][0] else -1
    levels = {round(start / MICROVOLT)}
    for before, after in pairs:
        levels.update(round(level / MICROVOLT) for level in grid(before, after, step))
    return [volts(value) for value in sorted(levels, reverse=direction < 0)]


# PROCEDURE

def run_burst(tester, levels, plan, used):
    if used + len(levels) > plan.max_levels:
        raise CaptureError(f"{used + len(levels)} pad levels needed, the plan allows {plan.max_levels}")
    captures = list(tester.burst(levels))
    if len(captures) != len(levels):
        raise CaptureError(f"{len(levels)} pad levels set, {len(captures)} captures returned")
    for level, capture in zip(levels, captures):
        if capture is None:
            raise CaptureError(f"pad level {level * 1000:.3f} mV has no capture")
        if abs(capture.level - level) > MICROVOLT / 2:
            raise CaptureError(f"pad level {level * 1000:.3f} mV has a capture at {capture.level * 1000:.3f} mV")
    return [code_count(capture) for capture in captures]


def measure(tester, plan=Plan(), limits=Limits()):
    """Ramp the pad up and down in coarse steps, then in fine steps across each crossing."""
    tester.reset()
    up = plan.coarse_levels()
    down = up[::-1]
    counts = run_burst(tester, up + down, plan, 0)
    rising_pairs = brackets(up, counts[:len(up)], True, plan.coarse_step)
    falling_pairs = brackets(down, counts[len(up):], False, plan.coarse_step)

    fine_up = fine_ramp(plan.bottom, rising_pairs, plan.fine_step)
    fine_down = fine_ramp(plan.top, falling_pairs, plan.fine_step)
    counts = run_burst(tester, fine_up + fine_down, plan, len(up + down))
    rising = thresholds(fine_up, counts[:len(fine_up)], True, plan.fine_step)
    falling = thresholds(fine_down, counts[len(fine_up):], False, plan.fine_step)
    return Result(rising, falling, len(up + down) + len(fine_up + fine_down), limits)
