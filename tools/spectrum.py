#!/usr/bin/env python3
"""SFDR of a coherent tone record: the carrier against the largest spur in band."""

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dacmeas  # noqa: E402

BAND_HZ = 5e6            # Nyquist band at 10 MS/s
MIN_SAMPLES = 64


class SpectrumError(Exception):
    pass


# FILE READING

def read_tone(path):
    """Times and volts of a record written as one `time volts` pair a line."""
    try:
        rows = dacmeas.read_columns(path, 2)
    except dacmeas.MeasureError as error:
        raise SpectrumError(str(error))
    return [row[0] for row in rows], [row[1] for row in rows]


def sample_rate(times):
    """Rate of a uniformly sampled record. A gap or a jitter of more than 0.1 % of
    the sample period fails, because the FFT assumes a uniform grid."""
    if len(times) < MIN_SAMPLES:
        raise SpectrumError(f"{len(times)} samples, need at least {MIN_SAMPLES}")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise SpectrumError("times do not rise")
    for index, time in enumerate(times):
        if abs(time - times[0] - index * step) > 1e-3 * step:
            raise SpectrumError(f"sample {index} at {time:.6g} s is off the uniform grid")
    return 1.0 / step


# SPECTRUM

def sfdr(volts, rate, band=BAND_HZ):
    """SFDR in dBc with the carrier and spur frequencies.

    The record must hold a whole number of carrier cycles. It is taken without a
    window, so the carrier and each harmonic fall into one bin each. The carrier
    is the largest bin in band, and the spur the largest of the others. DC is
    left out.
    """
    if len(volts) < MIN_SAMPLES:
        raise SpectrumError(f"{len(volts)} samples, need at least {MIN_SAMPLES}")
    if rate <= 0 or band <= 0:
        raise SpectrumError("sample rate and band must be positive")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(volts, dtype=float))) ** 2
    resolution = rate / len(volts)
    last = min(int(math.floor(band / resolution * (1 + 1e-9))), len(power) - 1)
    if last < 2:
        raise SpectrumError(f"band of {band:.6g} Hz holds fewer than two bins")
    in_band = power[1:last + 1]
    carrier = int(numpy.argmax(in_band))
    if in_band[carrier] <= 0:
        raise SpectrumError("no carrier in band")
    others = in_band.copy()
    others[carrier] = -1.0
    spur = int(numpy.argmax(others))
    if others[spur] <= 0:
        raise SpectrumError("no spur in band to measure against")
    return (10 * math.log10(in_band[carrier] / others[spur]),
            (carrier + 1) * resolution, (spur + 1) * resolution)


def tone_sfdr(path, band=BAND_HZ):
    times, volts = read_tone(path)
    return sfdr(volts, sample_rate(times), band)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tone", help="record of `time volts` lines, a whole number of carrier cycles")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="upper band edge, Hz (default 5 MHz)")
    args = parser.parse_args(argv)
    try:
        value, carrier, spur = tone_sfdr(args.tone, args.band)
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dacmeas.figure("sfdr_dbc", value)
    dacmeas.figure("carrier_mhz", carrier * 1e-6)
    dacmeas.figure("spur_mhz", spur * 1e-6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
