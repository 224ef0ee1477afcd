# ==============================================================================
# supply.py: jitter from a sine on the regulator input
# ==============================================================================
import numpy as np

from khuren import loop_gain

RIPPLE_PP = 30e-3                   # V on vin
BAND = (100e3, 20e6)                # Hz
LOW_BAND = (100e3, 2e6)
HIGH_BAND = (2e6, 20e6)
POINTS = 400


class SupplyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Regulator transfer
# ------------------------------------------------------------------------------

def read_psrr(path):
    """Frequency (Hz) and vin-to-vdda gain (dB) from a csv of frequency_hz, magnitude_db and phase_deg."""
    try:
        with open(path) as handle:
            header = handle.readline().strip().split(",")
            rows = [line.strip().split(",") for line in handle if line.strip()]
    except OSError as error:
        raise SupplyError(f"no PSRR table: {error}") from error
    if header[:2] != ["frequency_hz", "magnitude_db"]:
        raise SupplyError(f"{path}: header {header} is not frequency_hz, magnitude_db, ...")
    try:
        table = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (ValueError, IndexError) as error:
        raise SupplyError(f"{path}: unreadable row ({error})") from error
    if table.shape[0] < 2:
        raise SupplyError(f"{path}: fewer than two frequencies")
    return check_psrr(table[:, 0], table[:, 1])


def check_psrr(frequency, gain_db):
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.ndim != 1:
        raise SupplyError("PSRR frequencies and gains differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise SupplyError("the PSRR table holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SupplyError("PSRR frequencies must be positive and rising")
    if frequency[0] > BAND[0] * 1.0001 or frequency[-1] < BAND[1] * 0.9999:
        raise SupplyError(f"the PSRR table spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"not {BAND[0]:.4g} to {BAND[1]:.4g} Hz")
    return frequency, gain_db


def vdda_amplitude(frequency, psrr_frequency, psrr_db, ripple_pp=RIPPLE_PP):
    """Peak vdda ripple (V) for a sine of ripple_pp on vin, the PSRR interpolated in dB over log f."""
    gain_db = np.interp(np.log(frequency), np.log(psrr_frequency), psrr_db)
    return ripple_pp / 2 * 10 ** (gain_db / 20)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
# A vdda ripple of amplitude v at f_m moves the DCO by K v, so its free-running
# phase, as time, swings by K v / (2 pi f_m f0). The loop sees the DCO phase
# at each reference edge and returns the part outside its bandwidth, so the
# output keeps that swing times |1 / (1 + L)|. Peak-to-peak is twice the swing.

def error_transfer(frequency, kp, ki, gain, f_ref=loop_gain.F_REF):
    return 1 / (1 + loop_gain.open_loop(frequency, kp, ki, gain, f_ref))


def supply_jitter(psrr_frequency, psrr_db, pushing, f0, kp, ki, gain, f_ref=loop_gain.F_REF):
    """Worst peak-to-peak output jitter (s) over the band, its frequency (Hz), and the curve."""
    psrr_frequency, psrr_db = check_psrr(psrr_frequency, psrr_db)
    for name, value in (("pushing", pushing), ("f0", f0)):
        if not np.isfinite(value) or value == 0:
            raise SupplyError(f"{name} must be a nonzero number, not {value!r}")
    frequency = np.geomspace(*BAND, POINTS)
    free = abs(pushing) * vdda_amplitude(frequency, psrr_frequency, psrr_db) / (2 * np.pi * frequency * f0)
    peak_to_peak = 2 * free * np.abs(error_transfer(frequency, kp, ki, gain, f_ref))
    worst = int(np.argmax(peak_to_peak))
    return float(peak_to_peak[worst]), float(frequency[worst]), (frequency, peak_to_peak)


# ------------------------------------------------------------------------------
# Ripple on vdd
# ------------------------------------------------------------------------------
# A sine of amplitude v on vdd, rising first, moves every edge at once.
# Output edge displacement x is positive when the output is late.
#   reference side:  ref_clk later by (k_buffer + k_dither) v, and the TDC's
#                    decision lag larger by k_tdc v, so the loop holds div_clk
#                    later by their sum
#   divided edge:    div_clk later by k_divider v for the same DCO phase, so
#                    the loop pulls the DCO earlier by it
#   together:        x_edge = (k_buffer + k_dither + k_tdc - k_divider) v,
#                    an input-referred error passed by H = L / (1 + L)
#   DCO:             f rises by K v, so its edges come earlier by the phase
#                    as time, x_dco = -K v / (j 2 pi f_m f0), passed by
#                    E = 1 / (1 + L)
# Both follow one ripple, so they add as phasors, and peak-to-peak is twice
# the magnitude of the sum.

VDD_RIPPLE_PP = 30e-3               # V on vdd
EDGE_SIGNS = {"ref_buffer": +1, "dither": +1, "tdc": +1, "divider": -1}


def check_delay_pushing(delay_pushing):
    if not isinstance(delay_pushing, dict):
        raise SupplyError(f"the delay pushing must map blocks to s/V, not {type(delay_pushing).__name__}")
    unknown = sorted(set(delay_pushing) - set(EDGE_SIGNS))
    missing = sorted(set(EDGE_SIGNS) - set(delay_pushing))
    if unknown or missing:
        raise SupplyError(f"the delay pushing names {unknown} beyond and lacks {missing} of {sorted(EDGE_SIGNS)}")
    for name, value in delay_pushing.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not np.isfinite(value):
            raise SupplyError(f"the delay pushing of {name} must be a finite number of s/V, not {value!r}")
    return sum(EDGE_SIGNS[name] * float(value) for name, value in delay_pushing.items())


def vdd_response(frequency, delay_pushing, dco_pushing, f0, kp, ki, gain, f_ref=loop_gain.F_REF,
                 ripple_pp=VDD_RIPPLE_PP):
    """Output edge displacement (s, complex amplitude, late positive) for a sine of ripple_pp on vdd at each frequency."""
    edge = check_delay_pushing(delay_pushing)
    for name, value in (("dco_pushing", dco_pushing), ("f0", f0), ("ripple_pp", ripple_pp)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not np.isfinite(value):
            raise SupplyError(f"{name} must be a finite number, not {value!r}")
    if f0 <= 0 or ripple_pp <= 0:
        raise SupplyError("f0 and the ripple must be positive")
    frequency = np.asarray(frequency, dtype=float)
    amplitude = ripple_pp / 2
    closed = loop_gain.closed_loop(frequency, kp, ki, gain, f_ref)
    error = error_transfer(frequency, kp, ki, gain, f_ref)
    reference_side = edge * amplitude * closed
    oscillator = -dco_pushing * amplitude / (2j * np.pi * frequency * f0) * error
    return reference_side + oscillator


def vdd_jitter(delay_pushing, dco_pushing, f0, kp, ki, gain, f_ref=loop_gain.F_REF, ripple_pp=VDD_RIPPLE_PP):
    """Worst peak-to-peak output jitter (s) from a sine on vdd over the band, its frequency (Hz), and the curve."""
    frequency = np.geomspace(*BAND, POINTS)
    peak_to_peak = 2 * np.abs(vdd_response(frequency, delay_pushing, dco_pushing, f0, kp, ki, gain, f_ref, ripple_pp))
    worst = int(np.argmax(peak_to_peak))
    return float(peak_to_peak[worst]), float(frequency[worst]), (frequency, peak_to_peak)
