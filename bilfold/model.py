"""Behavioural model of the converter, sample by sample: the track-and-hold, the fine path's
transfer at the calibrated trim code, the sixteen fine and four coarse decisions and the
encoder.

Its parameters come from block benches at one corner (bilfold.model_bench). Its noise is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient: the hold capacitors' kT/C is the noise across them integrated from a .noise analysis
in track, and the comparator's noise is the input-referred current noise of its input stage
from .noise, integrated up to the decision's bandwidth, 1 / (2 x decision time). Both are
drawn from numpy's default_rng with a fixed seed."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bilfold import measure

LSB = 0.0125
FULL_SCALE = 0.8
SAMPLE_RATE = 200e6
CHANNELS = 16
FOLD = 16
COARSE_POSITIONS = (8, 24, 40, 56)
BOLTZMANN = 1.380649e-23
SEED = 59
# transition levels are found on a grid of this many points per LSB
SWEEP_POINTS_PER_LSB = 200


@dataclass
class Parameters:
    """One corner's model: the sweep's input in volts (rising) and the sixteen fine signals
    I(p) - I(n) in amperes over it, the comparators' offsets in amperes, and the rest."""
    sweep_v: np.ndarray
    fine_currents: np.ndarray
    comparator_offsets: np.ndarray
    bandwidth_hz: float = float("inf")
    droop: float = 0.0
    ktc_noise_v: float = 0.0
    comparator_noise_a: float = 0.0
    settle_residual: float = 0.0
    coarse_offsets_v: np.ndarray = field(default_factory=lambda: np.zeros(len(COARSE_POSITIONS)))
    trim_code: int = -1

    def __post_init__(self):
        self.sweep_v = np.asarray(self.sweep_v, dtype=float)
        self.fine_currents = np.asarray(self.fine_currents, dtype=float)
        self.comparator_offsets = np.broadcast_to(
            np.asarray(self.comparator_offsets, dtype=float), (CHANNELS,)).copy()
        self.coarse_offsets_v = np.broadcast_to(
            np.asarray(self.coarse_offsets_v, dtype=float), (len(COARSE_POSITIONS),)).copy()
        if self.fine_currents.shape != (CHANNELS, len(self.sweep_v)) or len(self.sweep_v) < 2:
            raise measure.RecordError("the fine signals do not match the sweep")
        if not np.all(np.diff(self.sweep_v) > 0):
            raise measure.RecordError("the sweep's input does not rise")
        scalars = (self.bandwidth_hz, self.droop, self.ktc_noise_v, self.comparator_noise_a, self.settle_residual)
        if any(np.isnan(value) for value in scalars) or not np.all(np.isfinite(self.fine_currents)):
            raise measure.RecordError("a model parameter is not a number")
        if self.bandwidth_hz <= 0 or self.ktc_noise_v < 0 or self.comparator_noise_a < 0:
            raise measure.RecordError("a bandwidth or noise parameter is negative")
        if not -1 < self.settle_residual < 1 or not 0 <= self.droop < 1:
            raise measure.RecordError("the settling residual or droop lies outside its range")


SCALARS = ["bandwidth_hz", "droop", "ktc_noise_v", "comparator_noise_a", "settle_residual", "trim_code"]
ARRAYS = ["sweep_v", "fine_currents", "comparator_offsets", "coarse_offsets_v"]


def save(parameters, path):
    np.savez(path, **{name: getattr(parameters, name) for name in SCALARS + ARRAYS})


def load(path):
    path = Path(path)
    if not path.is_file():
        raise measure.RecordError(f"{path}: no model parameters")
    try:
        with np.load(path) as stored:
            values = {name: stored[name] for name in SCALARS + ARRAYS}
    except (KeyError, ValueError, OSError) as error:
        raise measure.RecordError(f"{path}: unreadable model parameters ({error})") from None
    values = {name: (float(value) if name in SCALARS else value) for name, value in values.items()}
    values["trim_code"] = int(values["trim_code"])
    return Parameters(**values)


# track-and-hold

def track_gain(frequency, bandwidth):
    """Complex gain of the first-order track path (50 ohm source, switch, hold capacitor)."""
    return 1 / (1 + 1j * frequency / bandwidth)


def tracked_sine(amplitude, frequency, instants, bandwidth, phase=0.0):
    """Differential input held at each instant of a sine amplitude x sin(2 pi f t + phase)
    after the first-order track path."""
    gain = track_gain(frequency, bandwidth)
    return amplitude * np.abs(gain) * np.sin(2 * np.pi * frequency * np.asarray(instants) + phase + np.angle(gain))


def drooped(held, droop):
    """Held input at the strobe, a fraction droop of it lost during the hold."""
    return np.asarray(held) * (1 - droop)


def ktc_noise_v(capacitance, temperature):
    """Differential rms noise sampled on two hold capacitors of capacitance farads each."""
    return float(np.sqrt(2 * BOLTZMANN * temperature / capacitance))


def ktc_capacitance(noise_v, temperature):
    """The hold capacitance, each side, that samples a differential rms noise of noise_v."""
    return float(2 * BOLTZMANN * temperature / noise_v ** 2)


def integrated_rms(frequency, density, stop=None):
    """rms of a noise density (per root hertz) integrated over frequency up to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(density) != len(frequency) or not np.all(np.diff(frequency) > 0):
        raise measure.RecordError("a noise spectrum needs rising frequencies and one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.RecordError("a noise density is negative or not a number")
    if stop is not None:
        if not frequency[0] < stop <= frequency[-1]:
            raise measure.RecordError(f"{stop:.3g} Hz lies outside the noise spectrum")
        inside = frequency < stop
        frequency = np.append(frequency[inside], stop)
        density = np.append(density[inside], np.interp(stop, frequency[:-1], density[inside]))
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def with_noise(values, rms, rng):
    if rng is None or rms == 0:
        return np.asarray(values, dtype=float)
    return np.asarray(values, dtype=float) + rng.normal(0.0, rms, np.shape(values))


# fine path

def fine_signals(parameters, held):
    """The sixteen fine signals at each held input, one row a sample, from the DC sweep."""
    held = np.asarray(held, dtype=float)
    if held.size and (held.min() < parameters.sweep_v[0] or held.max() > parameters.sweep_v[-1]):
        raise measure.RecordError("a held input lies outside the fine path's sweep")
    return np.stack([np.interp(held, parameters.sweep_v, current) for current in parameters.fine_currents], axis=-1)


def settled(currents, residual):
    """Fine signals at the strobe: a fraction residual of the previous sample's signals is
    left (an overshoot when negative). The record is taken as periodic, so the first sample
    follows the last."""
    currents = np.asarray(currents, dtype=float)
    return currents + residual * (np.roll(currents, 1, axis=0) - currents)


# decisions and encoder

def fine_decisions(currents, offsets, noise_rms=0.0, rng=None):
    """A fine comparator reads 1 when its I(p) - I(n) exceeds its offset."""
    return with_noise(currents, noise_rms, rng) > np.asarray(offsets)


def coarse_decisions(held, offsets_v):
    """A coarse comparator reads 1 when the held input lies above its position."""
    thresholds = (np.asarray(COARSE_POSITIONS) - 32) * LSB + np.asarray(offsets_v)
    return np.asarray(held, dtype=float)[..., None] > thresholds


def encode(fine, coarse):
    """Codes from the cyclic thermometer of the fine decisions and the coarse count,
    synchronised by the decision of F0, clamped to 0 to 63."""
    fine = np.asarray(fine, dtype=bool)
    coarse = np.asarray(coarse, dtype=bool)
    c0 = fine[..., 0].astype(int)
    ones = fine.sum(axis=-1)
    fine_code = np.where(c0 == 1, ones - 1, 15 - ones)
    count = coarse.sum(axis=-1)
    fold = count - 1 + (count + c0) % 2
    return np.clip(FOLD * fold + fine_code, 0, 63)


# whole converter

def convert(parameters, held, noise=True, seed=SEED):
    """Codes of a record of held inputs (volts, differential)."""
    rng = np.random.default_rng(seed) if noise else None
    held = with_noise(drooped(held, parameters.droop), parameters.ktc_noise_v, rng)
    currents = settled(fine_signals(parameters, held), parameters.settle_residual)
    fine = fine_decisions(currents, parameters.comparator_offsets, parameters.comparator_noise_a, rng)
    return encode(fine, coarse_decisions(held, parameters.coarse_offsets_v))


def sine_amplitude(dbfs):
    return FULL_SCALE / 2 * 10 ** (dbfs / 20)


def sine_codes(parameters, signal_bin, count=128, dbfs=-0.5, noise=True, seed=SEED, instants=None):
    """Codes of a coherent sine record in signal_bin of count samples, at the sample rate's
    instants unless others are given."""
    frequency = signal_bin / count * SAMPLE_RATE
    if instants is None:
        instants = np.arange(count) / SAMPLE_RATE
    held = tracked_sine(sine_amplitude(dbfs), frequency, instants, parameters.bandwidth_hz)
    return convert(parameters, held, noise, seed)


def sfdr_db(codes, signal_bin):
    """Signal bin against the largest other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    n = len(codes)
    if n < 8 or not 0 < signal_bin < n // 2:
        raise measure.RecordError(f"bin {signal_bin} of a {n}-sample record can't be judged")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[signal_bin]
    if signal <= 0:
        raise measure.RecordError("the record holds no signal")
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    if spurs.max() <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spurs.max()))


def transitions(parameters):
    """Transition levels T1 to T63 in LSB from a fine static sweep with noise and settling
    off: each level is where the sweep would put it if the codes were monotonic, the count of
    points below it, so a code out of order still gives a width."""
    low, high = parameters.sweep_v[0], parameters.sweep_v[-1]
    step = LSB / SWEEP_POINTS_PER_LSB
    held = np.arange(low, high, step)
    if held[0] > -32.5 * LSB or held[-1] < 31.5 * LSB:
        raise measure.RecordError("the fine path's sweep does not span every transition")
    still = Parameters(parameters.sweep_v, parameters.fine_currents, parameters.comparator_offsets,
                       coarse_offsets_v=parameters.coarse_offsets_v)
    codes = convert(still, held, noise=False)
    below = np.array([np.count_nonzero(codes < code) for code in range(1, 64)])
    return (low + (below - 0.5) * step) / LSB + 32


def inl_dnl(parameters):
    """Endpoint INL of transitions 1 to 63, DNL of codes 1 to 62 and missing codes."""
    levels = transitions(parameters)
    dnl, missing = measure.dnl_from_transitions(levels)
    return measure.inl_endpoint(levels), dnl, missing


def model_gap_db(parameters, transistor_codes, instants, amplitude, frequency, signal_bin):
    """The model's SNDR with its noise off on the transistor record's own sampling instants,
    the record's SNDR, and their absolute difference."""
    transistor_codes = np.asarray(transistor_codes)
    instants = np.asarray(instants, dtype=float)
    if transistor_codes.ndim != 1 or len(transistor_codes) != len(instants):
        raise measure.RecordError("the transistor record and its instants differ in length")
    held = tracked_sine(amplitude, frequency, instants, parameters.bandwidth_hz)
    model_sndr = measure.sndr_db(convert(parameters, held, noise=False), signal_bin)
    transistor_sndr = measure.sndr_db(transistor_codes, signal_bin)
    return abs(model_sndr - transistor_sndr), model_sndr, transistor_sndr
