import math
import re
from pathlib import Path

import numpy as np
import pytest

from iglint.waveform import Cycles, crossings, peak_to_peak

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TOP_FREQUENCY = 1.6e9  # above the high band's top code at ff_cold
SWING_ERROR = 0.005
FREQUENCY_ERROR = 1e-4


def maximum_step(deck):
    """The tmax of the deck's tran line, in seconds."""
    units = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.search(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+([\d.]+)([pnu])\s*$", (BENCHES / deck).read_text(), re.MULTILINE)
    assert match, f"{deck} has no tran line with a maximum step"
    return float(match.group(1)) * units[match.group(2)]


@pytest.mark.parametrize("deck", ["wake.sp", "tuning.sp"])
def test_deck_step_resolves_the_top_frequency(deck):
    # a sine sampled no finer than the deck's maximum step, at random points as step control gives
    step = maximum_step(deck)
    rng = np.random.default_rng(3)
    time = np.cumsum(step * rng.uniform(0.5, 1.0, int(20e-9 / step)))
    output = 0.3 * np.sin(2 * math.pi * TOP_FREQUENCY * time + 0.4)
    edges = crossings(time, output, 0.0)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    swing = peak_to_peak(time, output, Cycles(edges[:-1], edges[1:]))
    assert frequency == pytest.approx(TOP_FREQUENCY, rel=FREQUENCY_ERROR)
    assert swing.mean() == pytest.approx(0.6, rel=SWING_ERROR)


def test_a_coarse_step_is_caught():
    step = 60e-12
    time = np.arange(0, 20e-9, step)
    output = 0.3 * np.sin(2 * math.pi * TOP_FREQUENCY * time + 0.4)
    edges = crossings(time, output, 0.0)
    swing = peak_to_peak(time, output, Cycles(edges[:-1], edges[1:]))
    assert abs(swing.mean() / 0.6 - 1) > SWING_ERROR
