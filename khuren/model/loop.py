# ==============================================================================
# loop.py: TRACK loop of the logic mirrored on the model plant
# ==============================================================================
import numpy as np

from . import constants
from .plant import Plant

ERROR_FLAG = 5
KP_FRACTION = 10          # unsigned 7.10
KP_WIDTH = 17
KI_FRACTION = 20          # unsigned 4.20
KI_WIDTH = 24
INTEGRAL_FRACTION = 13    # signed 7.13, fine LSB
INTEGRAL_WIDTH = 20
ERROR_FRACTION = 3        # eighths of a TDC step
CENTRE_CODE = 64
FINE_MAX = 127


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Dither LFSR
# ------------------------------------------------------------------------------

class Lfsr:
    """Fibonacci LFSR x^15 + x^14 + 1; d is the low three bits of the new value."""

    def __init__(self, state, width=None):
        width = constants.package().lfsr_width if width is None else width
        if width != 15:
            raise LoopError(f"the taps are for a 15-bit LFSR, not {width} bits")
        if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state < 2 ** width:
            raise LoopError(f"LFSR state {state!r} is zero or wider than {width} bits")
        self.width = width
        self.state = int(state)

    @property
    def dither(self):
        return self.state & 7

    def step(self):
        feedback = ((self.state >> 14) ^ (self.state >> 13)) & 1
        self.state = ((self.state << 1) | feedback) & (2 ** self.width - 1)
        return self.dither


# ------------------------------------------------------------------------------
# PI filter
# ------------------------------------------------------------------------------
# pi_filter registers the sample (q, early, late and the d applied) at the
# falling edge that takes it, and forms the code from that register at the next
# falling edge, in integer arithmetic in units of 2^-13 fine LSB:
#   e     = q - 4 + DitherSign d/8, or -5 / +5 with a single flag
#   I[n]  = sat(I[n-1] + round(Ki e[n]))
#   fine  = clamp(floor(64.5 + Kp e[n] + I[n]), 0, 127)
# so the code answering sample n is driven 1.5 cycles after its edge.

def _field(name, value, fraction, width):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not np.isfinite(value):
        raise LoopError(f"{name} must be a number, not {value!r}")
    field = int(round(value * 2 ** fraction))
    if not 0 <= field < 2 ** width:
        raise LoopError(f"{name} = {value!r} does not fit unsigned {width - fraction}.{fraction}")
    return field


def gain_fields(kp, ki):
    """Nearest kp (unsigned 7.10) and ki (unsigned 4.20) fields of the filter."""
    kp_field = _field("kp", kp, KP_FRACTION, KP_WIDTH)
    if kp_field == 0:
        raise LoopError("kp rounds to zero")
    return kp_field, _field("ki", ki, KI_FRACTION, KI_WIDTH)


def register_fields(alpha, rho, scale):
    """kp and ki fields that the filter forms from ALPHA, RHO (unsigned 0.16) and SCALE (unsigned 8.8)."""
    for name, value in (("alpha", alpha), ("rho", rho), ("scale", scale)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** 16:
            raise LoopError(f"{name} register value {value!r} is not a 16-bit code")
    kp_field = min((int(alpha) * int(scale)) >> 14, 2 ** KP_WIDTH - 1)
    ki_field = min((int(rho) * int(scale)) >> 4, 2 ** KI_WIDTH - 1)
    return kp_field, ki_field


class PiFilter:
    """TRACK filter of the logic: the sample register, then proportional and saturating integral paths."""

    register_cycles = 1
    reset_sample = (4, False, False, 0)        # q = 8'h0f, no flag, d = 0

    def __init__(self, kp, ki, integral=0.0, fine=CENTRE_CODE, dither_sign=None, fields=None):
        self.kp_field, self.ki_field = gain_fields(kp, ki) if fields is None else fields
        self.kp = self.kp_field / 2 ** KP_FRACTION
        self.ki = self.ki_field / 2 ** KI_FRACTION
        self.dither_sign = constants.package().dither_sign if dither_sign is None else dither_sign
        if self.dither_sign not in (-1, 1):
            raise LoopError(f"dither sign must be 1 or -1, not {self.dither_sign!r}")
        if not isinstance(integral, (int, float, np.integer, np.floating)) or not np.isfinite(integral):
            raise LoopError(f"integral must be a number, not {integral!r}")
        self.integral = self._saturate(int(round(integral * 2 ** INTEGRAL_FRACTION)))
        if isinstance(fine, bool) or not isinstance(fine, (int, np.integer)) or not 0 <= fine <= FINE_MAX:
            raise LoopError(f"fine code {fine!r} is outside 0 to {FINE_MAX}")
        self.fine = int(fine)
        self.error = 0.0
        self.sample = self.reset_sample

    @staticmethod
    def _saturate(value):
        top = 2 ** (INTEGRAL_WIDTH - 1)
        return min(max(value, -top), top - 1)

    def phase_error_eighths(self, ones, early, late, dither):
        """Phase error in eighths of a TDC step."""
        if early and not late:
            return -ERROR_FLAG * 8
        if late and not early:
            return ERROR_FLAG * 8
        return 8 * (ones - 4) + self.dither_sign * dither

    def answer(self, ones, early, late, dither=0):
        """The new integrator and fine code that answer one sample."""
        error = self.phase_error_eighths(ones, early, late, dither)
        shift = ERROR_FRACTION + KI_FRACTION - INTEGRAL_FRACTION
        increment = (error * self.ki_field + (1 << (shift - 1))) >> shift
        self.integral = self._saturate(self.integral + increment)
        proportional = error * self.kp_field
        total = (CENTRE_CODE * 2 + 1) * 2 ** (INTEGRAL_FRACTION - 1) + proportional + self.integral
        self.fine = min(max(total >> INTEGRAL_FRACTION, 0), FINE_MAX)
        self.error = error / 8
        return self.fine

    def update(self, ones, early, late, dither=0):
        """One falling edge: the code answering the sample registered at the edge before, and this sample registered."""
        fine = self.answer(*self.sample)
        self.sample = (int(ones), bool(early), bool(late), int(dither))
        return fine

    @property
    def integral_lsb(self):
        return self.integral / 2 ** INTEGRAL_FRACTION


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def track(plant, pi, coarse, cycles, lfsr=None, step_at=None, step_s=0.0, frequency_offsets=None, lfsr_from=0):
    """Run TRACK for a number of cycles and record every edge (model).

    offset_s and lag_s hold edges 0 to cycles; ones, early, late and dither
    (the d applied) hold the samples of edges 0 to cycles - 1, and error and
    fine the filter's outputs at the falling edge after each of them, which
    answer the sample of the edge before. The LFSR steps at the falling
    edges from the one after edge lfsr_from. frequency_offsets (Hz, one a
    cycle) are added to the DCO from each code change on.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise LoopError(f"cycles must be a positive whole number, not {cycles!r}")
    if plant.params.register_cycles != pi.register_cycles:
        raise LoopError(f"the filter answers a sample {pi.register_cycles + plant.params.code_delay:g} cycles "
                        f"after its edge, not the loop_delay of {plant.params.loop_delay:g}")
    if frequency_offsets is not None:
        frequency_offsets = np.asarray(frequency_offsets, dtype=float)
        if frequency_offsets.shape != (cycles,) or not np.all(np.isfinite(frequency_offsets)):
            raise LoopError(f"frequency_offsets must hold {cycles} finite values")
    record = {name: np.empty(cycles + 1) for name in ("offset_s", "lag_s")}
    record.update({name: np.empty(cycles, dtype=int) for name in ("ones", "early", "late", "dither", "fine")})
    record["error"] = np.empty(cycles)
    record["offset_s"][0], record["lag_s"][0] = plant.offset_s, plant.lag_s
    outputs = plant.outputs
    dither = plant.dither

    for n in range(cycles):
        applied = plant.dither
        fine = pi.update(*outputs, applied)
        record["ones"][n], record["early"][n], record["late"][n] = outputs
        record["dither"][n], record["error"][n], record["fine"][n] = applied, pi.error, fine
        if lfsr is not None and n >= lfsr_from:
            dither = lfsr.step()
        if step_at is not None and n + 1 == step_at:
            plant.ref_offset_s = step_s
        if frequency_offsets is not None:
            plant.frequency_offset_hz = frequency_offsets[n]
        outputs = plant.cycle(coarse, fine, dither if lfsr is not None else 0)
        record["offset_s"][n + 1], record["lag_s"][n + 1] = plant.offset_s, plant.lag_s
    record["source"] = "model"
    return record


def step_run(params, kp, ki, first_offset_s, coarse, fine_preset, integral, lfsr_state,
             step_s=40e-12, before=8, after=24, dither=True, dither_applied=0, record=False):
    """Divided-edge offsets (s, model) of `before` edges before a reference step and `after` edges after it.

    Edge 0 is the first edge whose sample the filter uses, with its
    divided-edge offset first_offset_s against the undelayed reference and
    the codes (coarse, fine_preset) and the integral (fine LSB) in effect
    before it. As in pi_cosim, the filter registers that sample while it
    loads the preset, so the code is fine_preset until the falling edge
    after edge 1. The LFSR steps first at that edge: lfsr_state is its value
    before, and dither_applied the d that delays edges 0 and 1 (pi_cosim
    holds d at 0 until the LFSR is enabled). Reference edges from `before`
    on are late by step_s. Gains are rounded to the filter's formats. With
    record the whole record of track() is returned.
    """
    for name, value in (("before", before), ("after", after)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise LoopError(f"{name} must be a positive whole number, not {value!r}")
    lfsr = Lfsr(lfsr_state) if dither else None
    plant = Plant(params, 0, phase_s=first_offset_s, codes=(coarse, fine_preset), dither=dither_applied if dither else 0)
    pi = PiFilter(kp, ki, integral=integral, fine=fine_preset)
    result = track(plant, pi, coarse, before + after - 1, lfsr=lfsr, step_at=before, step_s=step_s, lfsr_from=1)
    return result if record else result["offset_s"]
