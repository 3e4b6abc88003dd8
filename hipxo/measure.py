import numpy as np


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


# checks

def finite_array(values, name, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty 1-d array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        bad = np.flatnonzero(~np.isfinite(values))
        raise MeasurementError(f"{name}: {bad.size} values are NaN or infinite, first at index {bad[0]}")
    return values


def sweep(freq, values):
    freq = finite_array(freq, "frequency")
    values = finite_array(values, "values", complex)
    if freq.size != values.size:
        raise MeasurementError(f"{freq.size} frequencies but {values.size} values")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies are not strictly increasing")
    return freq, values


def waveform(t, v):
    t = finite_array(t, "time")
    v = finite_array(v, "waveform")
    if t.size != v.size:
        raise MeasurementError(f"{t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasurementError("a waveform needs two points or more")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    return t, v


# small-signal figures

def value_at(freq, values, f0):
    """Complex value at f0, interpolated linearly in frequency on magnitude and on phase.

    The phase step between the two neighbouring points is taken the short way round.
    Raises MeasurementError if f0 lies outside the sweep.
    """
    freq, values = sweep(freq, values)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(f"{f0:g} Hz is outside the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz")

    k = np.searchsorted(freq, f0, side="right") - 1
    if freq[k] == f0:
        return complex(values[k])
    low, high = values[k], values[k + 1]
    fraction = (f0 - freq[k]) / (freq[k + 1] - freq[k])

    if low == 0 or high == 0:
        return complex(low + fraction * (high - low))
    magnitude = abs(low) + fraction * (abs(high) - abs(low))
    phase = np.angle(low) + fraction * np.angle(high / low)
    return complex(magnitude * np.exp(1j * phase))


def negative_resistance(freq, v, i, f0):
    """Re(v/i) at f0, where i is the AC current driven into the port and v the voltage across it."""
    freq, v = sweep(freq, v)
    _, i = sweep(freq, i)
    if np.any(i == 0):
        raise MeasurementError("the port current is zero at some frequency")
    return value_at(freq, v / i, f0).real


def transconductance(freq, i_out, v_in, f0):
    """(Gm in siemens, phase lag in degrees) at f0, with Gm = -i_out/v_in.

    i_out is the AC current that the amplifier drives into its output node while that node is
    held at AC ground, for example i(vhold) of `vhold xo 0 dc vm`. An inverting amplifier then
    gives Gm near +gm, and the lag is how far the phase of Gm falls behind 0 (positive = lag).
    The Gm returned is the magnitude.
    """
    freq, i_out = sweep(freq, i_out)
    _, v_in = sweep(freq, v_in)
    if np.any(v_in == 0):
        raise MeasurementError("the input voltage is zero at some frequency")
    gm = value_at(freq, -i_out / v_in, f0)
    return abs(gm), -np.degrees(np.angle(gm))


def output_resistance(freq, v, i, f0):
    """Parallel resistance 1/Re(i/v) at f0, i being the AC current driven into the node by a test source."""
    freq, v = sweep(freq, v)
    _, i = sweep(freq, i)
    if np.any(v == 0):
        raise MeasurementError("the test voltage is zero at some frequency")
    conductance = value_at(freq, i / v, f0).real
    if conductance == 0:
        raise MeasurementError(f"no conductance at {f0:g} Hz, the output resistance is unbounded")
    return 1 / conductance


# waveforms

def crossings(t, v, level, rising=True):
    """Times where v crosses level, interpolated linearly between samples.

    A sample equal to the level counts as above it, so rising and falling crossings alternate.
    """
    t, v = waveform(t, v)
    above = v >= level
    if rising:
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    step = v[k + 1] - v[k]
    return t[k] + (level - v[k]) / step * (t[k + 1] - t[k])


def last_periods(t, v, vdd, cycles):
    if cycles < 1:
        raise MeasurementError(f"cycles must be 1 or more, got {cycles}")
    rises = crossings(t, v, vdd / 2, rising=True)
    if rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising edges, {cycles + 1} needed for {cycles} periods")
    return rises[-cycles - 1:]


def duty_cycle(t, v, vdd, cycles):
    """High time over period in %, at vdd/2, over the last `cycles` periods between rising edges.

    Raises MeasurementError if a period holds more than one pulse (count those with glitches).
    """
    rises = last_periods(t, v, vdd, cycles)
    falls = crossings(t, v, vdd / 2, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise MeasurementError(f"{falls.size} falling edges within {cycles} periods")
    high = np.sum(falls - rises[:-1])
    return 100 * high / (rises[-1] - rises[0])


def frequency(t, v, vdd, cycles):
    """Frequency in Hz from the rising vdd/2 edges of the last `cycles` periods."""
    rises = last_periods(t, v, vdd, cycles)
    return cycles / (rises[-1] - rises[0])


def level_crossings(t, v, level):
    """Times of every crossing of level in time order, and whether each one rises."""
    up = crossings(t, v, level, True)
    down = crossings(t, v, level, False)
    times = np.concatenate([up, down])
    order = np.argsort(times, kind="stable")
    return times[order], np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]


def samples_between(t, v, start, stop):
    """Samples strictly inside (start, stop), or the value midway if there are none."""
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    if last > first:
        return v[first:last]
    return np.interp([(max(start, t[0]) + min(stop, t[-1])) / 2], t, v)


def has_runt(times, rising, start, stop, excursion_rises):
    """Whether a rail level is crossed one way and then back within (start, stop)."""
    first = np.searchsorted(times, start, side="right")
    last = np.searchsorted(times, stop, side="left")
    inside = rising[first:last]
    return bool(np.any((inside[:-1] == excursion_rises) & (inside[1:] != excursion_rises)))


def glitches(t, v, vdd, period, t_start=None):
    """Number of glitches in v from t_start on.

    The waveform is cut into high and low intervals at its vdd/2 crossings. An interval is faulty
    when it holds a runt (a low interval that rises through 0.1*vdd and falls back without
    reaching vdd/2, or a high interval that falls through 0.9*vdd and rises back) or, if it is
    bounded by two crossings, when it is shorter than 0.4*period or never comes within 10% of its
    rail. A run of consecutive faulty intervals is one glitch, so an extra short pulse counts once
    although it also shortens the intervals beside it.
    """
    t, v = waveform(t, v)
    if t_start is not None:
        t, v = window(t, v, t_start, t[-1])
    low_rail, middle, high_rail = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd

    edges, _ = level_crossings(t, v, middle)
    bounds = np.concatenate([[t[0]], edges, [t[-1]]])
    low_times, low_rising = level_crossings(t, v, low_rail)
    high_times, high_rising = level_crossings(t, v, high_rail)

    faulty = np.zeros(bounds.size - 1, bool)
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        high = (v[0] >= middle) != (index % 2 == 1)
        if high:
            bad = has_runt(high_times, high_rising, start, stop, excursion_rises=False)
        else:
            bad = has_runt(low_times, low_rising, start, stop, excursion_rises=True)

        if 0 < index < bounds.size - 2:
            samples = samples_between(t, v, start, stop)
            reached = samples.max() >= high_rail if high else samples.min() <= low_rail
            bad = bad or stop - start < 0.4 * period or not reached
        faulty[index] = bad

    return int(faulty[0] + np.sum(faulty[1:] & ~faulty[:-1]))


def full_swing_rising_edges(t, v, vdd):
    """Times of the rising vdd/2 crossings whose pulse swings rail to rail.

    An edge counts when v came down to 0.1*vdd or below since it last fell through vdd/2 (or since
    the start), and reaches 0.9*vdd or more before it next falls through vdd/2 (or the end).
    """
    t, v = waveform(t, v)
    middle = vdd / 2
    rises = crossings(t, v, middle, True)
    falls = crossings(t, v, middle, False)

    edges = []
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        low = samples_between(t, v, before[-1] if before.size else -np.inf, rise)
        high = samples_between(t, v, rise, after[0] if after.size else np.inf)
        if low.min() <= 0.1 * vdd and high.max() >= 0.9 * vdd:
            edges.append(rise)
    return np.array(edges)


def release_cycles(t, clk_raw, clk, vdd):
    """Full-swing rising edges of clk_raw counted up to the first rising edge of clk.

    The count runs from the first full-swing rising edge of clk_raw (see full_swing_rising_edges)
    up to and including the last one at or before the first rising vdd/2 crossing of clk, which is
    the clk_raw edge that the clock gate passes as the first clk pulse. A count of n means clk
    first rises on the n-th full-swing clk_raw edge.
    """
    t, clk = waveform(t, clk)
    edges = full_swing_rising_edges(t, clk_raw, vdd)
    released = crossings(t, clk, vdd / 2, True)
    if released.size == 0:
        raise MeasurementError("clk never rises")
    count = int(np.sum(edges <= released[0]))
    if count == 0:
        raise MeasurementError(f"clk rises at {released[0]:g} s before any full-swing clk_raw edge")
    return count


def window(t, v, t0, t1):
    """Samples of v within [t0, t1], with values interpolated at both ends."""
    t, v = waveform(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(f"window {t0:g} s to {t1:g} s is empty or outside {t[0]:g} s to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    return times, np.interp(times, t, v)


def amplitude(t, v, t0, t1):
    """Half the peak-to-peak value of v within [t0, t1]."""
    _, values = window(t, v, t0, t1)
    return (values.max() - values.min()) / 2


def average_power(t, i, vdd, t0, t1):
    """Mean of vdd*i over [t0, t1] by the trapezoid rule.

    i is the current drawn from the supply, which is -i(vsupply) for ngspice's `vsupply vdd 0`.
    A mean that is not positive raises MeasurementError, since it means the sign is wrong.
    """
    times, current = window(t, i, t0, t1)
    power = vdd * np.trapezoid(current, times) / (t1 - t0)
    if not power > 0:
        raise MeasurementError(f"average power {power:g} W is not positive, pass the current drawn from the supply")
    return power


def mean(t, v, t0, t1):
    """Mean of v over [t0, t1] by the trapezoid rule."""
    times, values = window(t, v, t0, t1)
    return np.trapezoid(values, times) / (t1 - t0)


def large_signal_resistance(t, v, i, t0, t1):
    """Resistance -<v i>/<i^2> that a network presents to the branch it drives, over [t0, t1].

    i flows through the branch and v is across it in the same sense, so the branch takes the
    power <v i>. A network that feeds the branch reads negative. The window should hold whole
    cycles, or the stored energy of the branch leaks into the figure.
    """
    times, current = window(t, i, t0, t1)
    _, voltage = window(t, v, t0, t1)
    square = np.trapezoid(current ** 2, times)
    if not square > 0:
        raise MeasurementError("no current flows in the branch")
    return -np.trapezoid(voltage * current, times) / square
