import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_bench import BenchError  # noqa: E402
from netlist import NetlistError  # noqa: E402

BALANCE = 0.8
VDD = 1.2
PORTS = "vdd vss pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off"

PIXEL = f"""* pixel_core
.subckt comparator vdd vd out w=0.15u
Xin out vd vdd vdd sg13_lv_pmos w={{w}} l=10u
.ends comparator

.subckt pixel_core {PORTS}
Xamp vd vr vdd vdd sg13_lv_pmos w=0.15u l=10u
Xon vdd vd cmp_on comparator
Xoff1 vdd vd cmp_off comparator w=0.24u
Xoff2 cmp_off vd vdd vdd sg13_lv_pmos w=0.24u l=10u
Xsink vd vb_d vss vss sg13_lv_nmos w=6u l=0.13u
.ends pixel_core
"""


def write_table(path, scale, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# input sizes

def test_input_sizes_sum_each_group(tmp_path):
    path = tmp_path / "pixel.spice"
    path.write_text(PIXEL)
    sizes = model_bench.input_sizes(str(path))
    assert sizes["vd"] == pytest.approx(0.015)
    assert sizes["cmp_on"] == pytest.approx(0.015)
    assert sizes["cmp_off"] == pytest.approx(0.048)


def test_input_sizes_need_every_group(tmp_path):
    path = tmp_path / "pixel.spice"
    path.write_text(PIXEL.replace("Xon vdd vd cmp_on comparator\n", ""))
    with pytest.raises(BenchError, match="cmp_on"):
        model_bench.input_sizes(str(path))


@pytest.mark.parametrize("text, value", [("0.24u", 0.24e-6), ("10u", 10e-6), ("2meg", 2e6), ("3", 3.0), ("1.5e-6", 1.5e-6)])
def test_parameter_numbers(text, value):
    assert model_bench.parameter_number(text) == pytest.approx(value)
    assert model_bench.parameter_number(f"{{({text})}}") == pytest.approx(value)


@pytest.mark.parametrize("text", ["u", "{w}", "1.2.3u", ""])
def test_parameter_numbers_refuse_garbled_text(text):
    with pytest.raises(NetlistError):
        model_bench.parameter_number(text)


# amplifier lag

def lagged_ramp(tau, slope=500.0, end=300e-6, step=0.5e-6):
    time = [index * step for index in range(int(end / step) + 1)]
    target = [BALANCE - slope * when for when in time]
    measured = [BALANCE - slope * (when - tau * (1 - math.exp(-when / tau))) for when in time]
    return time, target, measured


@pytest.mark.parametrize("tau", [10e-6, 20e-6, 40e-6])
def test_lag_fit_finds_a_known_lag(tau):
    time, target, measured = lagged_ramp(tau)
    assert model_bench.lag_fit(time, target, measured, BALANCE) == pytest.approx(tau, rel=0.02)


def test_lag_fit_fails_at_its_bound():
    time, target, _ = lagged_ramp(20e-6)
    with pytest.raises(BenchError, match="bound"):
        model_bench.lag_fit(time, target, list(target), BALANCE)


# comparator trips

def trip_table(path, on_trip, off_trip):
    """Comparator outputs against a swept vd: cmp_on rests near 0 V and rises below balance,
    cmp_off rests near vdd and falls above it, each by 0.1 V at its trip."""
    rows = []
    for index in range(901):
        vd = 0.2 + index * 0.001
        cmp_on = 0.01 + 0.1 * math.exp((BALANCE - on_trip - vd) / 0.005)
        cmp_off = VDD - 0.01 - 0.1 * math.exp((vd - BALANCE - off_trip) / 0.005)
        rows.append((vd, min(cmp_on, VDD), max(cmp_off, 0.0)))
    write_table(path, "v-sweep", ["v(xpix.cmp_on)", "v(xpix.cmp_off)"], rows)


@pytest.mark.parametrize("on_trip, off_trip", [(0.09, 0.14), (0.14, 0.09)])
def test_comparator_trips_each_on_its_side(tmp_path, on_trip, off_trip):
    trip_table(tmp_path / "model_trips.txt", on_trip, off_trip)
    trips = model_bench.comparator_trips(str(tmp_path), BALANCE)
    assert trips["on"] == pytest.approx(on_trip, abs=0.002)
    assert trips["off"] == pytest.approx(off_trip, abs=0.002)


def test_comparator_trips_fail_without_a_trip(tmp_path):
    trip_table(tmp_path / "model_trips.txt", 0.7, 0.14)
    with pytest.raises(BenchError, match="never leaves"):
        model_bench.comparator_trips(str(tmp_path), BALANCE)


def test_comparator_trips_fail_on_a_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.comparator_trips(str(tmp_path), BALANCE)


def test_comparator_trips_fail_on_a_garbled_table(tmp_path):
    trip_table(tmp_path / "model_trips.txt", 0.09, 0.14)
    path = tmp_path / "model_trips.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.comparator_trips(str(tmp_path), BALANCE)


# leak

def leak_table(path, drift, end=20e-3):
    rows = []
    for index in range(1001):
        when = index * end / 1000
        hold = VDD if when < 20e-6 else 0.0
        vd = BALANCE + (drift * (when - 20e-6) if when >= 20e-6 else 0.0)
        rows.append((when, hold, vd, 0.01, VDD - 0.01))
    write_table(path, "time", ["v(hold)", "v(xpix.vd)", "v(xpix.cmp_on)", "v(xpix.cmp_off)"], rows)


@pytest.mark.parametrize("drift", [-6.0, 3.0])
def test_leak_rate_keeps_its_sign(tmp_path, drift):
    leak_table(tmp_path / "model_leak.txt", drift)
    assert model_bench.leak_rate(str(tmp_path), VDD) == pytest.approx(drift, rel=1e-3)


def test_leak_rate_fails_on_an_early_trip(tmp_path):
    leak_table(tmp_path / "model_leak.txt", -6.0, end=1e-3)
    with pytest.raises(BenchError, match="left its rest level"):
        model_bench.leak_rate(str(tmp_path), VDD)
