# Whole-cycle analysis

import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError, ns, say

POINTS_PER_CYCLE = 64
READ_CYCLES = 10
STEP_LIMIT_DB = 0.05
DRIFT_LIMIT_DB = 0.05
DRIFT_SPAN = 25e-9


class Trace:
    def __init__(self, time, values, label):
        self.time = time
        self.values = values
        self.label = label
        self._interpolant = None

    def at(self, times):
        self.cover(np.min(times), np.max(times))
        if self._interpolant is None:
            self._interpolant = CubicSpline(self.time, self.values)
        return self._interpolant(times)

    def cover(self, start, stop):
        slack = 1e-6 * (self.time[-1] - self.time[0])
        if start < self.time[0] - slack or stop > self.time[-1] + slack:
            raise MeasureError(f"{self.label}: the window {ns(start)} to {ns(stop)} lies outside the record "
                               f"({ns(self.time[0])} to {ns(self.time[-1])})")

    def mean(self, start, stop):
        inside, values = self._window(start, stop)
        return np.trapezoid(values, inside) / (stop - start)

    def rms(self, start, stop, mean):
        """RMS of the deviation from the given mean over start to stop."""
        inside, values = self._window(start, stop)
        return math.sqrt(np.trapezoid((values - mean) ** 2, inside) / (stop - start))

    def minimum(self, start, stop):
        return np.min(self._window(start, stop)[1])

    def maximum(self, start, stop):
        return np.max(self._window(start, stop)[1])

    def _window(self, start, stop):
        # Take the samples inside and linear values at both ends, so a mean is exact for the stored points.
        self.cover(start, stop)
        keep = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[keep], [stop]))
        values = np.concatenate(([np.interp(start, self.time, self.values)], self.values[keep],
                                 [np.interp(stop, self.time, self.values)]))
        return times, values


def grid(starts, period, points=POINTS_PER_CYCLE):
    return np.asarray(starts)[:, None] + period * np.arange(points)[None, :] / points


def phasors(trace, starts, period, harmonic=1):
    samples = trace.at(grid(starts, period))
    turns = np.exp(-2j * math.pi * harmonic * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE)
    return 2.0 * samples @ turns / POINTS_PER_CYCLE


def dbm(amplitude, load):
    power = np.abs(amplitude) ** 2 / (2.0 * load)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power / 1e-3)


def whole_cycles_before(end, count, period):
    return end - period * np.arange(count, 0, -1)


class Reading:
    def __init__(self, pout_dbm, hd2_dbc, start, stop, cycle_dbm):
        self.pout_dbm = pout_dbm
        self.hd2_dbc = hd2_dbc
        self.start = start
        self.stop = stop
        self.cycle_dbm = cycle_dbm


def reference_shift(period):
    return math.ceil(DRIFT_SPAN / period - 1e-9)


def check_settled(read_db, reference_db, starts, shift, period, what):
    """Reject levels that still move cycle to cycle, or that drifted since the reference cycles."""
    steps = np.abs(np.diff(read_db))
    worst = int(np.argmax(steps))
    if steps[worst] > STEP_LIMIT_DB:
        raise MeasureError(f"unsettled record, cycle-to-cycle test: {what} moves {steps[worst]:.3f} dB between the "
                           f"cycles at {ns(starts[worst])} and {ns(starts[worst + 1])}, over the {STEP_LIMIT_DB} dB "
                           f"limit by {steps[worst] - STEP_LIMIT_DB:.3f} dB")
    drift = float(np.mean(read_db) - np.mean(reference_db))
    if abs(drift) > DRIFT_LIMIT_DB:
        raise MeasureError(f"unsettled record, drift test: {what} of the last ten cycles differs by {drift:+.3f} dB "
                           f"from the ten cycles {shift} cycles earlier, over the {DRIFT_LIMIT_DB} dB limit by "
                           f"{abs(drift) - DRIFT_LIMIT_DB:.3f} dB")
    say(f"{what} within both settling limits: {steps[worst]:.4f} dB cycle to cycle, {drift:+.4f} dB drift "
        f"over {ns(shift * period)}")


def settled_power(trace, end, period, load):
    """Fundamental power of the ten whole cycles ending at end, once both settling tests pass."""
    starts = whole_cycles_before(end, READ_CYCLES, period)
    shift = reference_shift(period)
    earlier = starts - shift * period
    if earlier[0] < trace.time[0]:
        raise MeasureError(f"record too short for the settling test: the reference cycles would start at "
                           f"{ns(earlier[0])}, the record at {ns(trace.time[0])}")
    say(f"read window {ns(starts[0])} to {ns(end)}, reference window {ns(earlier[0])} to "
        f"{ns(earlier[-1] + period)} ({shift} cycles earlier)")

    # read both windows
    read = phasors(trace, starts, period)
    reference = phasors(trace, earlier, period)
    read_dbm, reference_dbm = dbm(read, load), dbm(reference, load)
    if not np.all(np.isfinite(read_dbm)) or not np.all(np.isfinite(reference_dbm)):
        raise MeasureError("a cycle in the read or reference window carries no output at all")
    check_settled(read_dbm, reference_dbm, starts, shift, period, "output power")

    # take the fundamental and second harmonic
    first = np.mean(read)
    second = np.mean(phasors(trace, starts, period, harmonic=2))
    pout = float(dbm(first, load))
    with np.errstate(divide="ignore"):
        hd2 = float(20.0 * np.log10(np.abs(second) / np.abs(first)))
    return Reading(pout, hd2, starts[0], end, read_dbm)


def crossings(time, values, level):
    above = values >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found
