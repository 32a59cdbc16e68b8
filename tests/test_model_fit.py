# ------------------------------------------------------------------------------
# test_model_fit.py: fits of the real-number model's parameters
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---- Exponential -------------------------------------------------------------

def test_exponential_time_constant():
    time = numpy.linspace(0, 40e-9, 200)
    value = 0.3 - 0.5 * numpy.exp(-time / 7e-9)
    result = fit.fit_exponential(time, value)
    assert result.values["tau_s"] == pytest.approx(7e-9, rel=1e-4)
    assert result.values["final"] == pytest.approx(0.3, abs=1e-6)
    assert result.values["initial"] == pytest.approx(-0.2, abs=1e-6)


def test_exponential_from_case_file():
    time, value = numpy.loadtxt(CASES / "model_exponential.txt", unpack=True)
    assert fit.fit_exponential(time, value).values["tau_s"] == pytest.approx(12e-9, rel=1e-3)


# ---- On-resistance -----------------------------------------------------------

def test_ron_law_slope_and_sign():
    vin = numpy.linspace(0.35, 0.85, 30)
    resistance = 100 + 40 * (vin - 0.6) + 10 * (vin - 0.6) ** 2
    result = fit.fit_ron(vin, resistance, 0.6)
    assert result.values["ron_ohm"] == pytest.approx(100, rel=1e-6)
    assert result.values["ron_slope_ohm_per_v"] == pytest.approx(40, rel=1e-6)
    assert result.values["ron_curve_ohm_per_v2"] == pytest.approx(10, rel=1e-4)

    falling = fit.fit_ron(vin, 100 - 40 * (vin - 0.6), 0.6)
    assert falling.values["ron_slope_ohm_per_v"] == pytest.approx(-40, rel=1e-6)


# ---- Static error and settling ------------------------------------------------

def test_static_error():
    sampled = numpy.array([-0.5, -0.25, 0, 0.25, 0.5])
    held = sampled * (1 - 0.004) + 1e-4 - 2e-3 * sampled ** 3
    result = fit.fit_static(sampled, held)
    assert result.values["gain_error"] == pytest.approx(0.004, rel=1e-5)
    assert result.values["offset_v"] == pytest.approx(1e-4, rel=1e-5)
    assert result.values["cube_v_per_v3"] == pytest.approx(-2e-3, rel=1e-5)


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settling_slew_and_time_constant(final):
    time = numpy.linspace(0, 150e-9, 600)
    value = fit.settle_response(time, 3e-9, final, 0.1, 8e6, 11e-9)
    result = fit.fit_settling(time, value, 3e-9)
    assert result.values["tau_s"] == pytest.approx(11e-9, rel=1e-3)
    assert result.values["slew_v_per_s"] == pytest.approx(8e6, rel=1e-3)
    assert result.values["final_v"] == pytest.approx(final, rel=1e-6)


def test_sampling_instant():
    delay = fit.sample_delay(held=1.0e-3, static_error=0.0, slope=2e6, crossing=1e-6,
                             clock_fall=1e-6 + 0.2e-9, input_tau=0.4e-9)
    assert delay == pytest.approx(0.7e-9, rel=1e-9)


# ---- Faulty input ------------------------------------------------------------

def test_missing_input():
    with pytest.raises(fit.FitError):
        fit.fit_exponential([], [])
    with pytest.raises(fit.FitError):
        fit.fit_ron([0.4, 0.5], [100.0, 101.0], 0.6)
    with pytest.raises(fit.FitError):
        fit.fit_settling(numpy.linspace(0, 1e-7, 50), numpy.full(50, 0.2), 2e-7)


def test_garbled_input():
    with pytest.raises(fit.FitError):
        fit.fit_exponential(numpy.linspace(0, 1, 10), ["x"] * 10)
    with pytest.raises(fit.FitError):
        fit.fit_static([0, 0.1, 0.2, 0.3, numpy.nan], [0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(fit.FitError):
        fit.fit_ron(numpy.linspace(0.35, 0.85, 6), numpy.ones(5), 0.6)
    with pytest.raises(fit.FitError):
        fit.fit_ron(numpy.linspace(0.35, 0.85, 6), -numpy.ones(6), 0.6)


def test_garbled_case_file():
    with pytest.raises(ValueError):
        numpy.loadtxt(CASES / "model_garbled.txt", unpack=True)
