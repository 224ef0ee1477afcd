# ==============================================================================
# agreement.py: step response of the transistor loop against the model
# ==============================================================================
import numpy as np


class AgreementError(ValueError):
    pass


def _offsets(name, values, length):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise AgreementError(f"{name} offsets are not numbers") from error
    if array.ndim != 1 or array.size != length:
        raise AgreementError(f"{name} must hold {length} divided-edge offsets, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise AgreementError(f"{name} offsets hold a non-finite value")
    return array


def step_mismatch_pct(deck_offsets, model_offsets, before=8, after=24, step_s=40e-12):
    """Rms difference of the deck from the model after the step, in % of the model's phase-error response.

    Both sequences hold the divided-edge offsets (s) of the same edges, the
    first `before` of them ahead of the reference step. The model's
    phase-error response is its offset minus its pre-step value (the mean
    over the `before` edges) minus the step, so it starts near -step_s and
    decays as the loop follows. Dividing by the settled offset instead would
    let a loop with half the model's gain read near 22%.
    """
    for name, value in (("before", before), ("after", after)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise AgreementError(f"{name} must be a positive whole number, not {value!r}")
    deck = _offsets("deck", deck_offsets, before + after)
    model = _offsets("model", model_offsets, before + after)

    if isinstance(step_s, bool) or not isinstance(step_s, (int, float, np.floating)) or not np.isfinite(step_s) \
            or step_s == 0:
        raise AgreementError(f"step_s must be a non-zero number of seconds, not {step_s!r}")
    response = model[before:] - model[:before].mean() - step_s
    scale = np.sqrt(np.mean(response ** 2))
    if scale < 1e-15:
        raise AgreementError("the model does not respond to the step")
    difference = np.sqrt(np.mean((deck[before:] - model[before:]) ** 2))
    return float(100 * difference / scale)
