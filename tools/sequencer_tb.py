import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "wake_sequencer_tb.sv"
MODEL = ROOT / "model" / "event_channel.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
RTL = ROOT / "rtl" / "wake_sequencer.sv"
GATE_NETLIST = ROOT / "build" / "rtl" / "wake_sequencer.v"
CELL_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOOLS = ("iverilog", "vvp")
VIEWS = ("rtl", "gate")

# figures of the testbench, failures last
FIGURES = ("checks", "cycles", "unknown_outputs", "failures")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=.*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(fatal|error)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def read_log(text, name):
    if "$finish called" not in text:
        raise BenchError(f"{name}: the run did not reach $finish")
    error = ERROR_LINE.search(text)
    if error:
        raise BenchError(f"{name}: {error.group(0).strip()}")

    lines = [match.group(0).strip() for match in FIGURE_LINE.finditer(text)]
    names = [line.split("=")[0].strip() for line in lines]
    figures = {}
    for figure in FIGURES:
        found = [line for line, label in zip(lines, names) if label == figure]
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} lines of {figure}, one expected")
        match = re.fullmatch(rf"{figure} = (\d+)", found[0])
        if not match:
            raise BenchError(f"{name}: garbled figure line {found[0]!r}")
        figures[figure] = int(match.group(1))
    if names[-1] != "failures":
        raise BenchError(f"{name}: the last figure line is {lines[-1]!r}, not failures")
    if figures["checks"] == 0 or figures["cycles"] == 0:
        raise BenchError(f"{name}: the testbench checked nothing")
    return figures


def totals(runs):
    result = {}
    for view, figures in runs.items():
        for figure in ("failures", "unknown_outputs"):
            result[f"{view}_{figure}"] = figures[figure]
    for figure in ("failures", "unknown_outputs"):
        result[figure] = sum(figures[figure] for figures in runs.values())
    return result


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")


def sources(view):
    if view == "rtl":
        return [TESTBENCH, RTL, MODEL]
    if not GATE_NETLIST.is_file():
        raise BenchError(f"{GATE_NETLIST} is missing, make sequencer writes it")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = [Path(pdk_root) / CELL_MODELS / name for name in CELL_FILES]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"missing cell models {path}")
    return [TESTBENCH, GATE_NETLIST, *cells, MODEL]


def run_view(folder, view):
    binary = folder / f"{view}.vvp"
    compile_log = folder / f"{view}_compile.log"
    with open(compile_log, "w") as handle:
        status = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources(view)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed on the {view} view, see {compile_log}")

    log = folder / f"{view}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(binary), f"+model_params={MODEL_PARAMS}"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"vvp stopped with status {status} on the {view} view, see {log}")
    return read_log(text, str(log))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path)
    arguments = parser.parse_args()
    work = arguments.work
    if work is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("sequencer_tb: give --work DIR or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        work = Path(os.environ["SIGNOFF_DIR"])
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        check_tools()
        runs = {view: run_view(work, view) for view in VIEWS}
    except (BenchError, OSError) as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1
    for name, value in totals(runs).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
