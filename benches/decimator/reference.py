"""Reference model of rtl/decimator.sv and the stimulus of its bench.

decimate() follows the RTL's registers clock by clock: three integrators on every clock, a
phase count to 32, three combs and the 16-bit clamp once per count. write_vectors() writes the
bench's stimulus (one clock a line: rst, bs) and the words expected after it (the clock after
which valid is high, and dout as a signed number).
"""
import math
import random
import sys

RATE = 32
BITS = 17
MODULUS = 1 << BITS
WORD_MAX = 32767
WORD_MIN = -32768
SEED = 20261223


def signed(value, bits=BITS):
    value %= 1 << bits
    return value - (1 << bits) if value >= 1 << (bits - 1) else value


def clamp(value):
    return max(WORD_MIN, min(WORD_MAX, value))


def decimate(clocks):
    """Words of the decimator for a sequence of (rst, bs) clocks.

    Returns (clock index, word) for each clock after which valid is high.
    """
    int1 = int2 = int3 = dly1 = dly2 = dly3 = phase = 0
    words = []
    for index, (rst, bs) in enumerate(clocks):
        if rst:
            int1 = int2 = int3 = dly1 = dly2 = dly3 = phase = 0
            continue
        # combs read the registers as they stand before this clock
        comb1 = (int3 - dly1) % MODULUS
        comb2 = (comb1 - dly2) % MODULUS
        comb3 = (comb2 - dly3) % MODULUS
        if phase == RATE - 1:
            dly1, dly2, dly3 = int3, comb1, comb2
            words.append((index, clamp(signed(comb3))))
        int1, int2, int3 = ((int1 + (1 if bs else -1)) % MODULUS, (int2 + int1) % MODULUS,
                            (int3 + int2) % MODULUS)
        phase = (phase + 1) % RATE
    return words


def run(bits):
    return [(0, bit) for bit in bits]


def random_bits(rng, clocks, ones):
    return [1 if rng.random() < ones else 0 for _ in range(clocks)]


def modulated_sine(clocks, amplitude, period):
    """First-order delta-sigma bitstream of a sine: a realistic input with a known mean."""
    state, bits = 0.0, []
    for n in range(clocks):
        target = amplitude * math.sin(2 * math.pi * n / period)
        bit = 1 if state >= 0 else 0
        state += target - (1 if bit else -1)
        bits.append(bit)
    return bits


def stimulus(seed=SEED):
    """Clocks of the bench: named segments, run back to back."""
    rng = random.Random(seed)
    words = 8 * RATE    # a segment holds 8 words: the filter settles in 3
    segments = [
        ("reset", [(1, 0)] * 3),
        ("random 0.5", run(random_bits(rng, 40 * RATE, 0.5))),
        ("all ones: +32768 clamps to 32767", run([1] * words)),
        ("step down to all zeros: -32768", run([0] * words)),
        ("step up to all ones", run([1] * words)),
        ("alternating", run([1, 0] * (words // 2))),
        ("all zeros", run([0] * words)),
        ("alternating from zeros", run([0, 1] * (words // 2))),
        ("random 0.99, near +full scale", run(random_bits(rng, 16 * RATE, 0.99))),
        ("random 0.01, near -full scale", run(random_bits(rng, 16 * RATE, 0.01))),
        ("one -1 among ones: 32766", run([1] * 100 + [0] + [1] * (words - 101))),
        ("one +1 among zeros: -32766", run([0] * 100 + [1] + [0] * (words - 101))),
        ("random 0.9", run(random_bits(rng, 16 * RATE, 0.9))),
        ("random 0.1", run(random_bits(rng, 16 * RATE, 0.1))),
        # reset in mid-count: the phase restarts from the release
        ("reset at phase 17", run(random_bits(rng, 17, 0.5)) + [(1, 1)] * 2),
        ("random after reset", run(random_bits(rng, 20 * RATE + 5, 0.5))),
        ("modulated sine 0.9 FS", run(modulated_sine(64 * RATE, 0.9, 40 * RATE))),
        ("reset of one clock", [(1, 0)]),
        ("all ones after reset", run([1] * words)),
    ]
    clocks = []
    for _, part in segments:
        clocks.extend(part)
    return clocks


def write_vectors(vector_path, expected_path, seed=SEED):
    clocks = stimulus(seed)
    words = decimate(clocks)
    with open(vector_path, "w") as handle:
        for rst, bs in clocks:
            handle.write(f"{rst} {bs}\n")
    with open(expected_path, "w") as handle:
        for index, word in words:
            handle.write(f"{index} {word}\n")
    return len(clocks), len(words)


if __name__ == "__main__":
    print("clocks = %d, words = %d" % write_vectors(sys.argv[1], sys.argv[2]))
