"""Model against transistors"""

import numpy

LEAST_CYCLES = 8


class AgreementError(ValueError):
    """Step responses that cannot be compared."""


def response(skews, what):
    """One step response as a finite 1-D array of seconds."""
    try:
        values = numpy.asarray(skews, dtype=float)
    except (TypeError, ValueError) as exc:
        raise AgreementError(f"{what}: not a list of numbers") from exc
    if values.ndim != 1 or values.size == 0:
        raise AgreementError(f"{what}: need a 1-D list of skews, got shape {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise AgreementError(f"{what}: non-finite skew")
    return values


def model_error_pct(transistor_skews, model_skews, step_s):
    """Largest difference of two step responses, each less its own skew before the step, in
    percent of the step's size.

    Each response starts with the skew of the last reference edge before the step, followed by
    the skew of each edge from the step on, in seconds. Give both in one sign, the clk_div edge
    less the ref_d edge, positive when clk_div comes late. measure.skew(reference, feedback,
    window) gives this sign with the ref_d edges as reference and the clk_div edges as feedback,
    and runner.step gives it too. The comparison runs over the cycles that both responses hold,
    at least eight after the step. Only the size of step_s counts.
    """
    transistor = response(transistor_skews, "transistor response")
    model = response(model_skews, "model response")
    try:
        step = float(step_s)
    except (TypeError, ValueError) as exc:
        raise AgreementError(f"step {step_s!r} is not a number") from exc
    if not numpy.isfinite(step) or step == 0.0:
        raise AgreementError(f"step {step_s!r} must be finite and not zero")

    # Compare the cycles both hold
    common = min(transistor.size, model.size)
    if common - 1 < LEAST_CYCLES:
        raise AgreementError(f"{common - 1} cycles after the step in both responses, {LEAST_CYCLES} needed")
    difference = (transistor[1:common] - transistor[0]) - (model[1:common] - model[0])
    return float(100.0 * numpy.max(numpy.abs(difference)) / abs(step))


def first_step_difference(transistor_skews, model_skews):
    """Difference of the two responses at the first edge after the step, each less its own skew
    before the step, in seconds and in magnitude: how far apart the two runs start before the
    loop acts. Both responses start with the skew before the step, as for model_error_pct."""
    transistor = response(transistor_skews, "transistor response")
    model = response(model_skews, "model response")
    if transistor.size < 2 or model.size < 2:
        raise AgreementError("need the skew before the step and the first after it in both responses")
    return float(abs((transistor[1] - transistor[0]) - (model[1] - model[0])))
