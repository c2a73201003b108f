import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sequencer_tb  # noqa: E402
from sequencer_tb import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "sequencer_tb"
FAILING = (CASES / "failing.log").read_text()


def test_known_answer():
    assert sequencer_tb.read_log(FAILING, "failing") == {
        "checks": 2892, "cycles": 326, "unknown_outputs": 2, "failures": 3}


def test_totals_add_both_views_in_either_order():
    rtl = {"failures": 3, "unknown_outputs": 0}
    gate = {"failures": 0, "unknown_outputs": 5}
    for runs in ({"rtl": rtl, "gate": gate}, {"gate": gate, "rtl": rtl}):
        result = sequencer_tb.totals(runs)
        assert result["failures"] == 3
        assert result["unknown_outputs"] == 5
        assert result["rtl_failures"] == 3 and result["gate_unknown_outputs"] == 5


# logs that must fail

@pytest.mark.parametrize("text", [
    FAILING.replace("unknown_outputs = 2\n", ""),
    FAILING.replace("failures = 3\n", ""),
    FAILING.replace("cycles = 326\n", ""),
], ids=["no_unknown_outputs", "no_failures", "no_cycles"])
def test_missing_figure_fails(text):
    with pytest.raises(BenchError, match="0 lines"):
        sequencer_tb.read_log(text, "case")


@pytest.mark.parametrize("line", ["failures = 3.5", "failures = -3", "failures = x", "failures =", "failures = 3 4"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        sequencer_tb.read_log(FAILING.replace("failures = 3", line), "case")


def test_figure_printed_twice_fails():
    text = FAILING.replace("failures = 3\n", "failures = 3\nfailures = 0\n")
    with pytest.raises(BenchError, match="2 lines of failures"):
        sequencer_tb.read_log(text, "case")


def test_failures_not_last_fails():
    text = FAILING.replace("unknown_outputs = 2\nfailures = 3\n", "failures = 3\nunknown_outputs = 2\n")
    with pytest.raises(BenchError, match="last figure"):
        sequencer_tb.read_log(text, "case")


def test_run_without_finish_fails():
    text = "\n".join(line for line in FAILING.splitlines() if "$finish" not in line)
    with pytest.raises(BenchError, match="finish"):
        sequencer_tb.read_log(text, "case")


@pytest.mark.parametrize("name", ["fatal.log", "error.log"])
def test_fatal_or_error_line_fails(name):
    text = (CASES / name).read_text()
    if "$finish" not in text:
        text += "tb/wake_sequencer_tb.sv:302: $finish called at 3260000000 (1ps)\n"
    with pytest.raises(BenchError, match="(?i)fatal|error"):
        sequencer_tb.read_log(text, "case")


def test_nothing_checked_fails():
    with pytest.raises(BenchError, match="checked nothing"):
        sequencer_tb.read_log(FAILING.replace("checks = 2892", "checks = 0"), "case")


def test_empty_log_fails():
    with pytest.raises(BenchError):
        sequencer_tb.read_log("", "case")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BenchError, match="missing tool: iverilog, vvp"):
        sequencer_tb.check_tools()


def test_missing_gate_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sequencer_tb, "GATE_NETLIST", sequencer_tb.ROOT / "build" / "rtl" / "nothing.v")
    with pytest.raises(BenchError, match="make sequencer"):
        sequencer_tb.sources("gate")


def test_missing_cell_models_fail(monkeypatch, tmp_path):
    netlist = tmp_path / "wake_sequencer.v"
    netlist.write_text("module wake_sequencer; endmodule\n")
    monkeypatch.setattr(sequencer_tb, "GATE_NETLIST", netlist)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing cell models"):
        sequencer_tb.sources("gate")


# runs that must fail

def test_compile_failure_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module wake_sequencer_tb(\n")
    monkeypatch.setattr(sequencer_tb, "TESTBENCH", broken)
    with pytest.raises(BenchError, match="iverilog failed"):
        sequencer_tb.run_view(tmp_path, "rtl")


def test_stopped_run_fails(monkeypatch, tmp_path):
    stopping = tmp_path / "stopping_tb.sv"
    stopping.write_text("module wake_sequencer_tb;\n"
                        "    initial begin\n"
                        "        $display(\"failures = 0\");\n"
                        "        $fatal(1, \"stopped\");\n"
                        "    end\n"
                        "endmodule\n")
    monkeypatch.setattr(sequencer_tb, "TESTBENCH", stopping)
    with pytest.raises(BenchError, match="status|finish|fatal"):
        sequencer_tb.run_view(tmp_path, "rtl")
