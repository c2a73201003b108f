import os
import resource
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_checks  # noqa: E402

USAGE = resource.getrusage(resource.RUSAGE_SELF)


def finished_run(tmp_path, bench, corner, console, log="", at=None, folder=None):
    """A run whose signoff console and ngspice log are written by hand, as signoff leaves them."""
    run = bench_checks.Run("test", "config.toml", bench, corner, tmp_path / "out", at=at)
    run.console = tmp_path / "out.signoff.log"
    run.console.write_text(console)
    run.process = SimpleNamespace(returncode=None)
    if folder is not None:
        path = run.out / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "run.log").write_text(log)
    return run.finish(0, USAGE)


def fake(bench, corner, status="finished", step=None, **figures):
    run = bench_checks.Run("test", "config.toml", bench, corner, "out")
    run.status, run.figures, run.step = status, figures, step
    return run


# corners for each bench

def test_corners_shared_and_own():
    corners = bench_checks.bench_corners("tt drift=ss_cold,ff_hot", ["threshold", "drift"])
    assert corners == {"threshold": ["tt"], "drift": ["ss_cold", "ff_hot"]}


def test_corners_of_benches_not_run_are_left_out():
    corners = bench_checks.bench_corners("threshold=tt request_logic=tt,ff_hot", ["threshold"])
    assert corners == {"threshold": ["tt"]}


def test_bench_without_corner_fails():
    with pytest.raises(ValueError, match="drift"):
        bench_checks.bench_corners("threshold=tt", ["threshold", "drift"])


@pytest.mark.parametrize("words", ["drift=", "drift=tt,", ""])
def test_empty_corner_fails(words):
    with pytest.raises(ValueError):
        bench_checks.bench_corners(words, ["drift"])


# reading a run

def test_run_reads_figures_and_folder_named_after_at_values(tmp_path):
    console = "request_logic tt pace=5u: errors=7, doubled=2\nrow request_logic, missed on the schematic: 7\n"
    log = "errors = 7\ndoubled = 2\nwrong_sign = 0\n"
    run = finished_run(tmp_path, "request_logic", "tt", console, log, at={"pace": "5u"}, folder="tt_pace_5u")
    assert run.status == "finished"
    assert run.figures == {"errors": 7, "doubled": 2, "wrong_sign": 0}
    assert run.verdict("request_logic") == "missed"
    assert run.verdict("threshold_protocol") is None


def test_command_bench_figures_come_from_its_command_log(tmp_path):
    console = "stability tt: master_mv=56.8, pr_phase_margin_deg=53.6\n"
    run = bench_checks.Run("test", "config.toml", "stability", "tt", tmp_path / "out")
    run.console = tmp_path / "out.signoff.log"
    run.console.write_text(console)
    run.process = SimpleNamespace(returncode=None)
    folder = run.out / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("loop net vd: 23.057 fF\nmaster_mv = 56.8\npr_phase_margin_deg = 53.6\n")
    run.finish(0, USAGE)
    assert run.status == "finished"
    assert run.figures == {"master_mv": 56.8, "pr_phase_margin_deg": 53.6}


def test_variant_of_a_command_bench_tightens_without_step_variables(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n\n[[bench]]\nname = "stability"\n'
                      'command = "python3 tools/stability.py"\ncell = ["bias_gen", "pixel_core"]\n')
    options, steps = bench_checks.variant_config(config, "stability", tmp_path / "tight.toml", tighten=True, step_scale=0.5)
    assert options == "reltol=1e-05 abstol=1e-13 chgtol=1e-15"
    assert steps == {}
    assert tomllib.loads((tmp_path / "tight.toml").read_text())["bench"][0]["command"] == "python3 tools/stability.py"


def test_stop_is_not_a_finish(tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 0.00134137, timestep = 1.25e-20: trouble with node \"hold\"\n"
    run = finished_run(tmp_path, "threshold", "tt", "threshold tt: failed\n", log, folder="tt")
    assert run.status.startswith("stopped at 0.00134137 s")
    assert bench_checks.protocol_cell(run) == "stopped at 0.00134137 s"


def test_refused_corner_is_reported(tmp_path):
    console = "SIGNOFF ERROR: there is no corner ss_hot; there are tt, ss_cold, ff_hot\n"
    run = finished_run(tmp_path, "stability", "ss_hot", console)
    assert run.status.startswith("refused by signoff (there is no corner ss_hot")
    assert bench_checks.crossing_cell(run, "master_mv", None) == "refused"


def test_run_without_heading_failed(tmp_path):
    run = finished_run(tmp_path, "latency", "tt", "Traceback (most recent call last):\n", "latency_us = 21\n", folder="tt")
    assert run.status.startswith("failed")
    assert run.figure("latency_us") is None


# protocol table

def test_protocol_cell_lists_parts_that_are_not_zero():
    run = fake("request_logic", "tt", errors=7, missed=0, doubled=2, wrong_sign=0, double_requests=0, handshake=5)
    assert bench_checks.protocol_cell(run) == "7 (doubled 2, handshake 5)"
    assert bench_checks.protocol_cell(fake("threshold", "tt", protocol_errors=0, wrong_sign_requests=0)) == "0"
    assert bench_checks.protocol_cell(fake("drift", "ss_cold", protocol_errors=3)) == "3"


def test_protocol_cell_without_figure_failed():
    assert bench_checks.protocol_cell(fake("threshold", "tt", theta_on=0.23)) == "failed"
    assert bench_checks.protocol_cell(fake("drift", "tt", status="failed (measure)", protocol_errors=0)) == "failed"


def test_step_table_rows_and_columns():
    runs = [fake("drift", "tt", step="100n", protocol_errors=1), fake("drift", "ff_hot", step="100n", protocol_errors=4),
            fake("drift", "tt", step="25n", protocol_errors=0)]
    lines = bench_checks.step_table(runs, ["100n", "50n", "25n"], bench_checks.protocol_cell, "errors").splitlines()
    assert lines[0] == "| errors | 100n | 50n | 25n |"
    assert lines[2] == "| drift tt | 1 | not run | 0 |"
    assert lines[3] == "| drift ff_hot | 4 | not run | not run |"


# crossings

def test_crossing_config_adds_corners_and_keeps_the_include(tmp_path):
    path = bench_checks.crossing_config(ROOT / "signoff" / "event_channel.toml", tmp_path / "crossings.toml")
    text = path.read_text()
    assert text.startswith((ROOT / "signoff" / "event_channel.toml").read_text().rstrip("\n"))
    settings = tomllib.loads(text)
    assert settings["include"] == "signoff/event_channel.limits.toml"
    corners = {corner["name"]: corner for corner in settings["corner"]}
    assert corners["ss_cold_bcs"] == {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": 0,
                                      "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert corners["ff_hot_wcs"]["res"] == "wcs" and corners["ff_hot_wcs"]["process"] == "ff"
    assert corners["ff_low_hot"]["vdd"] == 1.08 and corners["ff_high_cold"]["temp"] == 0


def test_crossing_names_are_new():
    os.chdir(ROOT)
    locked = tomllib.loads((ROOT / "signoff" / "event_channel.limits.toml").read_text())
    assert not {corner["name"] for corner in locked["corner"]} & {crossing[0] for crossing in bench_checks.CROSSINGS}


def test_rows_come_from_the_included_limits():
    os.chdir(ROOT)
    rows = bench_checks.spec_rows(ROOT / "signoff" / "event_channel.toml")
    assert rows["latency"]["figure"] == "latency.latency_us"
    assert bench_checks.limit_text(rows["latency"]) == "at most 1000 us"
    assert bench_checks.limit_text(rows["photoreceptor_stability"]) == "at least 45 deg"
    assert bench_checks.limit_text(rows["theta_off"]) == "-0.3 to -0.2"


def test_crossing_table_takes_signoff_verdicts():
    rows = {"latency": {"name": "latency", "figure": "latency.latency_us", "max": 1000, "unit": "us"},
            "latency_protocol": {"name": "latency_protocol", "figure": "latency.protocol_errors", "max": 0}}
    first = fake("latency", "ss_low_hot", latency_us=1250.0, protocol_errors=0)
    first.rows = ["row latency, missed on the schematic: 1250 us (at most 1000) at ss_low_hot",
                  "row latency_protocol, met on the schematic: 0 (at most 0) at ss_low_hot"]
    second = fake("latency", "ff_low_hot", latency_us=21.0, protocol_errors=0)
    second.rows = ["row latency, met on the schematic: 21 us (at most 1000) at ff_low_hot"]
    crossings = bench_checks.CROSSINGS[:2]
    lines = bench_checks.crossing_table([second, first], rows, crossings).splitlines()
    assert lines[2] == "| latency.latency_us | at most 1000 us | 1250 missed | 21 met |"
    assert lines[3] == "| latency.protocol_errors | at most 0 | 0 met | 0 no verdict |"


def test_crossing_thresholds_are_reference_only():
    run = fake("threshold", "ss_low_hot", theta_on=0.31, theta_off=-0.25)
    rows = {"theta_on": {"name": "theta_on", "figure": "threshold.theta_on", "min": 0.2, "max": 0.3}}
    lines = bench_checks.crossing_table([run], rows, bench_checks.CROSSINGS[:1]).splitlines()
    assert lines[2] == "| threshold.theta_on | reference only | 0.31 |"
    assert lines[3] == "| threshold.theta_off | reference only | -0.25 |"


def test_crossing_without_figure_failed():
    run = fake("stability", "ff_hot_wcs", master_mv=52.0, diff_phase_margin_deg=98.0)
    assert bench_checks.crossing_cell(run, "pr_phase_margin_deg", {"name": "photoreceptor_stability"}) == "failed"
    assert bench_checks.crossing_cell(run, "master_mv", None) == "52 met"
    assert bench_checks.crossing_cell(fake("stability", "tt", master_mv=52.0, status="stopped at 1e-3 s"),
                                      "master_mv", None) == "stopped at 1e-3 s"


def test_crossing_figure_without_row_or_floor_fails():
    run = fake("startup", "ss_low_hot", settle_us=30.0)
    with pytest.raises(ValueError, match="startup.settle_us"):
        bench_checks.crossing_table([run], {}, bench_checks.CROSSINGS[:1])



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


# runs at once

def planned_runs(monkeypatch, tmp_path, samples, jobs):
    planned = {}

    def record(runs, jobs):
        planned.update(runs=runs, jobs=jobs)
        return runs

    monkeypatch.setattr(bench_checks, "run_all", record)
    arguments = SimpleNamespace(config="config.toml", build=str(tmp_path), benches="threshold drift", jobs=jobs,
                                model="both", capped=str(tmp_path / "capped"), corners="tt", samples=samples)
    bench_checks.models(arguments)
    return planned["runs"], planned["jobs"]


def cores_asked(run):
    command = run.command()
    return int(command[command.index("-j") + 1])


def test_sample_runs_share_the_jobs_and_run_one_at_a_time(monkeypatch, tmp_path):
    runs, jobs = planned_runs(monkeypatch, tmp_path, samples=30, jobs=3)
    assert jobs == 1
    assert [cores_asked(run) for run in runs] == [3, 3, 3, 3]
    assert all(run.command()[run.command().index("--samples") + 1] == "30" for run in runs)


def test_runs_without_samples_take_one_core_each(monkeypatch, tmp_path):
    runs, jobs = planned_runs(monkeypatch, tmp_path, samples=0, jobs=3)
    assert jobs == 3
    assert [cores_asked(run) for run in runs] == [1, 1, 1, 1]


# rows of the extracted core on the schematic

ROWS = {
    "theta_on": {"name": "theta_on", "figure": "threshold.theta_on", "min": 0.2, "max": 0.3, "corners": ["tt"]},
    "theta_on_sigma": {"name": "theta_on_sigma", "figure": "threshold.theta_on", "samples": 30,
                       "statistic": "sigma", "max": 0.03, "corners": ["tt"]},
    "latency": {"name": "latency", "figure": "latency.latency_us", "max": 1000, "unit": "us"},
    "leak_rate": {"name": "leak_rate", "figure": "leak.leak_rate_hz", "max": 10, "unit": "Hz", "corners": ["ff_hot"]},
}


def test_expected_rows_follow_corner_and_samples():
    names = lambda *key: [row["name"] for row in bench_checks.expected_rows(ROWS, *key)]
    assert names("threshold", "tt", 30) == ["theta_on", "theta_on_sigma"]
    assert names("threshold", "tt", 0) == ["theta_on"]
    assert names("threshold", "ff_hot", 30) == []
    assert names("latency", "ss_cold", 0) == ["latency"]
    assert names("leak", "tt", 0) == []
    assert names("leak", "ff_hot", 0) == ["leak_rate"]


def test_schematic_row_table_takes_signoff_verdicts():
    slow = fake("latency", "ss_cold")
    slow.rows = ["row latency, missed on the schematic: 1250 us (at most 1000) at ss_cold"]
    fast = fake("latency", "ff_hot")
    fast.rows = ["row latency, met on the schematic: 21 us (at most 1000) at ff_hot"]
    table, missing = bench_checks.schematic_row_table([fast, slow], ROWS)
    lines = table.splitlines()
    assert missing == 0
    assert lines[2] == "| latency | latency.latency_us | ff_hot | at most 1000 us | 21 us | met on the schematic |"
    assert lines[3] == "| latency | latency.latency_us | ss_cold | at most 1000 us | 1250 us | missed on the schematic |"


def test_schematic_row_without_verdict_is_missing():
    run = fake("threshold", "tt", status="stopped at 0.0012 s (timestep too small)")
    run.samples = 30
    run.rows = ["row theta_on, met on the schematic: 0.245 (at least 0.2, at most 0.3) at tt"]
    table, missing = bench_checks.schematic_row_table([run], ROWS)
    assert missing == 1
    assert table.splitlines()[3] == "| theta_on_sigma | threshold.theta_on, sigma of 30 | tt | at most 0.03 | none | stopped at 0.0012 s |"


def test_garbled_row_line_fails():
    run = fake("latency", "tt")
    run.rows = ["row latency met 21"]
    with pytest.raises(ValueError):
        bench_checks.schematic_row_table([run], ROWS)


def test_schematic_runs_ask_for_the_schematic():
    run = bench_checks.Run("test", "config.toml", "leak", "ff_hot", "out", schematic=True)
    assert "--schematic" in run.command()
    assert "--schematic" not in bench_checks.Run("test", "config.toml", "leak", "ff_hot", "out").command()


def test_schematic_rows_run_samples_alone(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench_checks, "run_all", lambda runs, jobs: calls.append((runs, jobs)) or runs)
    monkeypatch.setattr(bench_checks, "schematic_row_table", lambda runs, rows: ("table", 0))
    arguments = SimpleNamespace(config=ROOT / "signoff" / "event_channel.toml", build=str(tmp_path),
                                benches="threshold latency", corners="tt", jobs=2)
    os.chdir(ROOT)
    bench_checks.schematic_rows(arguments)
    (plain, plain_jobs), (sampled, sampled_jobs) = calls
    assert [(run.bench, run.corner, run.samples) for run in plain] == [("latency", "tt", 0)]
    assert [(run.bench, run.corner, run.samples, run.cores) for run in sampled] == [("threshold", "tt", 30, 2)]
    assert (plain_jobs, sampled_jobs) == (2, 1)
    assert all(run.schematic for run in plain + sampled)


def test_schematic_rows_without_a_run_fails(tmp_path):
    arguments = SimpleNamespace(config="config.toml", build=str(tmp_path), benches="stability", corners="", jobs=2)
    with pytest.raises(ValueError):
        bench_checks.schematic_rows(arguments)
