import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

VDD = 1.2
STEP = 0.5e-6
RATE = 500.0
ARMED = 180e-6
RAMP_START = 200e-6
TOP_TIME = RAMP_START + 0.45 / RATE
END = RAMP_START + 1.0 / RATE
REQUEST_WIDTH = 20e-6
ACK_DELAY = 5e-6
ACK_WIDTH = 75e-6
COLUMNS = ["time", "v(lnip)", "v(vdd)", "v(hold)", "v(req_on)", "v(req_off)", "v(ack)"]


def light(time):
    if time < RAMP_START:
        return 0.0
    if time < TOP_TIME:
        return RATE * (time - RAMP_START)
    return 0.45 - RATE * (time - TOP_TIME)


def time_of(level, rising):
    """Time at which the light reaches level on the up or the down ramp."""
    if rising:
        return RAMP_START + level / RATE
    return TOP_TIME + (0.45 - level) / RATE


def pulse(time, start, width):
    """Logic pulse whose edges cross mid-supply exactly at start and start + width."""
    def edge(at):
        return min(1.0, max(0.0, (time - at) / STEP + 0.5))
    return VDD * (edge(start) - edge(start + width))


def trip_rows(on_step, off_step, extra_on=(), early=None):
    """A pixel armed at ARMED that raises its first ON request on_step above the light at its
    release and its first OFF request off_step below the light at the next release.  extra_on
    lists more ON request times, and early puts an OFF request at that time."""
    on_time = time_of(on_step, rising=True)
    release = on_time + ACK_DELAY + ACK_WIDTH
    off_time = time_of(light(release) + off_step, rising=False)
    on_times = [on_time, *extra_on]
    off_times = [off_time] + ([early] if early is not None else [])
    rows = []
    time = 0.0
    while time <= END:
        hold = VDD - pulse(time, ARMED, 1.0)
        req_on = sum(pulse(time, start, REQUEST_WIDTH) for start in on_times)
        req_off = sum(pulse(time, start, REQUEST_WIDTH) for start in off_times)
        ack = sum(pulse(time, start + ACK_DELAY, ACK_WIDTH) for start in on_times + off_times)
        rows.append((time, light(time), VDD, hold, req_on, req_off, ack))
        time += STEP
    return rows


def write(folder, rows, columns=COLUMNS):
    with open(os.path.join(folder, "trip.txt"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("on_step, off_step", [(0.25, -0.22), (0.22, -0.25)])
def test_trip_known_answer(tmp_path, capsys, on_step, off_step):
    write(tmp_path, trip_rows(on_step, off_step))
    assert measure.main(["trip", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["on_step"] == pytest.approx(on_step, abs=2e-4)
    assert found["off_step"] == pytest.approx(off_step, abs=2e-4)
    assert found["on_events"] == 1
    assert found["off_events"] == 1


def test_trip_takes_the_first_request_of_each_sign(tmp_path, capsys):
    second = time_of(0.42, rising=True)
    write(tmp_path, trip_rows(0.25, -0.22, extra_on=[second]))
    measure.run_trip(str(tmp_path))
    found = figures(capsys)
    assert found["on_step"] == pytest.approx(0.25, abs=2e-4)
    assert found["on_events"] == 2


def test_reset_releases_are_the_falls_of_hold_and_ack(tmp_path):
    write(tmp_path, trip_rows(0.25, -0.22))
    waves = measure.Waveforms(os.path.join(tmp_path, "trip.txt"))
    on_time = time_of(0.25, rising=True)
    releases = measure.reset_releases(waves, VDD)
    assert releases[:2] == pytest.approx([ARMED, on_time + ACK_DELAY + ACK_WIDTH], abs=1e-9)
    assert len(releases) == 3


def test_trip_fails_without_an_off_request(tmp_path):
    rows = [row[:5] + (0.0,) + row[6:] for row in trip_rows(0.25, -0.22)]
    write(tmp_path, rows)
    with pytest.raises(measure.MeasureError, match="no req_off request"):
        measure.run_trip(str(tmp_path))


def test_trip_fails_on_a_request_in_reset(tmp_path):
    write(tmp_path, trip_rows(0.25, -0.22, early=100e-6))
    with pytest.raises(measure.MeasureError, match="held in reset"):
        measure.run_trip(str(tmp_path))


def test_trip_fails_when_the_reset_is_never_released(tmp_path):
    rows = [row[:3] + (VDD,) + row[4:] for row in trip_rows(0.25, -0.22)]
    write(tmp_path, rows)
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.run_trip(str(tmp_path))


def test_trip_missing_file_fails(tmp_path, capsys):
    assert measure.main(["trip", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_trip_garbled_file_fails(tmp_path, capsys):
    write(tmp_path, trip_rows(0.25, -0.22))
    path = tmp_path / "trip.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["trip", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_trip_without_hold_fails(tmp_path):
    rows = [row[:3] + row[4:] for row in trip_rows(0.25, -0.22)]
    write(tmp_path, rows, [name for name in COLUMNS if name != "v(hold)"])
    with pytest.raises(measure.MeasureError, match="no column hold"):
        measure.run_trip(str(tmp_path))
