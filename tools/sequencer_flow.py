import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN_PATH = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")

ROUTE_METRICS = {
    "route_drc": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
    "antenna_pins": "detailedroute__antenna__violating__pins",
}

# the kit's minimal deck also checks whole-chip densities, which a block inside
# the event channel macro cannot meet alone and the chip's fill sets
CHIP_DENSITY = re.compile(r"\bglobal\b.*\bdensity\b|\bchip area\b", re.IGNORECASE)

DRT_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*"),
    re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+"),
)


class ReportError(Exception):
    pass


def route_drc_markers(text):
    markers = 0
    expected = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not DRT_LINES[expected].fullmatch(line):
            raise ReportError(f"detailed route DRC report line {number} not understood: {line!r}")
        markers += expected == 0
        expected = (expected + 1) % len(DRT_LINES)
    if expected:
        raise ReportError("detailed route DRC report ends inside a marker")
    return markers


def route_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for name, key in ROUTE_METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics give no count {key}")
        counts[name] = value
    return counts


def klayout_markers(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report is not XML: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise ReportError("KLayout DRC report has no categories or items")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is None:
            raise ReportError("KLayout DRC category without a name")
        descriptions[name.strip("'")] = category.findtext("description") or ""

    rules, density = 0, 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"KLayout DRC marker of unknown category {name!r}")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"KLayout DRC marker of {name} has multiplicity {multiplicity!r}")
        if CHIP_DENSITY.search(descriptions[name]):
            density += int(multiplicity)
        else:
            rules += int(multiplicity)
    return rules, density


def timing(text, corner):
    found = {}
    patterns = {
        "corner": r"corner (\S+)",
        "setup": r"worst slack max (\S+)",
        "hold": r"worst slack min (\S+)",
        "unrouted": r"unrouted nets (\S+)",
    }
    for name, pattern in patterns.items():
        values = re.findall(rf"^{pattern}$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"timing report at {corner}: {len(values)} lines of '{pattern}'")
        found[name] = values[0]
    if found["corner"] != corner:
        raise ReportError(f"timing report for {corner} is of corner {found['corner']}")

    slacks = {}
    for name in ("setup", "hold"):
        try:
            slacks[name] = float(found[name])
        except ValueError:
            raise ReportError(f"{name} slack at {corner} is not a number: {found[name]}") from None
        if not math.isfinite(slacks[name]):
            raise ReportError(f"{name} slack at {corner} is {found[name]}: nothing was timed")
    if not found["unrouted"].isdigit():
        raise ReportError(f"unrouted net count at {corner} is not a count: {found['unrouted']}")
    return slacks["setup"], slacks["hold"], int(found["unrouted"])


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    result = {}

    # final route
    counts = route_metrics(read(logs / "5_2_route.json"))
    markers = route_drc_markers(read(reports / "5_route_drc.rpt"))
    if markers != counts["route_drc"]:
        raise ReportError(f"route DRC report holds {markers} markers, its metrics {counts['route_drc']}")
    result.update(counts)
    result["klayout_drc"], result["chip_density_markers"] = klayout_markers(read(reports / "6_drc.lyrdb"))

    # timing
    unrouted = set()
    for corner in CORNERS:
        setup, hold, nets = timing(read(work / f"timing_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        unrouted.add(nets)
    if len(unrouted) != 1:
        raise ReportError(f"the corners count different unrouted nets: {sorted(unrouted)}")
    result["unrouted_nets"] = unrouted.pop()

    result["violations"] = sum(result[name] for name in
                               ("route_drc", "antenna_nets", "antenna_pins", "klayout_drc", "unrouted_nets"))
    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    return result


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as handle:
        status = subprocess.run([str(FLOW_SCRIPT), str(work)], stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"the flow stopped with status {status}, log in {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path)
    parser.add_argument("--no-run", action="store_true")
    arguments = parser.parse_args()
    work = arguments.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    work = work.resolve()

    try:
        if not arguments.no_run:
            run_flow(work)
        result = figures(work)
    except ReportError as error:
        sys.exit(f"sequencer_flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
