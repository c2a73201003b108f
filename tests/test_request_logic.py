import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

VDD = 1.2
RAMP = 100e-6
ACK_DELAY = 0.1e-6
WITHDRAW = 0.3e-6
ACK_WIDTH = 30e-6
CMP_RISE = 5e-6
CMP_FALL_RATE = 50e3
EDGE = 10e-9
COLUMNS = ["vdd", "sign", "left", "vd", "cmp_on", "cmp_off", "req_on", "req_off", "ack"]


class Run:
    """Ideal request run: each wanted event trips after RAMP and is acknowledged, one at a time."""

    def __init__(self, signs, start=20e-6):
        self.signs = list(signs)
        self.points = {name: [(0.0, 0.0)] for name in COLUMNS}
        self.points["vdd"] = [(0.0, VDD)]
        self.points["cmp_off"] = [(0.0, VDD)]
        self.points["sign"] = [(0.0, float(self.signs[0]))]
        self.points["left"] = [(0.0, float(len(self.signs)))]
        self.requests = []
        time = start
        for index, sign in enumerate(self.signs):
            request = time + RAMP
            self.requests.append((request, sign))
            self.comparator(request, sign)
            self.pulse("req_on" if sign > 0 else "req_off", request, request + WITHDRAW)
            self.pulse("ack", request + ACK_DELAY, request + ACK_DELAY + ACK_WIDTH)
            middle = request + ACK_DELAY + ACK_WIDTH / 2
            following = self.signs[index + 1] if index + 1 < len(self.signs) else 0
            self.step("sign", middle, following)
            self.step("left", middle, len(self.signs) - index - 1)
            time = request + ACK_DELAY + ACK_WIDTH
        self.end = time + 50e-6

    def step(self, name, when, value):
        self.points[name] += [(when, self.points[name][-1][1]), (when + EDGE, float(value))]

    def pulse(self, name, rise, fall, high=VDD):
        self.points[name] += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
        self.points[name].sort()

    def comparator(self, request, sign):
        if sign > 0:
            self.points["cmp_on"] += [(request - CMP_RISE, 0.0), (request, VDD), (request + 1e-6, 0.0)]
        else:
            drop = VDD / 2
            self.points["cmp_off"] += [(request - drop / CMP_FALL_RATE, VDD), (request, VDD - drop),
                                       (request + 1e-6, VDD)]

    def extra_request(self, name, rise, fall, acknowledged=True):
        self.pulse(name, rise, fall)
        if acknowledged:
            self.pulse("ack", rise + ACK_DELAY, rise + ACK_DELAY + ACK_WIDTH)

    def write(self, path):
        times = sorted({when for points in self.points.values() for when, _ in points if when < self.end} | {self.end})
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + [f"v({name})" for name in COLUMNS]) + "\n")
            for when in times:
                values = [measure.interpolate([p[0] for p in self.points[name]], [p[1] for p in self.points[name]], when)
                          for name in COLUMNS]
                handle.write(" ".join(f"{value:.10e}" for value in [when] + values) + "\n")
        return path


SIGNS = [1, 1, -1, 1, -1, -1, -1, 1]


def errors_of(tmp_path, run):
    return measure.request_errors(measure.Waveforms(run.write(str(tmp_path / "request_logic.txt"))))


def test_clean_run(tmp_path):
    found = errors_of(tmp_path, Run(SIGNS))
    assert found == {"missed": 0, "doubled": 0, "wrong_sign": 0, "double_requests": 0, "handshake": 0,
                     "on_events": 4, "off_events": 4}


def test_request_times_and_signs(tmp_path):
    run = Run(SIGNS)
    waves = measure.Waveforms(run.write(str(tmp_path / "request_logic.txt")))
    found = measure.request_sequence(waves, VDD)
    assert [sign for _, sign in found] == SIGNS
    for (when, _), (wanted, _) in zip(found, run.requests):
        assert when == pytest.approx(wanted + EDGE / 2, abs=1e-12)


def test_comparator_edges(tmp_path):
    waves = measure.Waveforms(Run(SIGNS).write(str(tmp_path / "request_logic.txt")))
    rise, fall = measure.comparator_edges(waves)
    assert rise == pytest.approx(0.4 * CMP_RISE, rel=1e-3)
    assert fall == pytest.approx(CMP_FALL_RATE, rel=1e-3)


def test_doubled_request_within_one_handshake(tmp_path):
    run = Run(SIGNS)
    request = run.requests[2][0]
    run.pulse("req_off", request + 2e-6, request + 3e-6)
    found = errors_of(tmp_path, run)
    assert (found["doubled"], found["wrong_sign"], found["off_events"]) == (1, 0, 5)


def test_request_again_at_release(tmp_path):
    run = Run(SIGNS)
    release = run.requests[0][0] + ACK_DELAY + ACK_WIDTH
    run.extra_request("req_on", release + 1e-6, release + 1.3e-6)
    found = errors_of(tmp_path, run)
    assert (found["doubled"], found["wrong_sign"], found["on_events"]) == (1, 0, 5)


def test_late_request_after_release_is_not_doubled(tmp_path):
    run = Run([1, 1])
    found = errors_of(tmp_path, run)
    assert found["doubled"] == 0
    assert measure.request_errors(measure.Waveforms(run.write(str(tmp_path / "a.txt"))), rearm=RAMP * 1.1)["doubled"] == 1


@pytest.mark.parametrize("index, wanted, raised", [(0, 1, "req_off"), (2, -1, "req_on")])
def test_wrong_sign(tmp_path, index, wanted, raised):
    signs = list(SIGNS)
    assert signs[index] == wanted
    run = Run(signs)
    right = "req_on" if wanted > 0 else "req_off"
    request = run.requests[index][0]
    run.points[right] = [point for point in run.points[right] if not request <= point[0] <= request + WITHDRAW + EDGE]
    run.pulse(raised, request, request + WITHDRAW)
    found = errors_of(tmp_path, run)
    assert found["wrong_sign"] == 1
    assert found["on_events"] - found["off_events"] == -2 * wanted


@pytest.mark.parametrize("first, second", [("req_on", "req_off"), ("req_off", "req_on")])
def test_both_requests_high(tmp_path, first, second):
    signs = [1 if first == "req_on" else -1] * 3
    run = Run(signs)
    request = run.requests[1][0]
    run.pulse(second, request + 0.1e-6, request + 0.2e-6)
    found = errors_of(tmp_path, run)
    assert (found["double_requests"], found["wrong_sign"]) == (1, 1)


def test_missed_event(tmp_path):
    run = Run(SIGNS)
    run.points["left"][-1] = (run.points["left"][-1][0], 2.0)
    assert errors_of(tmp_path, run)["missed"] == 2


def test_request_withdrawn_before_ack(tmp_path):
    run = Run(SIGNS)
    request = run.requests[3][0]
    run.points["ack"] = [point for point in run.points["ack"] if not request <= point[0] <= request + 1e-6]
    run.pulse("ack", request + 1e-6, request + ACK_DELAY + ACK_WIDTH)
    assert errors_of(tmp_path, run)["handshake"] == 1


def test_ack_high_at_the_end(tmp_path):
    run = Run(SIGNS)
    run.end = run.requests[-1][0] + 10e-6
    assert errors_of(tmp_path, run)["handshake"] == 1


def write_folder(folder, main, low):
    main.write(str(folder / "request_logic.txt"))
    low.write(str(folder / "request_logic_low.txt"))


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().splitlines())}


@pytest.mark.parametrize("faulty", ["main", "low"])
def test_errors_add_over_both_runs(tmp_path, capsys, faulty):
    runs = {"main": Run(SIGNS), "low": Run([-1, 1, -1])}
    runs[faulty].points["left"][-1] = (runs[faulty].points["left"][-1][0], 3.0)
    write_folder(tmp_path, runs["main"], runs["low"])
    assert measure.main(["request_logic", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["errors"] == 3
    assert printed["missed"] == 3
    assert (printed["on_events"], printed["off_events"]) == (4, 4)
    assert (printed["on_events_100pa"], printed["off_events_100pa"]) == (1, 2)


def test_missing_run_fails(tmp_path, capsys):
    Run(SIGNS).write(str(tmp_path / "request_logic.txt"))
    assert measure.main(["request_logic", "--dir", str(tmp_path)]) == 1
    assert "errors" not in capsys.readouterr().out


def test_missing_sign_column_fails(tmp_path):
    path = Run(SIGNS).write(str(tmp_path / "request_logic.txt"))
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        for line in lines:
            fields = line.split()
            handle.write(" ".join(fields[:2] + fields[3:]) + "\n")
    with pytest.raises(measure.MeasureError, match="no column sign"):
        measure.request_errors(measure.Waveforms(path))


def test_garbled_values_fail(tmp_path):
    run = Run(SIGNS)
    run.points["left"][-1] = (run.points["left"][-1][0], 0.5)
    with pytest.raises(measure.MeasureError, match="not a count"):
        errors_of(tmp_path, run)
    run = Run(SIGNS)
    run.points["sign"].append((run.end, 3.0))
    with pytest.raises(measure.MeasureError, match="sign outside"):
        errors_of(tmp_path, run)


def test_no_request_fails(tmp_path):
    run = Run([1])
    run.points["req_on"] = [(0.0, 0.0)]
    with pytest.raises(measure.MeasureError, match="no request"):
        errors_of(tmp_path, run)
