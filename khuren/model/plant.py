# ==============================================================================
# plant.py: DCO, divider and TDC at the reference rate
# ==============================================================================
from bisect import bisect_right

import numpy as np

from .parameters import COARSE_CODES, FINE_CODES, ParameterError

SOURCES = ("dco", "tdc", "divider", "ref_buffer")
DITHER_CODES = 8
BLOCK = 4096
HISTORY = 4


class PlantError(ValueError):
    pass


# ------------------------------------------------------------------------------
# DCO phase noise
# ------------------------------------------------------------------------------
# A white-FM level L at offset fm gives a timing random walk whose increment a
# reference period T has the variance L fm^2 T / f0^2. Flicker FM multiplies
# the level by (1 + fc / f) and is built from first-order sections with poles
# spread over the band, so the stream can run for any number of cycles.

def white_increment_s(params):
    """Rms DCO timing increment a reference cycle (s, model) from the white-FM level."""
    noise = params.dco_noise
    if "white_fm_dbc" not in noise:
        raise PlantError("the parameters carry no DCO noise level (dco_noise.white_fm_dbc)")
    level = 10 ** (noise["white_fm_dbc"] / 10)
    offset = noise.get("offset_hz", 1e6)
    carrier = params.ratio * params.f_ref
    return float(np.sqrt(level * offset ** 2 / (params.f_ref * carrier ** 2)))


def flicker_sections(params, per_decade=3):
    """Poles and input gains of the flicker sections, fitted to the 1/f shape."""
    corner = params.dco_noise.get("flicker_corner_hz", 0.0)
    if corner <= 0:
        return np.zeros(0), np.zeros(0)
    period = 1 / params.f_ref
    poles_hz = np.geomspace(10.0, params.f_ref / 4, int(round(per_decade * np.log10(params.f_ref / 40))) + 1)
    poles = np.exp(-2 * np.pi * poles_hz * period)
    shape = (1 - poles) ** 2 / poles_hz

    # fit the overall gain to the target over 1 kHz to 10 MHz
    sigma = white_increment_s(params)
    frequency = np.geomspace(1e3, 1e7, 200)
    z = np.exp(-2j * np.pi * frequency * period)
    unit = (2 * period * shape[None, :] / np.abs(1 - poles[None, :] * z[:, None]) ** 2).sum(axis=1)
    target = 2 * period * sigma ** 2 * corner / frequency
    gain = np.exp(np.mean(np.log(target / unit)))
    return poles, np.sqrt(gain * shape)


def quantize(params, lag):
    """TDC outputs (ones, early, late) for a lag (s, div minus ref at the TDC pins)."""
    ones = int(np.searchsorted(params.tdc_edges, lag, side="right"))
    return ones, bool(lag < params.early_edge), bool(lag > params.late_edge)


class _Stream:
    """Gaussian samples of one source, made in blocks from its own seed."""

    def __init__(self, seed, index, rms, poles=(), gains=()):
        self.random = np.random.default_rng([seed, index])
        self.rms = rms
        self.poles = np.asarray(poles, dtype=float)
        self.gains = np.asarray(gains, dtype=float)
        self.states = np.zeros(self.poles.size)
        self.buffer = np.zeros(0)
        self.index = 0

    def _refill(self):
        # Imported here because scipy.signal costs seconds in each simulator
        # start with embedded Python, and only the flicker sections use it.
        from scipy import signal

        block = self.rms * self.random.standard_normal(BLOCK)
        for k, (pole, gain) in enumerate(zip(self.poles, self.gains)):
            driven, state = signal.lfilter([gain], [1.0, -pole], self.random.standard_normal(BLOCK),
                                           zi=[self.states[k]])
            self.states[k] = state[0]
            block += driven
        self.buffer, self.index = block, 0

    def draw(self):
        if self.index == self.buffer.size:
            self._refill()
        value = self.buffer[self.index]
        self.index += 1
        return value


class _Silent:
    def draw(self):
        return 0.0


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """DCO, divider and TDC of the model, advanced one reference cycle a call.

    Time zero is reference edge 0, where the divided edge leads or lags by
    phase_s. Every call applies the codes code_delay after the latest
    reference edge, at the falling edge where the logic drives them, and
    returns the TDC outputs of the next edge. The whole cycles of loop_delay
    belong to the filter, which answers a sample that many calls later. The
    DCO phase counts cycles from divided edge 0, so divided edge k lies at
    phase ratio * k. All figures are from the model.
    """

    def __init__(self, params, seed, phase_s=0.0, temp=None, *, codes=None, dither=0, noise=()):
        self.params = params
        self.temp = temp
        self.period = 1 / params.f_ref
        self.delay = params.code_delay * self.period
        self.table = params.table()
        self.rows = self.table.tolist()
        self.tdc_edges = params.tdc_edges.tolist()
        self.ref_offset_s = 0.0
        self.frequency_offset_hz = 0.0
        self.cycle_count = 0

        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
            raise PlantError(f"seed must be a whole number of at least zero, not {seed!r}")
        noise = tuple(noise)
        unknown = set(noise) - set(SOURCES)
        if unknown:
            raise PlantError(f"unknown noise sources {sorted(unknown)}, known: {SOURCES}")
        self.noise = noise
        self.streams = {name: _Silent() for name in SOURCES}
        rms = {"tdc": params.tdc_noise_s, "divider": params.divider_noise_s, "ref_buffer": params.ref_buffer_noise_s}
        for index, name in enumerate(SOURCES):
            if name not in noise:
                continue
            if name == "dco":
                self.streams[name] = _Stream(seed, index, white_increment_s(params), *flicker_sections(params))
            else:
                self.streams[name] = _Stream(seed, index, rms[name])

        if isinstance(phase_s, bool) or not isinstance(phase_s, (int, float, np.floating)) \
                or not np.isfinite(phase_s) or abs(phase_s) >= self.period / 2:
            raise PlantError(f"phase_s = {phase_s!r} is not a lag within half a reference period")
        self.dither = self._dither_code(dither)
        self.first_offset_s = self.offset_s = float(phase_s)
        self.drift = 0.0
        self.segments = None
        if codes is not None:
            self._start(self.frequency(*codes))

        # edge 0
        reference = self.dither * params.dither_step + self.streams["ref_buffer"].draw()
        self._quantize(self.offset_s + self.streams["divider"].draw() - reference + self.streams["tdc"].draw())

    # --------------------------------------------------------------------------
    # Codes
    # --------------------------------------------------------------------------

    def frequency(self, coarse, fine):
        for name, code, count in (("coarse", coarse, COARSE_CODES), ("fine", fine, FINE_CODES)):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < count:
                raise PlantError(f"{name} code {code!r} is outside 0 to {count - 1}")
        frequency = self.rows[coarse][fine]
        if self.temp is not None:
            try:
                frequency += self.params.temperature_shift(coarse, self.temp)
            except ParameterError as error:
                raise PlantError(str(error)) from error
        return float(frequency)

    @staticmethod
    def _dither_code(dither):
        if isinstance(dither, bool) or not isinstance(dither, (int, np.integer)) or not 0 <= dither < DITHER_CODES:
            raise PlantError(f"dither code {dither!r} is outside 0 to {DITHER_CODES - 1}")
        return int(dither)

    # --------------------------------------------------------------------------
    # Phase
    # --------------------------------------------------------------------------
    # segments holds [start time, start phase, frequency], one at every code
    # change and every reference edge.

    def _start(self, frequency):
        start = -self.period
        self.segments = [[start, (start - self.first_offset_s) * frequency, frequency]]

    def _segment_at_time(self, time):
        for segment in reversed(self.segments):
            if segment[0] <= time:
                return segment
        raise PlantError(f"time {time:.6g} s is older than the plant keeps ({HISTORY} cycles)")

    def _phase(self, time):
        start, phase, frequency = self._segment_at_time(time)
        return phase + frequency * (time - start)

    def _time(self, phase):
        for start, start_phase, frequency in reversed(self.segments):
            if start_phase <= phase:
                return start + (phase - start_phase) / frequency
        raise PlantError(f"DCO phase {phase:.6g} is older than the plant keeps ({HISTORY} cycles)")

    def _known(self, time):
        if self.segments is None:
            raise PlantError("the DCO phase is not known before the first cycle")
        if time > self.cycle_count * self.period + self.delay * (1 + 1e-9):
            raise PlantError(f"time {time:.6g} s lies after the next code change")

    def phase_cycles(self, time):
        """DCO phase (cycles) at a time, counted from divided edge 0."""
        self._known(time)
        return self._phase(time)

    def dco_cycles(self, t0, t1):
        """DCO cycles from t0 to t1."""
        self._known(t1)
        return self._phase(t1) - self._phase(t0)

    def edge_times(self, t0, t1, every=4):
        """Times in [t0, t1) at which the DCO phase crosses a multiple of every cycles."""
        if isinstance(every, bool) or not isinstance(every, (int, np.integer)) or every < 1:
            raise PlantError(f"every = {every!r} must be a whole number of cycles")
        if not t1 >= t0:
            raise PlantError("edge_times needs t0 <= t1")
        self._known(t1)
        first = np.ceil(self._phase(t0) / every)
        last = np.ceil(self._phase(t1) / every)
        # Segment start phases rise with time, so each phase takes the last
        # segment that starts at or below it, as _time does.
        phases = np.arange(first, last) * every
        segments = np.array(self.segments)
        index = np.searchsorted(segments[:, 1], phases, side="right") - 1
        if index.size and index[0] < 0:
            raise PlantError(f"DCO phase {phases[0]:.6g} is older than the plant keeps ({HISTORY} cycles)")
        return segments[index, 0] + (phases - segments[index, 1]) / segments[index, 2]

    # --------------------------------------------------------------------------
    # Cycle
    # --------------------------------------------------------------------------

    def _quantize(self, lag):
        self.lag_s = lag = float(lag)
        self.outputs = (bisect_right(self.tdc_edges, lag), lag < self.params.early_edge, lag > self.params.late_edge)
        return self.outputs

    def cycle(self, coarse, fine, dither):
        """Apply the codes code_delay after the latest edge; TDC outputs (ones, early, late) of the next."""
        frequency = self.frequency(coarse, fine) + self.frequency_offset_hz
        dither = self._dither_code(dither)
        if self.segments is None:
            self._start(frequency)

        # The DCO noise of a reference cycle is a frequency offset from one
        # reference edge to the next, so the drifts seen between edges stay
        # independent whatever the loop delay.
        switch = self.cycle_count * self.period + self.delay
        self.segments.append([switch, self._phase(switch), frequency * (1 - self.drift / self.period)])
        self.cycle_count += 1
        nominal = self.cycle_count * self.period
        self.drift = self.streams["dco"].draw()
        self.segments.append([nominal, self._phase(nominal), frequency * (1 - self.drift / self.period)])
        oldest = (self.cycle_count - HISTORY) * self.period
        while len(self.segments) > 2 and self.segments[1][0] <= oldest:
            self.segments.pop(0)

        # next reference edge and the divided edge nearest it
        self.dither = dither
        reference = nominal + self.ref_offset_s + dither * self.params.dither_step + self.streams["ref_buffer"].draw()
        ratio = self.params.ratio
        edge = self._time(ratio * round(self._phase(reference) / ratio))
        self.offset_s = edge - nominal
        lag = edge + self.streams["divider"].draw() - reference + self.streams["tdc"].draw()
        return self._quantize(lag)
