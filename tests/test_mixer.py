# Mixer noise source tests
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import mixer  # noqa: E402

NOISE = dict(density=268e-9, f0=20e6, seed=3)
TONE = re.compile(r"^Iraw([pn])\d+ 0 raw[pn] sin\(0 (\S+) (\S+) 0 0 (\S+)\)$", re.M)


def tones(text):
    found = TONE.findall(text)
    side = np.array([entry[0] for entry in found])
    amplitude, frequency, phase = (np.array([float(entry[k]) for entry in found]) for k in (1, 2, 3))
    return side, amplitude, frequency, phase


def test_differential_density_across_band():
    side, amplitude, frequency, _ = tones(mixer.noise_sources(NOISE))
    f0, bandwidth = NOISE["f0"], NOISE["f0"] / 20

    # sum the tone power in f0 +/- 5 f0/Q, both sides
    band = np.abs(frequency - f0) <= 5 * bandwidth
    power = np.sum(amplitude[band] ** 2 / 2)
    density = np.sqrt(power / (band.sum() / 2 * mixer.NOISE_SPACING))
    assert density == pytest.approx(NOISE["density"], rel=1e-4)
    assert np.sum(side == "p") == np.sum(side == "n")


def test_period_outlasts_longest_run():
    _, _, frequency, _ = tones(mixer.noise_sources(NOISE))
    spacing = np.min(np.diff(np.unique(frequency)))
    assert 1 / spacing > 56e-6


def test_seed_repeats_and_sides_differ():
    first = mixer.noise_sources(NOISE)
    assert first == mixer.noise_sources(dict(NOISE))
    assert first != mixer.noise_sources(dict(NOISE, seed=4))
    side, _, _, phase = tones(first)
    assert not np.allclose(phase[side == "p"], phase[side == "n"])


def test_noise_gate():
    assert "(time < 2e-06 ? 1 : 0)" in mixer.noise_sources(NOISE, until=2e-6)
    assert "trrandom" not in mixer.noise_sources(NOISE)


def test_held_samples_match_density_at_f0():
    text = mixer.held_noise_sources(NOISE)
    sigmas = [float(value) for value in re.findall(r"trrandom\(2 \S+ 0 (\S+) 0\)", text)]
    assert len(sigmas) == 2
    step = mixer.HELD_STEP
    one_side = sigmas[0] ** 2 * 2 * step * np.sinc(NOISE["f0"] * step) ** 2
    assert np.sqrt(2 * one_side) == pytest.approx(NOISE["density"], rel=1e-3)


def test_noise_gate_opens_and_closes():
    assert mixer.noise_gate() == "1"
    assert mixer.noise_gate(until=2e-6) == "(time < 2e-06 ? 1 : 0)"
    assert mixer.noise_gate(since=2e-7) == "(time >= 2e-07 ? 1 : 0)"
    assert mixer.noise_gate(2e-7, 5e-6) == "(time >= 2e-07 && time < 5e-06 ? 1 : 0)"
    assert "(time >= 2e-07 && time < 5e-06 ? 1 : 0)" in mixer.step_sources(
        2e-7, 1e-3, NOISE, noise_until=5e-6, noise_since=2e-7)
    with pytest.raises(ValueError):
        mixer.noise_gate(5e-6, 2e-7)
