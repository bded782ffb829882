import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import gen_vectors  # noqa: E402


def pwl_times(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(text) for text in body[0::2]]


def sources(name):
    return {line.split()[0]: pwl_times(line) for line in gen_vectors.deck_lines(name) if "pwl(" in line}


def test_tone_record_is_longer_than_ten_microseconds():
    stop = len(gen_vectors.SEQUENCES["tone"]()) * gen_vectors.PERIOD
    assert stop > 50e-6


@pytest.mark.parametrize("name", ["tone", "convert"])
def test_every_edge_keeps_its_width(name):
    late = 0
    for source, times in sources(name).items():
        assert all(b > a for a, b in zip(times, times[1:])), source
        for a, b in zip(times, times[1:]):
            if b - a < 1e-9:
                assert b - a == pytest.approx(gen_vectors.EDGE, abs=1e-15), (source, a)
                late += a > 10e-6
    if name == "tone":
        assert late > 1000


def test_four_digits_would_collapse_late_edges():
    # the old %.4e format, which resolves only 1 ns beyond 10 us
    assert float(f"{10.5e-6:.4e}") == float(f"{10.5e-6 + gen_vectors.EDGE:.4e}")
    assert float(gen_vectors.seconds(10.5e-6 + gen_vectors.EDGE)) - float(gen_vectors.seconds(10.5e-6)) \
        == pytest.approx(gen_vectors.EDGE, abs=1e-15)


def test_edge_comments_follow_the_codes():
    codes = gen_vectors.SEQUENCES["tone"]()
    comments = [line for line in gen_vectors.deck_lines("tone") if line.startswith("* edge")]
    assert len(comments) == len(codes)
    index, time, code = re.match(r"\* edge (\d+) t=(\S+) code=(\d+)", comments[300]).groups()
    assert int(index) == 300 and float(time) == pytest.approx(301 * gen_vectors.PERIOD, rel=1e-12)
    assert int(code) == codes[300]


def test_tone_codes_are_a_coherent_full_scale_sine():
    codes = gen_vectors.tone_codes(gen_vectors.TONE_RECORD, gen_vectors.TONE_CYCLES)
    assert min(codes) == 0 and max(codes) == 1023
    assert codes[0] == 512
    sequence = gen_vectors.SEQUENCES["tone"]()
    assert sequence[gen_vectors.TONE_WARM_UP:] == codes
    assert sequence[:gen_vectors.TONE_WARM_UP] == codes[-gen_vectors.TONE_WARM_UP:]
