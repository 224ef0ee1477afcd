# ==============================================================================
# loop_gain.py: PI gains and response of the sampled loop
# ==============================================================================
import numpy as np
from scipy import optimize

F_REF = 125e6
RATIO = 32


class LoopError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be a positive number, not {value!r}")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def plant_gain(fine_step, tdc_step, f0, ratio=RATIO, f_ref=F_REF):
    """Change of the divided-edge lag, in TDC LSB per reference cycle, for one fine LSB.

    The divided period is ratio / f, so one fine LSB moves the edge by
    ratio * fine_step / f0**2 seconds every cycle.
    """
    _positive(fine_step=fine_step, tdc_step=tdc_step, f0=f0, ratio=ratio, f_ref=f_ref)
    if abs(f0 / (ratio * f_ref) - 1) > 0.05:
        raise LoopError(f"f0 = {f0:.4g} Hz is not near {ratio} x {f_ref:.4g} Hz")
    if fine_step > 0.01 * f0:
        raise LoopError(f"fine step {fine_step:.4g} Hz is not a fine step of {f0:.4g} Hz")
    if tdc_step * f0 > 1:
        raise LoopError(f"TDC step {tdc_step:.4g} s is longer than a DCO period")
    return ratio * fine_step / (f0 ** 2 * tdc_step)


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------
# With x the divided edge and r the reference edge in TDC LSB, u the fine code
# offset and g the plant gain:
#   e[n]   = x[n] - r[n]
#   I[n]   = I[n-1] + Ki e[n]
#   u[n]   = Kp e[n] + I[n]
#   x[n+1] = x[n] - g (u[n-1] + u[n-2]) / 2
# The filter registers sample n at the falling edge after it and drives u[n]
# one cycle later, 1.5 cycles after the edge, so the cycle from edge n to n+1
# runs half on u[n-2] and half on u[n-1].

LOOP_DELAY = 1.5


def _check(kp, ki, gain):
    _positive(kp=kp, gain=gain)
    if not isinstance(ki, (int, float, np.floating, np.integer)) or not np.isfinite(ki) or ki < 0:
        raise LoopError(f"ki must be a number of at least zero, not {ki!r}")


def polynomials(kp, ki, gain):
    """Numerator and denominator of the closed loop H(z), highest power first."""
    _check(kp, ki, gain)
    numerator = gain * np.array([kp + ki, ki, -kp])
    denominator = np.array([2.0, -4.0, 2.0 + gain * (kp + ki), gain * ki, -gain * kp])
    return numerator, denominator


def open_loop(frequency, kp, ki, gain, f_ref=F_REF):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    plant = gain * (z + 1) / (2 * z ** 2 * (z - 1))
    controller = kp + ki * z / (z - 1)
    return plant * controller


def closed_loop(frequency, kp, ki, gain, f_ref=F_REF):
    loop = open_loop(frequency, kp, ki, gain, f_ref)
    return loop / (1 + loop)


def stable(kp, ki, gain):
    _, denominator = polynomials(kp, ki, gain)
    return bool(np.all(np.abs(np.roots(denominator)) < 1 - 1e-9))


# ------------------------------------------------------------------------------
# Closed-loop figures
# ------------------------------------------------------------------------------

def response(kp, ki, gain, f_ref=F_REF):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB)."""
    if not stable(kp, ki, gain):
        raise LoopError(f"loop with kp={kp:.4g}, ki={ki:.4g}, g={gain:.4g} is unstable")
    frequency = np.geomspace(f_ref * 1e-6, f_ref / 2, 4000)
    magnitude = np.abs(closed_loop(frequency, kp, ki, gain, f_ref))
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if below.size == 0:
        raise LoopError("closed loop stays above -3 dB up to half the reference rate")
    first = below[0]
    if first == 0:
        raise LoopError("closed loop is below -3 dB at the lowest frequency")

    def excess(f):
        return abs(closed_loop(f, kp, ki, gain, f_ref)) - 2 ** -0.5

    bandwidth = optimize.brentq(excess, frequency[first - 1], frequency[first], xtol=1e-6 * f_ref)
    peaking = 20 * np.log10(max(magnitude.max(), 1.0))
    return bandwidth, peaking


def step_response(kp, ki, gain, cycles=48):
    """Divided-edge position after a unit reference step, one value per cycle."""
    _check(kp, ki, gain)
    _positive(cycles=cycles)
    cycles = int(cycles)
    position = np.zeros(cycles + 1)
    integral = previous = earlier = 0.0
    for n in range(cycles):
        error = position[n] - 1.0
        integral += ki * error
        code = kp * error + integral
        position[n + 1] = position[n] - gain * (previous + earlier) / 2
        previous, earlier = code, previous
    return position


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------

def gains(bandwidth, damping, fine_step, tdc_step, f0, ratio=RATIO, f_ref=F_REF):
    """Kp and Ki (fine LSB per TDC LSB) for a wanted closed-loop bandwidth and damping.

    The damping fixes Ki = g Kp^2 / (4 zeta^2) as in the continuous loop. Kp
    then scales until the sampled loop, delay included, has the bandwidth.
    """
    _positive(bandwidth=bandwidth, damping=damping)
    if bandwidth > f_ref / 10:
        raise LoopError(f"bandwidth {bandwidth:.4g} Hz is above a tenth of the reference rate")
    gain = plant_gain(fine_step, tdc_step, f0, ratio, f_ref)

    def integral_gain(kp):
        return gain * kp ** 2 / (4 * damping ** 2)

    # continuous estimate
    spread = 1 + 2 * damping ** 2
    natural = 2 * np.pi * bandwidth / np.sqrt(spread + np.sqrt(spread ** 2 + 1))
    estimate = 2 * damping * natural / (f_ref * gain)

    def excess(kp):
        return response(kp, integral_gain(kp), gain, f_ref)[0] - bandwidth

    below = None
    for kp in estimate * np.geomspace(0.25, 4, 33):
        if not stable(kp, integral_gain(kp), gain):
            break
        if excess(kp) >= 0:
            if below is None:
                raise LoopError(f"bandwidth {bandwidth:.4g} Hz is below the search range")
            kp = optimize.brentq(excess, below, kp, xtol=1e-9 * estimate)
            return kp, integral_gain(kp)
        below = kp
    raise LoopError(f"no stable loop reaches {bandwidth:.4g} Hz with damping {damping}")


# ------------------------------------------------------------------------------
# Co-simulation fields
# ------------------------------------------------------------------------------
# pi_cosim carries Kp as unsigned 4.3 and Ki as unsigned 0.6 beside the 7-bit
# preset code, because its one input vector holds 32 bits.

KP_LSB = 1 / 8
KI_LSB = 1 / 64
KP_FIELD = 7
KI_FIELD = 6


def cosim_fields(kp, ki):
    """Nearest pi_cosim kp and ki fields, and the gains they give."""
    _positive(kp=kp, ki=ki)
    kp_field, ki_field = round(kp / KP_LSB), round(ki / KI_LSB)
    if not (0 < kp_field < 2 ** KP_FIELD and 0 < ki_field < 2 ** KI_FIELD):
        raise LoopError(f"kp={kp:.4g}, ki={ki:.4g} do not fit the co-simulation fields")
    return kp_field, ki_field, kp_field * KP_LSB, ki_field * KI_LSB
