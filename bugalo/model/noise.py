import math
import zlib
from dataclasses import dataclass
from functools import partial
from types import MappingProxyType

import numpy as np

DETECTOR_KEY = 0
GROUP_KEY = 1


def finite_at_least_zero(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0.0:
        raise ValueError(f"{name} is {value!r}, not a finite value of at least zero")
    return value


def checked_groups(frequency_hz, groups):
    """The carrier frequency and {name: (h0, hm1)} as floats, or ValueError."""
    frequency_hz = finite_at_least_zero(frequency_hz, "frequency_hz")
    if frequency_hz == 0.0:
        raise ValueError("frequency_hz is zero")
    if not hasattr(groups, "items") or not groups:
        raise ValueError(f"groups is {groups!r}, not a mapping of at least one group")
    checked = {}
    for name, pair in groups.items():
        if not isinstance(name, str) or not name or name == "total":
            raise ValueError(f"group name {name!r} is not a name")
        if isinstance(pair, dict):
            if set(pair) != {"h0", "hm1"}:
                raise ValueError(f"group {name} holds {sorted(pair)}, not h0 and hm1")
            pair = (pair["h0"], pair["hm1"])
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise ValueError(f"group {name} is {pair!r}, not (h0, hm1)")
        checked[name] = (finite_at_least_zero(pair[0], f"{name} h0"), finite_at_least_zero(pair[1], f"{name} hm1"))
    return frequency_hz, checked


def checked_spectra(spectra):
    """{name: (frequencies, densities)} of tabulated S_y as float arrays, or ValueError."""
    checked = {}
    for name, table in (spectra or {}).items():
        if not isinstance(name, str) or not name or name == "total":
            raise ValueError(f"spectrum name {name!r} is not a name")
        if isinstance(table, dict):
            if set(table) != {"frequency_hz", "density"}:
                raise ValueError(f"spectrum {name} holds {sorted(table)}, not frequency_hz and density")
            table = (table["frequency_hz"], table["density"])
        try:
            frequency, density = (np.asarray(column, dtype=float) for column in table)
        except (TypeError, ValueError):
            raise ValueError(f"spectrum {name} is not two columns of numbers") from None
        if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
            raise ValueError(f"spectrum {name} needs two equal columns of at least two values")
        if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"spectrum {name}'s frequencies must be positive and rising")
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise ValueError(f"spectrum {name}'s densities must be finite and above zero")
        checked[name] = (frequency, density)
    return checked


def spectrum_at(table, offsets_hz):
    """A tabulated S_y at other frequencies, log-log between its points.

    Below the table it falls as 1/f from its first point, as flicker does,
    and above it as 1/f^2 from its last, as a source behind a pole does.
    """
    frequency, density = table
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    inside = np.exp(np.interp(np.log(offsets_hz), np.log(frequency), np.log(density)))
    below = density[0] * frequency[0] / offsets_hz
    above = density[-1] * (frequency[-1] / offsets_hz) ** 2
    return np.where(offsets_hz < frequency[0], below, np.where(offsets_hz > frequency[-1], above, inside))


@dataclass(frozen=True)
class NoiseSources:
    """The DCO's fractional frequency noise by group and the detector's input noise.

    Each group's one-sided S_y(f) is h0 + hm1 / f, h0 in 1/Hz and hm1
    without unit, at the carrier frequency_hz. detector_s is the
    detector's input-referred timing noise, rms seconds.
    """

    frequency_hz: float
    groups: dict
    detector_s: float
    spectra: dict = None

    def __post_init__(self):
        frequency_hz, groups = checked_groups(self.frequency_hz, self.groups)
        spectra = checked_spectra(self.spectra)
        if set(spectra) & set(groups):
            raise ValueError(f"{sorted(set(spectra) & set(groups))} are both a group and a spectrum")
        object.__setattr__(self, "frequency_hz", frequency_hz)
        object.__setattr__(self, "groups", MappingProxyType(groups))
        object.__setattr__(self, "spectra", MappingProxyType(spectra))
        object.__setattr__(self, "detector_s", finite_at_least_zero(self.detector_s, "detector_s"))

    @classmethod
    def from_record(cls, record):
        """From {"frequency_hz", "groups": {name: {"h0", "hm1"}}, "detector_s"} and an optional
        "spectra": {name: {"frequency_hz", "density"}}."""
        try:
            return cls(record["frequency_hz"], record["groups"], record["detector_s"], record.get("spectra"))
        except (KeyError, TypeError, AttributeError) as error:
            raise ValueError(f"noise record is garbled: {error!r}") from None

    def to_record(self):
        return {"frequency_hz": self.frequency_hz,
                "groups": {name: {"h0": h0, "hm1": hm1} for name, (h0, hm1) in self.groups.items()},
                "spectra": {name: {"frequency_hz": frequency.tolist(), "density": density.tolist()}
                            for name, (frequency, density) in self.spectra.items()},
                "detector_s": self.detector_s}


def group_generator(seed, name):
    # a group's draw hangs on its name alone, so adding a group leaves the others' draws as they were
    return np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(GROUP_KEY, zlib.crc32(name.encode()))))


def shaped(generator, density_at, cycles, rate_hz):
    """Fractional frequency a cycle with the one-sided PSD density_at(f), from rate_hz / cycles to rate_hz / 2.

    Each FFT bin gets a complex Gaussian whose power gives the density over
    the bin, and the mean is left at zero.
    """
    frequency = np.fft.rfftfreq(cycles, 1.0 / rate_hz)
    density = np.zeros(frequency.size)
    density[1:] = density_at(frequency[1:])
    amplitude = np.sqrt(density * rate_hz * cycles / 2.0)
    bins = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / math.sqrt(2)
    bins *= amplitude
    # the nyquist bin of an even record is real
    if cycles % 2 == 0:
        bins[-1] = bins[-1].real * math.sqrt(2)
    return np.fft.irfft(bins, cycles)


def flicker(generator, hm1, cycles, rate_hz):
    """Fractional frequency a cycle with one-sided PSD hm1 / f."""
    return shaped(generator, lambda frequency: hm1 / frequency, cycles, rate_hz)


def draw(sources, cycles, reference_period, seed, scale=1.0):
    """The loop's jitter, frequency_noise and detector_noise sequences, one value a reference cycle.

    White FM is a timing step of sigma sqrt(h0 T / 2) a cycle, flicker FM a
    fractional frequency sequence, each group from its own seed under
    `seed`, and the detector white. scale multiplies every noise power.
    """
    if not isinstance(sources, NoiseSources):
        raise ValueError(f"sources is {type(sources).__name__}, not NoiseSources")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles is {cycles!r}, not a count of at least 2")
    reference_period = finite_at_least_zero(reference_period, "reference_period")
    scale = finite_at_least_zero(scale, "scale")
    if reference_period == 0.0:
        raise ValueError("reference_period is zero")
    rate = 1.0 / reference_period

    jitter = np.zeros(cycles)
    frequency_noise = np.zeros(cycles)
    for name, (h0, hm1) in sources.groups.items():
        generator = group_generator(seed, name)
        jitter += math.sqrt(scale * h0 * reference_period / 2.0) * generator.standard_normal(cycles)
        frequency_noise += flicker(generator, scale * hm1, cycles, rate)
    for name, (frequency, density) in sources.spectra.items():
        generator = group_generator(seed, name)
        frequency_noise += shaped(generator, partial(spectrum_at, (frequency, scale * density)), cycles, rate)

    detector = np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(DETECTOR_KEY,)))
    detector_noise = math.sqrt(scale) * sources.detector_s * detector.standard_normal(cycles)
    return {"jitter": jitter, "frequency_noise": frequency_noise, "detector_noise": detector_noise}


def checked_offsets(offsets_hz):
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    if offsets_hz.size == 0 or not np.all(np.isfinite(offsets_hz)) or np.any(offsets_hz <= 0):
        raise ValueError("offsets must be finite and above zero")
    return offsets_hz


def phase_density(frequency_hz, s_y, offsets_hz):
    """Free-running single-sideband phase noise, linear in 1/Hz, from S_y at the offsets."""
    return frequency_hz ** 2 * s_y / (2.0 * offsets_hz ** 2)


def dbc(density):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(density)


def free_running_dbc(frequency_hz, h0, hm1, offsets_hz):
    """L(f) of a free-running oscillator, dBc/Hz, from S_y(f) = h0 + hm1 / f."""
    offsets_hz = checked_offsets(offsets_hz)
    return dbc(phase_density(frequency_hz, h0 + hm1 / offsets_hz, offsets_hz))


def group_phase_noise_dbc(frequency_hz, groups, offsets_hz, spectra=None):
    """L(f) of each group and tabulated spectrum and their total, dBc/Hz, free-running."""
    frequency_hz, groups = checked_groups(frequency_hz, groups)
    spectra = checked_spectra(spectra)
    offsets_hz = checked_offsets(offsets_hz)
    densities = {name: phase_density(frequency_hz, h0 + hm1 / offsets_hz, offsets_hz)
                 for name, (h0, hm1) in groups.items()}
    densities.update({name: phase_density(frequency_hz, spectrum_at(table, offsets_hz), offsets_hz)
                      for name, table in spectra.items()})
    curves = {name: dbc(density) for name, density in densities.items()}
    curves["total"] = dbc(sum(densities.values()))
    return curves


def phase_noise_dbc(sources, offsets_hz):
    """L(f) of each group and spectrum of the sources and their total, dBc/Hz, free-running."""
    return group_phase_noise_dbc(sources.frequency_hz, dict(sources.groups), offsets_hz, dict(sources.spectra))
