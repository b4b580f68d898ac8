"""Reading of ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    """A waveform file that is missing, empty or not what a bench wrote."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict holding 'time' and every name asked for, as float arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable data ({error})") from None
    if data.size == 0:
        raise WaveformError(f"{path}: header but no data")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if "time" not in columns:
        raise WaveformError(f"{path}: no time column")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")

    # ngspice writes two points at a breakpoint, and wrdata's digits can make
    # two close points equal, so a repeated time keeps its last point only.
    step = np.diff(columns["time"])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    return {"time": columns["time"][keep], **{name: columns[name.lower()][keep] for name in names}}
