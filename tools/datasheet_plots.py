#!/usr/bin/env python3
"""Datasheet curves from the run folders of one signoff run."""

import argparse
import glob
import math
import os
import sys

import matplotlib
import numpy
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dacmeas  # noqa: E402
import gen_vectors  # noqa: E402
import spectrum  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90


def run_name(folder):
    """Corner and sample of a run folder, as signoff names it (tt, ss_hot_sample_3)."""
    return os.path.basename(os.path.normpath(folder))


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# LINEARITY

def linearity_runs(runs):
    folders = sorted(glob.glob(os.path.join(runs, "linearity", "*")))
    result = {}
    for folder in folders:
        try:
            volts = dacmeas.linearity_transfer(folder)["volts"]
        except dacmeas.MeasureError:
            continue
        result[run_name(folder)] = volts
    if "tt" not in result and "tt_sample_1" not in result:
        raise dacmeas.MeasureError(f"{runs}: no linearity run at tt")
    return result


def largest_dnl_run(transfers):
    """Name of the run whose transfer has the largest |DNL|."""
    if not transfers:
        raise dacmeas.MeasureError("no linearity runs")
    return max(transfers, key=lambda name: max(abs(value) for value in dacmeas.dnl(transfers[name])))


def plot_linearity(runs, out, source):
    transfers = linearity_runs(runs)
    worst = largest_dnl_run(transfers)
    typical = "tt" if "tt" in transfers else "tt_sample_1"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for name, color in ((typical, "tab:blue"), (worst, "tab:red")):
        volts = transfers[name]
        top.plot(range(1, len(volts)), dacmeas.dnl(volts), color=color, lw=0.7, label=name)
        bottom.plot(range(len(volts)), dacmeas.inl(volts), color=color, lw=0.7, label=name)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=8, loc="upper left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "linearity.png"),
         f"linearity bench after trim, {typical} and largest DNL ({worst}); {source}")
    return worst


# SETTLING, LOOP GAIN, NOISE

def plot_settle(runs, out, source):
    """The falling full-scale step (code 0 to 1023) and its error against the 0.05 % band."""
    _, t_edge, held = gen_vectors.edges("settle")[0]
    t_final = t_edge + held * gen_vectors.PERIOD - 5e-9
    figure, (step, error) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for name, color in (("tt", "tab:blue"), ("ss_hot", "tab:red")):
        rows = dacmeas.read_wrdata(os.path.join(runs, "settle", name, "settle_wave.txt"))
        times = [row[0] for row in rows]
        volts = [row[1] for row in rows]
        final = dacmeas.sample(times, volts, t_final)
        shown = [(t, v) for t, v in zip(times, volts) if -10e-9 <= t - t_edge <= 200e-9]
        step.plot([(t - t_edge) * 1e9 for t, _ in shown], [v for _, v in shown], color=color, lw=0.8, label=name)
        error.plot([(t - t_edge) * 1e9 for t, _ in shown], [(v - final) * 1e3 for _, v in shown], color=color, lw=0.8)
    for level in (-0.5, 0.5):
        error.axhline(level, color="0.5", lw=0.6, ls="--")
    error.axvline(80, color="0.5", lw=0.6, ls=":")
    error.set_ylim(-2, 2)
    step.set_ylabel("OUT - VCM (V)")
    error.set_ylabel("error (mV)")
    error.set_xlabel("time after the clock edge (ns)")
    step.legend(fontsize=8)
    for axis in (step, error):
        axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "settle.png"), f"settle bench, falling full-scale step 0 to 1023; {source}")


def plot_loop(runs, out, source):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for code, color in ((0, "tab:blue"), (512, "tab:green"), (1023, "tab:red")):
        freqs, loop = dacmeas.read_complex(os.path.join(runs, "loop", "tt", f"loop_code{code}.txt"))
        gain.semilogx(freqs, [20 * math.log10(abs(value)) for value in loop], color=color, lw=0.8,
                      label=f"code {code}")
        phase.semilogx(freqs, [math.degrees(math.atan2(value.imag, value.real)) for value in loop],
                       color=color, lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, os.path.join(out, "loop_gain.png"), f"loop bench at tt, loop broken by Tian's method; {source}")


def plot_noise(runs, out, source):
    rows = dacmeas.read_wrdata(os.path.join(runs, "noise", "tt", "noise_spectrum.txt"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows], lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    save(figure, os.path.join(out, "noise.png"),
         f"noise bench at tt, .noise at a held code (an estimate, no periodic noise analysis); {source}")


def plot_spectrum(runs, out):
    path = os.path.join(runs, "model", "tt", "model_tone.txt")
    times, volts = spectrum.read_tone(path)
    rate = spectrum.sample_rate(times)
    mean = sum(volts) / len(volts)
    count = len(volts)
    bins = count // 2
    power = numpy.abs(numpy.fft.rfft(numpy.array(volts) - mean)[:bins]) ** 2
    freqs = numpy.arange(bins) * rate / count
    reference = power.max()
    level = 10 * numpy.log10(power / reference + 1e-30)
    band = freqs <= spectrum.BAND_HZ
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(freqs[band][1:] * 1e-6, level[band][1:], lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    value, _, spur = spectrum.tone_sfdr(path)
    axis.set_title(f"SFDR {value:.1f} dBc, largest spur at {spur * 1e-6:.3f} MHz", fontsize=9)
    save(figure, os.path.join(out, "model_spectrum.png"),
         "model bench at tt, full-scale tone near 1 MHz at 10 MS/s, parameters from this corner; model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/dac/spec", help="run folders of one signoff run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--source", default="extracted core")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        worst = plot_linearity(args.runs, args.out, args.source)
        plot_settle(args.runs, args.out, args.source)
        plot_loop(args.runs, args.out, args.source)
        plot_noise(args.runs, args.out, args.source)
        plot_spectrum(args.runs, args.out)
    except (dacmeas.MeasureError, spectrum.SpectrumError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"largest DNL in run {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
