"""Edges and samples of waveforms"""

import numpy as np


class WaveformError(Exception):
    """A waveform that lacks an edge or a sample that a measurement needs."""


def crossings(time, wave, level, direction):
    """Times at which the wave crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = wave[index], wave[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def sample(time, wave, when):
    """Linearly interpolated values of the wave at the given times."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise WaveformError(f"a sample at {when.max():.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    return np.interp(when, time, wave)


def first_after(edges, when):
    """For each time, the first edge after it."""
    edges = np.asarray(edges)
    found = []
    for moment in np.atleast_1d(when):
        later = edges[edges > moment]
        if not later.size:
            raise WaveformError(f"no edge after {moment:.4g} s")
        found.append(later[0])
    return np.array(found)


def last_before(edges, when, since):
    """For each time, the last edge before it and after the matching time in since."""
    edges = np.asarray(edges)
    found = []
    for moment, start in zip(np.atleast_1d(when), np.atleast_1d(since)):
        earlier = edges[(edges < moment) & (edges > start)]
        if not earlier.size:
            raise WaveformError(f"no edge between {start:.4g} s and {moment:.4g} s")
        found.append(earlier[-1])
    return np.array(found)
