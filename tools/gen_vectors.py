#!/usr/bin/env python3
"""Write the clock and code sources of the transient benches as PWL lines."""

import argparse
import math
import sys

PERIOD = 100e-9        # 10 MS/s
EDGE = 0.5e-9          # rise and fall of every bench logic source
DATA_DELAY = 50e-9     # D changes this long after the rising clock edge
BITS = 10


def carry_codes():
    """0, full scale and both sides of every carry, lower and upper half."""
    codes = [0, 1023]
    for bit in range(1, BITS):
        below = (1 << bit) - 1
        codes += [below, below + 1]
        codes += [1023 - below - 1, 1023 - below]
    # carries of bits 6 and 7 inside the other quarters
    for base in (191, 383, 447, 575, 639, 703):
        codes += [base, base + 1]
    seen = []
    for code in codes:
        if code not in seen:
            seen.append(code)
    return seen


def is_carry(old, new):
    """Two codes one apart with more than one bit changing."""
    return abs(new - old) == 1 and bin(old ^ new).count("1") > 1


def both_directions(codes):
    """The codes in order, each carry taken back down after it is taken up."""
    result = []
    for code in codes:
        result.append(code)
        if len(result) >= 2 and is_carry(result[-2], code):
            result.append(result[-2])
    return result


MIDDLE_TRIMS = (32, 8)    # offset and MSB trim codes the benches hold by default
# each trim section starts at its middle code, so the full-scale step into it is a code step alone
OFFSET_TRIM_LEVELS = (32, 0, 1, 2, 4, 8, 16)
MSB_TRIM_LEVELS = (8, 0, 1, 2, 4)


def model_steps():
    """Code, offset trim and MSB trim of every period of the model bench.

    Every carry is taken up and back down. A code that follows a large step is
    held two periods, so that the bit weights can be read settled, and a code
    that follows a carry or a trim step one. The step from 0 to 1023 gives slew
    and settling, and the last periods step the trims one bit at a time at code
    0 (offset) and code 512 (MSB). The step back from 1023 to 0 is a code step
    alone, so the settling is seen both ways."""
    tos, tmsb = MIDDLE_TRIMS
    steps = [(0, tos, tmsb)] * 2
    for bit in range(1, BITS):
        below = (1 << bit) - 1
        steps += [(below, tos, tmsb)] * 2 + [(below + 1, tos, tmsb), (below, tos, tmsb)]
    steps += [(0, tos, tmsb)] * 2 + [(1023, tos, tmsb)] * 2
    steps += [(0, OFFSET_TRIM_LEVELS[0], tmsb)] * 2 + [(0, level, tmsb) for level in OFFSET_TRIM_LEVELS[1:]]
    steps += [(512, tos, MSB_TRIM_LEVELS[0])] * 2 + [(512, tos, level) for level in MSB_TRIM_LEVELS[1:]]
    return steps


def model_trim_start():
    """First period of the trim steps, which begin with the step from 1023 to 0."""
    return len(model_steps()) - len(OFFSET_TRIM_LEVELS) - len(MSB_TRIM_LEVELS) - 2


# The model bench runs its sequence as two decks side by side. The second deck
# starts from the last state of the first, held MODEL_LEAD_IN periods.
MODEL_SPLIT = 30           # first period of the second deck, the carries into bit 8
MODEL_LEAD_IN = 2


def model_part(part):
    """Periods of the first ("head") or second ("tail") deck of the model bench."""
    steps = model_steps()
    if part == "head":
        return steps[:MODEL_SPLIT]
    return [steps[MODEL_SPLIT - 1]] * MODEL_LEAD_IN + steps[MODEL_SPLIT:]


# Coherent full-scale tone of the transistor tone bench, odd cycles in a record of
# a power of two, so every harmonic has a bin of its own. The record is preceded by
# its own last periods, so it starts in the periodic state.
TONE_RECORD = 512
TONE_CYCLES = 51           # 0.996 MHz
TONE_WARM_UP = 8


def tone_codes(record, cycles):
    """Codes of a coherent full-scale sine, rounded half up."""
    return [math.floor(511.5 + 511.5 * math.sin(2 * math.pi * cycles * n / record) + 0.5)
            for n in range(record)]


def tone_sequence():
    codes = tone_codes(TONE_RECORD, TONE_CYCLES)
    return codes[-TONE_WARM_UP:] + codes


SEQUENCES = {
    # every carry both ways; the first two codes are warm-up
    "convert": lambda: [0, 0] + both_directions(carry_codes()),
    # full-scale steps, each level held five periods
    "settle": lambda: [0] * 5 + [1023] * 5 + [0] * 5,
    # full-scale square wave at the Nyquist rate
    "power": lambda: [0, 1023] * 8,
    "model": lambda: [step[0] for step in model_part("head")],
    "model_tail": lambda: [step[0] for step in model_part("tail")],
    "tone": tone_sequence,
}

# static trim pins, changed at the clock edge that takes the code of the same period
TRIM_SEQUENCES = {
    "model": lambda: [step[1:] for step in model_part("head")],
    "model_tail": lambda: [step[1:] for step in model_part("tail")],
}


def seconds(t):
    """A time with 12 significant digits, which keeps a 0.5 ns edge apart up to 1 s."""
    return f"{t:.12g}"


def pwl(points):
    body = " ".join(f"{seconds(t)} {v}" for t, v in points)
    return f"pwl({body})"


def level(bit_high):
    return "{vdd}" if bit_high else "0"


def pin_source(levels, bit, delay):
    """Level of one bit of a pin sequence, changed delay after the start of each period."""
    points = [(0.0, level(levels[0] >> bit & 1))]
    for index in range(1, len(levels)):
        old, new = levels[index - 1] >> bit & 1, levels[index] >> bit & 1
        if old != new:
            start = delay + PERIOD * index
            points.append((start, level(old)))
            points.append((start + EDGE, level(new)))
    return points


def clock_source(cycles):
    points = [(0.0, "0")]
    for cycle in range(cycles):
        rise = PERIOD * (cycle + 1)
        points += [(rise, "0"), (rise + EDGE, "{vdd}"),
                   (rise + PERIOD / 2, "{vdd}"), (rise + PERIOD / 2 + EDGE, "0")]
    return points


def edges(name):
    """(index, edge time, periods held) of every code change of a sequence."""
    codes = SEQUENCES[name]()
    changes = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    result = []
    for number, index in enumerate(changes):
        following = changes[number + 1] if number + 1 < len(changes) else len(codes)
        result.append((index, PERIOD * (index + 1), following - index))
    return result


def deck_lines(name):
    codes = SEQUENCES[name]()
    cycles = len(codes) + 1
    lines = [f"* generated by tools/gen_vectors.py {name}; do not edit",
             f"* codes: {' '.join(str(code) for code in codes)}",
             f".param vector_stop={seconds(PERIOD * (cycles + 1))}",
             "bvector_stop vector_stop_ref 0 v={vector_stop}",
             f"vclk clk_src 0 {pwl(clock_source(cycles))}",
             "rclk clk_src clk 50"]
    for bit in range(BITS):
        lines.append(f"vd{bit} d{bit}_src 0 {pwl(pin_source(codes, bit, DATA_DELAY))}")
        lines.append(f"rd{bit} d{bit}_src d{bit} 50")
    if name in TRIM_SEQUENCES:
        trims = TRIM_SEQUENCES[name]()
        for pin, position, width in (("tos", 0, 6), ("tmsb", 1, 4)):
            levels = [trim[position] for trim in trims]
            for bit in range(width):
                lines.append(f"v{pin}{bit} {pin}{bit}_src 0 {pwl(pin_source(levels, bit, PERIOD))}")
                lines.append(f"r{pin}{bit} {pin}{bit}_src {pin}{bit} 50")
    lines.append("* code k is taken at the rising edge at (k + 1) periods")
    for index, code in enumerate(codes):
        lines.append(f"* edge {index} t={seconds(PERIOD * (index + 1))} code={code}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("--codes", action="store_true", help="print the codes, one a line")
    args = parser.parse_args(argv)
    if args.codes:
        print("\n".join(str(code) for code in SEQUENCES[args.sequence]()))
    else:
        print("\n".join(deck_lines(args.sequence)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
