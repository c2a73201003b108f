#!/usr/bin/env python3
"""Bench runs outside sign-off: the capped PSP model against the kit's, and tighter numerics."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", re.M)
STOP = re.compile(r"timestep too small.*?time\s*=\s*(\S+?),?\s", re.I)
STEP_DEFAULT = re.compile(r"(?im)^\s*if\s+\$\?(\w+_step)\s*=\s*0\s*\n\s*set\s+\1\s*=\s*(\S+)")
STEP_GIVEN = re.compile(r"set\s+(\w+_step)\s*=\s*(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOLERANCE_DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "chgtol": 1e-14}
PARALLEL_RUNS = 2


class Run:
    def __init__(self, label, config, bench, corner, out, kit=None, samples=0):
        self.label, self.config, self.bench, self.corner = label, config, bench, corner
        self.out, self.kit, self.samples = Path(out), kit, samples
        self.figures, self.status, self.cpu, self.model = {}, "not run", 0.0, "?"
        self.points = None
        self.rows = []

    def start(self):
        environment = dict(os.environ)
        if self.kit:
            environment["PDK_ROOT"] = str(self.kit)
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.console = self.out.parent / f"{self.out.name}.signoff.log"
        command = ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner,
                   "--samples", str(self.samples), "-j", "4" if self.samples else "1", "--out", str(self.out)]
        with open(self.console, "w") as log:
            self.process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)

    def finish(self, status, usage):
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        folder = self.out / "spec" / self.bench / self.corner
        text = "".join(path.read_text(errors="replace") for path in (folder / "run.log", folder / "post.log") if path.exists())
        for name, value in FIGURE.findall(text):
            name, count = name.lower(), 1
            while (name if count == 1 else f"{name}#{count}") in self.figures:
                count += 1
            self.figures[name if count == 1 else f"{name}#{count}"] = float(value)
        self.model = loaded_psp103(self.out / "spice" / ".spiceinit")
        try:
            self.points = written_points(folder)
        except ValueError as error:
            self.points = f"unreadable waveform ({error})"
        heading = f"{self.bench} {self.corner}: "
        console = self.console.read_text().splitlines()
        said = [line[len(heading):] for line in console if line.startswith(heading)]
        self.rows = [line for line in console if line.startswith("row ")]
        stop = STOP.search(text)
        if stop:
            self.status = f"stopped at {stop[1]} s (timestep too small)"
        elif said and re.match(r"\w+=", said[0]):
            self.status = "finished"
        else:
            self.status = f"failed ({said[0][:160] if said else 'see ' + str(self.console)})"
        (self.out.parent / f"{self.out.name}.txt").write_text(self.text() + "\n")
        return self

    def text(self):
        points = self.points if isinstance(self.points, str) else \
            "no waveforms written" if self.points is None else f"{self.points} time points written"
        lines = [f"{self.bench} {self.corner} {self.label}: {self.status}, {self.cpu:.1f} s CPU, {points}, psp103 from {self.model}"]
        lines += [f"    {name} = {value:.6g}" for name, value in self.figures.items()]
        if self.samples:
            lines += [f"    {row}" for row in self.rows]
        return "\n".join(lines)


def written_points(folder):
    """Time points in the waveform files (wrdata with a time column) that a run wrote, or None
    without any. Transients that write no waveform are not counted."""
    total, found = 0, False
    for path in sorted(Path(folder).glob("*.txt")) if Path(folder).is_dir() else []:
        with open(path, errors="replace") as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                continue
            found = True
            for number, line in enumerate(handle, start=2):
                if line.strip() and len(line.split()) != len(header):
                    raise ValueError(f"{path}:{number}: {len(line.split())} fields for {len(header)} columns")
                total += bool(line.strip())
    return total if found else None


def loaded_psp103(spiceinit):
    """The psp103 binary that ngspice binds the model cards to: the first one the run loads."""
    if not spiceinit.exists():
        return "?"
    for line in spiceinit.read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0] == "osdi" and Path(words[1].strip("'\"")).name == "psp103.osdi":
            return os.path.realpath(words[1].strip("'\""))
    return "?"


def run_all(runs, jobs=PARALLEL_RUNS):
    waiting, active = list(runs), {}
    while waiting or active:
        while waiting and len(active) < jobs:
            run = waiting.pop(0)
            run.start()
            active[run.process.pid] = run

        # wait4 gives the CPU time of one run alone, ngspice included, while another runs beside it
        pid, status, usage = os.wait4(-1, 0)
        if pid in active:
            print(active.pop(pid).finish(status, usage).text(), flush=True)
    return runs


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def relative(reference, value):
    if reference == value:
        return "0%"
    if reference == 0:
        return "n/a"
    return f"{100 * (value - reference) / abs(reference):+.3g}%"


def table(reference, other):
    """Figures of two runs of the same bench and corner side by side."""
    rows = [f"| figure | {reference.label} | {other.label} | difference |", "|---|---|---|---|"]
    for name in list(reference.figures) + [name for name in other.figures if name not in reference.figures]:
        first, second = reference.figures.get(name), other.figures.get(name)
        shown = [f"{value:.6g}" if value is not None else "none" for value in (first, second)]
        change = relative(first, second) if None not in (first, second) else "n/a"
        rows.append(f"| {name} | {shown[0]} | {shown[1]} | {change} |")
    return f"{reference.bench} at {reference.corner}: {reference.status} / {other.status}\n" + "\n".join(rows)


def write_results(path, blocks):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(blocks) + "\n")
    print(f"\nresults in {path}")


def models(arguments):
    kits = {"kit": None, "capped": Path(arguments.capped, "pdk").resolve()}
    labels = ["kit", "capped"] if arguments.model == "both" else [arguments.model]
    runs = [Run(label, arguments.config, bench, corner, Path(arguments.build, label, f"{bench}.{corner}"), kits[label],
                arguments.samples)
            for bench in arguments.benches.split() for corner in arguments.corners.split() for label in labels]
    run_all(runs, arguments.jobs)

    blocks = [run.text() for run in runs]
    if arguments.model == "both":
        blocks += [table(runs[index], runs[index + 1]) for index in range(0, len(runs), 2)]
        print("\n" + "\n\n".join(blocks[len(runs):]))
    write_results(Path(arguments.build, f"{arguments.model}.txt"), blocks)

    capped = Path(arguments.capped, "psp103.osdi").resolve()
    wrong = [run for run in runs if run.label == "capped" and run.model != str(capped)]
    if wrong:
        print(f"error: {len(wrong)} runs did not load {capped}", file=sys.stderr)
        return 1
    return 0


def tightened(options):
    words = dict(word.split("=", 1) if "=" in word else (word, None) for word in options.split())
    for name, default in TOLERANCE_DEFAULTS.items():
        words[name] = f"{spice_number(words.get(name) or str(default)) / 10:g}"
    return " ".join(name if value is None else f"{name}={value}" for name, value in words.items())


def variant_config(config, bench, path, tighten=False, step_scale=1.0, steps=None):
    """The configuration with tolerances ten times tighter if asked, and the bench's step
    variables scaled from the deck's defaults or set to the values given."""
    text = Path(config).read_text()
    settings = tomllib.loads(text)
    spice = dict(settings.get("spice", {}))
    deck = next(entry["deck"] for entry in settings.get("bench", []) if entry["name"] == bench)
    defaults = dict(STEP_DEFAULT.findall(Path(deck).read_text()))
    init = []
    for line in map(str, spice.get("init", [])):
        given = STEP_GIVEN.fullmatch(line.strip())
        if given:
            defaults[given[1]] = given[2]
        else:
            init.append(line)
    values = {name: spice_number(value) * step_scale for name, value in defaults.items()}
    values.update({name: spice_number(value) for name, value in (steps or {}).items() if name in defaults})

    if tighten:
        spice["options"] = tightened(spice.get("options", ""))
    spice["init"] = init + [f"set {name} = {value:g}" for name, value in values.items()]
    section = "[spice]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in spice.items()) + "\n"
    if re.search(r"(?m)^\[spice\]", text):
        text = re.sub(r"(?ms)^\[spice\]\n.*?(?=^\[|\Z)", lambda _: section, text, count=1)
    else:
        text += "\n" + section
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return spice.get("options", ""), values


def numerics(arguments):
    root = Path(arguments.build, "numerics")
    runs = []
    for bench in arguments.benches.split():
        config = root / f"{bench}.toml"
        options, steps = variant_config(arguments.config, bench, config, tighten=True, step_scale=0.5)
        halved = ", ".join(f"{name} {value:g}" for name, value in steps.items()) or "none, the deck sets no step variables"
        print(f"{bench}: options {options}; halved steps: {halved}")
        runs += [Run("ci", arguments.config, bench, "tt", root / "ci" / bench),
                 Run("tight", config, bench, "tt", root / "tight" / bench)]
    run_all(runs, arguments.jobs)

    blocks = [run.text() for run in runs] + [table(runs[index], runs[index + 1]) for index in range(0, len(runs), 2)]
    print("\n" + "\n\n".join(blocks[len(runs):]))
    write_results(Path(arguments.build, "numerics.txt"), blocks)
    return 0


def step_limits(arguments):
    """BENCHES at CORNERS with each event step of the list, on the kit's or the capped binary."""
    kit = None if arguments.model == "kit" else Path(arguments.capped, "pdk").resolve()
    root = Path(arguments.build, "steps", arguments.model)
    runs = []
    for bench in arguments.benches.split():
        for value in arguments.values.split():
            config = root / f"{bench}.{value}.toml"
            variant_config(arguments.config, bench, config, steps={"event_step": value})
            runs += [Run(f"{arguments.model} {value}", config, bench, corner, root / value / f"{bench}.{corner}", kit)
                     for corner in arguments.corners.split()]
    run_all(runs, arguments.jobs)
    write_results(Path(arguments.build, f"steps.{arguments.model}.txt"), [run.text() for run in runs])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/event_channel.toml")
    parser.add_argument("--build", default="build/checks")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS, help="runs at once")
    commands = parser.add_subparsers(dest="command", required=True)
    capped = commands.add_parser("models")
    capped.add_argument("--model", choices=["capped", "kit", "both"], default="capped")
    capped.add_argument("--capped", default="build/psp103_capped")
    capped.add_argument("--corners", default="tt")
    capped.add_argument("--samples", type=int, default=0)
    commands.add_parser("numerics")
    limits = commands.add_parser("steps")
    limits.add_argument("--model", choices=["capped", "kit"], default="kit")
    limits.add_argument("--capped", default="build/psp103_capped")
    limits.add_argument("--corners", default="tt")
    limits.add_argument("--values", default="80n 100n 125n")
    arguments = parser.parse_args(argv)
    return {"models": models, "numerics": numerics, "steps": step_limits}[arguments.command](arguments)


if __name__ == "__main__":
    sys.exit(main())
