#!/usr/bin/env python3
"""Spectra of the transistor tone and of the model on the same codes, side by side."""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_vectors  # noqa: E402
import run_model  # noqa: E402
import spectrum  # noqa: E402

AGREEMENT_DB = 2.0
SPURS = 5


class CompareError(Exception):
    pass


def levels_dbc(volts):
    """Every bin's power against the carrier's, dB, with the carrier bin."""
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(volts, dtype=float))) ** 2
    carrier, _ = spectrum.spurs(volts, count=1)
    return 10 * numpy.log10(numpy.maximum(power, 1e-300) / power[carrier]), carrier


def compare(transistor, model):
    """Both spectra's SFDR, largest spurs and the level of the other at each, with
    the misses of the two largest spurs beyond AGREEMENT_DB."""
    if len(transistor) != len(model):
        raise CompareError(f"records of {len(transistor)} and {len(model)} periods")
    result = {}
    for name, volts in (("transistors", transistor), ("model", model)):
        value, _, _ = spectrum.sfdr(volts, 10e6)
        carrier, largest = spectrum.spurs(volts, count=SPURS)
        result[name] = {"sfdr": value, "carrier": carrier, "spurs": largest}
    if result["transistors"]["carrier"] != result["model"]["carrier"]:
        raise CompareError("the two records have their carriers in different bins")
    own = {"transistors": levels_dbc(transistor)[0], "model": levels_dbc(model)[0]}
    misses = []
    owner = {"transistors": "the transistors'", "model": "the model's"}
    for name, other in (("transistors", "model"), ("model", "transistors")):
        index, level = result[name]["spurs"][0]
        gap = own[other][index] - level
        result[name]["largest_in_other"] = (index, level, own[other][index])
        if abs(gap) > AGREEMENT_DB:
            misses.append(f"{owner[name]} largest spur, bin {index} at {level:.1f} dBc, reads "
                          f"{own[other][index]:.1f} dBc in the {other}")
    result["misses"] = misses
    return result


def table(corner, result):
    lines = [f"{corner}: SFDR {result['transistors']['sfdr']:.1f} dBc on transistors, "
             f"{result['model']['sfdr']:.1f} dBc in the model (carrier bin {result['model']['carrier']})",
             "  rank  transistors bin dBc   model bin dBc"]
    for rank, (left, right) in enumerate(zip(result["transistors"]["spurs"], result["model"]["spurs"]), 1):
        lines.append(f"  {rank:4d}  {left[0]:15d} {left[1]:6.1f}   {right[0]:9d} {right[1]:6.1f}")
    for name in ("transistors", "model"):
        index, level, other = result[name]["largest_in_other"]
        lines.append(f"  largest spur of the {name}: bin {index}, {level:.1f} dBc, the other reads {other:.1f} dBc")
    lines += [f"  miss: {text}" for text in result["misses"]] or ["  the largest spurs agree within 2 dB"]
    return "\n".join(lines)


def plot(records, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(len(records), 1, figsize=(6.4, 2.3 * len(records)), sharex=True)
    axes = numpy.atleast_1d(axes)
    for axis, (corner, transistor, model) in zip(axes, records):
        for volts, label, style in ((transistor, "transistors", "-"), (model, "model", "--")):
            levels, _ = levels_dbc(volts)
            freqs = numpy.arange(len(levels)) * 10e6 / len(volts) * 1e-6
            axis.plot(freqs[1:], levels[1:], style, linewidth=0.8, label=label)
        axis.set_ylim(-110, 5)
        axis.set_ylabel("dBc")
        axis.set_title(corner, fontsize=9)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("MHz")
    if title:
        figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "TONE_RUN", "MODEL_PARAMS"),
                        help="corner, run folder of the transistor tone and model parameters of that corner")
    parser.add_argument("--out", required=True, help="folder for the model runs")
    parser.add_argument("--plot", help="PNG of both spectra at every corner")
    parser.add_argument("--title", help="title of the plot, naming its runs")
    args = parser.parse_args(argv)
    records, misses = [], []
    try:
        for corner, tone_run, params in args.corner:
            transistor, codes = spectrum.transistor_record(tone_run)
            model, _ = run_model.tone_record(params, os.path.join(args.out, corner), *gen_vectors.MIDDLE_TRIMS, codes=codes)
            result = compare(transistor, model)
            print(table(corner, result))
            misses += [f"{corner}: {text}" for text in result["misses"]]
            records.append((corner, transistor, model))
        if args.plot:
            plot(records, args.plot, args.title)
    except (spectrum.SpectrumError, run_model.ModelError, CompareError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if misses:
        print(f"error: {len(misses)} largest spurs differ by more than {AGREEMENT_DB:g} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
