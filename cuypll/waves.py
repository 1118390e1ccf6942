"""Reading of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty, truncated or garbled."""


def read(path, names=None):
    """Return a dict of numpy arrays keyed by lower-case vector name; the first column is also under 'scale'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text:
        raise WaveError(f"{path}: empty")
    if not text.endswith("\n"):
        raise WaveError(f"{path}: last line is cut off")
    lines = text.splitlines()
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() not in ("time", "v-sweep", "i-sweep", "frequency"):
        raise WaveError(f"{path}: first line is not a vector header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: scale is not monotonic")
    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves["scale"] = data[:, 0]
    for name in names or []:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no vector {name}")
    return waves


def expect_end(waves, stop, path="waveform", tolerance=1e-12):
    """Fail unless the run reached its stop time, which catches a file cut short."""
    if waves["time"][-1] < stop - tolerance:
        raise WaveError(f"{path}: ends at {waves['time'][-1]:.6g} s, before {stop:.6g} s")
