import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

VDD = 1.2
STEP = 0.25e-6
BALANCE = 0.8
GAIN = 16.0
FOLLOWER_REST = 0.4
FOLLOWER_SLOPE = 0.03      # follower volts per unit of ln intensity
CMP_CURRENT = 1e-9
CMP_SLOPE = 0.04
ANALOG_COLUMNS = ["vsf", "on_input_ids", "on_input_gm", "on_sink_ids", "off_input_ids", "off_input_gm", "off_sink_ids"]


class Pixel:
    """Ideal event pixel: vd follows the follower's move since the last reset release through
    a gain and a first-order lag, and a comparator fires where vd crosses its trip level,
    which lies one threshold of ln intensity from balance.  A leak moves vd at a constant rate
    from each release on."""

    def __init__(self, theta_on, theta_off, cmp_rise=20e-6, cmp_to_request=10e-6, ack_width=50e-6,
                 lag=0.0, kicks=(0.0,), leak=0.0):
        self.theta_on = theta_on
        self.theta_off = theta_off
        self.cmp_rise = cmp_rise
        self.cmp_to_request = cmp_to_request
        self.ack_width = ack_width
        self.lag = lag
        self.kicks = kicks
        self.leak = leak

    def run(self, light, end, armed=20e-6, step=STEP):
        rows = []
        trip_on = BALANCE - GAIN * FOLLOWER_SLOPE * self.theta_on
        trip_off = BALANCE - GAIN * FOLLOWER_SLOPE * self.theta_off
        start = None
        trip = None
        releases = 0
        moved = response = previous = 0.0
        kick = 0.0
        released = armed
        time = 0.0
        while time <= end:
            level = light(time)
            vsf = FOLLOWER_REST + FOLLOWER_SLOPE * level
            cmp_on = cmp_off = req_on = req_off = ack = 0.0
            if start is None and time >= armed:
                start, previous = vsf, 0.0
            if start is not None:
                moved = vsf - start
                if self.lag > 0:
                    rate = (moved - previous) / step
                    decay = math.exp(-step / self.lag)
                    response = moved - rate * self.lag + (response - previous + rate * self.lag) * decay
                else:
                    response = moved
                previous = moved
            vd = BALANCE + kick - GAIN * response + (self.leak * (time - released) if start is not None else 0.0)
            if trip is None and start is not None:
                if vd <= trip_on:
                    trip = (time, 1)
                elif vd >= trip_off:
                    trip = (time, -1)
            if trip is not None:
                since = time - trip[0]
                request = since - self.cmp_to_request
                swing = min(1.0, since / self.cmp_rise) * VDD
                if 0 <= request < 1e-6:
                    req_on, req_off = (VDD, 0.0) if trip[1] > 0 else (0.0, VDD)
                if request >= 0.5e-6:
                    ack = VDD
                    swing = 0.0
                    vd = BALANCE
                if request >= 0.5e-6 + self.ack_width:
                    ack = 0.0
                    trip = None
                    start, moved, response, previous = vsf, 0.0, 0.0, 0.0
                    kick = self.kicks[releases % len(self.kicks)]
                    releases += 1
                    released = time
                    vd = BALANCE + kick
                if trip is not None and trip[1] > 0:
                    cmp_on = swing
                elif trip is not None:
                    cmp_off = swing
            armed_level = VDD if time >= armed else 0.0
            on_input = -CMP_CURRENT * math.exp((trip_on - vd) / CMP_SLOPE)
            off_input = -CMP_CURRENT * math.exp((trip_off - vd) / CMP_SLOPE)
            rows.append((time, level, cmp_on, VDD - cmp_off, req_on, req_off, ack, armed_level,
                         vd, vsf, on_input, abs(on_input) / CMP_SLOPE, CMP_CURRENT,
                         off_input, abs(off_input) / CMP_SLOPE, CMP_CURRENT))
            time += step
        return rows


def write(path, rows, extra=None, leave_out=()):
    """extra maps more column names to functions of a row, and replaces a column of that name;
    a row of Pixel carries vd and the analog columns after the first eight values."""
    extra = {"v(mismatch)": lambda row: 0.0, **(extra or {})}
    names = ["time", "v(lnip)", "v(cmp_on)", "v(cmp_off)", "v(req_on)", "v(req_off)", "v(ack)", "v(armed)",
             "v(vdd)", "v(vd)", "v(en)", "v(vp)"]
    analog = ANALOG_COLUMNS if len(rows[0]) > 8 else []
    names += [name for name in analog if name not in extra] + list(extra)
    kept = [index for index, name in enumerate(names) if name not in leave_out]
    with open(path, "w") as handle:
        handle.write(" ".join(names[index] for index in kept) + "\n")
        for row in rows:
            enable = VDD if row[0] >= 5e-6 else 0.0
            vd = row[8] if len(row) > 8 else BALANCE
            values = list(row[:8]) + [VDD, vd, enable, 0.7]
            values += [row[9 + ANALOG_COLUMNS.index(name)] for name in analog if name not in extra]
            values += [column(row) for column in extra.values()]
            handle.write(" ".join(f"{values[index]:.10e}" for index in kept) + "\n")


# amplifier input at 0.35 V of source-gate voltage, and the ON input at gm/I of half its
# weak-inversion value once its output has moved, which is an inversion coefficient of 2
DRIFT_COLUMNS = {
    "vr": lambda row: VDD - 0.35,
    "on_input_ids": lambda row: 1e-9,
    "on_input_gm": lambda row: 16e-9 if row[2] > 0.05 else 32e-9,
}


def ramps(rate, span, flat=100e-6):
    rise_end = flat + span / rate

    def light(time):
        if time < flat:
            return -span / 2
        if time < rise_end:
            return -span / 2 + rate * (time - flat)
        if time < rise_end + flat:
            return span / 2
        return max(-span / 2, span / 2 - rate * (time - rise_end - flat))

    return light, 2 * (rise_end + flat)


def threshold_file(tmp_path, theta_on, theta_off, name="threshold.txt", rate=1000.0, extra=None, end=None,
                   leave_out=()):
    light, ramp_end = ramps(rate, 2.6)
    write(tmp_path / name, Pixel(theta_on, theta_off).run(light, end or ramp_end), extra, leave_out)


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_threshold_known_answer(tmp_path, capsys):
    threshold_file(tmp_path, 0.25, -0.20)
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    # departure at 0.1 V of a 20 us swing adds 1.7 us, the request 10 us
    assert result["theta_on"] == pytest.approx(0.25 + 1000 * 20e-6 / 12, abs=2e-3)
    assert result["theta_off"] == pytest.approx(-0.20 - 1000 * 20e-6 / 12, abs=2e-3)
    assert result["theta_on_at_request"] == pytest.approx(0.26, abs=2e-3)
    assert result["theta_off_at_request"] == pytest.approx(-0.21, abs=2e-3)
    assert result["wrong_sign_requests"] == 0
    assert result["on_thresholds"] >= 5 and result["off_thresholds"] >= 5


def test_mismatch_sample_reads_the_on_ramp_alone(tmp_path, capsys):
    threshold_file(tmp_path, 0.25, -0.20, extra={"v(mismatch)": lambda row: 3e-3}, end=2.75e-3)
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["theta_on"] == pytest.approx(0.25 + 1000 * 20e-6 / 12, abs=2e-3)
    assert "theta_off" not in result and result["on_thresholds"] == 5


def test_nominal_run_ended_after_the_on_ramp_fails(tmp_path):
    threshold_file(tmp_path, 0.25, -0.20, end=2.75e-3)
    with pytest.raises(measure.MeasureError, match="OFF thresholds"):
        measure.run_threshold(str(tmp_path))


def test_threshold_without_mismatch_sense_fails(tmp_path):
    threshold_file(tmp_path, 0.25, -0.20, leave_out=("v(mismatch)",))
    with pytest.raises(measure.MeasureError, match="no column mismatch"):
        measure.run_threshold(str(tmp_path))


def test_threshold_scales_with_rate_and_sign(tmp_path, capsys):
    threshold_file(tmp_path, 0.125, -0.25, rate=500.0)
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["theta_on"] == pytest.approx(0.125 + 500 * 20e-6 / 12, abs=2e-3)
    assert result["theta_off"] == pytest.approx(-0.25 - 500 * 20e-6 / 12, abs=2e-3)


def test_ramp_segments_sign_and_rate():
    time = [0, 1e-3, 2e-3, 3e-3, 4e-3]
    light = [0, 0, 1, 1, -1]
    assert measure.ramp_segments(time, light) == [
        (1e-3, 2e-3, pytest.approx(1000.0)),
        (3e-3, 4e-3, pytest.approx(-2000.0)),
    ]


def test_crossings_edge_direction():
    time = [0, 1, 2, 3]
    values = [0, 1, 0, 1]
    assert measure.crossings(time, values, 0.5, rising=True) == [0.5, 2.5]
    assert measure.crossings(time, values, 0.5, rising=False) == [1.5]


def test_drift_picks_worst_in_both_orders():
    assert measure.worst_drift_pct(0.25, [0.20, 0.26]) == pytest.approx(20.0)
    assert measure.worst_drift_pct(0.25, [0.26, 0.20]) == pytest.approx(20.0)
    assert measure.worst_drift_pct(-0.25, [-0.30, -0.24]) == pytest.approx(20.0)
    assert measure.worst_drift_pct(-0.25, [-0.24, -0.30]) == pytest.approx(20.0)


DRIFT_STEP = 1e-6
# static thresholds and the leak of vd in V/s at each temperature, falling toward the ON trip;
# the pixel's vd moves GAIN * FOLLOWER_SLOPE = 0.48 V per ln unit, so the leak is 10, 20 and 40/s
DRIFT_CASE = {0: (0.275, -0.24, -4.8), 27: (0.25, -0.25, -9.6), 70: (0.24, -0.20, -19.2)}


def drift_light(quiet=1.1e-3, flat=200e-6, slow_span=2.0, slow_rate=300.0):
    """The drift bench's light: constant until quiet, then 2.4 up and 2.8 down at 1000/s and
    slow_span up and down at slow_rate, with flat between the ramps."""
    corners = [(0.0, -1.2), (quiet, -1.2)]
    for level, rate in ((1.2, 1000.0), (-1.6, 1000.0), (-1.6 + slow_span, slow_rate), (-1.6, slow_rate)):
        when, last = corners[-1]
        if len(corners) > 2:
            when += flat
            corners.append((when, last))
        corners.append((when + abs(level - last) / rate, level))

    def light(time):
        for (start, first), (end, last) in zip(corners, corners[1:]):
            if time <= end:
                return first + (last - first) * (time - start) / (end - start)
        return corners[-1][1]

    return light, corners[-1][0]


def drift_file(folder, temperature, theta_on=0.25, theta_off=-0.25, leak=-9.6, extra=None, quiet=1.1e-3,
               slow_span=2.0, slow_rate=300.0, step=DRIFT_STEP, **pixel):
    light, end = drift_light(quiet=quiet, slow_span=slow_span, slow_rate=slow_rate)
    rows = Pixel(theta_on, theta_off, leak=leak, **pixel).run(light, end, step=step)
    write(folder / f"drift_{temperature}.txt", rows, DRIFT_COLUMNS if extra is None else extra)


def leave_columns_out(source, target, names):
    with open(source) as handle:
        rows = [line.split() for line in handle]
    kept = [index for index, name in enumerate(rows[0]) if name not in names]
    with open(target, "w") as handle:
        handle.writelines(" ".join(row[index] for index in kept) + "\n" for row in rows)


@pytest.fixture(scope="module")
def drift_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drift")
    for temperature, (theta_on, theta_off, leak) in DRIFT_CASE.items():
        drift_file(folder, temperature, theta_on, theta_off, leak)
    return folder


def drift_figures(folder, temperature=27):
    return measure.drift_temperature(measure.Waveforms(str(folder / f"drift_{temperature}.txt")))


def test_drift_known_answer(drift_runs, capsys):
    measure.run_drift_currents(str(drift_runs))
    result = figures(capsys)
    assert result["theta_on_drift_pct"] == pytest.approx(10.0, abs=0.5)
    assert result["theta_off_drift_pct"] == pytest.approx(20.0, abs=0.5)
    for temperature, (theta_on, theta_off, leak) in DRIFT_CASE.items():
        assert result[f"theta_on_{temperature}c"] == pytest.approx(theta_on, rel=0.01)
        assert result[f"theta_off_{temperature}c"] == pytest.approx(theta_off, rel=0.01)
        assert result[f"leak_{temperature}c_per_s"] == pytest.approx(-leak / 0.48, rel=0.01)
        assert result[f"vd_drift_{temperature}c_mv_per_s"] == pytest.approx(1000 * leak, rel=0.01)
        # the request comes 10 us after the trip
        assert result[f"lag_on_{temperature}c_us"] == pytest.approx(10.0, abs=1.5)
        assert result[f"lag_off_{temperature}c_us"] == pytest.approx(10.0, abs=1.5)
        assert result[f"vd_release_kick_{temperature}c_mv"] == pytest.approx(0.0, abs=0.2)
    # the leak shortens ON events and lengthens OFF events, more so on the slow ramp
    assert result["theta_on_request_1000_27c"] == pytest.approx(0.25 * 1000 / 1020 + 0.01, abs=2e-3)
    assert result["theta_on_request_300_27c"] == pytest.approx(0.25 * 300 / 320 + 0.003, abs=1e-3)
    assert result["theta_off_request_1000_27c"] == pytest.approx(-0.25 * 1000 / 980 - 0.01, abs=2e-3)
    assert result["theta_off_request_300_27c"] == pytest.approx(-0.25 * 300 / 280 - 0.003, abs=1e-3)
    # the departure marker of a 20 us swing lies 1.7 us after the trip
    assert result["theta_on_trip_27c"] == pytest.approx(0.25 * 1000 / 1020 + 1.7e-3, abs=2e-3)
    assert result["protocol_errors"] == 0
    assert result["vsg_balance_27c_mv"] == pytest.approx(350.0, abs=0.5)
    assert result["on_trip_ic_70c"] == pytest.approx(2.0, abs=0.05)


def test_drift_picks_the_worst_temperature_in_both_orders(drift_runs, tmp_path, capsys):
    for temperature, other in ((0, 70), (27, 27), (70, 0)):
        shutil.copy(drift_runs / f"drift_{other}.txt", tmp_path / f"drift_{temperature}.txt")
    measure.run_drift(str(tmp_path))
    result = figures(capsys)
    assert result["theta_on_0c"] == pytest.approx(0.24, rel=0.01)
    assert result["theta_on_70c"] == pytest.approx(0.275, rel=0.01)
    assert result["theta_on_drift_pct"] == pytest.approx(10.0, abs=0.5)
    assert result["theta_off_drift_pct"] == pytest.approx(20.0, abs=0.5)


def test_drift_sees_a_doubled_threshold(tmp_path):
    drift_file(tmp_path, 0, 0.14, -0.14)
    drift_file(tmp_path, 27, 0.28, -0.28)
    low, high = drift_figures(tmp_path, 0), drift_figures(tmp_path, 27)
    assert high[1][0] / low[1][0] == pytest.approx(2.0, rel=0.01)
    assert high[-1][0] / low[-1][0] == pytest.approx(2.0, rel=0.01)


def test_drift_sees_a_doubled_lag(drift_runs, tmp_path):
    drift_file(tmp_path, 27, cmp_to_request=20e-6)
    slow, fast = drift_figures(tmp_path), drift_figures(drift_runs)
    for sign in (1, -1):
        assert slow[sign][0] == pytest.approx(0.25 * sign, rel=0.01)
        assert slow[sign][1] == pytest.approx(20e-6, abs=1.5e-6)
        assert slow[sign][1] - fast[sign][1] == pytest.approx(10e-6, abs=0.5e-6)


def test_drift_leak_toward_the_off_trip(drift_runs, tmp_path):
    drift_file(tmp_path, 27, leak=9.6)
    toward_off, toward_on = drift_figures(tmp_path), drift_figures(drift_runs)
    assert toward_off["leak"] == pytest.approx(-20.0, rel=0.01)
    assert toward_off[1][0] == pytest.approx(0.25, rel=0.01)
    assert toward_off[-1][0] == pytest.approx(-0.25, rel=0.01)
    # the slow ramp's requests trade places between the signs
    assert toward_off["request"][1, 300.0] == pytest.approx(-toward_on["request"][-1, 300.0], rel=0.01)
    assert toward_off["request"][-1, 300.0] == pytest.approx(-toward_on["request"][1, 300.0], rel=0.01)
    # the same requests read with the leak of the other sign give another threshold
    points = [(rate, toward_off["request"][1, rate]) for rate in (1000.0, 300.0)]
    assert measure.static_and_lag(points, 20.0, 1)[0] != pytest.approx(0.25, rel=0.05)


def test_drift_needs_the_slow_rate(tmp_path):
    drift_file(tmp_path, 0, slow_rate=500.0)
    with pytest.raises(measure.MeasureError, match="0 ON events at 300/s"):
        measure.run_drift(str(tmp_path))


def test_drift_needs_four_events_on_the_slow_ramps(tmp_path):
    drift_file(tmp_path, 0, slow_span=0.9)
    with pytest.raises(measure.MeasureError, match="events at 300/s, 4 needed"):
        measure.run_drift(str(tmp_path))


def test_drift_needs_the_quiet_segment(tmp_path):
    drift_file(tmp_path, 0, quiet=0.6e-3)
    with pytest.raises(measure.MeasureError, match="needed for the leak"):
        measure.run_drift(str(tmp_path))


def test_drift_leak_event_in_the_quiet_segment_fails(tmp_path):
    # a leak of 0.15 V/ms reaches the ON trip, 0.12 V away, 0.8 ms after armed
    drift_file(tmp_path, 0, leak=-150.0)
    with pytest.raises(measure.MeasureError, match="in the leak's quiet segment"):
        measure.run_drift(str(tmp_path))


def test_drift_needs_every_temperature(drift_runs, tmp_path):
    for temperature in (0, 27):
        shutil.copy(drift_runs / f"drift_{temperature}.txt", tmp_path)
    with pytest.raises(measure.MeasureError, match="drift_70.txt: no such file"):
        measure.run_drift(str(tmp_path))


def test_drift_garbled_file_fails(drift_runs, tmp_path):
    for temperature in (0, 27, 70):
        shutil.copy(drift_runs / f"drift_{temperature}.txt", tmp_path)
    with open(tmp_path / "drift_27.txt") as handle:
        lines = handle.readlines()
    lines[5000] = lines[5000][:40] + "\n"
    with open(tmp_path / "drift_27.txt", "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError, match="fields for"):
        measure.run_drift(str(tmp_path))


def test_drift_from_nets_alone(drift_runs, tmp_path, capsys):
    for temperature in (0, 27, 70):
        leave_columns_out(drift_runs / f"drift_{temperature}.txt", tmp_path / f"drift_{temperature}.txt",
                          ANALOG_COLUMNS)
    measure.run_drift(str(tmp_path))
    result = figures(capsys)
    assert result["theta_on_drift_pct"] == pytest.approx(10.0, abs=0.5)
    assert not any(name.startswith("on_trip_ic") for name in result)
    with pytest.raises(measure.MeasureError):
        measure.run_drift_currents(str(tmp_path))


def test_drift_release_kick_per_temperature(tmp_path, capsys):
    for temperature, kick in ((0, 0.002), (27, 0.005), (70, -0.008)):
        # the pixel's lag filter rounds the kick at coarse steps, so these runs take the fine step
        drift_file(tmp_path, temperature, leak=0.0, lag=10e-6, kicks=(kick,), step=STEP)
    measure.run_drift(str(tmp_path))
    result = figures(capsys)
    assert result["vd_release_kick_0c_mv"] == pytest.approx(2.0, abs=0.2)
    assert result["vd_release_kick_27c_mv"] == pytest.approx(5.0, abs=0.2)
    assert result["vd_release_kick_70c_mv"] == pytest.approx(-8.0, abs=0.2)
    assert result["release_kick_70c_pct"] > result["release_kick_27c_pct"] > result["release_kick_0c_pct"] > 1.0


def test_drift_without_amplifier_input_fails(tmp_path):
    drift_file(tmp_path, 0, extra={})
    with pytest.raises(measure.MeasureError, match="no column vr"):
        measure.run_drift(str(tmp_path))


def test_inversion_coefficient_known_answers():
    assert measure.inversion_coefficient(1.0) == pytest.approx(0.0)
    assert measure.inversion_coefficient(0.5) == pytest.approx(2.0)
    assert measure.inversion_coefficient(2 / (1 + 5 ** 0.5)) == pytest.approx(1.0)
    for ratio in (0.0, -0.5, 1.5):
        with pytest.raises(measure.MeasureError):
            measure.inversion_coefficient(ratio)


def test_first_events_per_ramp():
    events = [(start + 1e-3, 0, 1.0, 0, start) for start in (1, 1, 1, 2, 2, 2, 2)]
    chosen = measure.first_events(events, 2)
    assert [event[4] for event in chosen] == [1, 1, 2, 2]


def test_first_events_leave_out_a_release_at_the_turn():
    events = [(1.0 + 10e-6, 0, 1.0, 0, 1.0), (1.0 + 300e-6, 0, 1.0, 0, 1.0), (1.0 + 600e-6, 0, 1.0, 0, 1.0)]
    chosen = measure.first_events(events, 2)
    assert [event[0] for event in chosen] == [1.0 + 300e-6, 1.0 + 600e-6]


def test_threshold_takes_a_fixed_set_of_events(tmp_path, capsys):
    threshold_file(tmp_path, 0.2, -0.2)
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["on_thresholds"] == 5 and result["off_thresholds"] == 5


def write_requests(path, req_on, req_off, vd=None):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(req_on) v(req_off) v(ack) v(vd)\n")
        for index, (on, off) in enumerate(zip(req_on, req_off)):
            ack = VDD if 3 <= index < 6 else 0.0
            level = vd[index] if vd else 0.8
            handle.write(f"{index * 1e-6:.10e} {VDD} {on * VDD} {off * VDD} {ack} {level}\n")


def test_double_requests_counted(tmp_path):
    cases = [([0, 1, 1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 0, 0], 0),
             ([0, 1, 1, 0, 0, 0, 0, 0], [0, 0, 1, 1, 0, 0, 0, 0], 1),
             ([0, 1, 1, 0, 1, 1, 0, 0], [0, 0, 1, 1, 1, 0, 0, 0], 2),
             ([0, 0, 1, 1, 1, 0, 0, 0], [0, 1, 1, 0, 1, 1, 0, 0], 2)]
    for on, off, expected in cases:
        write_requests(tmp_path / "requests.txt", on, off)
        assert measure.double_requests(measure.Waveforms(str(tmp_path / "requests.txt"))) == expected


def test_release_peak_keeps_sign_in_both_orders(tmp_path):
    # ack falls between samples 5 and 6, and vd moves two samples later
    for kicks, expected in (((0.05, -0.08), -0.08), ((-0.08, 0.05), -0.08), ((0.08, -0.05), 0.08)):
        vd = [0.8] * 8 + [0.8 + kicks[0], 0.8 + kicks[1]] + [0.8] * 38
        write_requests(tmp_path / "release.txt", [0] * 48, [0] * 48, vd)
        peak = measure.release_peak(measure.Waveforms(str(tmp_path / "release.txt")))
        assert peak == pytest.approx(expected)


def test_release_peak_needs_a_release(tmp_path):
    with open(tmp_path / "release.txt", "w") as handle:
        handle.write("time v(vdd) v(ack) v(vd)\n")
        for index in range(10):
            handle.write(f"{index * 1e-6:.10e} {VDD} 0 0.8\n")
    with pytest.raises(measure.MeasureError):
        measure.release_peak(measure.Waveforms(str(tmp_path / "release.txt")))


# each photocurrent's run with its own delay from the comparator's trip to the request
LATENCY_DELAYS = {"latency": 300e-6, "latency_300p": 150e-6, "latency_1n": 80e-6, "latency_3n": 40e-6,
                  "latency_10n": 20e-6}


def latency_files(folder, lights=None):
    """One run a photocurrent, light doubled in 1 us from 200 us; the trip comes 0.36 us into the
    step, and the request follows at the run's delay."""
    for name, current in measure.LATENCY_RUNS:
        base = math.log(current / 1e-9) if lights is None else lights[name]

        def light(time, base=base):
            return base + (0.0 if time < 200e-6 else min(0.693, 0.693 * (time - 200e-6) / 1e-6))

        delay = LATENCY_DELAYS[name]
        rows = Pixel(0.25, -0.25, cmp_to_request=delay, cmp_rise=400e-6).run(light, 200e-6 + delay + 100e-6)
        write(folder / f"{name}.txt", rows)


def test_latency_known_answer(tmp_path, capsys):
    latency_files(tmp_path)
    measure.run_latency(str(tmp_path))
    result = figures(capsys)
    for name, delay in LATENCY_DELAYS.items():
        assert result[f"{name}_us"] == pytest.approx(1e6 * delay + 0.5, abs=0.5)
    assert result["protocol_errors"] == 0


def test_latency_off_request_in_place_of_on_fails(tmp_path, capsys):
    # req_on and req_off swapped in two runs, as a light step of the wrong sign would give
    latency_files(tmp_path)
    for name in ("latency", "latency_10n"):
        path = tmp_path / f"{name}.txt"
        lines = path.read_text().splitlines()
        names = lines[0].split()
        on, off = names.index("v(req_on)"), names.index("v(req_off)")
        swapped = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            fields[on], fields[off] = fields[off], fields[on]
            swapped.append(" ".join(fields))
        path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(measure.MeasureError, match="no ON request"):
        measure.run_latency(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_latency_sums_protocol_errors_over_runs(tmp_path, capsys):
    latency_files(tmp_path)
    for name in ("latency_300p", "latency_3n"):
        path = tmp_path / f"{name}.txt"
        lines = path.read_text().splitlines()
        off = lines[0].split().index("v(req_off)")
        for index in range(1, len(lines)):
            fields = lines[index].split()
            if 100e-6 <= float(fields[0]) < 101e-6:
                fields[off] = f"{VDD:.10e}"
            lines[index] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    measure.run_latency(str(tmp_path))
    result = figures(capsys)
    assert result["protocol_errors"] == 2
    assert result["latency_300p_us"] == pytest.approx(150.5, abs=0.5)


@pytest.mark.parametrize("name", [name for name, _ in measure.LATENCY_RUNS])
def test_latency_missing_run_fails(tmp_path, capsys, name):
    latency_files(tmp_path)
    os.remove(tmp_path / f"{name}.txt")
    with pytest.raises(measure.MeasureError, match=f"{name}.txt: no such file"):
        measure.run_latency(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_latency_run_at_the_wrong_light_fails(tmp_path):
    # the 1 nA file holding the 100 pA run, as a light parameter left unchanged would give
    lights = {name: math.log(current / 1e-9) for name, current in measure.LATENCY_RUNS}
    lights["latency_1n"] = lights["latency"]
    latency_files(tmp_path, lights=lights)
    with pytest.raises(measure.MeasureError, match="latency_1n.txt: ln intensity"):
        measure.run_latency(str(tmp_path))


def test_latency_garbled_run_fails(tmp_path):
    latency_files(tmp_path)
    path = tmp_path / "latency_3n.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.run_latency(str(tmp_path))


def test_channel_counts_and_handshakes(tmp_path, capsys):
    def light(time):
        if time < 300e-6:
            return 0.0
        if time < 300e-6 + 1.386e-3:
            return 1000 * (time - 300e-6)
        if time < 2.0e-3:
            return 1.386
        return max(0.0, 1.386 - 1000 * (time - 2.0e-3))

    rows = Pixel(0.25, -0.25).run(light, 4.0e-3)
    write(tmp_path / "channel.txt", rows)
    measure.run_channel(str(tmp_path))
    result = figures(capsys)
    assert result["errors"] == 0
    assert 4 <= result["on_events"] <= 5
    assert 4 <= result["off_events"] <= 5


def test_channel_flags_request_withdrawn_before_ack(tmp_path):
    path = tmp_path / "channel.txt"
    rows = [
        (0.0, 0, 0, VDD, 0, 0, 0, 0),
        (1e-6, 0, 0, VDD, VDD, 0, 0, 0),
        (2e-6, 0, 0, VDD, 0, 0, 0, 0),
        (3e-6, 0, 0, VDD, 0, 0, VDD, 0),
        (4e-6, 0, 0, VDD, 0, 0, 0, 0),
    ]
    write(path, rows)
    waves = measure.Waveforms(str(path))
    assert measure.handshake_errors(waves, VDD) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.run_threshold(str(tmp_path))


def test_empty_file_fails(tmp_path):
    (tmp_path / "threshold.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="fewer than two samples"):
        measure.run_threshold(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    threshold_file(tmp_path, 0.25, -0.25)
    path = tmp_path / "threshold.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.run_threshold(str(tmp_path))


def test_short_row_fails(tmp_path):
    threshold_file(tmp_path, 0.25, -0.25)
    path = tmp_path / "threshold.txt"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fields for"):
        measure.run_threshold(str(tmp_path))


def test_missing_column_fails(tmp_path):
    threshold_file(tmp_path, 0.25, -0.25)
    path = tmp_path / "threshold.txt"
    text = path.read_text().replace("v(cmp_on)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="no column cmp_on"):
        measure.run_threshold(str(tmp_path))


def test_too_few_events_fails(tmp_path):
    threshold_file(tmp_path, 1.5, -1.5)
    with pytest.raises(measure.MeasureError, match="at least 5 needed"):
        measure.run_threshold(str(tmp_path))


def test_command_line_reports_failure(tmp_path, capsys):
    assert measure.main(["threshold", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_settle_time_known_answer():
    time = [index * 1e-6 for index in range(200)]
    values = [0.0 if when < 10e-6 else 1.0 - 0.5 ** ((when - 10e-6) / 5e-6) for when in time]
    # within 1 % once 0.5^(t/5us) < 0.01, i.e. 33.2 us after the edge at 10 us
    assert measure.settle_time(time, values, 0.0, 199e-6) == pytest.approx(43e-6, abs=1.5e-6)


def test_settle_time_fails_without_settling():
    time = [index * 1e-6 for index in range(10)]
    values = [float(index) for index in range(10)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 0.0, 9e-6)


def startup_file(folder, first, second, dip_settle, dip_at=1000):
    """Supply ramp, enables at 100 us and 700 us and a 12 us dip to half of vdd, times in whole microseconds."""
    rows = []
    for us in range(1300):
        vdd = VDD * min(1.0, us / 10)
        if dip_at is not None and dip_at <= us < dip_at + 12:
            vdd = VDD / 2
        if us < 100:
            en, master = 0.0, 0.0
        elif us < 500:
            en, master = VDD, (1.0 if us >= 100 + first else 0.5)
        elif us < 700:
            en, master = 0.0, 0.0
        elif dip_at is None or us < dip_at:
            en, master = VDD, (1.0 if us >= 700 + second else 0.5)
        else:
            en, master = VDD, (1.0 if us >= dip_at + 12 + dip_settle else 0.3)
        rows.append((us * 1e-6, vdd, en, master))
    folder.mkdir()
    with open(folder / "startup.txt", "w") as handle:
        handle.write("time v(vdd) v(en) master\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(folder)


def test_startup_takes_the_slower_enable_in_both_orders(tmp_path, capsys):
    for first, second, name in ((20, 40, "a"), (40, 20, "b")):
        measure.run_startup(startup_file(tmp_path / name, first, second, dip_settle=10))
        result = figures(capsys)
        assert result["settle_us"] == pytest.approx(40.0, abs=1.5)
        assert result["settle_dip_us"] == pytest.approx(9.2, abs=0.5)


def test_startup_settle_after_dip(tmp_path, capsys):
    # vdd is back at 90 percent at 1011.8 us and the master last lies outside 1 percent at 1071 us
    measure.run_startup(startup_file(tmp_path / "dip", 20, 30, dip_settle=60))
    result = figures(capsys)
    assert result["settle_dip_us"] == pytest.approx(59.2, abs=0.5)
    assert result["settle_us"] == pytest.approx(59.2, abs=0.5)
    assert result["settle_2_us"] == pytest.approx(29.5, abs=0.5)


def test_startup_without_dip_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no supply dip"):
        measure.run_startup(startup_file(tmp_path / "flat", 20, 30, dip_settle=0, dip_at=None))


def test_startup_dip_without_recovery_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not recover"):
        measure.run_startup(startup_file(tmp_path / "late", 20, 30, dip_settle=0, dip_at=1295))


def test_startup_garbled_file_fails(tmp_path):
    folder = startup_file(tmp_path / "garbled", 20, 30, dip_settle=10)
    path = os.path.join(folder, "startup.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[1005] = lines[1005].replace("e-", "x-", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.run_startup(folder)


def test_slope_sign_and_size():
    time = [index * 1e-3 for index in range(11)]
    assert measure.slope(time, [2.0 - 0.5 * when for when in time], 0, 1) == pytest.approx(-0.5)
    assert measure.slope(time, [0.25 * when for when in time], 0, 1) == pytest.approx(0.25)


def handshake_rows(withdraw_at=None, off_at=None):
    rows = []
    for index in range(400):
        time = index * 10e-6
        armed = VDD if time >= 200e-6 else 0.0
        req_on = VDD if 1.0e-3 <= time < 2.0e-3 + 1e-6 else 0.0
        if withdraw_at is not None and time >= withdraw_at:
            req_on = 0.0
        req_off = VDD if off_at is not None and off_at <= time < 2.0e-3 else 0.0
        ack = VDD if 2.0e-3 <= time < 2.05e-3 else 0.0
        rows.append((time, 0.0, 0.0, VDD, req_on, req_off, ack, armed))
    return rows


def test_handshake_held_request_passes(tmp_path, capsys):
    write(tmp_path / "handshake.txt", handshake_rows())
    measure.run_handshake(str(tmp_path))
    result = figures(capsys)
    assert result["errors"] == 0
    assert result["ack_wait_us"] == pytest.approx(1000.0, abs=15.0)


def test_handshake_withdrawn_request_fails(tmp_path, capsys):
    write(tmp_path / "handshake.txt", handshake_rows(withdraw_at=1.5e-3))
    measure.run_handshake(str(tmp_path))
    assert figures(capsys)["errors"] >= 1


def test_handshake_other_sign_before_ack_fails(tmp_path, capsys):
    write(tmp_path / "handshake.txt", handshake_rows(off_at=1.6e-3))
    measure.run_handshake(str(tmp_path))
    assert figures(capsys)["errors"] >= 1


def test_ramp_segments_ignore_picosecond_steps():
    time = [0.0, 1e-4, 1e-4 + 1e-12, 2e-4, 3e-4, 3e-4 + 2e-12, 4e-4]
    light = [1000 * when for when in time[:4]] + [0.2, 0.2, 0.2]
    light = [round(value, 9) for value in light]
    segments = measure.ramp_segments(time, light)
    assert len(segments) == 1
    assert segments[0][2] == pytest.approx(1000.0, rel=1e-3)


def wakeup_files(folder, spurious_at=None, step_event=True):
    names = "time v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vp\n"
    for label, sign in (("", 0), ("_down", -1), ("_up", 1)):
        with open(folder / f"wakeup{label}.txt", "w") as handle:
            handle.write(names)
            for index in range(1300):
                time = index * 1e-6
                enable = VDD if time >= 20e-6 else 0.0
                armed = VDD if time >= 170e-6 else 0.0
                light = -2.3 + (0.375 * sign if time >= 175e-6 else 0.0)
                req_on = req_off = 0.0
                if sign and step_event and 400e-6 <= time < 402e-6:
                    req_on, req_off = (VDD, 0.0) if sign > 0 else (0.0, VDD)
                if not sign and spurious_at is not None and spurious_at <= time < spurious_at + 2e-6:
                    req_on = VDD
                vp = 0.80 + 0.002 * min(time, 1e-3) / 1e-3
                row = (time, light, VDD, enable, armed, req_on, req_off, 0.0, vp)
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_wakeup_known_answer(tmp_path, capsys):
    wakeup_files(tmp_path)
    measure.run_wakeup(str(tmp_path))
    measure.run_wakeup_step(str(tmp_path))
    result = figures(capsys)
    assert result["wake_us"] == pytest.approx(150.0, abs=1.5)
    assert result["spurious_events"] == 0
    assert result["vp_drift_after_armed_mv"] == pytest.approx(2.0 * (1.0 - 0.170), abs=0.05)
    assert result["step_down_errors"] == 0 and result["step_up_errors"] == 0
    assert result["step_down_latency_us"] == pytest.approx(225.0, abs=1.5)


def test_wakeup_counts_spurious_and_missing_events(tmp_path, capsys):
    wakeup_files(tmp_path, spurious_at=300e-6, step_event=False)
    measure.run_wakeup(str(tmp_path))
    measure.run_wakeup_step(str(tmp_path))
    result = figures(capsys)
    assert result["spurious_events"] == 1
    assert result["step_down_errors"] == 1 and result["step_up_errors"] == 1


def test_leak_rate_known_answer(tmp_path, capsys):
    # vd falls 10 mV/s after armed, and every ON trip is a 100 mV fall: 0.1 Hz
    leak_drift_file(tmp_path, lambda time: 0.0)
    with open(tmp_path / "leak_trip.txt", "w") as handle:
        handle.write("time v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vd cmp_on cmp_off\n")
        release = 0.4e-3
        for index in range(3000):
            time = index * 1e-6
            armed = VDD if time >= 0.2e-3 else 0.0
            light = 0.0 if time < 0.4e-3 else 1000 * (time - 0.4e-3)
            vd, cmp_on, req_on, ack = 0.8, 0.0, 0.0, 0.0
            if time >= 0.4e-3:
                since = time - release
                vd = 0.8 - 0.4 * since / 1e-3
                if since >= 0.25e-3:
                    cmp_on = VDD
                    req_on = VDD if since < 0.26e-3 else 0.0
                if since >= 0.255e-3:
                    ack, vd = VDD, 0.8
                if since >= 0.27e-3:
                    cmp_on = 0.0
                if since >= 0.3e-3:
                    ack = 0.0
                    release = time
            row = (time, light, VDD, VDD, armed, req_on, 0.0, ack, vd, cmp_on, VDD)
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    measure.run_leak(str(tmp_path))
    result = figures(capsys)
    assert result["vd_drift_mv_per_s"] == pytest.approx(-10.0, rel=0.02)
    assert result["trip_step_mv"] == pytest.approx(-100.0, rel=0.1)
    assert result["leak_rate_hz"] == pytest.approx(0.1, rel=0.1)


def leak_drift_file(tmp_path, req_off):
    with open(tmp_path / "leak_drift.txt", "w") as handle:
        handle.write("time v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) vd cmp_on cmp_off\n")
        for index in range(2000):
            time = index * 1e-5
            armed = VDD if time >= 1e-3 else 0.0
            row = (time, 0.0, VDD, VDD, armed, 0.0, req_off(time), 0.8 - 0.01 * time, 0.0, VDD)
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_leak_rate_from_an_early_trip(tmp_path, capsys):
    # armed at 1 ms, req_off rises 5 ms later: 200 Hz
    leak_drift_file(tmp_path, lambda time: 0.0 if time < 6e-3 else VDD)
    measure.run_leak(str(tmp_path))
    result = figures(capsys)
    assert result["leak_rate_hz"] == pytest.approx(200.0, rel=0.01)
    assert result["leak_trip_ms"] == pytest.approx(5.0, rel=0.01)
    assert result["vd_drift_mv_per_s"] == pytest.approx(-10.0, rel=0.01)


@pytest.mark.parametrize("on_at, off_at, first", [(4e-3, 6e-3, 4e-3), (6e-3, 4e-3, 4e-3), (0.5e-3, 6e-3, 6e-3)])
def test_leak_trip_is_the_first_request_after_armed(tmp_path, on_at, off_at, first):
    with open(tmp_path / "leak_drift.txt", "w") as handle:
        handle.write("time v(vdd) v(req_on) v(req_off)\n")
        for index in range(1000):
            time = index * 1e-5
            row = (time, VDD, VDD if on_at <= time < on_at + 1e-4 else 0.0, VDD if off_at <= time < off_at + 1e-4 else 0.0)
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    waves = measure.Waveforms(str(tmp_path / "leak_drift.txt"))
    assert measure.leak_trip_time(waves, VDD, 1e-3) == pytest.approx(first, abs=1e-5)


def test_leak_without_trip_needs_the_trip_run(tmp_path):
    leak_drift_file(tmp_path, lambda time: 0.0)
    with pytest.raises(measure.MeasureError):
        measure.run_leak(str(tmp_path))


def test_handshake_request_falling_on_the_ack_edge_passes(tmp_path):
    rows = [
        (0.0, 0, 0, VDD, 0, 0, 0, 0),
        (1e-6, 0, 0, VDD, VDD, 0, 0, 0),
        (2e-6, 0, 0, VDD, VDD, 0, 0.3, 0),
        (3e-6, 0, 0, VDD, 0, 0, 0.7, 0),
        (4e-6, 0, 0, VDD, 0, 0, VDD, 0),
        (5e-6, 0, 0, VDD, 0, 0, 0, 0),
    ]
    write(tmp_path / "channel.txt", rows)
    waves = measure.Waveforms(str(tmp_path / "channel.txt"))
    assert measure.handshake_errors(waves, VDD) == 0


def with_unprompted_request(rows, sign=-1):
    """rows with a 1 us request of one sign 20 us after the second reset release of the ramp of
    that sign, while its comparator rests, as a latch that sets with its input at rest would give."""
    releases = [index for index in range(1, len(rows))
                if rows[index - 1][6] > 0 and rows[index][6] == 0
                and sign * (rows[index][1] - rows[index - 1][1]) > -1e-9 and abs(rows[index][1]) < 1.0
                and (rows[index][0] > 2e-3) == (sign < 0)]
    start = releases[1] + int(20e-6 / STEP)
    comparator, request = (2, 4) if sign > 0 else (3, 5)
    assert rows[start][comparator] == (0.0 if sign > 0 else VDD) and rows[start][request] == 0.0
    changed = list(rows)
    for index in range(start, start + 4):
        row = list(changed[index])
        row[request] = VDD
        changed[index] = tuple(row)
    return changed


def test_unprompted_request_counted_and_left_out(tmp_path, capsys):
    light, end = ramps(1000.0, 2.6)
    rows = Pixel(0.2, -0.2).run(light, end)
    write(tmp_path / "threshold.txt", rows)
    measure.run_threshold(str(tmp_path))
    clean = figures(capsys)
    assert clean["unprompted_requests"] == 0 and clean["protocol_errors"] == 0
    write(tmp_path / "threshold.txt", with_unprompted_request(rows))
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["unprompted_requests"] == 1
    assert result["protocol_errors"] == 1
    assert result["wrong_sign_requests"] == 0
    assert result["theta_off"] == pytest.approx(clean["theta_off"], abs=1e-4)
    assert result["theta_on"] == pytest.approx(clean["theta_on"], abs=1e-4)


def test_unprompted_request_on_the_on_side_counted(tmp_path, capsys):
    light, end = ramps(1000.0, 2.6)
    rows = Pixel(0.2, -0.2).run(light, end)
    write(tmp_path / "threshold.txt", with_unprompted_request(rows, 1))
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["unprompted_requests"] == 1
    assert result["theta_on"] == pytest.approx(0.2 + 1000 * 20e-6 / 12, abs=2e-3)


def test_leak_trip_steps_fail_on_an_unprompted_request(tmp_path):
    light, end = ramps(1000.0, 2.6)
    rows = Pixel(0.2, -0.2).run(light, end)
    write(tmp_path / "leak_trip.txt", rows)
    assert measure.trip_steps(measure.Waveforms(str(tmp_path / "leak_trip.txt")), -1)
    write(tmp_path / "leak_trip.txt", with_unprompted_request(rows))
    with pytest.raises(measure.MeasureError):
        measure.trip_steps(measure.Waveforms(str(tmp_path / "leak_trip.txt")), -1)


def lag_file(tmp_path, lag, cmp_rise, leave_out=(), kicks=(0.0,)):
    light, end = ramps(1000.0, 2.6)
    write(tmp_path / "threshold.txt", Pixel(0.25, -0.25, cmp_rise=cmp_rise, lag=lag, kicks=kicks).run(light, end),
          leave_out=leave_out)


def test_lags_known_answer(tmp_path, capsys):
    # the comparator's 0.1 V mark comes 60 us * 0.1 / 1.2 = 5 us after vd crosses its trip
    lag_file(tmp_path, 15e-6, 60e-6, kicks=(0.005,))
    measure.run_threshold_currents(str(tmp_path))
    result = figures(capsys)
    assert result["amplifier_lag_us"] == pytest.approx(15.0, abs=0.5)
    assert result["vd_release_kick_mv"] == pytest.approx(5.0, abs=0.2)
    for label in ("on", "off"):
        assert result[f"comparator_lag_{label}_us"] == pytest.approx(5.0, abs=0.3)
        assert result[f"lag_{label}_us"] == pytest.approx(20.0, abs=0.6)
    slope = GAIN * FOLLOWER_SLOPE * 1000 * 1e-3
    assert result["vd_slope_on_mv_per_us"] == pytest.approx(-slope, rel=0.01)
    assert result["vd_slope_off_mv_per_us"] == pytest.approx(slope, rel=0.01)
    assert result["release_step_on_mv"] == pytest.approx(5.0 + 15 * slope, abs=0.2)
    assert result["release_step_off_mv"] == pytest.approx(5.0 - 15 * slope, abs=0.2)
    assert result["amplifier_gain"] == pytest.approx(-GAIN, rel=0.01)
    assert result["vd_static_trip_on"] == pytest.approx(BALANCE - GAIN * FOLLOWER_SLOPE * 0.25, abs=2e-4)
    assert result["vd_static_trip_off"] == pytest.approx(BALANCE + GAIN * FOLLOWER_SLOPE * 0.25, abs=2e-4)
    # a kick toward the OFF trip lengthens ON events and shortens OFF events
    assert result["theta_on"] == pytest.approx(0.25 + 0.005 / (GAIN * FOLLOWER_SLOPE) + 1000 * 20e-6, abs=1e-3)
    assert result["theta_off"] == pytest.approx(-0.25 + 0.005 / (GAIN * FOLLOWER_SLOPE) - 1000 * 20e-6, abs=1e-3)


# lags from a tenth to a third of an event, fitted with their exponential approach
@pytest.mark.parametrize("lag, lag_tolerance, kick_tolerance", [
    (30e-6, 0.5e-6, 0.2e-3),
    (35e-6, 1.5e-6, 0.3e-3),
    (80e-6, 2.4e-6, 0.3e-3),
])
def test_long_lag_and_kick(tmp_path, capsys, lag, lag_tolerance, kick_tolerance):
    lag_file(tmp_path, lag, 20e-6, kicks=(0.005,))
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["amplifier_lag_us"] == pytest.approx(1e6 * lag, abs=1e6 * lag_tolerance)
    assert result["vd_release_kick_mv"] == pytest.approx(5.0, abs=1e3 * kick_tolerance)


def test_lag_over_half_the_event_fails(tmp_path):
    # events of about 100 us of ramp plus the lag, shorter than two lags
    light, end = ramps(1000.0, 2.6)
    write(tmp_path / "threshold.txt", Pixel(0.1, -0.1, cmp_rise=20e-6, lag=150e-6).run(light, end))
    with pytest.raises(measure.MeasureError, match="too long for events"):
        measure.run_threshold(str(tmp_path))


def test_lags_without_lag(tmp_path, capsys):
    lag_file(tmp_path, 0.0, 20e-6)
    measure.run_threshold_currents(str(tmp_path))
    result = figures(capsys)
    assert result["amplifier_lag_us"] == pytest.approx(0.0, abs=0.3)
    assert result["vd_release_kick_mv"] == pytest.approx(0.0, abs=0.2)
    for label in ("on", "off"):
        assert result[f"comparator_lag_{label}_us"] == pytest.approx(20 / 12, abs=0.3)


def test_kick_and_lag_from_both_signs():
    # steps of kick - slope * lag, kick 3 mV, lag 10 us, slopes of 0.4 and 0.5 mV/us
    on = [(-400.0, 0.003 + 400.0 * 10e-6)] * 2
    off = [(500.0, 0.003 - 500.0 * 10e-6)] * 2
    kick, lag = measure.kick_and_lag(on, off)
    assert kick == pytest.approx(0.003)
    assert lag == pytest.approx(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.kick_and_lag(off, on)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.004, -0.007]) == -0.007
    assert measure.worst([-0.007, 0.004]) == -0.007
    assert measure.worst([0.007, -0.004]) == 0.007
    with pytest.raises(measure.MeasureError):
        measure.worst([])


@pytest.mark.parametrize("column", ["vsf", "on_sink_ids", "off_input_ids", "on_input_gm"])
def test_lags_need_their_columns(tmp_path, column):
    lag_file(tmp_path, 15e-6, 60e-6, leave_out=(column,))
    with pytest.raises(measure.MeasureError):
        measure.run_threshold_currents(str(tmp_path))


def test_net_figures_need_the_follower(tmp_path):
    lag_file(tmp_path, 15e-6, 60e-6, leave_out=("vsf",))
    with pytest.raises(measure.MeasureError):
        measure.run_threshold(str(tmp_path))


def test_threshold_from_nets_alone(tmp_path, capsys):
    lag_file(tmp_path, 15e-6, 60e-6, kicks=(0.005,), leave_out=ANALOG_COLUMNS[1:])
    measure.run_threshold(str(tmp_path))
    nets = figures(capsys)
    assert not any(name.startswith(("lag_", "comparator_lag_", "vd_static_trip_")) for name in nets)
    assert nets["amplifier_gain"] == pytest.approx(-GAIN, rel=0.01)
    assert nets["amplifier_lag_us"] == pytest.approx(15.0, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.run_threshold_currents(str(tmp_path))

    # the currents add their figures and leave the others as they are
    lag_file(tmp_path, 15e-6, 60e-6, kicks=(0.005,))
    measure.run_threshold_currents(str(tmp_path))
    both = figures(capsys)
    assert {name: both[name] for name in nets} == nets
    assert both["comparator_lag_on_us"] == pytest.approx(5.0, abs=0.3)


def test_lags_fail_on_a_garbled_follower(tmp_path):
    lag_file(tmp_path, 15e-6, 60e-6)
    lines = (tmp_path / "threshold.txt").read_text().splitlines()
    column = lines[0].split().index("vsf")
    fields = lines[500].split()
    fields[column] = "1.2.3"
    lines[500] = " ".join(fields)
    (tmp_path / "threshold.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.run_threshold(str(tmp_path))


def test_comparator_lag_fails_where_its_input_never_passes_the_sink(tmp_path):
    light, end = ramps(1000.0, 2.6)
    rows = [row[:10] + (-0.5 * CMP_CURRENT, 0.5 * CMP_CURRENT / CMP_SLOPE) + row[12:]
            for row in Pixel(0.25, -0.25).run(light, end)]
    write(tmp_path / "threshold.txt", rows)
    with pytest.raises(measure.MeasureError):
        measure.run_threshold_currents(str(tmp_path))


def test_release_kick_in_percent_of_the_on_trip_move(tmp_path, capsys):
    lag_file(tmp_path, 0.0, 20e-6, kicks=(-0.007,))
    measure.run_threshold(str(tmp_path))
    result = figures(capsys)
    assert result["vd_release_kick_mv"] == pytest.approx(-7.0, abs=0.1)
    # the ON trip lies 0.12 V below balance, and the mark 20/12 us later at 0.48 mV/us
    move = GAIN * FOLLOWER_SLOPE * 0.25 + GAIN * FOLLOWER_SLOPE * 1000 * 20e-6 / 12
    assert result["release_kick_pct"] == pytest.approx(100 * 0.007 / move, rel=0.02)
    # the present figure keeps the ramp's own move
    assert result["vd_release_peak_mv"] < -7.0 - 10.0


def test_release_kick_needs_vd_to_move(tmp_path):
    light, end = ramps(1000.0, 2.6)
    rows = [row[:8] + (BALANCE,) + row[9:] for row in Pixel(0.25, -0.25).run(light, end)]
    write(tmp_path / "threshold.txt", rows)
    waves = measure.Waveforms(str(tmp_path / "threshold.txt"))
    with pytest.raises(measure.MeasureError):
        measure.on_trip_move(waves)
    with pytest.raises(measure.MeasureError):
        measure.release_kick(waves, measure.both_lines(waves))


def apex_request_file(path, departure):
    """An ON ramp that turns at 1 ms, with cmp_on leaving rest at the given time and req_on
    rising 6 us after the turn, then an ack of 60 us."""
    rows = []
    for step in range(0, 1401):
        time = step * 1e-6
        light = -0.5 + 1000 * time if time < 1e-3 else 0.5 - 1000 * (time - 1e-3)
        cmp_on = min(VDD, max(0.0, (time - departure) * 0.05e6)) if time >= departure else 0.0
        request = VDD if 1.006e-3 <= time < 1.0061e-3 else 0.0
        ack = VDD if 1.0061e-3 <= time < 1.0661e-3 else 0.0
        if time >= 1.0061e-3:
            cmp_on = 0.0
        rows.append((time, light, cmp_on, VDD, request, 0.0, ack, VDD))
    write(path, rows)


def test_request_just_after_the_turn_is_the_ramp_before(tmp_path):
    apex_request_file(tmp_path / "threshold.txt", departure=0.996e-3)
    assert measure.wrong_sign_requests(measure.Waveforms(str(tmp_path / "threshold.txt"))) == 0


def test_request_tripped_after_the_turn_is_wrong_sign(tmp_path):
    apex_request_file(tmp_path / "threshold.txt", departure=1.003e-3)
    assert measure.wrong_sign_requests(measure.Waveforms(str(tmp_path / "threshold.txt"))) == 1


# triangle of light

CONTRAST = 5.0
TRIANGLE_RATE = 300.0


def triangle_light(position, period):
    """ln intensity of a 5:1 triangle at a time measured from one of its bottoms."""
    position %= period
    half = period / 2
    depth = math.log(CONTRAST)
    return -depth / 2 + depth * position / half if position < half else depth / 2 - depth * (position - half) / half


def ideal_triangle_run(theta_on, theta_off, offset, periods=3, step=1e-6):
    """Events of an ideal pixel, with no lag, dead time or leak, on a triangle that starts offset
    in ln intensity along its rising edge, and the bottom that opens its counted period."""
    period = 2 * math.log(CONTRAST) / TRIANGLE_RATE
    shift = offset / TRIANGLE_RATE
    reference = triangle_light(shift, period)
    events = []
    for index in range(1, int(periods * period / step)):
        when = index * step
        light = triangle_light(shift + when, period)
        while light - reference >= theta_on:
            reference += theta_on
            events.append((when, 1))
        while light - reference <= theta_off:
            reference += theta_off
            events.append((when, -1))
    return events, period - shift, period


def triangle_estimate(theta_on, theta_off, runs=20, flip=False):
    counts = []
    for run in range(runs):
        events, bottom, period = ideal_triangle_run(theta_on, theta_off, theta_on * run / runs)
        if flip:
            events = [(when, -sign) for when, sign in events]
        counts.append(measure.triangle_counts(events, bottom, period))
    return measure.triangle_thresholds(counts, CONTRAST)


def test_triangle_gives_equal_thresholds():
    theta_on, theta_off = triangle_estimate(0.25, -0.25)
    assert theta_on == pytest.approx(0.25, rel=0.03)
    assert theta_off == pytest.approx(-0.25, rel=0.03)


def test_triangle_gives_near_equal_thresholds():
    theta_on, theta_off = triangle_estimate(0.26, -0.27)
    assert theta_on == pytest.approx(0.26, rel=0.02)
    assert theta_off == pytest.approx(-0.27, rel=0.02)


def test_triangle_gives_unequal_thresholds_each_on_its_side():
    # the count correction of one half step each side assumes equal steps, so steps 40% apart
    # read about 7% closer together
    theta_on, theta_off = triangle_estimate(0.22, -0.31)
    assert theta_on == pytest.approx(0.22, rel=0.08)
    assert theta_off == pytest.approx(-0.31, rel=0.08)
    theta_on, theta_off = triangle_estimate(0.31, -0.22)
    assert theta_on == pytest.approx(0.31, rel=0.08)
    assert theta_off == pytest.approx(-0.22, rel=0.08)


def test_triangle_tracks_a_doubled_threshold():
    small, _ = triangle_estimate(0.2, -0.2)
    large, _ = triangle_estimate(0.4, -0.4)
    assert large / small == pytest.approx(2.0, rel=0.06)


def test_triangle_reads_signs_from_the_events():
    theta_on, theta_off = triangle_estimate(0.22, -0.31, flip=True)
    assert theta_on > 0 > theta_off
    assert abs(theta_on - 0.22) > 0.05


def test_triangle_counts_only_the_counted_period():
    events = [(0.5, 1), (1.2, 1), (1.7, -1), (2.1, 1), (2.4, -1), (3.1, 1)]
    assert measure.triangle_counts(events, bottom=1.0, period=2.0) == (2, 1)


@pytest.mark.parametrize("events", [
    [(1.0, 1), (0.5, -1)],
    [(1.0, 0)],
    [(float("nan"), 1)],
    [(1.0,)],
])
def test_triangle_counts_refuse_garbled_events(events):
    with pytest.raises(measure.MeasureError):
        measure.triangle_counts(events, bottom=0.0, period=2.0)


@pytest.mark.parametrize("counts, contrast", [([], 5.0), ([(3, 0)], 5.0), ([(3, 2.5)], 5.0), ([(3, 3)], 1.0)])
def test_triangle_thresholds_refuse_empty_or_garbled_counts(counts, contrast):
    with pytest.raises(measure.MeasureError):
        measure.triangle_thresholds(counts, contrast)
