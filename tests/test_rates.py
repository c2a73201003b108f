import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_checks  # noqa: E402
import rates  # noqa: E402


def measured(static_on, static_off, rate, lag_on, lag_off, leak_hz, direction):
    """Θ of both signs that a pixel with these static thresholds, lags and leak gives at one rate."""
    approached = static_on if direction > 0 else -static_off
    leak_rate = leak_hz * approached
    on = static_on / (1 + direction * leak_rate / rate) + rate * lag_on
    off = static_off / (1 - direction * leak_rate / rate) - rate * lag_off
    return on, off


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("rate", [1000.0, 300.0, 100.0])
def test_static_thresholds_known_answer(rate, direction):
    on, off = measured(0.2, -0.22, rate, 10e-6, 20e-6, 100.0, direction)
    static_on, static_off, leak_rate = rates.static_thresholds(on, off, rate, 10e-6, 20e-6, 100.0, direction)
    assert static_on == pytest.approx(0.2, rel=1e-9)
    assert static_off == pytest.approx(-0.22, rel=1e-9)
    assert leak_rate == pytest.approx(100.0 * (0.2 if direction > 0 else 0.22), rel=1e-9)


def test_leak_lowers_the_threshold_it_approaches():
    on, off = measured(0.2, -0.22, 100.0, 0.0, 0.0, 100.0, 1)
    assert on == pytest.approx(0.2 / 1.2) and off == pytest.approx(-0.22 / 0.8)
    # the other direction or twice the leak reads a different static threshold
    assert rates.static_thresholds(on, off, 100.0, 0.0, 0.0, 100.0, -1)[0] != pytest.approx(0.2, rel=0.05)
    assert rates.static_thresholds(on, off, 100.0, 0.0, 0.0, 200.0, 1)[0] != pytest.approx(0.2, rel=0.05)


def test_lag_is_taken_off_at_its_rate():
    on, off = measured(0.2, -0.22, 1000.0, 20e-6, 10e-6, 0.0, 1)
    assert on == pytest.approx(0.22) and off == pytest.approx(-0.23)
    assert rates.static_thresholds(on, off, 1000.0, 20e-6, 10e-6, 0.0, 1)[:2] == pytest.approx((0.2, -0.22))
    assert rates.static_thresholds(on, off, 1000.0, 10e-6, 20e-6, 0.0, 1)[:2] != pytest.approx((0.2, -0.22))


def test_leak_direction_from_drift():
    assert rates.leak_direction(-8e-3) == 1
    assert rates.leak_direction(8e-3) == -1
    with pytest.raises(rates.SeparationError):
        rates.leak_direction(0.0)


@pytest.mark.parametrize("arguments", [
    (-0.2, -0.22, 100.0, 0.0, 0.0, 10.0, 1),      # ON threshold of the wrong sign
    (0.2, 0.22, 100.0, 0.0, 0.0, 10.0, 1),        # OFF threshold of the wrong sign
    (0.2, -0.22, 100.0, 3e-3, 0.0, 10.0, 1),      # lag longer than the event
    (0.2, -0.22, 100.0, 0.0, 0.0, 600.0, 1),      # leak trips before the ramp
    (0.2, -0.22, 0.0, 0.0, 0.0, 10.0, 1),         # no ramp
    (0.2, -0.22, 100.0, 0.0, 0.0, 10.0, 0),       # no direction
])
def test_static_thresholds_refuse_bad_inputs(arguments):
    with pytest.raises(rates.SeparationError):
        rates.static_thresholds(*arguments)


def test_table_shows_agreement():
    runs = [(rate, *measured(0.2, -0.22, rate, 15e-6, 20e-6, 80.0, 1), 15e-6, 20e-6) for rate in (100.0, 1000.0, 300.0)]
    lines = rates.table(runs, 80.0, -8e-3)
    assert "toward the ON trip" in lines[0]
    assert [line.split("|")[1].strip() for line in lines[3:6]] == ["1000", "300", "100"]
    assert all("| 0.2000 |" in line and "| -0.2200 |" in line for line in lines[3:6])
    assert lines[-2].startswith("Θ_s,ON spread over the rates: 0.00%")
    assert lines[-1].startswith("Θ_s,OFF spread over the rates: 0.00%")


def test_kick_and_lag_from_the_rates():
    # steps of 3 mV less slope times 12 us for ON, 20 us for OFF
    on = [(slope, 3e-3 - slope * 12e-6) for slope in (-456.0, -137.0, -46.0)]
    off = [(slope, 3e-3 - slope * 20e-6) for slope in (46.0, 463.0, 139.0)]
    assert rates.kick_and_lag(on) == pytest.approx((3e-3, 12e-6))
    assert rates.kick_and_lag(off) == pytest.approx((3e-3, 20e-6))
    lines = rates.table([(1000.0, 0.22, -0.24, 15e-6, 20e-6)], 0.0, -1e-3, {"ON": on, "OFF": off})
    assert lines[-2] == "ON ramp lines over the rates: kick 3 mV, amplifier lag 12 us"
    assert lines[-1] == "OFF ramp lines over the rates: kick 3 mV, amplifier lag 20 us"
    with pytest.raises(rates.SeparationError):
        rates.kick_and_lag(on[:1])
    with pytest.raises(rates.SeparationError):
        rates.kick_and_lag([(100.0, 1e-3), (100.0, 2e-3)])


def deck_and_config(tmp_path):
    deck = tmp_path / "threshold.sp"
    deck.write_text("threshold\n.control\nif $?event_step = 0\n  set event_step = 100n\nend\n"
                    "if $?ramp_step = 0\n  set ramp_step = 0.5u\nend\n.endc\n.end\n")
    config = tmp_path / "channel.toml"
    config.write_text(f'[spice]\noptions = "reltol=1e-4"\n\n[[bench]]\nname = "threshold"\ndeck = "{deck}"\n')
    return config


def test_variant_config_sets_the_rate_beside_the_deck_steps(tmp_path):
    config = deck_and_config(tmp_path)
    path = tmp_path / "variant.toml"
    bench_checks.variant_config(config, "threshold", path, variables={"ramp_rate": 100.0})
    text = path.read_text()
    assert "set ramp_step = 5e-07" in text and "set event_step = 1e-07" in text and "set ramp_rate = 100" in text


def test_rate_runs_refuse_other_benches(tmp_path):
    assert bench_checks.main(["--build", str(tmp_path), "--benches", "threshold", "rates"]) == 1


def request_threshold(static, rate, leak_rate, sign, lag):
    return static * rate / (rate + sign * leak_rate) + rate * lag


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("leak_rate", [25.0, -25.0, 0.0])
def test_static_and_lag_known_answer(sign, leak_rate):
    points = [(rate, request_threshold(0.25, rate, leak_rate, sign, 50e-6)) for rate in (1000.0, 300.0)]
    assert rates.static_and_lag(points, leak_rate, sign) == pytest.approx((0.25, 50e-6), rel=1e-9)
    assert rates.static_and_lag(points[::-1], leak_rate, sign) == pytest.approx((0.25, 50e-6), rel=1e-9)


def test_static_and_lag_sees_double_threshold_and_lag():
    def solved(static, lag):
        points = [(rate, request_threshold(static, rate, 25.0, 1, lag)) for rate in (1000.0, 300.0)]
        return rates.static_and_lag(points, 25.0, 1)

    assert solved(0.5, 50e-6) == pytest.approx((0.5, 50e-6))
    assert solved(0.25, 100e-6) == pytest.approx((0.25, 100e-6))


def test_static_and_lag_takes_the_leak_sign():
    # an ON leak read as an OFF leak, or the other way, gives another static threshold
    points = [(rate, request_threshold(0.25, rate, 25.0, 1, 50e-6)) for rate in (1000.0, 300.0)]
    assert rates.static_and_lag(points, -25.0, 1)[0] != pytest.approx(0.25, rel=0.05)
    assert rates.static_and_lag(points, 25.0, -1)[0] != pytest.approx(0.25, rel=0.05)


def test_leak_share():
    assert rates.leak_share(300.0, 30.0, 1) == pytest.approx(300.0 / 330.0)
    assert rates.leak_share(300.0, 30.0, -1) == pytest.approx(300.0 / 270.0)
    with pytest.raises(rates.SeparationError):
        rates.leak_share(300.0, 300.0, -1)


@pytest.mark.parametrize("points, leak_rate", [
    ([(1000.0, 0.3)], 0.0),                                  # one rate
    ([(1000.0, 0.3), (300.0, 0.26), (100.0, 0.25)], 0.0),    # three rates
    ([(300.0, 0.3), (300.0, 0.26)], 0.0),                    # the same rate twice
    ([(1000.0, 0.6), (300.0, 0.1)], 0.0),                    # threshold of the wrong sign
    ([(1000.0, 0.3), (300.0, 0.26)], 400.0),                 # the leak outruns the slow ramp
])
def test_static_and_lag_refuses(points, leak_rate):
    with pytest.raises(rates.SeparationError):
        rates.static_and_lag(points, leak_rate, -1)
