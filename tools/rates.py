"""Static thresholds from threshold runs at several ramp rates and a leak run."""


class SeparationError(Exception):
    pass


def leak_direction(drift):
    """+1 where the leak carries vd toward the ON trip (vd falls on ON events), -1 toward OFF."""
    if drift == 0:
        raise SeparationError("the leak bench shows no drift of vd")
    return 1 if drift < 0 else -1


def leak_share(rate, leak_rate, sign):
    """Share of Θ_s that a ramp of the given rate must bring to reach the trip of one sign (+1 ON,
    -1 OFF) while the leak carries vd at leak_rate ln units per second toward the ON trip."""
    approach = rate + sign * leak_rate
    if rate <= 0 or approach <= 0:
        raise SeparationError(f"the leak of {leak_rate:.4g}/s outruns the ramp at {rate:g}/s")
    return rate / approach


def static_and_lag(points, leak_rate, sign):
    """Θ_s and τ of one sign from the magnitudes of its thresholds at two ramp rates, given as
    (rate, theta), by |Θ(r)| = Θ_s r / (r + s R) + r τ with R toward the ON trip."""
    if len(points) != 2:
        raise SeparationError(f"the separation takes two rates, not {len(points)}")
    (rate_a, theta_a), (rate_b, theta_b) = points
    share_a, share_b = leak_share(rate_a, leak_rate, sign), leak_share(rate_b, leak_rate, sign)
    determinant = share_a * rate_b - share_b * rate_a
    if abs(determinant) <= 1e-6 * (share_a * rate_b + share_b * rate_a):
        raise SeparationError(f"the rates {rate_a:g}/s and {rate_b:g}/s cannot tell the lag from the threshold")
    static = (theta_a * rate_b - theta_b * rate_a) / determinant
    lag = (share_a * theta_b - share_b * theta_a) / determinant
    if static <= 0:
        raise SeparationError(f"the static threshold comes out at {static:.4g}, of the wrong sign")
    return static, lag


def static_thresholds(theta_on, theta_off, rate, lag_on, lag_off, leak_hz, direction):
    """Θ_s of both signs from one ramp rate, and R_leak in ln units per second.

    A constant leak moves vd at R_leak ln units per second toward one trip, so an event of the
    sign it approaches needs Θ_s / (1 + R_leak / r) of input and one of the other sign
    Θ_s / (1 - R_leak / r); the comparator's mark adds r τ.  The leak bench gives the leak as
    f_leak = R_leak / Θ_s of the sign it approaches, so that sign is solved first.
    """
    if rate <= 0 or leak_hz < 0 or direction not in (1, -1):
        raise SeparationError(f"rate {rate}, leak {leak_hz} Hz or direction {direction} is out of range")
    if theta_on <= 0 or theta_off >= 0:
        raise SeparationError(f"thresholds {theta_on} and {theta_off} have the wrong signs")
    inputs = {1: theta_on - rate * lag_on, -1: -theta_off - rate * lag_off}
    if min(inputs.values()) <= 0:
        raise SeparationError(f"the lag takes up the whole threshold at {rate:g}/s")

    approached = inputs[direction]
    if leak_hz * approached >= rate:
        raise SeparationError(f"the leak alone reaches the trip before the ramp at {rate:g}/s")
    static = {direction: approached / (1 - leak_hz * approached / rate)}
    leak_rate = leak_hz * static[direction]
    static[-direction] = inputs[-direction] / leak_share(rate, direction * leak_rate, -direction)
    return static[1], -static[-1], leak_rate


def kick_and_lag(lines):
    """Kick and amplifier lag of one sign from its ramp lines at several rates, as (kick, lag).

    Each line is (slope of vd, step at the release), and the step is the kick less the slope
    times the lag, so a straight line through the steps against the slopes gives both."""
    if len(lines) < 2:
        raise SeparationError("the lag of one sign needs ramp lines at two rates or more")
    slopes, steps = [line[0] for line in lines], [line[1] for line in lines]
    mean_slope, mean_step = sum(slopes) / len(slopes), sum(steps) / len(steps)
    spread = sum((slope - mean_slope) ** 2 for slope in slopes)
    if spread == 0:
        raise SeparationError("the ramp lines of one sign all have the same slope")
    lag = -sum((slope - mean_slope) * (step - mean_step) for slope, step in zip(slopes, steps)) / spread
    return mean_step + mean_slope * lag, lag


def table(runs, leak_hz, drift, ramp_lines=None):
    """Lines of the separation for runs of (rate, theta_on, theta_off, lag_on, lag_off), and the
    kick and lag of each sign from ramp_lines, which maps ON and OFF to (slope, step) at each rate."""
    direction = leak_direction(drift)
    lines = [f"leak: {leak_hz:.4g} Hz, vd drift {1000 * drift:.4g} mV/s, toward the {'ON' if direction > 0 else 'OFF'} trip",
             "| rate (1/s) | Θ_ON | τ_ON (us) | Θ_s,ON | Θ_OFF | τ_OFF (us) | Θ_s,OFF | R_leak (1/s) |",
             "|---|---|---|---|---|---|---|---|"]
    statics = []
    for rate, theta_on, theta_off, lag_on, lag_off in sorted(runs, reverse=True):
        static_on, static_off, leak_rate = static_thresholds(theta_on, theta_off, rate, lag_on, lag_off,
                                                             leak_hz, direction)
        statics.append((static_on, static_off))
        lines.append(f"| {rate:g} | {theta_on:.4f} | {1e6 * lag_on:.2f} | {static_on:.4f} | {theta_off:.4f} | "
                     f"{1e6 * lag_off:.2f} | {static_off:.4f} | {leak_rate:.3g} |")
    for index, label in ((0, "ON"), (1, "OFF")):
        values = [pair[index] for pair in statics]
        middle = sum(values) / len(values)
        lines.append(f"Θ_s,{label} spread over the rates: {100 * (max(values) - min(values)) / abs(middle):.2f}% "
                     f"of its mean {middle:.4f}")
    for label, sign_lines in (ramp_lines or {}).items():
        kick, lag = kick_and_lag(sign_lines)
        lines.append(f"{label} ramp lines over the rates: kick {1000 * kick:.3g} mV, amplifier lag {1e6 * lag:.3g} us")
    return lines
