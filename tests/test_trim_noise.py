# Production trim against a noisy synthetic tester

import os
import random

import pytest

from sram16x16.trim import TrimError, find_codes
from synthetic_tester import SyntheticTester, linear

VDD = 1.2
STEP = 0.0045
RAW_SIGMA = 0.006
LIMIT = 0.004
DIES = 300

# Input-referred read noise of the amplifier in mV rms: the largest .noise estimate of benches/sa_noise.sp
# over ss and ff at 0.9 and 1.32 V (0.17 mV at ff). TRIM_READ_NOISE_MV overrides it.
NOISE = float(os.environ.get("TRIM_READ_NOISE_MV", "0.17")) / 1e3

# the kT/C figure of a 5 fF node, for a smaller amplifier than this one
STRESS_NOISE = 0.9e-3


def noisy_tester(raw, noise, step, generator):
    offsets = {column: linear(raw[column], step) for column in range(16)}
    return SyntheticTester(offsets, noise=noise, generator=generator)


def run_dies(noise, step=STEP, seed=1, dies=DIES):
    """Share of dies stopped, share left with a column above the limit, and reads a die."""
    generator = random.Random(seed)
    stopped = 0
    above = 0
    reads = 0
    for _ in range(dies):
        raw = [generator.gauss(0.0, RAW_SIGMA) for _ in range(16)]
        tester = noisy_tester(raw, noise, step, generator)
        try:
            codes = find_codes(tester, VDD)
        except TrimError:
            stopped += 1
            continue
        finally:
            reads += tester.reads
        worst = max(abs(tester.offsets[column](code)) for column, code in codes.items())
        if worst > LIMIT:
            above += 1
    return stopped / dies, above / dies, reads / dies


@pytest.mark.parametrize("noise, stop_bound, above_bound", [
    (NOISE, 0.01, 0.01),
    (2 * NOISE, 0.01, 0.01),
    (STRESS_NOISE, 0.01, 0.01),
    (2 * STRESS_NOISE, 0.03, 0.03),
])
def test_noisy_dies(noise, stop_bound, above_bound):
    stopped, above, reads = run_dies(noise)
    print(f"read noise {noise * 1e3:.2f} mV rms, step {STEP * 1e3:.1f} mV, raw sigma {RAW_SIGMA * 1e3:.0f} mV, "
          f"{DIES} dies: {stopped:.1%} stopped, {above:.1%} above {LIMIT * 1e3:.0f} mV, "
          f"{reads:.1f} reads a die")
    assert stopped <= stop_bound
    assert above <= above_bound


def test_noiseless_dies_all_within_half_step():
    generator = random.Random(7)
    for _ in range(50):
        raw = [generator.gauss(0.0, RAW_SIGMA) for _ in range(16)]
        tester = noisy_tester(raw, 0.0, STEP, generator)
        codes = find_codes(tester, VDD)
        for column, code in codes.items():
            assert abs(tester.offsets[column](code)) <= STEP / 2 + LIMIT / 8
