import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_checks  # noqa: E402


def waveform(path, rows, columns=("time", "v(a)")):
    lines = [" ".join(columns)] + [" ".join(f"{index * 1e-6 + column:.6e}" for column in range(len(columns)))
                                   for index in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_written_points_adds_every_waveform(tmp_path):
    waveform(tmp_path / "first.txt", 3)
    waveform(tmp_path / "second.txt", 5, ("time", "v(a)", "v(b)"))
    assert bench_checks.written_points(tmp_path) == 8


def test_written_points_skips_other_text(tmp_path):
    waveform(tmp_path / "run.txt", 4)
    (tmp_path / "notes.txt").write_text("theta_on = 0.23\nrow 1\nrow 2\n")
    (tmp_path / "run.log").write_text("time a\n1 2\n")
    assert bench_checks.written_points(tmp_path) == 4


def test_written_points_without_waveforms_is_none(tmp_path):
    assert bench_checks.written_points(tmp_path) is None
    assert bench_checks.written_points(tmp_path / "missing") is None


def test_written_points_rejects_a_short_row(tmp_path):
    waveform(tmp_path / "run.txt", 4)
    with open(tmp_path / "run.txt", "a") as handle:
        handle.write("5e-06\n")
    with pytest.raises(ValueError):
        bench_checks.written_points(tmp_path)
