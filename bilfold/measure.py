"""Figures from simulation records: codes, ramp steps, DNL, SNDR and power."""

import re
import sys
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A simulation record that is missing, garbled or too short to judge."""


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix; letters after the suffix (a unit) are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RecordError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: too short to hold a header and data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {len(header)} names in the header but rows of another width")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    return columns


def record_command(argv, record, usage):
    """The exit status of a `--record RUNS FILE` command line run through record, 2 with usage
    for any other arguments, or None for a plain bench run."""
    if len(argv) == 4 and argv[1] == "--record":
        try:
            record(argv[2], argv[3])
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print(usage, file=sys.stderr)
        return 2
    return None


def sample_folders(runs):
    """Run folders of a sampled signoff run, in the order of their sample numbers."""
    folders = sorted(Path(runs).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise RecordError(f"{runs}: no sample folders")
    return folders


def edges(time, signal, threshold, falling=True):
    """Times at which signal crosses threshold in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - threshold
    if falling:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    else:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bus(time, bits, instants, threshold):
    """Integers read from bit waveforms (least significant first) at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("a sampling instant lies outside the record")
    value = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(instants, time, bit)
        value += (level > threshold).astype(int) << weight
    return value


def ramp_figures(codes):
    """First and last code, count of steps down and the largest step of a rising ramp."""
    codes = np.asarray(codes, dtype=int)
    if len(codes) < 2:
        raise RecordError("a ramp needs at least two codes")
    steps = np.diff(codes)
    return {
        "first_code": int(codes[0]),
        "last_code": int(codes[-1]),
        "backsteps": int(np.count_nonzero(steps < 0)),
        "max_step": int(np.abs(steps).max()),
    }


def dnl_from_transitions(transitions):
    """DNL of codes 1 to N-2 from the N-1 transition levels in LSB (T[k] between k-1 and k)."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or len(transitions) < 3 or not np.all(np.isfinite(transitions)):
        raise RecordError("transition levels are missing or not finite")
    widths = np.diff(transitions)
    return widths - 1.0, int(np.count_nonzero(widths <= 0))



def inl_endpoint(transitions):
    """INL of each transition level in LSB against the straight line through the first and the
    last, in units of that line's mean step."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or len(transitions) < 3 or not np.all(np.isfinite(transitions)):
        raise RecordError("transition levels are missing or not finite")
    step = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if not step > 0:
        raise RecordError("the transition levels do not rise from first to last")
    line = transitions[0] + step * np.arange(len(transitions))
    return (transitions - line) / step

def crossings(x, y):
    """Zero crossings of y(x), linearly interpolated, with the sign of the slope at each."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    index = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)[0]
    exact = np.nonzero(y[1:-1] == 0)[0] + 1
    points, slopes = [], []
    for k in index:
        points.append(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
        slopes.append((y[k + 1] - y[k]) / (x[k + 1] - x[k]))
    for k in exact:
        points.append(x[k])
        slopes.append((y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]))
    order = np.argsort(points)
    return np.asarray(points)[order], np.asarray(slopes)[order]


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    n = len(codes)
    if n < 8 or not 0 < signal_bin < n // 2:
        raise RecordError(f"bin {signal_bin} of a {n}-sample record can't be judged")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise RecordError("the record holds no signal")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def average_power_mw(time, volts, amps, start, stop):
    """Mean of v x i over [start, stop], with i the current that the supply delivers."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError("the power window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, np.asarray(volts) * np.asarray(amps))
    return float(np.trapezoid(power, grid) / (stop - start) * 1e3)
