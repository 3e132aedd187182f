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


def phase_settling_time(t, signal, reference, tone_hz, start, stop, tolerance_deg,
                        points_per_cycle=64):
    """Time from `start` to the end of the last tone period whose phase is off the final phase.

    The phase of signal against reference is taken over each whole period from start on, and
    the final phase over the last ten periods before stop. A deviation inside those ten
    periods means the output never settled, which raises.
    """
    t = np.asarray(t, float)
    period = 1.0 / tone_hz
    count = int(math.floor((stop - start) * tone_hz + 1e-6))
    if count <= 10:
        raise MeasureError(f"span {start}..{stop} holds {count} tone periods, not over ten")
    if t.size < 2 or start < t[0] or stop > t[-1]:
        raise MeasureError(f"span {start}..{stop} outside the record")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(reference))):
        raise MeasureError("a sample of the signal or the reference is not finite")

    final_signal = tone_phasor(t, signal, tone_hz, stop - 10 * period, stop, points_per_cycle)
    final_reference = tone_phasor(t, reference, tone_hz, stop - 10 * period, stop,
                                  points_per_cycle)
    if final_signal == 0 or final_reference == 0:
        raise MeasureError("no tone at the end of the span")
    final = np.angle(final_signal / final_reference)

    # one phasor a period, on a uniform grid as in tone_phasor
    grid = start + np.arange(count * points_per_cycle) * period / points_per_cycle
    carrier = np.exp(-2j * math.pi * tone_hz * grid)
    phasors = {}
    for name, values in (("signal", signal), ("reference", reference)):
        samples = np.interp(grid, t, np.asarray(values, float)) * carrier
        phasors[name] = 2.0 * samples.reshape(count, points_per_cycle).mean(axis=1)
    if np.any(phasors["reference"] == 0):
        raise MeasureError("the reference has no tone in part of the span")

    deviation = np.angle(phasors["signal"] / phasors["reference"] * np.exp(-1j * final))
    off = np.nonzero(np.abs(np.degrees(deviation)) > tolerance_deg)[0]
    if off.size == 0:
        return 0.0
    end = start + (off[-1] + 1) * period
    if end > stop - 10 * period + 1e-3 * period:
        raise MeasureError(f"phase still moves more than {tolerance_deg} deg in the last "
                           f"ten periods before {stop}")
    return end - start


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
    """How long az has been low at each change of lag_on or lead_on.

    A change with az still high reads minus the time until az falls, or until the end of the
    record if it never does. Before its first crossing az counts as low from the start of the
    record, which can only read short.
    """
    records = [np.asarray(record, float) for record in (t, az, lag_on, lead_on)]
    t, az, lag_on, lead_on = records
    if len(t) < 2 or any(record.shape != t.shape for record in records):
        raise MeasureError("t, az, lag_on and lead_on must be records of one length")
    if not all(np.all(np.isfinite(record)) for record in records) or np.any(np.diff(t) <= 0):
        raise MeasureError("a record is not finite, or its time does not increase")

    low = az < level
    crossings = np.nonzero(low[:-1] != low[1:])[0]
    az_edges = list(zip(edge_times(t, az, level), low[crossings + 1]))
    changes = sorted(edge_times(t, lag_on, level) + edge_times(t, lead_on, level))
    if not changes:
        raise MeasureError("lag_on and lead_on never change")

    leads = []
    for change in changes:
        earlier = [(time, falling) for time, falling in az_edges if time <= change]
        if earlier[-1][1] if earlier else low[0]:
            leads.append(change - (earlier[-1][0] if earlier else t[0]))
        else:
            falls = [time for time, falling in az_edges if falling and time > change]
            leads.append(change - (falls[0] if falls else t[-1]))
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


def group_delay(frequency, values, target):
    """Group delay -d(phase)/d(omega) of a complex sweep at `target`, from its two neighbours.

    `target` must be an inner point of the sweep, and the phase may not turn by half a cycle
    between neighbours.
    """
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target or not 0 < index < frequency.size - 1:
        raise MeasureError(f"{target} Hz is not an inner point of the sweep")
    below, above = values[index - 1], values[index + 1]
    if below == 0 or above == 0:
        raise MeasureError("a zero has no phase")
    turn = float(np.angle(above / below))
    if abs(turn) > 0.5 * math.pi:
        raise MeasureError(f"the phase turns by {math.degrees(turn):.0f} deg between points")
    return -turn / (2 * math.pi * (frequency[index + 1] - frequency[index - 1]))


def band_worst(sweeps, worst):
    """Worst of several sweeps in dB: `worst` is min or max."""
    if not sweeps:
        raise MeasureError("no sweep to judge")
    return worst_of([worst_of(db(sweep), worst) for sweep in sweeps], worst)


def held_code_excess_db(mismatch_db, held):
    """How much closer to balance the better neighbour of the held code is, in dB.

    mismatch_db maps codes to lead-minus-lag gain. The figure is |mismatch| at the held code less
    the smallest |mismatch| of codes held - 1 and held + 1 that were measured, so it is negative
    when the held code is the best of the three.
    """
    if held not in mismatch_db:
        raise MeasureError(f"no gain mismatch at the held code {held}")
    neighbours = [mismatch_db[code] for code in (held - 1, held + 1) if code in mismatch_db]
    if not neighbours:
        raise MeasureError(f"no neighbour of code {held} was measured")
    values = [mismatch_db[held]] + neighbours
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a gain mismatch is not finite: {values}")
    return abs(mismatch_db[held]) - min(abs(value) for value in neighbours)


def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky stability factor mu at each point; above 1 is unconditionally stable."""
    s11, s21, s12, s22 = (np.asarray(value, complex) for value in (s11, s21, s12, s22))
    if not all(np.all(np.isfinite(value)) for value in (s11, s21, s12, s22)):
        raise MeasureError("an S-parameter is not finite")
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu has no value where the output is matched and nothing passes")
    return (1.0 - np.abs(s11) ** 2) / denominator


def rms_phase_error_deg(phase_difference_deg, target=90.0):
    """Rms deviation of phase differences from the target, each wrapped to +-180 deg."""
    try:
        phases = np.atleast_1d(np.asarray(phase_difference_deg, float))
    except (TypeError, ValueError):
        raise MeasureError(f"phase differences {phase_difference_deg!r} are not numbers")
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"no usable phase differences in {phases}")
    deviation = np.mod(phases - target + 180.0, 360.0) - 180.0
    return float(np.sqrt(np.mean(deviation ** 2)))
