"""Measurements that turn ngspice output into GWAPS figures."""

import math

import numpy as np


class MeasureError(ValueError):
    """Raised when the data cannot give the figure asked for."""


# ngspice output

def log_failures(text):
    """Lines of an ngspice log that show a failed analysis, measure or vector."""
    return [line for line in text.splitlines()
            if line.lstrip().lower().startswith("error") or "aborted" in line
            or "no such vector" in line or "is not available" in line]


def read_wrdata(path, columns, single_scale=False):
    """Read a wrdata file of `columns` vectors.

    Each vector is written as (x, y) or (x, re, im), or, with single_scale, the file is x then
    one real column a vector. Returns x and a list of value arrays. Every row must have the
    same width, and that width must fit the number of vectors, so a truncated or garbled file
    raises.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field.rstrip(',')) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    x = data[:, 0]
    if single_scale:
        if width != columns + 1:
            raise MeasureError(f"{path}: {width} fields for {columns} vectors on one scale")
        return x, [data[:, index + 1] for index in range(columns)]
    if width % columns:
        raise MeasureError(f"{path}: {width} fields do not split into {columns} vectors")
    per_vector = width // columns
    if per_vector not in (2, 3):
        raise MeasureError(f"{path}: {per_vector} fields for each vector")
    values = []
    for index in range(columns):
        block = data[:, index * per_vector:(index + 1) * per_vector]
        if per_vector == 2:
            values.append(block[:, 1])
        else:
            values.append(block[:, 1] + 1j * block[:, 2])
    return x, values


# waveforms

def largest_step(t, start, stop):
    """Longest time step that ends inside start..stop."""
    t = np.asarray(t, float)
    inside = (t[1:] > start) & (t[1:] <= stop)
    if not np.any(inside):
        raise MeasureError(f"no time point in {start}..{stop}")
    return float(np.max(np.diff(t)[inside]))


def crossing_time(t, v, level, rising=True, after=0.0):
    """First time after `after` at which v crosses `level` in the given direction."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or of unequal length")
    above = v >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        if t[index + 1] <= after:
            continue
        v0, v1 = v[index], v[index + 1]
        t0, t1 = t[index], t[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing > after:
            return crossing
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level} after {after}")


def edge_times(t, v, level):
    """All crossings of `level`, in either direction, in time order."""
    times = []
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v >= level
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        v0, v1 = v[index], v[index + 1]
        times.append(t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0))
    return times


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoid rule on the samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start}..{stop} outside the record {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def tone_phasor(t, v, frequency, start, stop, points_per_cycle=64):
    """Complex amplitude of the tone at `frequency` in v over a window of whole cycles.

    The samples are interpolated onto a uniform grid first, because the simulator's steps
    are not uniform. A cosine of amplitude A and phase p gives A * exp(j p).
    """
    cycles = round((stop - start) * frequency)
    if cycles < 1 or abs(cycles - (stop - start) * frequency) > 1e-3:
        raise MeasureError("the window must hold a whole number of cycles")
    t = np.asarray(t, float)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start}..{stop} outside the record {t[0]}..{t[-1]}")
    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (stop - start) / count
    values = np.interp(grid, t, np.asarray(v, float))
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def phase_step_deg(lead, lag):
    """Phase of the lead phasor minus the lag phasor, in degrees, wrapped."""
    if lead == 0 or lag == 0:
        raise MeasureError("a phasor of zero has no phase")
    return wrap_degrees(math.degrees(np.angle(lead) - np.angle(lag)))


def thermometer_code(levels, vdd):
    """Code shown by thermometer lines t0..t14 as voltages; a bubble or a middle level raises."""
    bits = []
    for index, level in enumerate(levels):
        if level > 0.8 * vdd:
            bits.append(1)
        elif level < 0.2 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"line t{index} at {level:.3f} V is neither high nor low")
    code = sum(bits)
    if bits != [1] * code + [0] * (len(bits) - code):
        raise MeasureError(f"thermometer lines {bits} are not a thermometer code")
    return code


def az_lead_times(t, az, lag_on, lead_on, level):
    """For each fall of az, the time to the next change of lag_on or lead_on.

    A fall of az with no later change of state is left out.
    """
    falls = [time for time in edge_times(t, az, level) if np.interp(time + 1e-12, t, az) < level]
    changes = sorted(edge_times(t, lag_on, level) + edge_times(t, lead_on, level))
    leads = []
    for fall in falls:
        later = [change for change in changes if change > fall]
        if later:
            leads.append(later[0] - fall)
    if not leads:
        raise MeasureError("az never fell ahead of a change of state")
    return leads


# picking a worst

def worst_of(values, worst):
    """The worst of several figures, where `worst` is min or max.

    A value that is not finite raises, because min and max would pass it or not depending on
    where it stands in the list.
    """
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a figure is not finite: {values}")
    return worst(values)


# S-parameters

def db(value):
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude has no level in dB")
    return 20.0 * np.log10(magnitude)


def at_frequency(frequency, values, target):
    """Value of a complex sweep at `target`, which must be one of its points."""
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"{target} Hz is not a point of the sweep")
    return values[index]


def band_worst(sweeps, worst):
    """Worst of several sweeps in dB: `worst` is min or max."""
    if not sweeps:
        raise MeasureError("no sweep to judge")
    return worst_of([worst_of(db(sweep), worst) for sweep in sweeps], worst)
