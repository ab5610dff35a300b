# Code searches and ngspice sessions
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import benchlib  # noqa: E402
import measure  # noqa: E402


class Counted:
    """A fake evaluator over a list of values that counts its calls."""

    def __init__(self, values):
        self.values, self.calls = list(values), []

    def __call__(self, index):
        self.calls.append(index)
        return self.values[index]


# lower bound over keys that never fall

def test_lower_bound_matches_a_scan_from_every_start():
    keys = [1, 3, 3, 4, 8, 9, 12, 15, 15, 20]
    for target in [0, 1, 2, 3, 5, 15, 16, 20, 21]:
        expected = next((k for k, key in enumerate(keys) if key >= target), len(keys))
        for start in range(len(keys)):
            assert benchlib.lower_bound(len(keys), keys.__getitem__, target, start) == expected


def test_lower_bound_evaluates_few_keys():
    keys = list(range(128))
    counted = Counted(keys)
    assert benchlib.lower_bound(128, counted, 100, start=0) == 100
    assert len(set(counted.calls)) <= 2 * 7 + 1


# nearest value, rising or falling

def whole_list(values, target):
    return measure.nearest_code(list(range(len(values))), values, target)


@pytest.mark.parametrize("sign", [1, -1])
def test_nearest_matches_the_whole_list_both_ways(sign):
    values = [sign * (18.0 + 0.37 * k + 0.002 * k * k) for k in range(16)]
    targets = [sign * t for t in (15.0, 18.0, 19.1, 20.0, 21.3, 23.5, 30.0)]
    for target in targets:
        for start in range(16):
            counted = Counted(values)
            found = benchlib.nearest_index(16, counted, target, start=start)
            assert found == whole_list(values, target)
            assert len(set(counted.calls)) <= 10


def test_nearest_takes_the_lower_code_on_a_tie():
    values = [10.0, 20.0, 30.0]
    assert benchlib.nearest_index(3, Counted(values), 25.0, start=0) == 1
    assert benchlib.nearest_index(3, Counted(values[::-1]), 25.0, start=2) == 0


def test_nearest_runs_the_trim_lists_in_few_evaluations():
    # f0 in MHz rising with the F code, nearest 20 MHz at code 60
    coarse = [17.0 + 0.05 * code for code in range(0, 128, 8)]
    counted = Counted(coarse)
    assert benchlib.nearest_index(16, counted, 20.0, start=8) == 8 - 1
    assert len(counted.calls) == 3


def test_a_missing_peak_that_the_search_meets_makes_it_run_every_code():
    values = [18.0, 18.5, 19.0, None, 20.0, 20.5, 21.0]
    counted = Counted(values)
    assert benchlib.nearest_index(7, counted, 19.9, start=3) == whole_list(values, 19.9) == 4
    assert sorted(set(counted.calls)) == list(range(7))


def test_an_order_break_that_the_search_meets_makes_it_run_every_code():
    # the gallop from code 0 lands on the dip at code 3
    values = [17.0, 17.5, 18.0, 16.0, 19.0, 19.5, 20.0, 20.5]
    counted = Counted(values)
    assert benchlib.nearest_index(8, counted, 19.8, start=0) == whole_list(values, 19.8) == 6
    assert sorted(set(counted.calls)) == list(range(8))


def test_rising_values_with_missing_ones_above():
    values = [5.0, 8.0, 12.0, 17.0, 23.0, None, None]
    assert benchlib.nearest_index(7, Counted(values), 20.0, start=0, rising=True) == 3
    assert benchlib.nearest_index(7, Counted(values), 50.0, start=6, rising=True) == 4
    assert benchlib.nearest_index(2, Counted([None, None]), 20.0, start=0, rising=True) is None


def test_a_missing_value_below_a_present_one_is_refused():
    with pytest.raises(benchlib.Unordered):
        benchlib.nearest_index(5, Counted([5.0, None, 12.0, 17.0, 23.0]), 3.0, start=2,
                               rising=True)


def test_falling_values_are_refused_where_they_must_rise():
    with pytest.raises(benchlib.Unordered):
        benchlib.nearest_index(5, Counted([23.0, 17.0, 12.0, 8.0, 5.0]), 13.0, start=2,
                               rising=True)


# first flagged code

def test_first_flagged_from_every_start():
    for first in range(0, 18):
        flags = [k >= first for k in range(17)]
        for start in range(17):
            counted = Counted(flags)
            found = benchlib.first_flagged(17, counted, start)
            assert found == (None if first == 17 else first)
            assert len(set(counted.calls)) <= 9


def test_unordered_flags_seen_by_the_check_fail():
    ordered = benchlib.Ordered(Counted([0, 1, 0]).__call__, False)
    ordered(0)
    ordered(1)
    with pytest.raises(benchlib.Unordered):
        ordered(2)


# the bench searches on a fake slice: a resonance whose f0 and Q follow the codes

def resonance(f0, q, freq):
    """Bandpass response; a negative Q puts the poles in the right half-plane."""
    s = 2j * np.pi * freq
    w = 2 * np.pi * f0
    h = (w / q) * s / (s * s + (w / q) * s + w * w)
    return freq, h.real, h.imag


class FakeSlice:
    """Stands in for ac_responses, with f0 set by the F code and Q by the Q code."""

    def __init__(self, f0, q):
        self.f0, self.q, self.calls = f0, q, []

    def __call__(self, run, tag, codes, f_low=5e6, f_high=50e6, points=1800, clamp=None,
                 scale="lin"):
        freq = np.linspace(f_low, f_high, points)
        self.calls += codes
        return [resonance(self.f0(f), self.q(q), freq) for f, q in codes]


def threshold_q(threshold):
    return lambda code: 8.0 * 1.04 ** code if code < threshold else -200.0


def whole_threshold(flags_of, above=None):
    coarse_codes = list(range(0, 128, 8)) + [127]
    first = measure.first_unstable(coarse_codes, flags_of(coarse_codes))
    if first is None:
        return above
    if first == 0:
        return 0
    below = coarse_codes[coarse_codes.index(first) - 1]
    fine_codes = list(range(below + 1, first))
    return measure.first_unstable(fine_codes + [first], flags_of(fine_codes) + [True])


@pytest.mark.parametrize("threshold", [0, 5, 39, 40, 41, 48, 97, 126, 127, 128])
def test_q_threshold_on_a_fake_slice(monkeypatch, threshold):
    fake = FakeSlice(lambda f: 20e6, threshold_q(threshold))
    monkeypatch.setattr(benchlib, "ac_responses", fake)
    found = benchlib.q_threshold(None, 60, "q", above=128)
    assert found == whole_threshold(lambda codes: [c >= threshold for c in codes], above=128)
    assert found == min(threshold, 128)
    assert len(set(fake.calls)) <= (5 if 33 <= threshold <= 40 else 12)


def test_q_threshold_without_oscillation_fails(monkeypatch):
    monkeypatch.setattr(benchlib, "ac_responses", FakeSlice(lambda f: 20e6, threshold_q(200)))
    with pytest.raises(benchlib.BenchError):
        benchlib.q_threshold(None, 60, "q")


@pytest.mark.parametrize("slope", [0.05e6, -0.05e6])
def test_nearest_f_code_on_a_fake_slice(monkeypatch, slope):
    fake = FakeSlice(lambda f: 20e6 + slope * (f - 59.3), lambda q: 15.0)
    monkeypatch.setattr(benchlib, "ac_responses", fake)
    code, (f0, q, gain) = benchlib.nearest_f_code(None, 0, list(range(0, 128, 8)), "f")
    assert code == 56
    assert f0 == pytest.approx(20e6 + slope * (56 - 59.3), rel=1e-4)
    assert len(fake.calls) <= 4


def whole_window_search(run, f_code, start, target):
    """The Q search as it ran before, every code of each window."""
    low, high = max(0, start - 6), min(127, start + 6)
    for attempt in range(6):
        codes = list(range(low, high + 1))
        found = benchlib.ac_q(run, "q", f_code, codes)
        stable = [code for code, peak in zip(codes, found) if peak]
        if not stable:
            if low == 0:
                return "fails"
            low, high = max(0, low - 13), low - 1
            continue
        best = measure.nearest_code(codes, [peak[1] if peak else None for peak in found], target)
        q = found[codes.index(best)][1]
        if best == low and q > target and low > 0:
            low, high = max(0, low - 13), low - 1
        elif best == high and q < target and high < 127:
            low, high = high + 1, min(127, high + 13)
        else:
            return best
    return "fails"


@pytest.mark.parametrize("start, threshold, target", [
    (28, 39, 20.0), (10, 39, 20.0), (60, 70, 20.0), (28, 39, 600.0), (25, 39, 600.0),
    (110, 127, 20.0), (3, 30, 4.0), (28, 39, 8.5)])
def test_q_code_near_matches_the_whole_windows(monkeypatch, start, threshold, target):
    fake = FakeSlice(lambda f: 20e6, threshold_q(threshold))
    monkeypatch.setattr(benchlib, "ac_responses", fake)
    expected = whole_window_search(None, 60, start, target)
    fake.calls.clear()
    try:
        found = benchlib.q_code_near(None, 60, start, target, "q")[0]
    except benchlib.BenchError:
        found = "fails"
    assert found == expected


@pytest.mark.parametrize("start, calls", [(23, 2), (28, 6)])
def test_q_code_near_runs_few_codes(monkeypatch, start, calls):
    # Q 19.7 at code 23 and 20.5 at code 24
    fake = FakeSlice(lambda f: 20e6, threshold_q(39))
    monkeypatch.setattr(benchlib, "ac_responses", fake)
    code, (f0, q, gain) = benchlib.q_code_near(None, 60, start, 20.0, "q")
    assert code == 23
    assert q == pytest.approx(8.0 * 1.04 ** 23, rel=1e-3)
    assert len(set(fake.calls)) == calls


# ngspice sessions, with a script that stands in for ngspice

FAKE_NGSPICE = """#!{python}
import sys
import numpy as np
mode = "{mode}"
if mode == "exit":
    sys.exit(3)
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if mode == "hang":
        sys.stdin.read()
    if mode == "flood":
        while True:
            print("note", flush=True)
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "wrdata":
        freq = np.linspace(5e6, 50e6, 1800)
        np.savetxt(words[1], np.column_stack([freq, freq * 0 + 1, freq * 0]))
        if mode == "error":
            print("Error: no such vector h", flush=True)
    elif words[0] == "write":
        with open(words[1], "w") as raw:
            raw.write("Title: fake\\nNo. Variables: 2\\nNo. Points: 1\\nVariables:\\n"
                      "\\t0\\tv(outp)\\tvoltage\\n\\t1\\ti(vdd)\\tcurrent\\nValues:\\n 0\\t1.15\\n\\t-0.002\\n")
    elif words[0] == "quit":
        sys.exit(0)
    else:
        print("ngspice 1 -> " + line.strip(), flush=True)
"""


@pytest.fixture(autouse=True)
def no_open_sessions():
    yield
    benchlib.kill_sessions()


class FakeRun(benchlib.Run):
    def __init__(self, folder):
        self.folder, self.vdd = folder, 3.3
        self.header, self.netlist = "header.spice", "cells.spice"


def fake_session(monkeypatch, tmp_path, mode):
    script = tmp_path / "fake_ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    script.chmod(0o755)
    monkeypatch.setattr(benchlib, "NGSPICE", str(script))
    monkeypatch.setattr(benchlib, "SESSION_TIMEOUT", 2)
    monkeypatch.setattr(benchlib, "SESSION_LINES", 100)
    return FakeRun(tmp_path)


def test_a_session_runs_keeps_and_logs_each_code(monkeypatch, tmp_path):
    run = fake_session(monkeypatch, tmp_path, "normal")
    first = benchlib.ac_responses(run, "a", [(60, 0), (61, 0)])
    again = benchlib.ac_responses(run, "b", [(60, 0)])
    assert again[0] is first[0]
    assert benchlib.ac_runs() == 2
    benchlib.close_sessions()
    log = (tmp_path / "slice_ac.log").read_text()
    assert "* a: F code 61, Q code 0 into slice_ac_1.txt" in log
    assert "alter Vf0 dc = 0" in log and "alter Vf2 dc = 3.3" in log
    # every .ac starts from the first operating point, given whole as .nodeset
    deck = (tmp_path / "slice_ac.sp").read_text()
    assert ".nodeset v(outp)=1.15" in deck and "i(vdd)" not in deck
    assert deck.count(".nodeset") == 1 and benchlib.START_OPTIONS in deck


@pytest.mark.parametrize("mode", ["exit", "hang", "flood", "error"])
def test_a_failing_session_fails_the_bench(monkeypatch, tmp_path, mode):
    run = fake_session(monkeypatch, tmp_path, mode)
    with pytest.raises(benchlib.BenchError):
        benchlib.ac_responses(run, "a", [(60, 0)])
    assert not benchlib._SESSIONS
    assert (tmp_path / "slice_ac.log").exists()
