#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run of signoff/event_channel.toml."""

import argparse
import hashlib
import io
import json
import math
import os
import statistics
import subprocess
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "event_channel.limits.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
# the drift bench's run folders and their legend labels: the three corners and ff_hot at 1.2 V
DRIFT_RUNS = (("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot"), ("ff_hot_vdd_1.2", "ff_hot at 1.2 V"))
TEMPERATURES = (0, 27, 70)
WAKEUP_CORNER = "ss_cold"
LOGIC_COLUMNS = ("en", "bias_en", "boost", "hold", "armed", "req_on", "req_off", "ack")
CELLS = ("pixel_core", "bias_gen")
WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
LARGEST_PNG = 60_000
WAKEUP_WINDOW = 1.5        # the wake-up plot ends at this multiple of the armed time


class PlotError(Exception):
    pass


def read_figures(path):
    """The name = number lines of a post.log."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition(" = ")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not equals or not math.isfinite(value):
                raise PlotError(f"{path}:{number}: not a figure: {line.strip()}")
            figures[name.strip()] = value
    return figures


def value_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def shown_path(folder):
    """The run folder as the project names it, from build/ on."""
    parts = os.path.normpath(os.path.abspath(folder)).split(os.sep)
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return os.path.normpath(folder)


def netlists(folder):
    """How each cell of the run was simulated, from its netlists/ folder."""
    described = []
    for cell in CELLS:
        drawn = os.path.join(folder, "netlists", f"{cell}.spice")
        schematic = os.path.join(folder, "netlists", f"{cell}.schematic.spice")
        if os.path.isfile(drawn):
            with open(drawn) as handle:
                first = handle.readline()
            if "extracted" not in first:
                raise PlotError(f"{drawn}: does not say that it was extracted")
            described.append(f"{cell} extracted")
        elif os.path.isfile(schematic):
            described.append(f"{cell} schematic")
        else:
            raise PlotError(f"{folder}: no netlist of {cell} in netlists/")
    return ", ".join(described)


def git(*arguments, text=True):
    result = subprocess.run(["git", "-C", ROOT, *arguments], capture_output=True, text=text)
    if result.returncode != 0:
        return None
    return result.stdout


def short_commit(commit):
    found = git("rev-parse", "--short", f"{commit}^{{commit}}")
    if found is None:
        raise PlotError(f"no commit {commit} in {ROOT}")
    return found.strip()


def check_inputs(folder, commit):
    """Every input of the run that the commit tracks must be the commit's file, so that the
    caption names the commit that the run was made from."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            inputs = json.load(handle).get("inputs")
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if not inputs:
        raise PlotError(f"{path}: lists no inputs")
    for name, digest in sorted(inputs.items()):
        content = git("show", f"{commit}:{name}", text=False)
        if content is None:
            continue
        if hashlib.sha256(content).hexdigest() != digest:
            raise PlotError(f"{folder} was not made from commit {commit}: {name} differs")


class Run:
    def __init__(self, folder, commit, finished):
        self.folder = folder
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: no such run folder")
        report = os.path.join(folder, "report.json")
        if os.path.isfile(report):
            self.command = "signoff run signoff/event_channel.toml"
        elif finished:
            raise PlotError(f"{report}: no such file, the run is not a finished sign-off run")
        else:
            self.command = "signoff sim signoff/event_channel.toml latency"
        self.commit = short_commit(commit)
        if os.path.isfile(report):
            check_inputs(folder, self.commit)
        self.netlists = netlists(folder)

    def bench(self, bench, corner, name):
        return os.path.join(self.folder, "spec", bench, corner, name)

    def caption(self):
        return (f"tools/datasheet_plots.py from {shown_path(self.folder)} ({self.command}) "
                f"at commit {self.commit}; {self.netlists}")


def theta_temperature(run):
    """{label: (theta_on, theta_off)}, each a list over TEMPERATURES of the drift bench's static
    thresholds at the request (theta_{sign}_{T}c, lag and leak removed)."""
    data = {}
    for folder, label in DRIFT_RUNS:
        path = run.bench("drift", folder, "post.log")
        figures = read_figures(path)
        data[label] = tuple([value_of(figures, f"theta_{sign}_{temperature}c", path)
                              for temperature in TEMPERATURES] for sign in ("on", "off"))
    return data


def sample_count():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    counts = [row["samples"] for row in rows if row.get("figure") == "threshold.theta_on" and "samples" in row]
    if len(counts) != 1:
        raise PlotError(f"{LIMITS}: no single row of threshold.theta_on with samples")
    return counts[0]


def theta_on_samples(run, count):
    """Θ_ON at the request (theta_on_at_request) of each mismatch sample of the threshold bench."""
    folder = os.path.join(run.folder, "spec", "threshold")
    found = [name for name in os.listdir(folder) if name.startswith("tt_sample_")] if os.path.isdir(folder) else []
    if len(found) != count:
        raise PlotError(f"{folder}: {len(found)} mismatch samples, {count} expected")
    values = []
    for index in range(1, count + 1):
        path = run.bench("threshold", f"tt_sample_{index}", "post.log")
        values.append(value_of(read_figures(path), "theta_on_at_request", path))
    return values


def latency_light(run):
    """{corner: [(photocurrent, latency in us)]} from the latency bench's runs."""
    data = {}
    for corner in CORNERS:
        path = run.bench("latency", corner, "post.log")
        figures = read_figures(path)
        data[corner] = [(current, value_of(figures, f"{name}_us", path)) for name, current in measure.LATENCY_RUNS]
    return data


def wakeup(run):
    """Time in us, the logic columns that the file holds, vp, and the times of en and armed in us."""
    path = run.bench("wakeup", WAKEUP_CORNER, "wakeup.txt")
    try:
        waves = measure.Waveforms(path)
        vdd = measure.supply_level(waves)
        enable = measure.enable_time(waves, vdd)
        armed = measure.armed_time(waves, vdd)
        vp = waves["vp"]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    logic = {}
    for name in LOGIC_COLUMNS:
        try:
            logic[name] = waves[name]
        except measure.MeasureError:
            continue
    return {"time": [1e6 * value for value in waves.time], "logic": logic, "vp": vp,
            "enable": 1e6 * enable, "armed": 1e6 * armed}


def current_text(current):
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA")):
        if current >= scale:
            return f"{current / scale:g} {unit}"
    return f"{current:g} A"


def collect(run, latency_run):
    return {
        "theta_temperature": theta_temperature(run),
        "theta_on_histogram": theta_on_samples(run, sample_count()),
        "latency_light": latency_light(latency_run),
        "wakeup": wakeup(run),
    }


def draw(data, run, latency_run):
    """PNG bytes of each plot."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    def finish(figure, caption):
        figure.text(0.01, 0.01, textwrap.fill(caption, 120), fontsize=5.5, ha="left", va="bottom")
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
        pyplot.close(figure)
        return buffer.getvalue()

    pictures = {}

    # thresholds against temperature
    figure, (on_axes, off_axes) = pyplot.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharex=True)
    for label, (on, off) in data["theta_temperature"].items():
        on_axes.plot(TEMPERATURES, on, marker="o", markersize=4, linewidth=1, label=label)
        off_axes.plot(TEMPERATURES, off, marker="o", markersize=4, linewidth=1, label=label)
    for axes, name in ((on_axes, "Θ_ON"), (off_axes, "Θ_OFF")):
        axes.set_title(name, fontsize=9)
        axes.set_xlabel("temperature (°C)")
        axes.set_xticks(TEMPERATURES)
        axes.grid(color="0.85", linewidth=0.6)
    off_axes.legend(fontsize=7)
    on_axes.set_ylabel("change of ln intensity")
    figure.suptitle("Static thresholds at the request, lag and leak removed, drift bench", fontsize=10)
    pictures["theta_temperature"] = finish(figure, run.caption())

    # mismatch histogram
    values = data["theta_on_histogram"]
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.hist(values, bins=10, color="tab:blue", alpha=0.7,
              label=f"{len(values)} samples, mean {mean:.4f}, sigma {sigma:.4f}")
    axes.axvline(mean, color="black", linewidth=1)
    axes.set_xlabel("Θ_ON at the request, 1000/s (change of ln intensity)")
    axes.set_ylabel("samples")
    axes.set_title("Θ_ON at the request over the threshold bench's mismatch samples at tt", fontsize=10)
    axes.legend(fontsize=8)
    pictures["theta_on_histogram"] = finish(figure, run.caption())

    # latency against light
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    for corner, points in data["latency_light"].items():
        axes.semilogx([current for current, _ in points], [value for _, value in points], marker="o", label=corner)
    currents = [current for current, _ in next(iter(data["latency_light"].values()))]
    axes.set_xticks(currents, [current_text(current) for current in currents])
    axes.minorticks_off()
    axes.set_ylim(bottom=0)
    axes.set_xlabel("photocurrent before the doubling")
    axes.set_ylabel("latency to the ON request (µs)")
    axes.set_title("Latency of a doubling of the photocurrent, latency bench", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    pictures["latency_light"] = finish(figure, latency_run.caption())

    # wake-up waveform
    wake = data["wakeup"]
    figure, (logic_axes, vp_axes) = pyplot.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    for name, values in wake["logic"].items():
        logic_axes.plot(wake["time"], values, label=name, linewidth=1)
    vp_axes.plot(wake["time"], wake["vp"], color="tab:brown", linewidth=1)
    for axes in (logic_axes, vp_axes):
        axes.axvline(wake["enable"], color="gray", linestyle=":", linewidth=1)
        axes.axvline(wake["armed"], color="black", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    # the record runs on for the spurious-event count, so show the wake-up alone
    logic_axes.set_xlim(0, WAKEUP_WINDOW * wake["armed"])
    logic_axes.set_ylabel("V")
    logic_axes.legend(fontsize=7, loc="center right")
    vp_axes.set_ylabel("vp (V)")
    vp_axes.set_xlabel("time (µs)")
    logic_axes.set_title(f"Wake-up at {WAKEUP_CORNER}: armed at {wake['armed']:.1f} µs, "
                         f"{wake['armed'] - wake['enable']:.1f} µs after en rises", fontsize=10)
    pictures["wakeup"] = finish(figure, run.caption())
    return pictures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="out folder of a finished signoff run")
    parser.add_argument("--commit", default="HEAD", help="commit that the run was made from")
    parser.add_argument("--latency-run", help="out folder of the latency bench at its three corners, if not the run's")
    parser.add_argument("--latency-commit", help="commit of that folder, if not the run's")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    try:
        run = Run(arguments.run, arguments.commit, finished=True)
        if arguments.latency_run:
            latency_run = Run(arguments.latency_run, arguments.latency_commit or arguments.commit, finished=False)
        else:
            latency_run = run
        pictures = draw(collect(run, latency_run), run, latency_run)
        for name, picture in pictures.items():
            if len(picture) > LARGEST_PNG:
                raise PlotError(f"{name}.png would take {len(picture)} bytes, more than {LARGEST_PNG}")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, picture in pictures.items():
        path = os.path.join(arguments.out, f"{name}.png")
        with open(path, "wb") as handle:
            handle.write(picture)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
