import math
import re
from dataclasses import dataclass

import numpy as np

COMPARATORS = 7
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class ModelInputError(ValueError):
    """A block result that is missing, garbled or out of range."""


# BLOCK RESULTS

def read_figures(text):
    """Every "name = number" line of an ngspice log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelInputError(f"{name} is not a number: {value!r}")
    return figures


def figure(figures, name, low=-math.inf, high=math.inf):
    if name not in figures:
        raise ModelInputError(f"block result {name} is missing")
    value = figures[name]
    if not math.isfinite(value):
        raise ModelInputError(f"block result {name} is not finite")
    if not low <= value <= high:
        raise ModelInputError(f"block result {name} = {value} lies outside {low} to {high}")
    return value


# COMPARATOR
# Static threshold on the bench rail, moved by the rail and by temperature, plus the lag
# of a ramp at the slope used. The lag is measured on the single comparator at two
# slopes and follows a power law between them, exactly the measured value at each.

@dataclass
class Comparator:
    rise_mv: float           # static rising threshold at the bench rail and temperature
    fall_mv: float           # static falling threshold
    rail_mv: float           # bench rail
    temp_c: float            # bench temperature
    rail_gain: float         # dT/dVREG, mV/mV
    temps_c: tuple           # three temperatures, the bench's first
    temp_rails_mv: tuple     # the bench rail at each, the rail's design value there
    temp_shift_mv: tuple     # threshold shift at each, on that rail
    slopes: tuple            # ramp slopes of the lag measurement, mV/ns
    lag_rise_mv: tuple       # ramp threshold above the static one, at each slope
    lag_fall_mv: tuple       # ramp threshold below the static one, at each slope
    delay_up: tuple          # (fixed delay ns, integral mV ns) of a rising step
    delay_down: tuple
    noise_mv: float          # input-referred transition noise, rms

    def static(self, vreg_mv, temp_c, rising=True):
        start = self.rise_mv if rising else self.fall_mv
        rail = through(self.temps_c, self.temp_rails_mv, temp_c)
        return (start + through(self.temps_c, self.temp_shift_mv, temp_c)
                + self.rail_gain * (vreg_mv - rail))

    def lag(self, slope, rising=True):
        """Ramp lag in mV at a slope in mV/ns, zero for a static input."""
        lags = self.lag_rise_mv if rising else self.lag_fall_mv
        if slope <= 0:
            return 0.0
        exponent = math.log(lags[0] / lags[1]) / math.log(self.slopes[0] / self.slopes[1])
        return lags[0] * (slope / self.slopes[0]) ** exponent

    def threshold(self, vreg_mv, temp_c, slope=0.0, rising=True):
        """Where the output switches on a ramp of the given slope."""
        lag = self.lag(slope, rising)
        return self.static(vreg_mv, temp_c, rising) + (lag if rising else -lag)

    def delay(self, overdrive_mv, rising=True):
        """Step delay in ns: a fixed part plus the time to integrate a charge at that overdrive."""
        fixed, integral = self.delay_up if rising else self.delay_down
        if overdrive_mv <= 0:
            raise ValueError("overdrive must be positive")
        return fixed + integral / overdrive_mv


def fit_delay(overdrives_mv, delays_ns):
    """Least-squares fit of delay = fixed + integral / overdrive."""
    overdrives = np.asarray(overdrives_mv, dtype=float)
    delays = np.asarray(delays_ns, dtype=float)
    if len(overdrives) < 2 or len(set(overdrives)) < 2:
        raise ModelInputError("the delay fit needs two overdrives or more")
    design = np.column_stack([np.ones_like(overdrives), 1.0 / overdrives])
    (fixed, integral), *_ = np.linalg.lstsq(design, delays, rcond=None)
    if integral <= 0:
        raise ModelInputError("delay does not fall with overdrive")
    return float(fixed), float(integral)


def through(xs, ys, x):
    """The polynomial through every point (xs, ys), at x: a parabola through three."""
    total = 0.0
    for index, (x_index, y_index) in enumerate(zip(xs, ys)):
        weight = 1.0
        for other, x_other in enumerate(xs):
            if other != index:
                weight *= (x - x_other) / (x_index - x_other)
        total += weight * y_index
    return total


# RAIL
# VREG at each input level, from the regulator with the real bank, moved by temperature.

@dataclass
class Rail:
    levels_mv: tuple
    vreg_mv: tuple
    temp_c: float
    temps_c: tuple           # three temperatures, the bench's among them
    temp_shift_mv: tuple     # VREG shift at each, IN at the fourth level

    def vreg(self, in_mv, temp_c):
        return (float(np.interp(in_mv, self.levels_mv, self.vreg_mv))
                + through(self.temps_c, self.temp_shift_mv, temp_c))


# QUANTIZER

@dataclass
class Quantizer:
    comparators: list
    rail: Rail

    def thresholds(self, temp_c, slope=0.0, rising=True):
        """T1..T7 in mV, each at the VREG that the rail gives with IN at that threshold."""
        result = []
        for comparator in self.comparators:
            level = comparator.threshold(comparator.rail_mv, temp_c, slope, rising)
            for _ in range(50):
                previous = level
                level = comparator.threshold(self.rail.vreg(level, temp_c), temp_c, slope, rising)
                if abs(level - previous) < 1e-6:
                    break
            else:
                raise ModelInputError("the threshold and the rail do not settle together")
            result.append(level)
        return result

    def code(self, time_ns, sense_mv, temp_c, seed=1):
        """Q1..Q7 over a sampled SENSE waveform, with step delay and transition noise.

        Each comparator integrates its overdrive once the input is past its static
        threshold and switches a fixed delay after the integral reaches the fitted value.
        Transition noise is drawn once per sample, independently for each comparator.
        """
        time_ns = np.asarray(time_ns, dtype=float)
        sense_mv = np.asarray(sense_mv, dtype=float)
        if time_ns.shape != sense_mv.shape or time_ns.ndim != 1 or len(time_ns) < 2:
            raise ValueError("time and SENSE must be equal one-dimensional arrays")
        step = np.diff(time_ns)
        if np.any(step <= 0):
            raise ValueError("time must increase")
        random = np.random.default_rng(seed)
        outputs = np.zeros((COMPARATORS, len(time_ns)), dtype=bool)
        for index, comparator in enumerate(self.comparators):
            vreg = self.rail.vreg(comparator.rise_mv, temp_c)
            rise = comparator.static(vreg, temp_c, True)
            fall = comparator.static(vreg, temp_c, False)
            noisy = sense_mv + comparator.noise_mv * random.standard_normal(len(sense_mv))
            outputs[index] = switching(time_ns, noisy, rise, fall,
                                       comparator.delay_up, comparator.delay_down)
        return outputs


def switching(time_ns, input_mv, rise_mv, fall_mv, delay_up, delay_down):
    """Output of one integrating comparator, starting low."""
    state = False
    integral = 0.0
    pending = None
    output = np.zeros(len(time_ns), dtype=bool)
    for sample in range(len(time_ns)):
        now = time_ns[sample]
        if pending is not None and now >= pending:
            state = not state
            pending = None
            integral = 0.0
        if pending is None:
            overdrive = (input_mv[sample] - rise_mv) if not state else (fall_mv - input_mv[sample])
            if overdrive > 0:
                step = now - time_ns[sample - 1] if sample else 0.0
                integral += overdrive * step
                fixed, needed = delay_down if state else delay_up
                if integral >= needed:
                    pending = now + fixed
            else:
                integral = 0.0
        output[sample] = state
    return output


def load(parameters):
    """A quantizer from the dictionary that the model bench writes in model.json."""
    try:
        rail = parameters["rail"]
        rail = Rail(tuple(rail["levels_mv"]), tuple(rail["vreg_mv"]), rail["temp_c"],
                    tuple(rail["temps_c"]), tuple(rail["temp_shift_mv"]))
        comparators = [Comparator(**{key: tuple(value) if isinstance(value, list) else value
                                     for key, value in part.items()})
                       for part in parameters["comparators"]]
    except (KeyError, TypeError) as error:
        raise ModelInputError(f"model parameters are incomplete: {error}")
    if len(comparators) != COMPARATORS:
        raise ModelInputError(f"{len(comparators)} comparators, {COMPARATORS} expected")
    return Quantizer(comparators, rail)


# FROM THE BLOCK BENCHES

def comparator_from(figures, index, bench, slopes, overdrives):
    """One comparator from the single-comparator bench's figures (index from 1)."""
    window = (bench["window_low_mv"], bench["window_high_mv"])
    rise = figure(figures, f"static_rise{index}_mv", *window)
    fall = figure(figures, f"static_fall{index}_mv", *window)
    plus = figure(figures, f"rail_plus{index}_mv", *window)
    minus = figure(figures, f"rail_minus{index}_mv", *window)
    rail_gain = (plus - minus) / (2 * bench["vreg_delta_mv"])
    if not 0 < rail_gain < 1:
        raise ModelInputError(f"comparator {index}: rail gain {rail_gain:.3f} is outside 0 to 1")
    temps = (bench["temp_c"],) + tuple(bench["temps_other_c"])
    rails = (bench["vreg_mv"],) + tuple(bench["rails_other_mv"])
    wide = (bench["wide_low_mv"], bench["wide_high_mv"])
    shifts = (0.0,) + tuple(figure(figures, f"temp{number}_rise{index}_mv", *wide) - rise
                            for number in range(1, len(temps)))

    lag_rise = []
    lag_fall = []
    for number, _ in enumerate(slopes, start=1):
        lag_rise.append(figure(figures, f"ramp{number}_rise{index}_mv", *window) - rise)
        lag_fall.append(fall - figure(figures, f"ramp{number}_fall{index}_mv", *window))
    if min(lag_rise + lag_fall) <= 0:
        raise ModelInputError(f"comparator {index}: a ramp threshold does not lag the static one")

    fits = []
    for side in ("up", "down"):
        delays = [figure(figures, f"delay_{side}{index}_{overdrive:g}_ns", 0.01, 1000)
                  for overdrive in overdrives]
        fits.append(fit_delay(overdrives, delays))
    noise = figure(figures, f"noise{index}_uv", 0.001, 1e4) / 1000
    return Comparator(rise, fall, bench["vreg_mv"], bench["temp_c"], rail_gain, temps, rails, shifts,
                      tuple(slopes), tuple(lag_rise), tuple(lag_fall), fits[0], fits[1], noise)


def rail_from(figures, levels_mv, temp_c, temps_other_c):
    """The rail from the regulator bench, IN at seven ascending levels, the fourth of them
    repeated at each other temperature."""
    if len(levels_mv) != COMPARATORS or list(levels_mv) != sorted(levels_mv):
        raise ModelInputError("the rail needs seven ascending input levels")
    vreg = [figure(figures, f"vreg{index}_mv", 1000, 1980) for index in range(1, COMPARATORS + 1)]
    shifts = (0.0,) + tuple(figure(figures, f"vreg_temp{number}_mv", 1000, 1980) - vreg[3]
                            for number in range(1, len(temps_other_c) + 1))
    return Rail(tuple(levels_mv), tuple(vreg), temp_c, (temp_c,) + tuple(temps_other_c), shifts)
