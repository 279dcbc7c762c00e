"""ngspice raw files"""

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class RawFileError(Exception):
    """A raw file that is missing, cut short or lacks a trace."""


def read(path, names):
    """Return {name: array} for time and each named trace of a transient raw file."""
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except (OSError, SpiceReadException, ValueError, IndexError) as error:
        raise RawFileError(f"{path}: {error}") from None

    # check the point count against the header
    declared = int(raw.raw_params.get("No. Points", -1))
    time = np.abs(np.asarray(raw.get_wave("time"), dtype=float))
    if declared < 2 or len(time) != declared:
        raise RawFileError(f"{path}: {len(time)} points where the header declares {declared}")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time does not increase")

    # collect the traces
    known = {name.lower(): name for name in raw.get_trace_names()}
    waves = {"time": time}
    for name in names:
        if name.lower() not in known:
            raise RawFileError(f"{path}: no trace {name}")
        wave = np.asarray(raw.get_wave(known[name.lower()]), dtype=float)
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name} holds non-finite values")
        waves[name] = wave
    return waves
