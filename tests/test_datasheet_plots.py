import json
import os
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots  # noqa: E402

VDD = 1.08
SAMPLES = 30


def write_figures(path, figures):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")


def theta(folder, sign, temperature):
    """Unequal thresholds that tell drift run, sign and temperature apart."""
    folders = [name for name, _ in datasheet_plots.DRIFT_RUNS]
    value = 0.25 + 0.01 * folders.index(folder) + 0.0001 * temperature
    return value if sign == "on" else -value - 0.005


def wakeup_rows(enable=12.5e-6, armed=180e-6):
    rows = []
    for index in range(401):
        time = index * 0.5e-6
        en = VDD if time >= enable else 0.0
        high = VDD if time >= armed else 0.0
        rows.append((time, -2.302585, VDD, en, high, 0.0, 0.0, 0.0, 0.3 + 0.001 * index))
    return rows


def make_run(folder, drawn=True):
    (folder / "netlists").mkdir(parents=True)
    if drawn:
        (folder / "netlists" / "pixel_core.spice").write_text("* pixel_core, extracted by Magic\n")
    else:
        (folder / "netlists" / "pixel_core.schematic.spice").write_text("* pixel_core\n")
    (folder / "netlists" / "bias_gen.schematic.spice").write_text("* bias_gen\n")
    (folder / "report.json").write_text(json.dumps({"inputs": {"build/unknown.gds": "0" * 64}}))
    spec = folder / "spec"
    for name, _ in datasheet_plots.DRIFT_RUNS:
        write_figures(str(spec / "drift" / name / "post.log"),
                      {f"theta_{sign}_{temperature}c": theta(name, sign, temperature)
                       for temperature in datasheet_plots.TEMPERATURES for sign in ("on", "off")})
    for corner in datasheet_plots.CORNERS:
        latencies = {f"{name}_us": 10.0 * (index + 1) + datasheet_plots.CORNERS.index(corner)
                     for index, (name, _) in enumerate(datasheet_plots.measure.LATENCY_RUNS)}
        write_figures(str(spec / "latency" / corner / "post.log"), {**latencies, "protocol_errors": 0})
    for index in range(1, SAMPLES + 1):
        write_figures(str(spec / "threshold" / f"tt_sample_{index}" / "post.log"),
                      {"theta_on": 0.2 + 0.001 * index, "on_thresholds": 5,
                       "theta_on_at_request": 0.26 + 0.001 * (index - 15)})
    wakeup = spec / "wakeup" / "ss_cold"
    wakeup.mkdir(parents=True)
    with open(wakeup / "wakeup.txt", "w") as handle:
        handle.write("time v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vp\n")
        for row in wakeup_rows():
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return folder


def run_of(folder):
    return datasheet_plots.Run(str(folder), "HEAD", finished=True)


def test_known_answers(tmp_path):
    run = run_of(make_run(tmp_path / "build" / "full"))
    data = datasheet_plots.collect(run, run)

    on, off = data["theta_temperature"]["ss_cold"]
    assert on == pytest.approx([0.26, 0.2627, 0.2670])
    assert off == pytest.approx([-0.265, -0.2677, -0.2720])
    assert data["theta_temperature"]["ff_hot"][0][0] == pytest.approx(0.27)
    assert data["theta_temperature"]["ff_hot at 1.2 V"][1] == pytest.approx([-0.285, -0.2877, -0.2920])
    assert list(data["theta_temperature"]) == ["tt", "ss_cold", "ff_hot", "ff_hot at 1.2 V"]

    samples = data["theta_on_histogram"]
    assert len(samples) == SAMPLES
    assert statistics.mean(samples) == pytest.approx(0.2605)
    assert statistics.stdev(samples) == pytest.approx(0.001 * statistics.stdev(range(SAMPLES)))

    currents = [current for current, _ in data["latency_light"]["tt"]]
    assert currents == pytest.approx([100e-12, 300e-12, 1e-9, 3e-9, 10e-9])
    assert [value for _, value in data["latency_light"]["ff_hot"]] == pytest.approx([12, 22, 32, 42, 52])

    wake = data["wakeup"]
    assert wake["enable"] == pytest.approx(12.5, abs=0.3)
    assert wake["armed"] == pytest.approx(180.0, abs=0.3)
    assert list(wake["logic"]) == ["en", "armed", "req_on", "req_off", "ack"]


def test_caption_names_folder_netlists_and_commit(tmp_path):
    run = run_of(make_run(tmp_path / "build" / "full"))
    caption = run.caption()
    assert caption.startswith("tools/datasheet_plots.py from build/full (signoff run signoff/event_channel.toml)")
    assert f"at commit {datasheet_plots.short_commit('HEAD')};" in caption
    assert caption.endswith("pixel_core extracted, bias_gen schematic")


def test_schematic_core_is_named(tmp_path):
    run = run_of(make_run(tmp_path / "build" / "full", drawn=False))
    assert run.netlists == "pixel_core schematic, bias_gen schematic"


@pytest.mark.parametrize("missing", [
    "report.json",
    "netlists/bias_gen.schematic.spice",
    "spec/drift/ff_hot/post.log",
    "spec/drift/ff_hot_vdd_1.2/post.log",
    "spec/threshold/tt_sample_17/post.log",
    "spec/latency/ss_cold/post.log",
    "spec/wakeup/ss_cold/wakeup.txt",
])
def test_missing_file_fails(tmp_path, missing):
    folder = make_run(tmp_path / "build" / "full")
    os.remove(folder / missing)
    with pytest.raises(datasheet_plots.PlotError):
        run = run_of(folder)
        datasheet_plots.collect(run, run)


def test_missing_sample_folder_fails(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    os.remove(folder / "spec/threshold/tt_sample_30/post.log")
    os.rmdir(folder / "spec/threshold/tt_sample_30")
    run = run_of(folder)
    with pytest.raises(datasheet_plots.PlotError, match="29 mismatch samples, 30 expected"):
        datasheet_plots.collect(run, run)


@pytest.mark.parametrize("path, name", [
    ("spec/drift/tt/post.log", "theta_off_70c"),
    ("spec/latency/ff_hot/post.log", "latency_3n_us"),
    ("spec/drift/ff_hot_vdd_1.2/post.log", "theta_on_0c"),
    ("spec/threshold/tt_sample_3/post.log", "theta_on_at_request"),
])
def test_missing_figure_fails(tmp_path, path, name):
    folder = make_run(tmp_path / "build" / "full")
    lines = (folder / path).read_text().splitlines()
    (folder / path).write_text("\n".join(line for line in lines if not line.startswith(f"{name} =")) + "\n")
    run = run_of(folder)
    with pytest.raises(datasheet_plots.PlotError, match=f"no figure {name}"):
        datasheet_plots.collect(run, run)


def test_garbled_figure_fails(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    with open(folder / "spec/drift/tt/post.log", "a") as handle:
        handle.write("Traceback (most recent call last):\n")
    run = run_of(folder)
    with pytest.raises(datasheet_plots.PlotError, match="not a figure"):
        datasheet_plots.collect(run, run)


def test_wakeup_without_vp_fails(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    path = folder / "spec/wakeup/ss_cold/wakeup.txt"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    run = run_of(folder)
    with pytest.raises(datasheet_plots.PlotError, match="no column vp"):
        datasheet_plots.collect(run, run)


def test_run_of_another_commit_fails(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    (folder / "report.json").write_text(json.dumps({"inputs": {"Makefile": "0" * 64}}))
    with pytest.raises(datasheet_plots.PlotError, match="was not made from commit .*: Makefile differs"):
        run_of(folder)


def test_unknown_commit_fails(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    with pytest.raises(datasheet_plots.PlotError, match="no commit"):
        datasheet_plots.Run(str(folder), "no-such-commit", finished=True)


def test_main_writes_nothing_on_failure(tmp_path):
    folder = make_run(tmp_path / "build" / "full")
    os.remove(folder / "spec/latency/tt/post.log")
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main(["--run", str(folder), "--out", str(out)]) == 1
    assert os.listdir(out) == []
