"""Reading of ngspice wrdata files and of the VCD files that eprvcd writes."""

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


def read_vcd(path, names):
    """Value changes of one-bit event nodes in a VCD file written by ngspice's eprvcd.

    Returns a dict from each name asked for to a list of (time in seconds,
    value) pairs in the file's order, the value '0', '1', 'x' or 'z'.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such VCD file")
    scale, codes, changes, now = None, {}, {}, 0.0
    lines = path.read_text().splitlines()
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] in ("$date", "$version", "$enddefinitions", "$dumpvars", "$end", "$scope",
                                     "$upscope", "$comment") or line.startswith(("$date", "$version")):
            continue
        if words[0] == "$timescale":
            if len(words) != 4 or words[2] not in units:
                raise WaveformError(f"{path}:{number}: unread timescale {line!r}")
            scale = float(words[1]) * units[words[2]]
        elif words[0] == "$var":
            if len(words) != 6 or words[2] != "1":
                raise WaveformError(f"{path}:{number}: not a one-bit variable {line!r}")
            codes[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0].startswith("#"):
            if scale is None:
                raise WaveformError(f"{path}:{number}: a time before the timescale")
            now = int(words[0][1:]) * scale
        elif len(words) == 1 and words[0][0] in "01xzXZ" and words[0][1:] in codes:
            changes[codes[words[0][1:]]].append((now, words[0][0].lower()))
        else:
            raise WaveformError(f"{path}:{number}: unread line {line!r}")
    missing = [name for name in names if name not in changes]
    if missing:
        raise WaveformError(f"{path}: no variable {', '.join(missing)}")
    return {name: changes[name] for name in names}


def bit_at(changes, when):
    """The value of a bit at a time, from its changes in time order."""
    value = None
    for time, level in changes:
        if time > when:
            break
        value = level
    if value not in ("0", "1"):
        raise WaveformError(f"bit is {value or 'unset'} at {when:g} s")
    return int(value)
