# ==============================================================================
# parameters.py: block figures that drive the loop model
# ==============================================================================
import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

COARSE_CODES = 64
FINE_CODES = 128
FINE_BITS = 7
TDC_CODES = 8
NOISE_KEYS = {"white_fm_dbc", "flicker_corner_hz", "offset_hz"}


class ParameterError(ValueError):
    pass


def _vector(name, value, length, allow_none=False):
    if value is None:
        if allow_none:
            return None
        raise ParameterError(f"{name} is missing")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a list of numbers") from error
    if array.shape != (length,):
        raise ParameterError(f"{name} must hold {length} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a non-finite value")
    return array


def _number(name, value, minimum=None, strict=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if minimum is not None and (value < minimum or (strict and value == minimum)):
        raise ParameterError(f"{name} = {value!r} is below its range")
    return value


@dataclass
class Parameters:
    """Block figures of one corner, each field named in sources with the run that made it."""

    corner: str
    band_low: np.ndarray
    band_high: np.ndarray
    tdc_edges: np.ndarray
    early_edge: float
    late_edge: float
    dither_step: float
    f_ref: float = 125e6
    ratio: int = 32
    fine_weights: np.ndarray | None = None
    loop_delay: float = 1.5
    dco_noise: dict = field(default_factory=dict)
    tdc_noise_s: float = 0.0
    divider_noise_s: float = 0.0
    ref_buffer_noise_s: float = 0.0
    temp_coefficient: np.ndarray | None = None
    temperature: float | None = None
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        self.f_ref = _number("f_ref", self.f_ref, 0, strict=True)
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio < 2:
            raise ParameterError(f"ratio must be a whole number of at least 2, not {self.ratio!r}")
        self.ratio = int(self.ratio)

        # bands
        self.band_low = _vector("band_low", self.band_low, COARSE_CODES)
        self.band_high = _vector("band_high", self.band_high, COARSE_CODES)
        if np.any(self.band_low <= 0) or np.any(self.band_high <= self.band_low):
            raise ParameterError("every band must run from a positive band_low up to band_high")
        self.fine_weights = _vector("fine_weights", self.fine_weights, FINE_BITS, allow_none=True)
        if self.fine_weights is not None and np.any(self.fine_weights <= 0):
            raise ParameterError("fine_weights must be positive")

        # quantizer
        self.tdc_edges = _vector("tdc_edges", self.tdc_edges, TDC_CODES)
        if np.any(np.diff(self.tdc_edges) <= 0):
            raise ParameterError("tdc_edges must rise (a swapped sign or a missing code)")
        self.early_edge = _number("early_edge", self.early_edge)
        self.late_edge = _number("late_edge", self.late_edge)
        if not self.early_edge < self.late_edge:
            raise ParameterError("early_edge must lie below late_edge")
        if abs(self.tdc_edges).max() > 0.5 / self.f_ref or max(-self.early_edge, self.late_edge) > 0.5 / self.f_ref:
            raise ParameterError("TDC edges beyond half a reference period (seconds expected)")
        self.dither_step = _number("dither_step", self.dither_step, 0, strict=True)
        if self.dither_step > np.ptp(self.tdc_edges):
            raise ParameterError("dither_step is wider than the TDC range")

        # timing and noise
        self.loop_delay = _number("loop_delay", self.loop_delay, 0)
        if self.loop_delay >= 2:
            raise ParameterError("loop_delay must be below two reference cycles")
        self.tdc_noise_s = _number("tdc_noise_s", self.tdc_noise_s, 0)
        self.divider_noise_s = _number("divider_noise_s", self.divider_noise_s, 0)
        self.ref_buffer_noise_s = _number("ref_buffer_noise_s", self.ref_buffer_noise_s, 0)
        if not isinstance(self.dco_noise, dict) or set(self.dco_noise) - NOISE_KEYS:
            raise ParameterError(f"dco_noise must be a dict with keys from {sorted(NOISE_KEYS)}")
        if self.dco_noise and "white_fm_dbc" not in self.dco_noise:
            raise ParameterError("dco_noise needs white_fm_dbc")
        self.dco_noise = {key: _number(f"dco_noise[{key}]", value) for key, value in self.dco_noise.items()}
        if self.dco_noise.get("flicker_corner_hz", 0) < 0 or self.dco_noise.get("offset_hz", 1e6) <= 0:
            raise ParameterError("dco_noise corner and offset must be positive")

        # temperature
        self.temp_coefficient = _vector("temp_coefficient", self.temp_coefficient, COARSE_CODES, allow_none=True)
        if self.temperature is not None:
            self.temperature = _number("temperature", self.temperature)
        if not isinstance(self.sources, dict):
            raise ParameterError("sources must be a dict")

    # --------------------------------------------------------------------------
    # Loop delay
    # --------------------------------------------------------------------------
    # loop_delay counts reference cycles from a TDC sample to the code that
    # answers it. The whole cycles are spent in the filter's sample register,
    # and the fraction is where in the cycle the logic drives its codes.

    @property
    def register_cycles(self):
        """Whole reference cycles a sample waits in the filter before a code answers it."""
        return int(self.loop_delay)

    @property
    def code_delay(self):
        """Time after a reference edge at which the codes change, in reference cycles."""
        return self.loop_delay - self.register_cycles

    # --------------------------------------------------------------------------
    # Tuning
    # --------------------------------------------------------------------------

    def fine_fraction(self, fine):
        """Share of the band covered at a fine code, from the bit weights."""
        fine = int(fine)
        weights = self.fine_weights if self.fine_weights is not None else 2.0 ** np.arange(FINE_BITS)
        bits = (fine >> np.arange(FINE_BITS)) & 1
        return float(bits @ weights / weights.sum())

    def frequency(self, coarse, fine, temp=None):
        """DCO frequency (Hz, model) at a coarse and fine code and an optional temperature (C)."""
        for name, code, count in (("coarse", coarse, COARSE_CODES), ("fine", fine, FINE_CODES)):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < count:
                raise ParameterError(f"{name} code {code!r} is outside 0 to {count - 1}")
        low, high = self.band_low[coarse], self.band_high[coarse]
        frequency = low + (high - low) * self.fine_fraction(fine)
        if temp is not None:
            frequency += self.temperature_shift(coarse, temp)
        return float(frequency)

    def temperature_shift(self, coarse, temp):
        if self.temp_coefficient is None or self.temperature is None:
            raise ParameterError("a temperature needs temp_coefficient and the table temperature")
        return float(self.temp_coefficient[coarse] * (_number("temp", temp) - self.temperature))

    def table(self):
        """Frequency (Hz) of every coarse and fine code, [64, 128], at the table temperature."""
        fractions = np.array([self.fine_fraction(fine) for fine in range(FINE_CODES)])
        return self.band_low[:, None] + (self.band_high - self.band_low)[:, None] * fractions[None, :]

    # --------------------------------------------------------------------------
    # JSON
    # --------------------------------------------------------------------------

    def to_dict(self):
        result = {}
        for entry in fields(self):
            value = getattr(self, entry.name)
            result[entry.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return result

    def to_json(self, path=None):
        text = json.dumps(self.to_dict(), indent=1)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        known = {entry.name for entry in fields(cls)}
        unknown = set(data) - known - {"note"}
        if unknown:
            raise ParameterError(f"unknown parameter fields {sorted(unknown)}")
        data = {key: value for key, value in data.items() if key != "note"}
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(str(error)) from error

    @classmethod
    def from_json(cls, text_or_path):
        """Parameters from JSON text or a JSON file."""
        text = text_or_path
        if isinstance(text_or_path, Path) or (isinstance(text_or_path, str) and not text_or_path.lstrip().startswith("{")):
            path = Path(text_or_path)
            if not path.is_file():
                raise ParameterError(f"parameter file {path} does not exist")
            text = path.read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameters are not valid JSON: {error}") from error
        return cls.from_dict(data)
