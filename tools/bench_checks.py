#!/usr/bin/env python3
"""Bench runs outside sign-off: the capped PSP model against the kit's, tighter numerics, step limits,
the corner crossings and the extracted core's rows on the schematic."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from rates import SeparationError, table as rates_table

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", re.M)
STOP = re.compile(r"timestep too small.*?time\s*=\s*(\S+?),?\s", re.I)
STEP_DEFAULT = re.compile(r"(?im)^\s*if\s+\$\?(\w+_step)\s*=\s*0\s*\n\s*set\s+\1\s*=\s*(\S+)")
STEP_GIVEN = re.compile(r"set\s+(\w+_step)\s*=\s*(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOLERANCE_DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "chgtol": 1e-14}
PARALLEL_RUNS = 2

# request_logic has no event_step, so its governor's period pace is set to 20 times
# the step asked, as the pixel fixture sets it; its own 5 us let the steps in the
# event windows grow to 0.5 us
PACE_PER_STEP = {"request_logic": 20}

# protocol error counts and their parts, as each bench prints them
PROTOCOL_FIGURES = {
    "request_logic": ("errors", ("missed", "doubled", "wrong_sign", "double_requests", "handshake")),
    "threshold": ("protocol_errors", ("wrong_sign_requests", "double_requests", "unprompted_requests")),
    "drift": ("protocol_errors", ()),
}

# name, process, vdd, temp and the corner of res, cap and hbt
CROSSINGS = (
    ("ss_low_hot", "ss", 1.08, 70, "wcs"),
    ("ff_low_hot", "ff", 1.08, 70, "bcs"),
    ("ff_high_cold", "ff", 1.32, 0, "bcs"),
    ("ss_cold_bcs", "ss", 1.08, 0, "bcs"),
    ("ff_hot_wcs", "ff", 1.32, 70, "wcs"),
)

CROSSING_FIGURES = {
    "startup": ("settle_us",),
    "stability": ("master_mv", "pr_phase_margin_deg", "diff_phase_margin_deg"),
    "latency": ("latency_us", "protocol_errors"),
    "threshold": ("theta_on", "theta_off"),
    "wakeup": ("wake_us", "spurious_events"),
}

# figures shown without a verdict, and the bench's own floor where no row exists
REFERENCE_ONLY = {"threshold.theta_on", "threshold.theta_off"}
BENCH_FLOORS = {"stability.master_mv": "running (below 30 mV the deck prints failed)"}


class Run:
    def __init__(self, label, config, bench, corner, out, kit=None, samples=0, at=None, cores=1, schematic=False):
        self.label, self.config, self.bench, self.corner = label, config, bench, corner
        self.out, self.kit, self.samples, self.at = Path(out), kit, samples, dict(at or {})
        self.cores, self.schematic = cores, schematic
        self.figures, self.status, self.cpu, self.model = {}, "not run", 0.0, "?"
        self.rows, self.step, self.points = [], None, None

    def command(self):
        command = ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner,
                   "--samples", str(self.samples), "-j", str(self.cores), "--out", str(self.out)]
        command += ["--schematic"] if self.schematic else []
        return command + [word for name, value in self.at.items() for word in ("--at", f"{name}={value}")]

    def start(self):
        environment = dict(os.environ)
        if self.kit:
            environment["PDK_ROOT"] = str(self.kit)
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.console = self.out.parent / f"{self.out.name}.signoff.log"
        with open(self.console, "w") as log:
            self.process = subprocess.Popen(self.command(), stdout=log, stderr=subprocess.STDOUT, env=environment)

    def finish(self, status, usage):
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        text = "".join(path.read_text(errors="replace") for path in self.logs())
        for name, value in FIGURE.findall(text):
            name, count = name.lower(), 1
            while (name if count == 1 else f"{name}#{count}") in self.figures:
                count += 1
            self.figures[name if count == 1 else f"{name}#{count}"] = float(value)
        self.model = loaded_psp103(self.out / "spice" / ".spiceinit")
        logs = self.logs()
        try:
            self.points = written_points(logs[0].parent) if logs else None
        except ValueError as error:
            self.points = f"unreadable waveform ({error})"
        heading = re.compile(rf"{re.escape(self.bench)} {re.escape(self.corner)}(?: \S+=\S+)*: (.*)")
        console = self.console.read_text().splitlines()
        said = [match[1] for match in map(heading.fullmatch, console) if match]
        self.rows = [line for line in console if line.startswith("row ")]
        refusal = next((line for line in console if line.startswith("SIGNOFF ERROR")), None)
        stop = STOP.search(text)
        if refusal:
            self.status = f"refused by signoff ({refusal[len('SIGNOFF ERROR: '):][:160]})"
        elif stop:
            self.status = f"stopped at {stop[1]} s (timestep too small)"
        elif said and re.match(r"\w+=", said[0]):
            self.status = "finished"
        else:
            self.status = f"failed ({said[0][:160] if said else 'see ' + str(self.console)})"
        (self.out.parent / f"{self.out.name}.txt").write_text(self.text() + "\n")
        return self

    def logs(self):
        """run.log and post.log of a deck's run, or command.log of a command's, in the run's folder, which
        signoff names after the corner and any --at values."""
        top = self.out / "spec" / self.bench
        names = [self.corner] + [f"{name}_{value}" for name, value in self.at.items()]
        folder = top / "_".join(names)
        if not folder.is_dir():
            found = sorted(top.glob(f"{self.corner}_*")) if self.at else []
            folder = found[0] if len(found) == 1 else folder
        return [path for path in (folder / "run.log", folder / "post.log", folder / "command.log") if path.exists()]

    def figure(self, name):
        return self.figures.get(name) if self.status == "finished" else None

    def verdict(self, row):
        """signoff's word on ROW in this run (met, missed and so on), or None where it printed none."""
        for line in self.rows:
            match = re.match(rf"row {re.escape(row)}, (\w+)", line)
            if match:
                return match[1]
        return None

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

    # a run with samples takes all the jobs for its samples and runs alone, so that
    # no more than that many ngspice runs are ever going
    cores = arguments.jobs if arguments.samples else 1
    runs = [Run(label, arguments.config, bench, corner, Path(arguments.build, label, f"{bench}.{corner}"), kits[label],
                arguments.samples, cores=cores)
            for bench in arguments.benches.split() for corner in arguments.corners.split() for label in labels]
    run_all(runs, 1 if arguments.samples else arguments.jobs)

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


def variant_config(config, bench, path, tighten=False, step_scale=1.0, steps=None, variables=None):
    """The configuration with tolerances ten times tighter if asked, the bench's step
    variables scaled from the deck's defaults or set to the values given, and more deck
    variables set."""
    text = Path(config).read_text()
    settings = tomllib.loads(text)
    spice = dict(settings.get("spice", {}))
    deck = next(entry.get("deck") for entry in settings.get("bench", []) if entry["name"] == bench)
    defaults = dict(STEP_DEFAULT.findall(Path(deck).read_text())) if deck else {}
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
    spice["init"] += [f"set {name} = {value:g}" for name, value in (variables or {}).items()]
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


def bench_corners(words, benches):
    """Corners for each bench from words such as "tt" (every bench) and "drift=tt,ff_hot" (one bench).
    Words for a bench that is not run are left out, so that a default list serves any choice of benches."""
    shared, own = [], {}
    for word in words.split():
        bench, _, corners = word.rpartition("=")
        if not corners or "" in corners.split(","):
            raise ValueError(f"no corner in {word!r}")
        if bench:
            own.setdefault(bench, []).extend(corners.split(","))
        else:
            shared.extend(corners.split(","))
    missing = [bench for bench in benches if bench not in own and not shared]
    if missing:
        raise ValueError(f"no corner given for {' '.join(missing)}")
    return {bench: own.get(bench, shared) for bench in benches}


def protocol_cell(run):
    """A run's protocol error count with its parts that are not zero, or why it gives none."""
    if run.status.startswith("stopped at"):
        return run.status.split(" (")[0]
    total, parts = PROTOCOL_FIGURES[run.bench]
    count = run.figure(total)
    if count is None:
        return "failed"
    shown = [f"{part} {run.figure(part):g}" for part in parts if run.figure(part)]
    return f"{count:g}" + (f" ({', '.join(shown)})" if shown else "")


def step_table(runs, values, cell, heading):
    """One row for each bench and corner, one column for each step."""
    rows = {}
    for run in runs:
        rows.setdefault((run.bench, run.corner), {})[run.step] = cell(run)
    lines = [f"| {heading} | " + " | ".join(values) + " |", "|---" * (len(values) + 1) + "|"]
    for (bench, corner), cells in rows.items():
        lines.append(f"| {bench} {corner} | " + " | ".join(cells.get(value, "not run") for value in values) + " |")
    return "\n".join(lines)


def step_limits(arguments):
    """BENCHES at CORNERS with each event step of the list, on the kit's or the capped binary."""
    kit = None if arguments.model == "kit" else Path(arguments.capped, "pdk").resolve()
    root = Path(arguments.build, "steps", arguments.model)
    benches = arguments.benches.split()
    corners = bench_corners(arguments.corners, benches)
    values = arguments.values.split()
    runs = []
    for bench in benches:
        for value in values:
            config = root / f"{bench}.{value}.toml"
            variant_config(arguments.config, bench, config, steps={"event_step": value})
            at = {"pace": f"{PACE_PER_STEP[bench] * spice_number(value):g}"} if bench in PACE_PER_STEP else {}
            for corner in corners[bench]:
                run = Run(f"{arguments.model} {value}", config, bench, corner, root / value / f"{bench}.{corner}", kit,
                          at=at)
                run.step = value
                runs.append(run)
    run_all(runs, arguments.jobs)

    blocks = [run.text() for run in runs]
    if arguments.protocol:
        unknown = [bench for bench in benches if bench not in PROTOCOL_FIGURES]
        if unknown:
            raise ValueError(f"no protocol figures known for {' '.join(unknown)}")
        errors = step_table(runs, values, protocol_cell, f"protocol errors, {arguments.model} build")
        cpu = step_table(runs, values, lambda run: f"{run.cpu:.0f} s", "CPU time")
        print("\n" + errors + "\n\n" + cpu)
        blocks += [errors, cpu]
        write_results(Path(arguments.build, f"protocol_steps.{arguments.model}.txt"), blocks)
        return 1 if any(protocol_cell(run) == "failed" for run in runs) else 0
    write_results(Path(arguments.build, f"steps.{arguments.model}.txt"), blocks)
    return 0


def crossing_config(config, path, crossings=CROSSINGS):
    """The configuration with a corner for each crossing; the files it includes stay as they are."""
    text = Path(config).read_text().rstrip("\n") + "\n"
    for name, process, vdd, temp, passives in crossings:
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def spec_rows(config):
    """Spec rows of a configuration and the files it includes, by name."""
    settings = tomllib.loads(Path(config).read_text())
    rows = {}
    for included in ([settings["include"]] if isinstance(settings.get("include"), str) else settings.get("include", [])):
        rows.update(spec_rows(included))
    rows.update({row["name"]: row for row in settings.get("spec", [])})
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def crossing_cell(run, figure, row):
    """A figure at one crossing with signoff's verdict on its row, or why there is none."""
    if run.status != "finished":
        return "refused" if run.status.startswith("refused") else run.status.split(" (")[0]
    value = run.figure(figure)
    if value is None:
        return "failed"
    if f"{run.bench}.{figure}" in REFERENCE_ONLY:
        return f"{value:.4g}"
    if row is None:
        return f"{value:.4g} met"
    return f"{value:.4g} {run.verdict(row['name']) or 'no verdict'}"


def crossing_table(runs, rows, crossings=CROSSINGS):
    """Rows are the figures with their limits, columns the crossings."""
    names = [crossing[0] for crossing in crossings]
    by_figure = {row["figure"]: row for row in rows.values() if not row.get("samples") and not row.get("stretch")}
    lines = ["| figure | limit | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    benches = list(dict.fromkeys(run.bench for run in runs))
    for bench in benches:
        for figure in CROSSING_FIGURES[bench]:
            key = f"{bench}.{figure}"
            row = None if key in REFERENCE_ONLY else by_figure.get(key)
            if key in REFERENCE_ONLY:
                limit = "reference only"
            elif row:
                limit = limit_text(row)
            elif key in BENCH_FLOORS:
                limit = BENCH_FLOORS[key]
            else:
                raise ValueError(f"{key} has neither a row nor a floor of its bench")
            cells = [next((crossing_cell(run, figure, row) for run in runs if run.bench == bench and run.corner == name),
                          "not run") for name in names]
            lines.append(f"| {key} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def crossings(arguments):
    """BENCHES at each crossing of process, supply, temperature and passives, as corners of a variant configuration."""
    benches = arguments.benches.split()
    unknown = [bench for bench in benches if bench not in CROSSING_FIGURES]
    if unknown:
        raise ValueError(f"no crossing figures known for {' '.join(unknown)}")
    chosen = [crossing for crossing in CROSSINGS if not arguments.crossings or crossing[0] in arguments.crossings.split()]
    if arguments.crossings and len(chosen) != len(arguments.crossings.split()):
        raise ValueError(f"unknown crossing among {arguments.crossings}")
    root = Path(arguments.build, "crossings")
    config = crossing_config(arguments.config, root / "event_channel.crossings.toml")
    runs = [Run("crossing", config, bench, crossing[0], root / crossing[0] / bench) for bench in benches for crossing in chosen]
    run_all(runs, arguments.jobs)

    legend = ["| crossing | process | vdd | temp | res, cap, hbt |", "|---|---|---|---|---|"]
    legend += [f"| {name} | {process} | {vdd:g} V | {temp:g} C | {passives} |" for name, process, vdd, temp, passives in chosen]
    figures = crossing_table(runs, spec_rows(config), chosen)
    cpu = ["| CPU time | " + " | ".join(crossing[0] for crossing in chosen) + " |", "|---" * (len(chosen) + 1) + "|"]
    cpu += [f"| {bench} | " + " | ".join(f"{run.cpu:.0f} s" for run in runs if run.bench == bench) + " |" for bench in benches]
    blocks = ["\n".join(legend), figures, "\n".join(cpu)]
    print("\n" + "\n\n".join(blocks))
    write_results(Path(arguments.build, "crossings.txt"), [run.text() for run in runs] + blocks)
    missing = [run for run in runs if any(run.figure(figure) is None for figure in CROSSING_FIGURES[run.bench])]
    return 1 if missing else 0


def rate_runs(arguments):
    """The threshold_currents bench at tt with each ramp rate and the leak bench at tt, on the
    schematic, with Θ separated into its static part, the leak and the lag.  The ramp step stays
    at the deck's default at every rate: the 100/s ramp with ten times the step stopped with
    timestep too small."""
    if set(arguments.benches.split()) != {"threshold_currents", "leak"}:
        print("error: the rate runs take the benches threshold_currents and leak", file=sys.stderr)
        return 1
    kit = None if arguments.model == "kit" else Path(arguments.capped, "pdk").resolve()
    root = Path(arguments.build, "rates", arguments.model)
    rates = [float(value) for value in arguments.values.split()]
    runs = []
    for rate in rates:
        config = root / f"threshold.{rate:g}.toml"
        variant_config(arguments.config, "threshold_currents", config, variables={"ramp_rate": rate})
        runs.append(Run(f"{rate:g}/s", config, "threshold_currents", "tt", root / f"threshold.{rate:g}", kit,
                        schematic=True))
    runs.append(Run("constant light", arguments.config, "leak", "tt", root / "leak", kit, schematic=True))
    run_all(runs, arguments.jobs)

    blocks = [run.text() for run in runs]
    capped = str(Path(arguments.capped, "psp103.osdi").resolve())
    failed = [run for run in runs if run.status != "finished" or (kit and run.model != capped)]
    if failed:
        blocks.append("no separation: " + ", ".join(f"{run.bench} {run.label} {run.status}, psp103 from {run.model}"
                                                    for run in failed))
        write_results(Path(arguments.build, f"rates.{arguments.model}.txt"), blocks)
        return 1
    try:
        leak = runs[-1].figures
        separated = rates_table([(rate, run.figures["theta_on"], run.figures["theta_off"],
                                  1e-6 * run.figures["lag_on_us"], 1e-6 * run.figures["lag_off_us"])
                                 for rate, run in zip(rates, runs)],
                                leak["leak_rate_hz"], 1e-3 * leak["vd_drift_mv_per_s"],
                                {label: [(1e3 * run.figures[f"vd_slope_{label.lower()}_mv_per_us"],
                                          1e-3 * run.figures[f"release_step_{label.lower()}_mv"]) for run in runs[:-1]]
                                 for label in ("ON", "OFF")})
    except (KeyError, SeparationError) as error:
        blocks.append(f"no separation: {error}")
        write_results(Path(arguments.build, f"rates.{arguments.model}.txt"), blocks)
        return 1
    print("\n" + "\n".join(separated))
    write_results(Path(arguments.build, f"rates.{arguments.model}.txt"), blocks + ["\n".join(separated)])
    return 0


# benches whose rows bind the extracted core, with their corners and mismatch samples
SCHEMATIC_ROWS = (
    ("drift", "tt", 0), ("drift", "ss_cold", 0), ("drift", "ff_hot", 0),
    ("threshold", "tt", 30),
    ("latency", "tt", 0), ("latency", "ss_cold", 0), ("latency", "ff_hot", 0),
    ("leak", "ff_hot", 0),
)
ROW_LINE = re.compile(r"row (\w+), ([^:]+): (.+?) \((.*)\)(?: at (\S+))?")


def expected_rows(rows, bench, corner, samples):
    """Rows that a run of bench at corner judges: those of its figures that hold there, and the
    mismatch rows only where the run has samples."""
    return [row for row in rows.values()
            if row["figure"].split(".")[0] == bench and corner in row.get("corners", [corner])
            and (samples > 0 or not row.get("samples"))]


def row_verdicts(run):
    """signoff's row lines of a run, as {row: (verdict, value)}; a row line that does not parse fails."""
    verdicts = {}
    for line in run.rows:
        match = ROW_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{run.bench} {run.corner}: unparsed row line {line!r}")
        verdicts[match[1]] = (match[2], match[3])
    return verdicts


def schematic_row_table(runs, rows):
    """One line for each row of each run, with its limit and signoff's value and verdict."""
    lines = ["| row | figure | corner | limit | value | verdict |", "|---|---|---|---|---|---|"]
    missing = 0
    for run in runs:
        verdicts = row_verdicts(run)
        for row in expected_rows(rows, run.bench, run.corner, run.samples):
            verdict, value = verdicts.get(row["name"], (run.status.split(" (")[0], "none"))
            missing += row["name"] not in verdicts
            statistic = f", {row['statistic']} of {run.samples}" if row.get("samples") else ""
            lines.append(f"| {row['name']} | {row['figure']}{statistic} | {run.corner} | {limit_text(row)} | "
                         f"{value} | {verdict} |")
    return "\n".join(lines), missing


def schematic_rows(arguments):
    """The rows bound to the extracted core, run on the schematic, each bench and corner in its own folder."""
    chosen = [entry for entry in SCHEMATIC_ROWS if entry[0] in arguments.benches.split()]
    if arguments.corners:
        chosen = [entry for entry in chosen if entry[1] in arguments.corners.split()]
    if not chosen:
        raise ValueError(f"no schematic row run among {arguments.benches} at {arguments.corners or 'any corner'}")
    root = Path(arguments.build)
    rows = spec_rows(arguments.config)
    plain = [Run("schematic", arguments.config, bench, corner, root / f"{bench}.{corner}", schematic=True)
             for bench, corner, samples in chosen if not samples]
    sampled = [Run("schematic", arguments.config, bench, corner, root / f"{bench}.{corner}", samples=samples,
                   cores=arguments.jobs, schematic=True)
               for bench, corner, samples in chosen if samples]

    # a run with samples takes all the jobs and runs alone
    run_all(plain, arguments.jobs)
    run_all(sampled, 1)

    runs = plain + sampled
    figures, missing = schematic_row_table(runs, rows)
    cpu = ["| run | status | CPU time |", "|---|---|---|"]
    cpu += [f"| {run.bench} {run.corner} | {run.status} | {run.cpu:.0f} s |" for run in runs]
    blocks = [figures, "\n".join(cpu)]
    print("\n" + "\n\n".join(blocks))
    write_results(root / "rows.txt", [run.text() for run in runs] + blocks)
    return 1 if missing or any(run.status != "finished" for run in runs) else 0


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
    limits.add_argument("--protocol", action="store_true", help="tabulate the protocol error counts")
    crossing = commands.add_parser("crossings")
    crossing.add_argument("--crossings", default="", help="names of the crossings to run, all if empty")
    rated = commands.add_parser("rates")
    rated.add_argument("--values", default="1000 300 100", help="ramp rates in ln units per second")
    rated.add_argument("--model", choices=["capped", "kit"], default="capped")
    rated.add_argument("--capped", default="build/psp103_capped")
    bound = commands.add_parser("schematic-rows")
    bound.add_argument("--corners", default="", help="corners to run, all of each bench's if empty")
    arguments = parser.parse_args(argv)
    commands = {"models": models, "numerics": numerics, "steps": step_limits, "crossings": crossings,
                "rates": rate_runs, "schematic-rows": schematic_rows}
    return commands[arguments.command](arguments)


if __name__ == "__main__":
    sys.exit(main())
