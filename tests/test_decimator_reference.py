import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "decimator"))
import reference as ref  # noqa: E402

# sinc^3 by 32: three boxcars of 32, gain 32768
KERNEL = np.convolve(np.convolve(np.ones(32), np.ones(32)), np.ones(32)).astype(np.int64)
# the word after clock k is the kernel against x[k-3], x[k-4], ...: three register delays
LATENCY = 3


def convolved_words(bits):
    """Words by direct convolution of the +1/-1 input, for the strobes of a run from reset."""
    x = np.where(np.asarray(bits) > 0, 1, -1).astype(np.int64)
    full = np.convolve(x, KERNEL)
    return [(k, int(np.clip(full[k - LATENCY], -32768, 32767)))
            for k in range(31, len(bits), 32)]


def test_kernel_gain():
    assert KERNEL.sum() == 32768


@pytest.mark.parametrize("ones", [0.5, 0.9, 0.02])
def test_registers_match_convolution(ones):
    import random
    bits = ref.random_bits(random.Random(3), 32 * 30, ones)
    assert ref.decimate(ref.run(bits)) == convolved_words(bits)


def test_full_scale_both_ways():
    up = [word for _, word in ref.decimate(ref.run([1] * 32 * 6))]
    down = [word for _, word in ref.decimate(ref.run([0] * 32 * 6))]
    assert up[3:] == [32767] * 3
    assert down[3:] == [-32768] * 3
    # the steps from reset rise through the kernel's partial sums
    assert up[:3] == [int(KERNEL[:29].sum()), int(KERNEL[:61].sum()), int(KERNEL[:93].sum())]
    assert down[:3] == [-word for word in up[:3]]


def test_alternating_is_zero():
    words = [word for _, word in ref.decimate(ref.run([1, 0] * 32 * 3))]
    assert words[3:] == [0] * 3


@pytest.mark.parametrize("where", [200, 213, 231])
def test_one_flipped_bit_costs_2048_in_all(where):
    # each of the kernel's 32 phases sums to 32768 / 32 = 1024, so one -1 among +1s lowers the
    # words it touches by 2 * 1024 in all, wherever it falls
    bits = [1] * where + [0] + [1] * (400 - where)
    words = [word for _, word in ref.decimate(ref.run(bits))][3:]
    lowered = [32768 - word for word in words if word != 32767]
    assert sum(lowered) == 2048 and len(lowered) == 3


def test_strobe_every_32_clocks_after_reset():
    clocks = ref.run([1] * 40) + [(1, 0)] * 2 + ref.run([0] * 70)
    assert [k for k, _ in ref.decimate(clocks)] == [31, 42 + 31, 42 + 63]
    # reset empties the filter: the word after it is the zeros' partial sum
    assert ref.decimate(clocks)[1][1] == -int(KERNEL[:29].sum())


def test_clamp_and_wrap():
    assert ref.clamp(32768) == 32767
    assert ref.clamp(-32768) == -32768
    assert ref.clamp(-32769) == -32768
    assert ref.signed(1 << 16) == -65536
    assert ref.signed((1 << 17) - 1) == -1


def test_stimulus_reaches_the_word_limits():
    words = [word for _, word in ref.decimate(ref.stimulus())]
    for value in (32767, -32768, 32766, -32766, 0):
        assert value in words
    assert len(words) > 200


def test_vectors_written_as_read(tmp_path):
    clocks, words = ref.write_vectors(tmp_path / "v.txt", tmp_path / "e.txt")
    vector_lines = (tmp_path / "v.txt").read_text().splitlines()
    expected_lines = (tmp_path / "e.txt").read_text().splitlines()
    assert len(vector_lines) == clocks and len(expected_lines) == words
    assert vector_lines[0] == "1 0"
    assert expected_lines == [f"{k} {w}" for k, w in ref.decimate(ref.stimulus())]
