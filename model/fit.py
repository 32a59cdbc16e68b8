# ------------------------------------------------------------------------------
# fit.py: least-squares fits of the model's parameters
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy
from scipy.optimize import least_squares

MINIMUM_POINTS = 5
TAIL_FRACTION  = 0.1


class FitError(Exception):
    pass


class Fit(NamedTuple):
    values: dict
    residual: float


# ---- Input checks ------------------------------------------------------------

def record(*columns, count=MINIMUM_POINTS):
    arrays = []
    for column in columns:
        try:
            array = numpy.asarray(column, dtype=float)
        except (TypeError, ValueError):
            raise FitError("a fit input is not a list of numbers") from None
        if array.ndim != 1:
            raise FitError(f"a fit input has {array.ndim} dimensions, not one")
        arrays.append(array)
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise FitError(f"fit inputs of unequal lengths {sorted(lengths)}")
    if lengths.pop() < count:
        raise FitError(f"a fit needs at least {count} points, got {len(arrays[0])}")
    for array in arrays:
        if not numpy.all(numpy.isfinite(array)):
            raise FitError("a fit input holds a value that is not finite")
    return arrays


def solve(residuals, start, names, scale):
    result = least_squares(residuals, start, x_scale=scale, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=5000)
    if not result.success or not numpy.all(numpy.isfinite(result.x)):
        raise FitError(f"the fit of {', '.join(names)} did not converge: {result.message}")
    residual = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return Fit(dict(zip(names, (float(value) for value in result.x))), residual)


# ---- Switch on-resistance ----------------------------------------------------

def ron_law(vin, ron, slope, curve, reference):
    offset = numpy.asarray(vin) - reference
    return ron + slope * offset + curve * offset ** 2


def fit_ron(vin, resistance, reference):
    vin, resistance = record(vin, resistance)
    if numpy.any(resistance <= 0):
        raise FitError("an on-resistance is not positive")

    def residuals(x):
        return ron_law(vin, *x, reference) - resistance

    start = [float(numpy.median(resistance)), 0.0, 0.0]
    return solve(residuals, start, ("ron_ohm", "ron_slope_ohm_per_v", "ron_curve_ohm_per_v2"), [100.0, 100.0, 100.0])


# ---- Static held error -------------------------------------------------------
# Held = sampled (1 - gain error) + offset + cube sampled^3. The offset and the
# cube are the injected charge, the linear part the OTA's static gain error.

def fit_static(sampled, held):
    sampled, held = record(sampled, held)
    if numpy.ptp(sampled) <= 0:
        raise FitError("the held levels do not span any input range")

    def residuals(x):
        gain_error, offset, cube = x
        return sampled * (1 - gain_error) + offset + cube * sampled ** 3 - held

    return solve(residuals, [0.0, 0.0, 0.0], ("gain_error", "offset_v", "cube_v_per_v3"), [1e-3, 1e-3, 1e-3])


# ---- Hold settling -----------------------------------------------------------
# The model's own law: from zero before the hold, a jump of kick * final at its
# start as the flip switches close, then slewing while the error exceeds
# slew * tau, then exponential with tau.

def settle_response(time, start, final, kick, slew, tau):
    time = numpy.asarray(time, dtype=float)
    elapsed = numpy.maximum(time - start, 0.0)
    origin = kick * final
    size = abs(final - origin)
    sign = 1.0 if final >= origin else -1.0
    linear = max(size - slew * tau, 0.0) / slew
    value = origin + sign * slew * numpy.minimum(elapsed, linear)
    after = elapsed > linear
    reached = origin + sign * slew * linear
    value[after] = final - (final - reached) * numpy.exp(-(elapsed[after] - linear) / tau)
    value[time < start] = 0.0
    return value


def fit_settling(time, value, start):
    time, value = record(time, value, count=20)
    final = float(value[-1])
    if abs(final) < 1e-3:
        raise FitError("the hold step is too small to fit its settling")
    if not time[0] <= start < time[-1]:
        raise FitError(f"the hold start {start:.6g} s lies outside the record")

    # The time constant and final value come from the small-signal tail alone,
    # because the slewing start is not an exact line and would pull tau.
    close = numpy.abs(value - final) < TAIL_FRACTION * abs(final)
    if not close.any():
        raise FitError("the hold step has no small-signal tail")
    tail_start = int(numpy.argmax(close & (time > start)))
    tail = fit_exponential(time[tail_start:], value[tail_start:])
    final, tau = tail.values["final"], tail.values["tau_s"]

    def residuals(x):
        kick, slew = x
        return settle_response(time, start, final, kick, abs(slew), tau) - value

    span = float(time[-1] - start)
    fitted = solve(residuals, [0.0, abs(final) / (0.2 * span)], ("kick", "slew_v_per_s"), [0.1, 1e7])
    values = {"final_v": final, "tau_s": tau, "kick": fitted.values["kick"],
              "slew_v_per_s": abs(fitted.values["slew_v_per_s"])}
    return Fit(values, max(fitted.residual, tail.residual))


# ---- Exponential -------------------------------------------------------------

def fit_exponential(time, value):
    time, value = record(time, value)
    origin = float(time[0])
    span = float(time[-1] - origin)
    if span <= 0:
        raise FitError("the exponential's time points do not increase")

    # Time in units of the record's span, and a start at the 1/e point.
    position = (time - origin) / span
    step = float(value[0] - value[-1])
    beyond = numpy.abs(value - value[-1]) < abs(step) / math.e
    guess = float(position[numpy.argmax(beyond)]) if beyond.any() and step else 0.2

    def residuals(x):
        initial, final, tau = x
        return final + (initial - final) * numpy.exp(-position / abs(tau)) - value

    scale = max(abs(step), 1e-9)
    fitted = solve(residuals, [float(value[0]), float(value[-1]), max(guess, 1e-3)], ("initial", "final", "tau_s"),
                   [scale, scale, 0.1])
    values = dict(fitted.values)
    values["tau_s"] = abs(values["tau_s"]) * span
    return Fit(values, fitted.residual)


# ---- Sampling instant --------------------------------------------------------
# A ramp through the input path's RC lags by exactly its time constant, so the
# effective instant is where the ramp crosses the held value, plus that lag.

def sample_delay(held, static_error, slope, crossing, clock_fall, input_tau):
    for number in (held, static_error, slope, crossing, clock_fall, input_tau):
        if not math.isfinite(number):
            raise FitError("a sampling-instant input is not finite")
    if slope == 0:
        raise FitError("the ramp has no slope")
    return crossing + (held - static_error) / slope + input_tau - clock_fall
