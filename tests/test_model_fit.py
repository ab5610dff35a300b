# Channel model fit
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

F_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
Q_CODES = [0, 24, 48, 72, 96, 127]


def known_f0(f_code, q_code):
    return 12e6 * (1 + 0.012 * f_code - 1.5e-5 * f_code ** 2) * (1 + 2e-5 * q_code)


def known_damping(f_code, q_code):
    return 0.12 - 0.0021 * q_code + 1e-4 * f_code


def response(freq, f0, damping, gain):
    # the resonator behind a pole at 300 MHz, as a following stage adds
    s = 2j * np.pi * freq
    omega = 2 * np.pi * f0
    return gain * omega * s / (s ** 2 + omega * damping * s + omega ** 2) / (1 + s / (2 * np.pi * 300e6))


def known_rows():
    freq = np.linspace(5e6, 60e6, 276)
    rows = []
    for f_code in F_CODES:
        for q_code in Q_CODES:
            f0, damping = known_f0(f_code, q_code), known_damping(f_code, q_code)
            rows.append((f_code, q_code, *fit.resonator(freq, response(freq, f0, damping, 0.9))))
    return rows


def test_resonator_recovered():
    freq = np.linspace(5e6, 60e6, 276)
    for damping in (0.2, 0.05, 0.004, 0.0003, -0.0005, -0.03):
        f0, found, gain = fit.resonator(freq, response(freq, 19.3e6, damping, 0.9))
        assert abs(f0 / 19.3e6 - 1) < 2e-3
        assert abs(found - damping) < 2e-3
        assert abs(gain / 0.9 - 1) < 0.02


def test_grid_fit_recovers_known_channel():
    parameters, misses = fit.fit_grid(known_rows())
    assert misses["f0_miss"] < 3e-3
    for f_code, q_code in [(5, 40), (60, 70), (120, 100), (64, 127)]:
        f0, damping, _ = fit.evaluate(parameters, f_code, q_code)
        assert abs(f0 / known_f0(f_code, q_code) - 1) < 3e-3
        assert abs(damping - known_damping(f_code, q_code)) < 3e-3
        assert fit.evaluate(parameters, f_code, q_code)[2] == pytest.approx(0.9, rel=0.02)


def test_swapped_axes_caught():
    swapped = [(q_code, f_code, f0, damping, gain) for f_code, q_code, f0, damping, gain in known_rows()]
    with pytest.raises(fit.FitError, match="exchanged"):
        fit.fit_grid(swapped)


def test_grid_record_round_trip(tmp_path):
    rows = known_rows()
    fit.write_grid(tmp_path / "grid.csv", rows)
    back = fit.read_grid(tmp_path / "grid.csv")
    assert len(back) == len(rows)
    assert abs(back[7][2] / rows[7][2] - 1) < 1e-5


def test_missing_grid_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_grid(tmp_path / "grid.csv")


def test_garbled_grid_fails(tmp_path):
    fit.write_grid(tmp_path / "grid.csv", known_rows())
    lines = (tmp_path / "grid.csv").read_text().splitlines()
    lines[5] = "16,48,nan?,x,1"
    (tmp_path / "grid.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_grid(tmp_path / "grid.csv")


def test_grid_with_a_hole_fails(tmp_path):
    fit.write_grid(tmp_path / "grid.csv", known_rows()[:-1])
    with pytest.raises(fit.FitError, match="lacks"):
        fit.read_grid(tmp_path / "grid.csv")


def test_limit_settles_at_measured_amplitude():
    vlim = fit.limit_fit(0.3, -0.2, 2.683)
    assert fit.describing_gain(0.3 / vlim) == pytest.approx(2.683 / 2.883, rel=1e-4)


def test_shift_recovered():
    assert fit.shift_fit([0.2, 0.4], [0.002, 0.008]) == pytest.approx(0.05, rel=1e-6)


def test_model_takes_every_fitted_parameter():
    source = (Path(__file__).resolve().parent.parent / "model" / "eggwake_channel.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    fitted = set(fit.F0_TERMS) | set(fit.DAMPING_TERMS) | set(fit.GAIN_TERMS)
    assert fitted | {"kappa", "vlim_cal", "vlim_rx", "passive", "cal_level", "stage_swing",
                      "squarer_nut", "gain_stage", "squarer_coupling"} <= declared


def test_detector_recovered():
    weak = (7.8e-3, fit.detector_envelope(7.8e-3, 1.1, 0.03))
    strong = (0.57, fit.detector_envelope(0.57, 1.1, 0.03))
    swing, nut = fit.detector_fit(weak, strong)
    assert swing == pytest.approx(1.1, rel=1e-3)
    assert nut == pytest.approx(0.03, rel=1e-3)


def test_detector_fit_refuses_swapped_pairs():
    with pytest.raises(fit.FitError):
        fit.detector_fit((0.57, 0.5), (7.8e-3, 0.05))
