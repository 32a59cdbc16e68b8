# ------------------------------------------------------------------------------
# test_model_records.py: figures of the model's long records
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import records  # noqa: E402
from agahold_measure import MeasureError  # noqa: E402
from agahold_measure.spectrum import largest_spur_bin, sndr_db  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LENGTH = 4096
SIGNAL = 1987
AMPLITUDE = 0.5


def coherent_sine(harmonics=(), noise=0.0, seed=3):
    phase = 2 * numpy.pi * SIGNAL * numpy.arange(LENGTH) / LENGTH
    record = 1e-3 + AMPLITUDE * numpy.sin(phase + 0.3)
    for order, dbc in harmonics:
        record += AMPLITUDE * 10 ** (dbc / 20) * numpy.sin(order * phase + 0.7 * order)
    return record + numpy.random.default_rng(seed).normal(0.0, noise, LENGTH)


def snr_db(noise):
    return 20 * math.log10(AMPLITUDE / math.sqrt(2) / noise)


def ramp(count=2048):
    return numpy.linspace(-0.5, 0.5, count)


# ---- SNDR --------------------------------------------------------------------

@pytest.mark.parametrize("noise", [1e-3, 2e-3, 131.74e-6])
def test_sndr_of_known_noise(noise):
    assert sndr_db(coherent_sine(noise=noise), SIGNAL) == pytest.approx(snr_db(noise), abs=0.2)


def test_sndr_sums_harmonics():
    assert sndr_db(coherent_sine([(3, -70.0)])) == pytest.approx(70.0, abs=0.01)
    both = -10 * math.log10(10 ** -6.2 + 10 ** -8.0)
    assert sndr_db(coherent_sine([(2, -62.0), (3, -80.0)]), SIGNAL) == pytest.approx(both, abs=0.01)


@pytest.mark.parametrize("record", [numpy.full(LENGTH, 0.6), coherent_sine()[:5],
                                    numpy.where(numpy.arange(LENGTH) == 9, numpy.nan, coherent_sine())])
def test_sndr_of_unusable_record_fails(record):
    with pytest.raises(MeasureError):
        sndr_db(record)


# ---- Spectrum record ---------------------------------------------------------

def test_noise_is_added_at_its_level():
    figures = records.spectrum_figures(coherent_sine([(3, -90.0)]), SIGNAL, 131.74e-6, 1)
    assert figures["sndr_db"] == pytest.approx(snr_db(131.74e-6), abs=0.2)
    assert figures["sndr_clean_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("harmonics, order, sfdr", [
    ([(2, -80.0), (3, -70.0)], 3, 70.0),
    ([(2, -70.0), (3, -80.0)], 2, 70.0),
    ([(2, -85.0), (5, -75.0)], 5, 75.0),
])
def test_spur_is_named_by_its_harmonic(harmonics, order, sfdr):
    figures = records.spectrum_figures(coherent_sine(harmonics), SIGNAL, 0.0, 1)
    assert figures["spur_order"] == order
    assert figures["sfdr_db"] == pytest.approx(sfdr, abs=0.01)
    assert records.spur_name(figures) == f"HD{order}"


def test_spur_off_the_harmonics_is_named_by_bin():
    record = coherent_sine([(3, -90.0)])
    record += 5e-5 * numpy.cos(2 * numpy.pi * 11 * numpy.arange(LENGTH) / LENGTH)
    assert largest_spur_bin(record, SIGNAL) == 11
    figures = records.spectrum_figures(record, SIGNAL, 0.0, 1)
    assert figures["spur_order"] is None
    assert records.spur_name(figures) == "bin 11"


def test_tone_in_another_bin_fails():
    with pytest.raises(records.RecordError):
        records.spectrum_figures(coherent_sine(), SIGNAL + 2, 0.0, 1)


# ---- Ramp record -------------------------------------------------------------

@pytest.mark.parametrize("bow", [0.3e-3, -0.3e-3])
def test_inl_of_known_bow(bow):
    sampled = ramp()
    held = sampled + 0.5e-3 + 0.004 * sampled + bow * (1 - (sampled / 0.5) ** 2)
    figures = records.ramp_figures(sampled, held)
    assert figures["inl_v"] == pytest.approx(2 / 3 * abs(bow), rel=2e-3)


def test_straight_error_has_no_inl():
    sampled = ramp()
    figures = records.ramp_figures(sampled, sampled + 1e-3 - 0.004 * sampled)
    assert figures["inl_v"] < 1e-12
    assert figures["error_max_v"] == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("low, high", [(-3e-3, 2e-3), (2e-3, -3e-3)])
def test_held_error_max_takes_either_sign(low, high):
    sampled = ramp()
    error = numpy.interp(sampled, [-0.5, 0.5], [low, high])
    figures = records.ramp_figures(sampled, sampled + error)
    assert figures["error_max_v"] == pytest.approx(3e-3, rel=1e-9)


def test_held_error_rms_of_constant():
    sampled = ramp()
    figures = records.ramp_figures(sampled, sampled - 1e-3)
    assert figures["error_rms_v"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["error_max_v"] == pytest.approx(1e-3, rel=1e-9)


def test_flat_ramp_fails():
    with pytest.raises(records.RecordError):
        records.ramp_figures(numpy.zeros(10), numpy.zeros(10))


# ---- Sample files ------------------------------------------------------------

def test_bow_case_file():
    sampled, held = records.read_samples(CASES / "records_bow.txt", 5)
    figures = records.ramp_figures(sampled, held)
    assert figures["inl_v"] == pytest.approx(0.5e-3, rel=1e-6)
    assert figures["error_max_v"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["error_rms_v"] == pytest.approx(math.sqrt(0.425) * 1e-3, rel=1e-6)


@pytest.mark.parametrize("name, count, message", [
    ("missing.txt", 5, "no such sample file"),
    ("records_garbled.txt", 5, "cannot read"),
    ("records_gap.txt", 5, "does not follow"),
    ("records_bow.txt", 6, "5 samples, not 6"),
    ("droop.txt", 5, "not track, input and held value"),
])
def test_unusable_sample_file_fails(name, count, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_samples(CASES / name, count)


# ---- Corners and report ------------------------------------------------------

def test_supply_from_corner_name():
    assert records.corner_vdd("typ_1p20V_25C") == 1.2
    assert records.corner_vdd("slow_1p08V_m40C") == 1.08
    assert records.corner_vdd("fast_1p32V_85C") == 1.32
    with pytest.raises(records.RecordError):
        records.corner_vdd("nokit")


def test_report_without_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.report(tmp_path, tmp_path / "records.md", tmp_path / "ramp.png", "make records")


def test_report_records_failed_corners(tmp_path):
    (tmp_path / "commit").write_text("0000000\n")
    (tmp_path / "date").write_text("today\n")
    failed = tmp_path / records.CORNERS[0]
    failed.mkdir()
    (failed / "cpu.txt").write_text("cpu_s 1.0\n")
    (failed / "error.txt").write_text("iverilog of the sine record failed\n")
    doc = tmp_path / "records.md"
    assert records.report(tmp_path, doc, tmp_path / "ramp.png", "make records") == 1
    text = doc.read_text()
    assert "iverilog of the sine record failed" in text
    for corner in records.CORNERS[1:]:
        assert f"| {corner} | {tmp_path / corner / 'cpu.txt'}: no such file" in text
    assert not (tmp_path / "ramp.png").exists()
