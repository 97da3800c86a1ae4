from dataclasses import dataclass, field, replace

import numpy as np

from ..code_map import ARRAY_CELLS, BAND_CODE, BANDS, BINARY_BITS, CELL_CODE

TEMPERATURES = (-40.0, 27.0, 105.0)

# the default curve was drawn at 512 LSB a band; a finer LSB carries the same
# current in more codes
LSB_SCALE = BAND_CODE / 512


def power_law_curve(frequency_hz=1.0e9, code=14378.0 * LSB_SCALE, exponent=0.68, scales=(0.7, 1.0, 1.4), points=66):
    """Frequency against control current for a ring whose frequency goes as current to `exponent`.

    `scales` is the unit current at -40, 27 and 105 C against 27 C, so the
    code that gives one frequency falls as the bias current rises with
    temperature.
    """
    current = np.linspace(2048.0, 40960.0, points) * LSB_SCALE
    frequency = np.array([frequency_hz * (current * scale / code) ** exponent for scale in scales])
    return current, frequency


@dataclass(frozen=True)
class Parameters:
    """Every figure the loop model uses, in SI units except codes and currents in fine LSBs.

    The default set is the typical corner near 1 GHz: 47 kHz per LSB at a
    total code of 14378 (kp near 21) at 512 LSB a band, unit current
    rising 2 to 1 from -40 to 105 C, 3 % sigma per array cell, a 3 ns
    control mirror and an ideal detector apart from 1 ps of noise and 1 ps
    of metastability, and a DCO random walk of 1 ps a reference cycle.
    A hop selects the same cells, so hop_error_lsb (a static current
    error between adjacent bands) and hop_phase (a phase kick at each hop)
    are zero until a hop bench gives them, each drawn with a seeded sign.
    """

    corner: str = "tt"
    reference_hz: float = 100e6
    temperature: float = 27.0

    # dco against control current, one row per temperature
    curve_current: np.ndarray = field(default_factory=lambda: power_law_curve()[0])
    curve_frequency: np.ndarray = field(default_factory=lambda: power_law_curve()[1])

    # current dac
    cell_sigma: float = 0.03
    mismatch_seed: int = 1
    hop_error_lsb: float = 0.0
    hop_phase: float = 0.0
    hop_error_seed: int = 2

    # settling after a code step
    mirror_tau: float = 3e-9
    nbias_fraction: float = 0.0
    nbias_tau: float = 100e-9

    # first fb edge after release against the next reference edge, and its spread
    release_offset: float = 0.0
    release_window: float = 2e-9
    fb_high: tuple = ((8, 4), (9, 4), (10, 5))

    # detector
    detector_offset: float = 0.0
    detector_noise: float = 1e-12
    metastable_window: float = 1e-12

    # dco noise, random walk per reference cycle
    dco_jitter: float = 1e-12
    noise_seed: int = 3

    # logic
    power_wait: int = 100
    lock_window: int = 128
    ki_shift: int = 5
    decision_delay: int = 1
    # the line registers clock on the falling edge, half a period after the pi filter
    line_delay: float = 0.5
    kp_rescale: bool = True
    freeze: bool = False

    @property
    def reference_period(self):
        return 1.0 / self.reference_hz

    def with_(self, **changes):
        return replace(self, **changes)

    def high_cycles(self, ratio):
        table = dict(self.fb_high)
        if ratio not in table:
            raise ValueError(f"no fb high time for divide ratio {ratio}")
        return table[ratio]

    def cells(self):
        """Array cells and binary cells in LSBs, one fixed-seed mismatch draw."""
        generator = np.random.default_rng(self.mismatch_seed)
        array = CELL_CODE * (1.0 + self.cell_sigma * generator.standard_normal(ARRAY_CELLS))
        weights = 2.0 ** np.arange(BINARY_BITS)

        # an array cell is eight units; the top three binary cells are one, two
        # and four units, and each lower one a unit's width at the length that
        # gives its weight (8, 4 and 2 units' length under 8-LSB units)
        unit_sigma = self.cell_sigma * np.sqrt(8.0)
        unit = CELL_CODE / 8
        areas = np.maximum(weights / unit, unit / weights)
        binary = weights * (1.0 + unit_sigma / np.sqrt(areas) * generator.standard_normal(BINARY_BITS))
        return array, binary

    def hop_signs(self, count=4096):
        """Sign of the phase kick at each successive hop."""
        generator = np.random.default_rng(self.hop_error_seed + 1)
        return np.where(generator.random(count) < 0.5, -1.0, 1.0)

    def band_offsets(self):
        """Current error in LSBs at each band from the hop error, a seeded sign per hop."""
        generator = np.random.default_rng(self.hop_error_seed)
        signs = np.where(generator.random(BANDS - 1) < 0.5, -1.0, 1.0)
        return np.concatenate(([0.0], np.cumsum(self.hop_error_lsb * signs)))
