# ==============================================================================
# linear.py: bandwidth and peaking of the linearised sampled loop
# ==============================================================================
from khuren import loop_gain

from .loop import KI_FRACTION, KP_FRACTION, LoopError, register_fields

ALPHA_RESET = 2693        # unsigned 0.16, 1.0 MHz with damping 1.2
RHO_RESET = 19            # unsigned 0.16
SCALE_FRACTION = 8        # unsigned 8.8
FINE_LIMITS = (8, 119)


class LinearError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Lock point and plant gain
# ------------------------------------------------------------------------------

def lock_point(params, temp=None):
    """Band and fractional fine code (model) that put the DCO at ratio x f_ref, nearest mid-scale."""
    target = params.ratio * params.f_ref
    best = None
    for coarse in range(params.band_low.size):
        low, high = params.band_low[coarse], params.band_high[coarse]
        if temp is not None:
            shift = params.temperature_shift(coarse, temp)
            low, high = low + shift, high + shift
        fine = (target - low) / (high - low) * 127
        if FINE_LIMITS[0] <= fine <= FINE_LIMITS[1] and (best is None or abs(fine - 64) < abs(best[1] - 64)):
            best = (coarse, float(fine))
    if best is None:
        raise LinearError(f"no band reaches {target:.6g} Hz within fine codes {FINE_LIMITS}")
    return best


def tdc_step(params):
    """Mean TDC step (s) over codes 1 to 7."""
    return float((params.tdc_edges[-1] - params.tdc_edges[0]) / (params.tdc_edges.size - 1))


def plant_gain(params, coarse=None):
    """Plant gain g (TDC steps per fine LSB and cycle, model) at the lock band."""
    if coarse is None:
        coarse = lock_point(params)[0]
    fine_step = (params.band_high[coarse] - params.band_low[coarse]) / 127
    try:
        return float(loop_gain.plant_gain(fine_step, tdc_step(params), params.ratio * params.f_ref, params.ratio, params.f_ref))
    except loop_gain.LoopError as error:
        raise LinearError(str(error)) from error


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def bandwidth_peaking(params, kp, ki):
    """Closed-loop -3 dB bandwidth (MHz) and peaking (dB) of the linearised model loop."""
    if params.loop_delay != loop_gain.LOOP_DELAY:
        raise LinearError(f"the sampled transfer carries {loop_gain.LOOP_DELAY:g} cycles of delay, "
                          f"not {params.loop_delay:g}")
    try:
        bandwidth, peaking = loop_gain.response(kp, ki, plant_gain(params), params.f_ref)
    except loop_gain.LoopError as error:
        raise LinearError(str(error)) from error
    return float(bandwidth / 1e6), float(peaking)


def register_gains(params, alpha=ALPHA_RESET, rho=RHO_RESET, scale=None):
    """Filter gains from the ALPHA, RHO and SCALE registers, and the loop the model plant then sees.

    The filter forms Kp = alpha s and Ki = rho s by truncation. With scale
    None the SCALE value nearest the true 1/g of the plant stands in for
    the NORM result.
    """
    gain = plant_gain(params)
    if scale is None:
        scale = int(round(2 ** SCALE_FRACTION / gain))
    try:
        kp_field, ki_field = register_fields(alpha, rho, scale)
    except LoopError as error:
        raise LinearError(str(error)) from error
    if kp_field == 0:
        raise LinearError(f"alpha {alpha} and scale {scale} give no proportional gain")
    kp, ki = kp_field / 2 ** KP_FRACTION, ki_field / 2 ** KI_FRACTION
    bandwidth, peaking = bandwidth_peaking(params, kp, ki)
    figures = {
        "kp": kp, "ki": ki, "scale": scale / 2 ** SCALE_FRACTION, "scale_true": 1 / gain, "plant_gain": gain,
        "scale_error": scale / 2 ** SCALE_FRACTION * gain, "alpha_seen": gain * kp, "rho_seen": gain * ki,
        "bandwidth_mhz": bandwidth, "peaking_db": peaking,
    }
    return {**{key: float(value) for key, value in figures.items()}, "source": "model (linearised sampled loop)"}
