# ==============================================================================
# jitter.py: integrated jitter estimate from time-domain model runs
# ==============================================================================
import numpy as np
from scipy import signal

from khuren import loop_gain

from . import constants, linear
from .linear import lock_point, tdc_step
from .loop import Lfsr, PiFilter, track
from .plant import SOURCES, Plant, quantize

F_LOW = 10e3
SEGMENT = 2 ** 16
SETTLE = 4096
LABEL = "estimate"

# Each run keeps the quantizer, the dither and the fine-code rounding, so a
# source alone is read against the noiseless dithered run.
CASES = {
    "total":               {"noise": SOURCES,           "dither": True},
    "quantizer_dither":    {"noise": (),                "dither": True},
    "quantizer_no_dither": {"noise": (),                "dither": False},
    "dco":                 {"noise": ("dco",),          "dither": True},
    "tdc":                 {"noise": ("tdc",),          "dither": True},
    "divider":             {"noise": ("divider",),      "dither": True},
    "ref_buffer":          {"noise": ("ref_buffer",),   "dither": True},
}
NOISELESS = ("quantizer_dither", "quantizer_no_dither")


class JitterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spectrum of a phase record
# ------------------------------------------------------------------------------
# A Hann window over 2^16 reference cycles gives 1.9 kHz bins, so the main
# lobe (two bins each side) of a tone at half the 10 kHz lower limit stays
# below it.

def _record(samples, segment):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError("the phase record is not a sequence of numbers") from error
    if record.ndim != 1:
        raise JitterError(f"the phase record must be 1-D, not shape {record.shape}")
    if record.size < segment:
        raise JitterError(f"{record.size} samples are fewer than one {segment}-sample segment")
    if not np.all(np.isfinite(record)):
        raise JitterError("the phase record holds a non-finite value")
    return record


def spectrum(samples, f_ref, segment=SEGMENT):
    """One-sided PSD (unit^2/Hz) of a record sampled at f_ref, Hann-windowed Welch."""
    record = _record(samples, segment)
    return signal.welch(record, fs=f_ref, window="hann", nperseg=segment, noverlap=segment // 2,
                        detrend="constant", scaling="density")


def integrated_rms(samples, f_ref, f_low=F_LOW, f_high=None, segment=SEGMENT):
    """Rms of a record (its own unit) over f_low to f_high, half the sample rate by default."""
    f_high = f_ref / 2 if f_high is None else f_high
    if not 0 < f_low < f_high <= f_ref / 2:
        raise JitterError(f"band {f_low:.4g} to {f_high:.4g} Hz does not fit below {f_ref / 2:.4g} Hz")
    if f_low < 4 * f_ref / segment:
        raise JitterError(f"{segment}-sample segments cannot resolve {f_low:.4g} Hz")
    frequency, density = spectrum(samples, f_ref, segment)
    band = (frequency >= f_low) & (frequency <= f_high)
    return float(np.sqrt(np.sum(density[band]) * (frequency[1] - frequency[0])))


def phase_noise_dbc(frequency, density, carrier, points=120, f_low=F_LOW):
    """L(f) in dBc/Hz of a timing PSD (s^2/Hz), averaged into log-spaced bins."""
    level = (2 * np.pi * carrier) ** 2 * density / 2
    edges = np.geomspace(f_low, frequency[-1], points + 1)
    centres, values = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if inside.any():
            centres.append(np.sqrt(low * high))
            values.append(10 * np.log10(np.mean(level[inside])))
    return np.array(centres), np.array(values)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise JitterError(f"{name} must be a whole number of at least {minimum}, not {value!r}")
    return int(value)


def run(params, kp, ki, seed, cycles, noise=(), dither=True, lfsr_seed=None, settle=SETTLE, frequency_offsets=None):
    """Divided-edge offsets (s, model) of `cycles` cycles in TRACK after `settle` cycles from the lock point."""
    cycles = _count("cycles", cycles, 1)
    settle = _count("settle", settle, 0)
    coarse, fine_exact = lock_point(params)
    fine = int(round(fine_exact))
    lfsr = Lfsr(constants.package().lfsr_seed if lfsr_seed is None else lfsr_seed) if dither else None
    plant = Plant(params, seed, phase_s=0.0, codes=(coarse, fine), dither=lfsr.dither if dither else 0, noise=noise)
    pi = PiFilter(kp, ki, integral=fine_exact - 64, fine=fine)
    record = track(plant, pi, coarse, settle + cycles, lfsr=lfsr, frequency_offsets=frequency_offsets)
    return record["offset_s"][settle + 1:]


def analyse(params, kp, ki, seed, cycles=2 * SEGMENT, cases=None, lfsr_seed=None):
    """Integrated jitter (ps, estimate) and L(f) of each run, 10 kHz to f_ref / 2."""
    cases = tuple(CASES) if cases is None else tuple(cases)
    unknown = set(cases) - set(CASES)
    if unknown or not cases:
        raise JitterError(f"unknown cases {sorted(unknown)}, known: {list(CASES)}")
    _count("cycles", cycles, SEGMENT)
    carrier = params.ratio * params.f_ref

    figures, spectra = {}, {}
    for name in cases:
        offsets = run(params, kp, ki, seed, cycles, lfsr_seed=lfsr_seed, **CASES[name])
        figures[name] = 1e12 * integrated_rms(offsets, params.f_ref)
        spectra[name] = phase_noise_dbc(*spectrum(offsets, params.f_ref), carrier)

    source = params.sources.get("run") or "; ".join(sorted(set(map(str, params.sources.values())))) or "unnamed runs"
    return {
        "total_ps": figures.get("total"),
        "by_source": {name: value for name, value in figures.items() if name != "total"},
        "deterministic": [name for name in NOISELESS if name in figures],
        "spectra": spectra,
        "band_hz": (F_LOW, params.f_ref / 2),
        "cycles": cycles, "segment": SEGMENT, "seed": seed, "corner": params.corner,
        "label": LABEL,
        "source": f"model, time-domain runs at the reference rate ({LABEL}); parameters from {source}",
    }


def integrated(params, kp, ki, seed, cycles=2 * SEGMENT, cases=None, lfsr_seed=None):
    """Integrated jitter estimate (ps) from 10 kHz to f_ref / 2, total and by source (model).

    by_source holds each run alone: every noise source with the quantizer
    and dither, and the two noiseless quantizer runs, which are a
    deterministic pattern and not random jitter. Note that the runs do not
    add in quadrature, because noise whitens the dithered quantization error
    that the LFSR alone leaves partly correlated.
    """
    result = analyse(params, kp, ki, seed, cycles, cases, lfsr_seed)
    del result["spectra"]
    return result


# ------------------------------------------------------------------------------
# Dead zone
# ------------------------------------------------------------------------------

def zone_width(params, dither=True, dither_sign=None, points_per_step=400):
    """Widest lag interval (TDC steps, model) over which the error averaged over the dither codes holds still."""
    step = tdc_step(params)
    codes = range(8) if dither else (0,)
    pi = PiFilter(1.0, 0.0, dither_sign=dither_sign)
    span = 7 * params.dither_step if dither else 0.0
    lags = np.arange(params.tdc_edges[0] + span, params.tdc_edges[-1], step / points_per_step)
    mean = np.array([np.mean([pi.phase_error_eighths(*quantize(params, lag - d * params.dither_step), d) for d in codes])
                     for lag in lags])
    changes = np.nonzero(np.diff(mean))[0]
    if changes.size < 2:
        raise JitterError("the averaged error does not change across the TDC range")
    return float(np.max(np.diff(changes)) / points_per_step)


def dead_zone(params, kp, ki, cycles=4096, dither=True, lfsr_seed=None, settle=1024):
    """Phase wander of a noiseless model run in TDC steps, and the static dead zone (model, deterministic)."""
    offsets = run(params, kp, ki, 0, cycles, noise=(), dither=dither, lfsr_seed=lfsr_seed, settle=settle)
    step = tdc_step(params)
    return {
        "wander_steps": float(np.ptp(offsets) / step),
        "rms_ps": float(1e12 * np.std(offsets)),
        "zone_steps": zone_width(params, dither),
        "dither": dither,
        "source": "model, noiseless run: a deterministic pattern, not random jitter",
    }


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

def supply_jitter(params, kp, ki, ripple_hz, deviation_hz, cycles=8192, dither=True, lfsr_seed=None, settle=SETTLE):
    """Peak-to-peak output phase (ps, model) at a sinusoidal ripple of the DCO frequency.

    ripple_pp_ps is twice the amplitude of the component at the ripple
    frequency, fitted over the run, so the quantizer's own pattern drops
    out. Note that below a few ps the dithered loop answers a ripple less
    than the linearised loop does (about 0.6 of linear_pp_ps in the slow
    example), while a ripple of several ps follows it. The run is
    noiseless, so the figures are a deterministic pattern and not random
    jitter.
    """
    cycles = _count("cycles", cycles, 1)
    for name, value in (("ripple_hz", ripple_hz), ("deviation_hz", deviation_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value) or value <= 0:
            raise JitterError(f"{name} must be a positive number, not {value!r}")
    if not 2 * params.f_ref / cycles <= ripple_hz < params.f_ref / 2:
        raise JitterError(f"{cycles} cycles do not hold two periods of {ripple_hz:.4g} Hz below f_ref / 2")

    time = np.arange(settle + cycles) / params.f_ref
    offsets = deviation_hz * np.sin(2 * np.pi * ripple_hz * time)
    phase = run(params, kp, ki, 0, cycles, dither=dither, lfsr_seed=lfsr_seed, settle=settle, frequency_offsets=offsets)

    # ripple component by least squares
    angle = 2 * np.pi * ripple_hz * time[settle:]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(cycles)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, phase, rcond=None)

    gain = linear.plant_gain(params)
    error = 1 - loop_gain.closed_loop(ripple_hz, kp, ki, gain, params.f_ref)
    free = deviation_hz / (2 * np.pi * ripple_hz * params.ratio * params.f_ref)
    return {
        "ripple_pp_ps": float(2e12 * np.hypot(sine, cosine)),
        "pp_ps": float(1e12 * np.ptp(phase)),
        "linear_pp_ps": float(2e12 * abs(error) * free),
        "open_loop_pp_ps": float(2e12 * free),
        "ripple_hz": float(ripple_hz), "deviation_hz": float(deviation_hz), "dither": dither,
        "source": "model, noiseless run: a deterministic pattern, not random jitter",
    }
