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
