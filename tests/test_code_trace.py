# The calibration bench's trace of the model's codes
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import benchlib  # noqa: E402
import calibration  # noqa: E402


def write_record(path, t, f_code, q_code, done, fail):
    np.savetxt(path, np.column_stack([t, f_code, t, q_code, t, done, t, fail]))


def test_the_trace_keeps_every_step_and_the_end(tmp_path):
    t = np.arange(1000) * 1e-9
    f_code = np.where(t < 300e-9, 64.0, 60.0)
    q_code = np.where(t < 500e-9, 127.0, 28.0)
    done = np.where(t < 900e-9, 0.0, 1.2)
    fail = np.zeros_like(t)
    write_record(tmp_path / "full.txt", t, f_code, q_code, done, fail)
    end, last = calibration.code_trace(tmp_path / "full.txt", tmp_path / "trace.txt")
    trace = np.loadtxt(tmp_path / "trace.txt")
    assert not (tmp_path / "full.txt").exists()
    assert end == pytest.approx(999e-9)
    assert list(last) == [60.0, 28.0, 1.2, 0.0]
    assert len(trace) == 8
    # each change keeps the point before it and the point at it
    assert trace[1, 0] == pytest.approx(299e-9) and trace[1, 1] == 64.0
    assert trace[2, 0] == pytest.approx(300e-9) and trace[2, 1] == 60.0
    assert trace[-1, 0] == pytest.approx(999e-9)


def test_a_record_of_other_vectors_fails(tmp_path):
    np.savetxt(tmp_path / "full.txt", np.zeros((10, 6)))
    with pytest.raises(benchlib.BenchError):
        calibration.code_trace(tmp_path / "full.txt", tmp_path / "trace.txt")
