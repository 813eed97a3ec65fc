"""Waveform measurements shared by the VCO benches."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": t, name: v, ...}.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. A file written with wr_singlescale or wr_vecnames set is
    refused as malformed.
    """
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number row") from None
            if width is None:
                width = len(row)
                if width != 2 * len(names):
                    raise MeasurementError(
                        f"{path}:{number}: {width} columns for {len(names)} vectors")
            elif len(row) != width:
                raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width}")
            rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")

    times = data[:, 0::2]
    values = data[:, 1::2]
    if not np.allclose(times, times[:, :1], rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: time columns disagree")
    time = times[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index]
    return result


def rising_crossings(t, v, level=0.0):
    """Interpolated instants where v rises through level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    inside = (t >= start) & (t <= stop)
    return t[inside], v[inside]


def frequency(t, v, start, stop):
    """Mean frequency from the rising zero crossings of v within [start, stop]."""
    t, v = _window(t, v, start, stop)
    crossings = rising_crossings(t, v)
    if len(crossings) < 4:
        raise MeasurementError(
            f"{len(crossings)} rising crossings between {start:g} and {stop:g} s, need 4")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def cycle_mean(t, v, reference, start, stop):
    """Mean of v over the whole cycles of reference (rising zero crossings) within [start, stop]."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or np.shape(reference) != t.shape or t.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    _, inside_reference = _window(t, reference, start, stop)
    crossings = rising_crossings(t[(t >= start) & (t <= stop)], inside_reference)
    if len(crossings) < 2:
        raise MeasurementError(f"no whole cycle between {start:g} and {stop:g} s")
    begin, end = crossings[0], crossings[-1]
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - begin))


def envelope(t, v):
    """Peak-to-peak of v in each whole cycle, at the cycle's centre.

    Cycles run from one rising zero crossing to the next, so the partial
    cycles at either end are dropped.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    crossings = rising_crossings(t, v)
    if len(crossings) < 2:
        raise MeasurementError("fewer than one whole cycle")

    centres = []
    amplitudes = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (t >= begin) & (t <= end)
        if not np.any(inside):
            continue
        cycle = v[inside]
        centres.append(0.5 * (begin + end))
        amplitudes.append(cycle.max() - cycle.min())
    return np.array(centres), np.array(amplitudes)


def settle_time(t_env, env, final, fraction=0.9):
    """First time after which env stays at or above fraction * final."""
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    if len(env) == 0 or t_env.shape != env.shape:
        raise MeasurementError("empty or mismatched envelope")
    if not final > 0:
        raise MeasurementError(f"final amplitude {final!r} is not positive")
    threshold = fraction * final

    below = np.nonzero(env < threshold)[0]
    if len(below) == 0:
        return float(t_env[0])
    last = below[-1]
    if last == len(env) - 1:
        raise MeasurementError(f"envelope ends below {fraction:.0%} of its final value")

    # interpolate between the last point below and the first one above
    t0, t1 = t_env[last], t_env[last + 1]
    e0, e1 = env[last], env[last + 1]
    return float(t0 + (threshold - e0) * (t1 - t0) / (e1 - e0))


def ripple_pct(env):
    """Envelope peak-to-peak over its mean, in percent."""
    env = np.asarray(env, dtype=float)
    if len(env) < 2:
        raise MeasurementError("need two or more envelope points")
    mean = env.mean()
    if not mean > 0:
        raise MeasurementError("envelope mean is not positive")
    return float(100.0 * (env.max() - env.min()) / mean)


def band_margin(freqs, band_low, band_high):
    """Coverage margin of every trim code, and the code with the most.

    freqs maps code -> (f at VTUNE low, f at VTUNE high). Either end may be
    the lower frequency. A code covers the band when its margin is zero or
    more. Ties go to the lowest code.
    """
    if not band_low < band_high:
        raise MeasurementError("band edges out of order")
    if not freqs:
        raise MeasurementError("no trim codes measured")

    margins = {}
    for code, ends in freqs.items():
        if len(ends) != 2 or not all(math.isfinite(f) for f in ends):
            raise MeasurementError(f"code {code}: need two finite frequencies")
        lowest, highest = min(ends), max(ends)
        margins[code] = min(band_low - lowest, highest - band_high)

    best = max(sorted(margins), key=lambda code: margins[code])
    return margins, best
