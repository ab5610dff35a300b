# Count error record tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import count_error  # noqa: E402


def write_run(folder, name, text):
    log = folder / "signoff" / "spec" / "oscillation" / name / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_reads_signed_errors_in_order(tmp_path):
    sweep = tmp_path / "count_error_f8"
    write_run(sweep, "tt", "# trim\nf_code = 8\nq_threshold = 31\nac_peak_mhz = 14.0\ncount_error_signed_pct = -0.8\n")
    write_run(sweep, "slow", "f_code = 8\nq_threshold = 29\nac_peak_mhz = 14.3\ncount_error_signed_pct = 0.4\n")
    found = count_error.runs([sweep])
    assert [(run, figures["count_error_signed_pct"]) for _, run, figures in found] == [
        ("slow", 0.4), ("tt", -0.8)]


def test_fine_target_follows_the_sign():
    mean, target = count_error.fine_target([-1.0, -0.5])
    assert mean == pytest.approx(-0.75)
    assert target == pytest.approx(640 * (1 - 0.0075))
    assert count_error.fine_target([1.0])[1] == pytest.approx(646.4)
    with pytest.raises(count_error.RecordError):
        count_error.fine_target([])


def test_missing_and_garbled_records_fail(tmp_path):
    sweep = tmp_path / "count_error_seeds"
    with pytest.raises(count_error.RecordError):
        count_error.runs([sweep])
    log = write_run(sweep, "slow_sample_1", "f_code = 40\nq_threshold = 30\n")
    with pytest.raises(count_error.RecordError):
        count_error.read_run(log)
    for garbled in ("nan%", "nan", "inf"):
        log.write_text(f"f_code = 40\nq_threshold = 30\nac_peak_mhz = 20.0\ncount_error_signed_pct = {garbled}\n")
        with pytest.raises(count_error.RecordError):
            count_error.read_run(log)


def test_target_from_the_corners_at_their_trimmed_codes(tmp_path, capsys):
    corners = tmp_path / "count_error_trim"
    far = tmp_path / "count_error_f8"
    write_run(corners, "tt", "f_code = 59\nq_threshold = 39\nac_peak_mhz = 20.008\ncount_error_signed_pct = -1.0\n")
    write_run(corners, "fast", "f_code = 42\nq_threshold = 46\nac_peak_mhz = 19.978\ncount_error_signed_pct = 0.5\n")
    write_run(far, "tt", "f_code = 8\nq_threshold = 34\nac_peak_mhz = 13.996\ncount_error_signed_pct = 2.1\n")
    count_error.main([corners, far])
    out = capsys.readouterr().out
    assert "count_error_trim, 2 runs" in out
    assert "every run, 3 runs" in out
    assert "largest distance from the corners' mean 2.350%" in out
    assert f"= {640 * (1 - 0.0025):.1f}" in out


def test_corner_run_far_from_20_mhz_fails(tmp_path):
    corners = tmp_path / "count_error_f119"
    write_run(corners, "tt", "f_code = 119\nq_threshold = 40\nac_peak_mhz = 26.8\ncount_error_signed_pct = -3.3\n")
    with pytest.raises(count_error.RecordError):
        count_error.main([corners])
