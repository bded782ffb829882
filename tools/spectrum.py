#!/usr/bin/env python3
"""SFDR of a coherent tone record: the carrier against the largest spur in band.

With --transistor-tone it reads the waveform of the transistor tone bench in
$SIGNOFF_DIR, averages it over every clock period and prints its spectrum."""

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

def read_record(path):
    """Times, volts and codes of a record of `time volts` or `time volts code` lines;
    the codes are None for two columns."""
    count = None
    if os.path.isfile(path):
        with open(path) as handle:
            count = next((len(line.split()) for line in handle if line.strip()), None)
    try:
        rows = dacmeas.read_columns(path, count if count in (2, 3) else 2)
    except dacmeas.MeasureError as error:
        raise SpectrumError(str(error))
    codes = None
    if count == 3:
        codes = [round(row[2]) for row in rows]
        if any(abs(row[2] - code) > 1e-9 for row, code in zip(rows, codes)):
            raise SpectrumError(f"{path}: third column is not a code")
    return [row[0] for row in rows], [row[1] for row in rows], codes


def read_tone(path):
    times, volts, _ = read_record(path)
    return times, volts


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


def spurs(volts, count=5, band=BAND_HZ, rate=10e6):
    """Carrier bin and the count largest other bins in band as (bin, dBc), largest first."""
    if len(volts) < MIN_SAMPLES:
        raise SpectrumError(f"{len(volts)} samples, need at least {MIN_SAMPLES}")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(volts, dtype=float))) ** 2
    last = min(int(math.floor(band / (rate / len(volts)) * (1 + 1e-9))), len(power) - 1)
    bins = numpy.arange(1, last + 1)
    carrier = int(bins[numpy.argmax(power[bins])])
    if power[carrier] <= 0:
        raise SpectrumError("no carrier in band")
    others = [int(b) for b in bins if b != carrier]
    others.sort(key=lambda b: -power[b])
    return carrier, [(b, 10 * math.log10(max(power[b], 1e-300) / power[carrier])) for b in others[:count]]


# PERIOD MEANS
# A zero-order hold or a filter sees the area of the output in every period,
# glitches and settling included, so the record is the mean over each period
# rather than a sample of it.

def period_means(times, volts, start, period, count):
    """Exact mean of the piecewise-linear waveform over count periods from start."""
    t = numpy.asarray(times, dtype=float)
    v = numpy.asarray(volts, dtype=float)
    if len(t) < 2 or numpy.any(numpy.diff(t) < 0):
        raise SpectrumError("times must rise")
    if period <= 0 or count < 1:
        raise SpectrumError("period and count must be positive")
    stop = start + period * count
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise SpectrumError(f"periods from {start:.6g} s to {stop:.6g} s outside the waveform")
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (v[1:] + v[:-1]) * numpy.diff(t))))
    bounds = start + period * numpy.arange(count + 1)
    bounds[-1] = min(bounds[-1], t[-1])
    index = numpy.clip(numpy.searchsorted(t, bounds, side="right") - 1, 0, len(t) - 2)
    width = t[index + 1] - t[index]
    slope = numpy.where(width > 0, (v[index + 1] - v[index]) / numpy.where(width > 0, width, 1.0), 0.0)
    into = bounds - t[index]
    area = cumulative[index] + v[index] * into + 0.5 * slope * into ** 2
    return list(numpy.diff(area) / period)


# TRANSISTOR TONE

TONE_WAVE = "tone_wave.txt"
TONE_MEANS = "tone_means.txt"


def transistor_record(folder):
    """Period means of the transistor tone with their codes, written to tone_means.txt."""
    import gen_vectors
    sequence = gen_vectors.SEQUENCES["tone"]()
    codes = sequence[gen_vectors.TONE_WARM_UP:]
    try:
        rows = dacmeas.read_wrdata(os.path.join(folder, TONE_WAVE))
    except dacmeas.MeasureError as error:
        raise SpectrumError(str(error))
    # code k of the sequence is taken at the clock edge at (k + 1) periods
    start = gen_vectors.PERIOD * (gen_vectors.TONE_WARM_UP + 1)
    means = period_means([row[0] for row in rows], [row[1] for row in rows], start,
                         gen_vectors.PERIOD, len(codes))
    with open(os.path.join(folder, TONE_MEANS), "w") as handle:
        for n, (mean, code) in enumerate(zip(means, codes)):
            handle.write(f"{start + n * gen_vectors.PERIOD:.12e} {mean:.12e} {code}\n")
    return means, codes


def print_spectrum(volts, prefix=""):
    value, _, _ = sfdr(volts, 10e6)
    carrier, largest = spurs(volts)
    dacmeas.figure(f"{prefix}sfdr_dbc", value)
    dacmeas.figure(f"{prefix}carrier_bin", carrier)
    for rank, (index, dbc) in enumerate(largest[:3], 1):
        dacmeas.figure(f"{prefix}spur{rank}_bin", index)
        dacmeas.figure(f"{prefix}spur{rank}_dbc", dbc)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tone", nargs="?", help="record of `time volts` lines, a whole number of carrier cycles")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="upper band edge, Hz (default 5 MHz)")
    parser.add_argument("--transistor-tone", action="store_true",
                        help="period means of the transistor tone bench's waveform in --dir")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.transistor_tone:
        if not args.dir:
            print("error: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
            return 2
        try:
            means, _ = transistor_record(args.dir)
            print_spectrum(means)
        except SpectrumError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.tone:
        parser.error("a tone record or --transistor-tone is needed")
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
