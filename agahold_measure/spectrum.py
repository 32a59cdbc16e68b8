# ------------------------------------------------------------------------------
# spectrum.py: SFDR and harmonics of coherent records
# ------------------------------------------------------------------------------

import math
import numbers

import numpy

from agahold_measure.errors import MeasureError

MINIMUM_LENGTH = 8


# ---- spectrum --------------------------------------------------------------

def _whole_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} {value!r} must be a whole number")
    return int(value)


def _spectrum(samples):
    record = numpy.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise MeasureError("record must be one-dimensional")
    if record.size < MINIMUM_LENGTH:
        raise MeasureError(f"record of {record.size} points is shorter than {MINIMUM_LENGTH}")
    if not numpy.all(numpy.isfinite(record)):
        raise MeasureError("record holds a non-finite sample")

    # single-sided amplitude, no window
    amplitude = 2.0 * numpy.abs(numpy.fft.rfft(record - record.mean())) / record.size
    amplitude[0] = 0.0

    # The Nyquist bin of an even record has no mirror image and is not doubled.
    if record.size % 2 == 0:
        amplitude[-1] /= 2.0
    return record.size, amplitude


def _signal_index(length, amplitude, signal_bin):
    if signal_bin is None:
        index = int(numpy.argmax(amplitude[1:])) + 1
    else:
        index = _whole_number(signal_bin, "signal bin")
        if index == 0:
            raise MeasureError("signal bin is zero (DC)")
        if not 1 <= index <= length // 2:
            raise MeasureError(f"signal bin {index} lies outside 1 to {length // 2}")
    if amplitude[index] == 0.0:
        raise MeasureError("record holds no signal")
    return index


def folded_bin(length, signal_bin, order):
    position = (order * signal_bin) % length
    return min(position, length - position)


def dominant_bin(samples):
    length, amplitude = _spectrum(samples)
    return _signal_index(length, amplitude, None)


# ---- figures ---------------------------------------------------------------

def sfdr_db(samples, signal_bin=None):
    length, amplitude = _spectrum(samples)
    index = _signal_index(length, amplitude, signal_bin)

    spurs = numpy.delete(amplitude[1:], index - 1)
    spur = float(spurs.max())
    if spur == 0.0:
        raise MeasureError("record holds no spur to compare with")
    return 20.0 * math.log10(amplitude[index] / spur)


def harmonic_dbc(samples, signal_bin, order):
    length, amplitude = _spectrum(samples)
    index = _signal_index(length, amplitude, signal_bin)
    order = _whole_number(order, "harmonic order")
    if order < 2:
        raise MeasureError(f"harmonic order {order} must be at least 2")

    harmonic = folded_bin(length, index, order)
    if harmonic == 0:
        raise MeasureError(f"harmonic {order} of bin {index} folds onto DC")
    if harmonic == index:
        raise MeasureError(f"harmonic {order} of bin {index} folds onto the signal")
    if amplitude[harmonic] == 0.0:
        raise MeasureError(f"harmonic {order} bin {harmonic} is empty")
    return 20.0 * math.log10(amplitude[harmonic] / amplitude[index])


def largest_spur_bin(samples, signal_bin=None):
    length, amplitude = _spectrum(samples)
    index = _signal_index(length, amplitude, signal_bin)

    spurs = amplitude.copy()
    spurs[index] = 0.0
    spur = int(numpy.argmax(spurs))
    if spurs[spur] == 0.0:
        raise MeasureError("record holds no spur to compare with")
    return spur


def sndr_db(samples, signal_bin=None):
    length, amplitude = _spectrum(samples)
    index = _signal_index(length, amplitude, signal_bin)

    # Noise and distortion are the AC power less the signal's (Parseval), so
    # the Nyquist bin needs no special weight.
    record = numpy.asarray(samples, dtype=float)
    total = float(numpy.mean((record - record.mean()) ** 2))
    nyquist = length % 2 == 0 and index == length // 2
    signal = amplitude[index] ** 2 * (1.0 if nyquist else 0.5)
    rest = total - signal
    if rest <= 0.0:
        raise MeasureError("record holds no noise or distortion")
    return 10.0 * math.log10(signal / rest)
