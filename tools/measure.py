#!/usr/bin/env python3
"""Event times, thresholds, latency and counts from the waveforms that the benches write."""

import argparse
import math
import os
import sys

from rates import SeparationError, static_and_lag

LOGIC_LEVEL = 0.5          # share of vdd at which a digital port is read
CMP_DEPARTURE_V = 0.1      # comparator output swing that marks its static trip
ACK_SEEN = 0.1             # share of vdd at which an acknowledge counts as given
DIP_LEVEL = 0.9            # share of vdd below which the supply counts as dipped
EVENTS_PER_RAMP = 5        # thresholds come from the first events of each ramp
RAMP_GUARD = 50e-6         # and from none released this soon after the ramp began
RELEASE_WINDOW = 30e-6     # time after a reset release searched for the largest vd excursion
MIN_RAMP = 10e-6           # shortest light ramp that the channel bench counts as one
RAMP_SLOPE_TOLERANCE = 1e-3
MISMATCH_SENSED_V = 1e-5   # offset of the threshold bench's sense pair that marks a mismatch sample
LINE_START = 60e-6         # vd's ramp line starts this long after a reset release at the earliest
LINE_LAGS = 4              # and four amplifier lags after it
LAG_ITERATIONS = 30        # fits of the ramp lines with the approach of the lag
BEFORE_RELEASE = 0.2e-6    # vd is read this long before ack falls
DRIFT_RATES = ((1000.0, EVENTS_PER_RAMP), (300.0, 4))   # drift ramp rates and the events each ramp gives
RATE_TOLERANCE = 0.02      # a ramp within this share of a drift rate counts as that rate
QUIET_SETTLE = 300e-6      # the leak fit starts this long after armed
QUIET_SPAN = 500e-6        # and runs at least this long at constant light
QUIET_LIGHT = 1e-3         # largest move of ln intensity that counts as constant light


class MeasureError(Exception):
    pass


class Waveforms:
    def __init__(self, path, scale="time"):
        self.path = path
        self.scale = scale
        self.columns = {}
        self._read()

    def _read(self):
        if not os.path.isfile(self.path):
            raise MeasureError(f"{self.path}: no such file")
        with open(self.path) as handle:
            lines = [line.split() for line in handle if line.strip()]
        if len(lines) < 3:
            raise MeasureError(f"{self.path}: fewer than two samples")
        names = lines[0]
        if names[0] != self.scale or len(set(names)) != len(names):
            raise MeasureError(f"{self.path}: header must start with {self.scale} and name each column once")
        rows = []
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(names):
                raise MeasureError(f"{self.path}:{number}: {len(fields)} fields for {len(names)} columns")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{self.path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{self.path}:{number}: value is not finite")
            rows.append(row)
        for index, name in enumerate(names):
            self.columns[name] = [row[index] for row in rows]
        time = self.columns[self.scale]
        if any(later < earlier for earlier, later in zip(time, time[1:])):
            raise MeasureError(f"{self.path}: {self.scale} runs backwards")

    @property
    def time(self):
        return self.columns[self.scale]

    def __getitem__(self, name):
        for key in (name, f"v({name})"):
            if key in self.columns:
                return self.columns[key]
        raise MeasureError(f"{self.path}: no column {name}")

    def value_at(self, name, when):
        return interpolate(self.time, self[name], when)


def interpolate(time, values, when):
    if when <= time[0]:
        return values[0]
    if when >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def logic_edges(waves, name, vdd, rising):
    return crossings(waves.time, waves[name], LOGIC_LEVEL * vdd, rising)


def request_edges(waves, vdd):
    """Rising edges of both requests, in time order."""
    return sorted(edge for name in ("req_on", "req_off") for edge in logic_edges(waves, name, vdd, rising=True))


def supply_level(waves):
    vdd = max(waves["vdd"])
    if vdd <= 0:
        raise MeasureError(f"{waves.path}: vdd never rises")
    return vdd


def ramp_segments(time, light, min_step=1e-7):
    """Intervals of constant, non-zero slope of ln intensity, as (start, end, rate).

    Slopes are taken over steps of at least min_step, because the printed values
    carry about ten digits and a picosecond step would give a noisy slope.
    """
    segments = []
    start = None
    rate = 0.0
    anchor = 0
    for index in range(1, len(time)):
        step = time[index] - time[anchor]
        if step < min_step:
            continue
        slope = (light[index] - light[anchor]) / step
        if start is not None and abs(slope - rate) <= RAMP_SLOPE_TOLERANCE * abs(rate):
            anchor = index
            continue
        if start is not None:
            segments.append((start, time[anchor], rate))
            start = None
        if abs(slope) > 1.0:
            start, rate = time[anchor], slope
        anchor = index
    if start is not None:
        segments.append((start, time[anchor], rate))
    return segments


def segment_at(segments, when):
    for start, end, rate in segments:
        if start <= when <= end:
            return start, end, rate
    return None


def last_before(times, when):
    earlier = [value for value in times if value < when]
    return earlier[-1] if earlier else None


def comparator_departure(waves, name, release, request):
    """Last time before the request at which the comparator output left its level at release,
    or None if it never left it."""
    rest = waves.value_at(name, release)
    time, values = waves.time, waves[name]
    departure = None
    for level, rising in ((rest + CMP_DEPARTURE_V, True), (rest - CMP_DEPARTURE_V, False)):
        for crossing in crossings(time, values, level, rising):
            if release < crossing <= request and (departure is None or crossing > departure):
                departure = crossing
    return departure


def ramp_requests(waves, sign):
    """(release, request, rate, departure or None, ramp start) of every request of one sign on a
    ramp of that sign whose preceding reset release lies on the same ramp."""
    vdd = supply_level(waves)
    request_name = "req_on" if sign > 0 else "req_off"
    comparator = "cmp_on" if sign > 0 else "cmp_off"
    releases = logic_edges(waves, "ack", vdd, rising=False)
    segments = ramp_segments(waves.time, waves["lnip"])
    requests = []
    for request in logic_edges(waves, request_name, vdd, rising=True):
        release = last_before(releases, request)
        segment = segment_at(segments, request)
        if release is None or segment is None or release < segment[0] or segment[2] * sign <= 0:
            continue
        departure = comparator_departure(waves, comparator, release, request)
        requests.append((release, request, segment[2], departure, segment[0]))
    return requests


def ramp_events(waves, sign):
    """The ramp requests of one sign that their comparator raised."""
    return [event for event in ramp_requests(waves, sign) if event[3] is not None]


def unprompted_requests(waves):
    """Ramp requests of either sign whose comparator never left its rest level after the
    release: a latch that set with its set input at rest."""
    return sum(1 for sign in (1, -1) for event in ramp_requests(waves, sign) if event[3] is None)


def first_events(events, count=EVENTS_PER_RAMP):
    """The first count events of every ramp, so that each run averages the same set.  An event
    released within RAMP_GUARD of the ramp's start is left out, because the photoreceptor is
    still turning from the ramp before and the event runs long."""
    chosen, taken = [], {}
    for event in events:
        ramp_start = event[4]
        if event[0] < ramp_start + RAMP_GUARD:
            continue
        if taken.get(ramp_start, 0) < count:
            taken[ramp_start] = taken.get(ramp_start, 0) + 1
            chosen.append(event)
    return chosen


def thresholds(waves, sign, count=EVENTS_PER_RAMP):
    """Θ of the first count requests of one sign on each ramp whose preceding reset release
    lies on the same ramp.

    Returns (theta at the comparator's static trip, theta at the request, vdd - vd at the static trip).
    """
    static, raw, headroom = [], [], []
    for release, request, rate, departure, _ in first_events(ramp_events(waves, sign), count):
        raw.append(rate * (request - release))
        static.append(rate * (departure - release))
        headroom.append(waves.value_at("vdd", departure) - waves.value_at("vd", departure))
    return static, raw, headroom


def wrong_sign_requests(waves):
    """Requests raised on a ramp of the other sign.  A request whose comparator had already left
    its rest level before the ramp turned is the last event of the ramp before, late by the lag
    of the amplifier and the comparator, and is not counted."""
    vdd = supply_level(waves)
    segments = ramp_segments(waves.time, waves["lnip"])
    releases = logic_edges(waves, "ack", vdd, rising=False)
    wrong = 0
    for name, comparator, sign in (("req_on", "cmp_on", 1), ("req_off", "cmp_off", -1)):
        for request in logic_edges(waves, name, vdd, rising=True):
            segment = segment_at(segments, request)
            if segment is None or segment[2] * sign >= 0:
                continue
            release = last_before(releases, request)
            departure = comparator_departure(waves, comparator, release if release is not None else waves.time[0], request)
            if departure is None or departure > segment[0]:
                wrong += 1
    return wrong


def double_requests(waves):
    """Times that req_on and req_off become high together, which the request latches must never allow."""
    level = LOGIC_LEVEL * supply_level(waves)
    both = [on > level and off > level for on, off in zip(waves["req_on"], waves["req_off"])]
    return sum(1 for index, high in enumerate(both) if high and (index == 0 or not both[index - 1]))


def release_peak(waves, window=RELEASE_WINDOW):
    """Largest move of vd within window after a reset release, from its level just before, signed."""
    releases = logic_edges(waves, "ack", supply_level(waves), rising=False)
    if not releases:
        raise MeasureError(f"{waves.path}: no reset release")
    time, vd = waves.time, waves["vd"]
    peak = 0.0
    for release in releases:
        before = waves.value_at("vd", release - 0.2e-6)
        moves = [value - before for when, value in zip(time, vd) if release <= when <= release + window]
        moves.append(waves.value_at("vd", release + window) - before)
        largest = max(moves, key=abs)
        if abs(largest) > abs(peak):
            peak = largest
    return peak


def line_fit(time, values, start, end):
    """Least-squares line through values over [start, end], as (slope, value at start)."""
    points = [(when, value) for when, value in zip(time, values) if start <= when <= end]
    if len(points) < 3:
        raise MeasureError(f"fewer than three samples between {start:.6g} s and {end:.6g} s")
    mean_time = sum(when for when, _ in points) / len(points)
    mean_value = sum(value for _, value in points) / len(points)
    spread = sum((when - mean_time) ** 2 for when, _ in points)
    rate = sum((when - mean_time) * (value - mean_value) for when, value in points) / spread
    return rate, mean_value + rate * (start - mean_time)


def worst(values):
    """The value of largest magnitude, signed."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def approach_fit(time, values, start, end, lag):
    """Least-squares fit of a + b u + c exp(-u/lag) with u = time - start over [start, end],
    as (b, a): the ramp line under the decaying approach of a first-order lag."""
    points = [(when - start, value) for when, value in zip(time, values) if start <= when <= end]
    if len(points) < 4:
        raise MeasureError(f"fewer than four samples between {start:.6g} s and {end:.6g} s")
    scale = points[-1][0] or 1.0
    rows = [(1.0, u / scale, math.exp(-u / lag), value) for u, value in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * row[3] for row in rows) for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda index: abs(normal[index][column]))
        if abs(normal[pivot][column]) < 1e-12 * abs(normal[0][0]):
            raise MeasureError(f"the approach of a {1e6 * lag:.3g} us lag cannot be told from the line")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for index in range(column + 1, 3):
            factor = normal[index][column] / normal[column][column]
            normal[index] = [a - factor * b for a, b in zip(normal[index], normal[column])]
            right[index] -= factor * right[column]
    solution = [0.0, 0.0, 0.0]
    for index in (2, 1, 0):
        solution[index] = (right[index] - sum(normal[index][j] * solution[j] for j in range(index + 1, 3))) / normal[index][index]
    return solution[1] / scale, solution[0]


def release_line(waves, release, mark, start=LINE_START, lag=0.0):
    """vd's ramp line from start after a reset release up to the mark, as (slope, step), where
    step is the line at the release against vd just before it.  With a lag, the line is fitted
    together with the exponential approach of that lag, so it may start before the approach ends."""
    if mark - release < 2 * start:
        raise MeasureError(f"{waves.path}: the event at {release:.6g} s is shorter than {2e6 * start:.0f} us")
    if lag > start / LINE_LAGS:
        rate, value = approach_fit(waves.time, waves["vd"], release + start, mark, lag)
    else:
        rate, value = line_fit(waves.time, waves["vd"], release + start, mark)
    return rate, value - rate * start - waves.value_at("vd", release - BEFORE_RELEASE)


def counted_events(waves, sign, count=EVENTS_PER_RAMP):
    """The first count events of each ramp of one sign, at least count of them."""
    events = first_events(ramp_events(waves, sign), count)
    if len(events) < count:
        raise MeasureError(f"{waves.path}: {len(events)} {'ON' if sign > 0 else 'OFF'} events, {count} needed")
    return events


def event_lines(waves, events, start=LINE_START, lag=0.0):
    return [release_line(waves, release, departure, start, lag) for release, _, _, departure, _ in events]


def kick_and_lag(on_lines, off_lines):
    """Kick and amplifier lag common to both signs from the steps of the ramp lines.

    A line's step is the kick less its slope times the lag.  The slope changes sign with the
    ramp while the kick does not, so the mean line of each sign gives both."""
    on_slope, on_step = mean([line[0] for line in on_lines]), mean([line[1] for line in on_lines])
    off_slope, off_step = mean([line[0] for line in off_lines]), mean([line[1] for line in off_lines])
    if on_slope >= 0 or off_slope <= 0:
        raise MeasureError("vd must fall on ON events and rise on OFF events")
    lag = (on_step - off_step) / (off_slope - on_slope)
    return on_step + on_slope * lag, lag


def both_lines(waves, events=None):
    """Ramp lines of both signs, each fitted with the approach of the amplifier lag that the
    lines of both signs give, repeated until that lag settles.  events maps each sign to its
    events, by default the first of each ramp."""
    if events is None:
        events = {sign: counted_events(waves, sign) for sign in (1, -1)}
    lines = {sign: event_lines(waves, events[sign]) for sign in (1, -1)}
    shortest = min(departure - release for sign in (1, -1) for release, _, _, departure, _ in events[sign])
    lag = kick_and_lag(lines[1], lines[-1])[1]
    for _ in range(LAG_ITERATIONS):
        if lag * LINE_LAGS <= LINE_START:
            return lines
        if 2 * lag > shortest:
            raise MeasureError(f"{waves.path}: an amplifier lag of {1e6 * lag:.3g} us is too long for events of {1e6 * shortest:.3g} us")
        lines = {sign: event_lines(waves, events[sign], lag=lag) for sign in (1, -1)}
        settled, lag = lag, kick_and_lag(lines[1], lines[-1])[1]
        if abs(lag - settled) <= 1e-3 * settled:
            return lines
    raise MeasureError(f"{waves.path}: the amplifier lag did not settle in {LAG_ITERATIONS} fits")


def release_kick(waves, lines, on_events=None):
    """Worst kick of the first events of each sign, each step with its slope times the common lag
    added back, and the mean move of vd from release to the ON trip over on_events."""
    _, lag = kick_and_lag(lines[1], lines[-1])
    kick = worst([step + rate * lag for sign in lines for rate, step in lines[sign]])
    return kick, on_trip_move(waves, events=on_events)


def on_trip_move(waves, events=None):
    """Mean move of vd from just before a reset release to the ON comparator's static trip, over
    the events given or the first of each ramp."""
    if events is None:
        events = counted_events(waves, 1)
    if not events:
        raise MeasureError(f"{waves.path}: no ON event for the trip move")
    move = mean([abs(waves.value_at("vd", departure) - waves.value_at("vd", release - BEFORE_RELEASE))
                 for release, _, _, departure, _ in events])
    if move == 0:
        raise MeasureError(f"{waves.path}: vd does not move from release to the ON trip")
    return move


def comparator_lag(waves, sign, release, mark):
    """Time from a comparator's static trip to its mark, and vd at that trip.

    At the mark the sink carries what it carries there in a slow sweep, and the output's
    charging current is the input's current less the sink's.  The input passes that excess
    over ln(input / sink) times its I/gm, exactly so in weak inversion, beyond the static trip.
    """
    label = "on" if sign > 0 else "off"
    current = abs(waves.value_at(f"{label}_input_ids", mark))
    sink = abs(waves.value_at(f"{label}_sink_ids", mark))
    transconductance = abs(waves.value_at(f"{label}_input_gm", mark))
    if current <= 0 or sink <= 0 or transconductance <= 0:
        raise MeasureError(f"{waves.path}: no {label.upper()} comparator current at {mark:.6g} s")
    level = waves.value_at("vd", mark) + current / transconductance * math.log(current / sink)
    found = [when for when in crossings(waves.time, waves["vd"], level, rising=sign < 0) if release < when <= mark]
    if not found:
        raise MeasureError(f"{waves.path}: vd never crossed the {label.upper()} static trip "
                           f"between {release:.6g} s and {mark:.6g} s")
    return mark - found[-1], level


def amplifier_gain(waves, release, mark, start=LINE_START):
    """Slope of vd over the slope of the follower on the ramp line of one event."""
    follower = line_fit(waves.time, waves["vsf"], release + start, mark)[0]
    if follower == 0:
        raise MeasureError(f"{waves.path}: the follower does not move over the event at {release:.6g} s")
    return line_fit(waves.time, waves["vd"], release + start, mark)[0] / follower


def event_gains(waves):
    """Amplifier gain of each of the first events of each ramp, both signs."""
    return [amplifier_gain(waves, release, departure) for sign in (1, -1)
            for release, _, _, departure, _ in first_events(ramp_events(waves, sign))]


def event_lags(waves, lines):
    """Per sign, the lag of each of the first events of each ramp, as (amplifier lag, comparator lag,
    amplifier gain, static trip level of vd); the kick common to both signs sets each event's
    amplifier lag from its own ramp line."""
    kick, _ = kick_and_lag(lines[1], lines[-1])
    lags = {}
    for sign in (1, -1):
        lags[sign] = []
        events = first_events(ramp_events(waves, sign))
        for (release, _, _, departure, _), (rate, step) in zip(events, lines[sign]):
            comparator, level = comparator_lag(waves, sign, release, departure)
            lags[sign].append(((kick - step) / rate, comparator, amplifier_gain(waves, release, departure), level))
    return lags


def balance_vsg(waves):
    """Source-gate voltage of the amplifier input at balance, taken in reset just before each release."""
    releases = logic_edges(waves, "ack", supply_level(waves), rising=False)
    if not releases:
        raise MeasureError(f"{waves.path}: no reset release")
    return mean([waves.value_at("vdd", release - 0.2e-6) - waves.value_at("vr", release - 0.2e-6)
                 for release in releases])


def inversion_coefficient(ratio):
    """EKV inversion coefficient from gm/I relative to its weak-inversion value."""
    if not 0 < ratio <= 1.05:
        raise MeasureError(f"gm/I ratio {ratio:.4g} to weak inversion is out of range")
    return max(0.0, ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0)


def on_trip_inversion(waves, events):
    """Inversion coefficient of the ON comparator input at its static trip, worst of the events.

    gm/I in reset, where the input carries a fraction of I_d, stands for weak inversion."""
    levels = []
    for release, _, _, departure, _ in events:
        def gm_over_id(when):
            current = abs(waves.value_at("on_input_ids", when))
            if current <= 0:
                raise MeasureError(f"{waves.path}: no ON input current at {when:.6g} s")
            return abs(waves.value_at("on_input_gm", when)) / current
        levels.append(inversion_coefficient(gm_over_id(departure) / gm_over_id(release - 0.2e-6)))
    if not levels:
        raise MeasureError(f"{waves.path}: no ON event for the inversion level")
    return max(levels)


def mean(values):
    return sum(values) / len(values)


def worst_drift_pct(reference, others):
    """Largest move from the reference value, in percent of it."""
    if reference == 0:
        raise MeasureError("reference threshold is zero")
    return max(abs(value - reference) / abs(reference) * 100.0 for value in others)


def triangle_counts(events, bottom, period):
    """ON events in the period from a bottom of a triangle of light and OFF events in the period
    from the top that follows it, as (on, off).  events are (time, sign) in time order."""
    if period <= 0:
        raise MeasureError("a triangle needs a positive period")
    for index, event in enumerate(events):
        if len(event) != 2 or event[1] not in (1, -1) or not math.isfinite(event[0]):
            raise MeasureError(f"event {index} is not a time and a sign of 1 or -1")
        if index and event[0] < events[index - 1][0]:
            raise MeasureError(f"event {index} comes before the one ahead of it")
    top = bottom + period / 2
    on = sum(1 for when, sign in events if sign > 0 and bottom <= when < bottom + period)
    off = sum(1 for when, sign in events if sign < 0 and top <= when < top + period)
    return on, off


def triangle_thresholds(counts, contrast):
    """Θ_ON and Θ_OFF of a triangle of light of contrast C from the ON counts of its rising
    phases and the OFF counts of its falling ones, ln C / (N + 1) on the mean count N over every
    counted period (Temperature and Parasitic Photocurrent Effects in Dynamic Vision Sensors,
    Section IV-D, equation (14))."""
    if contrast <= 1:
        raise MeasureError(f"a triangle of contrast {contrast} has no rising phase")
    if not counts:
        raise MeasureError("no triangle periods counted")
    for on, off in counts:
        if not (isinstance(on, int) and isinstance(off, int)) or on < 1 or off < 1:
            raise MeasureError(f"a triangle period counted {on} ON and {off} OFF events")
    on_mean = sum(on for on, _ in counts) / len(counts)
    off_mean = sum(off for _, off in counts) / len(counts)
    return math.log(contrast) / (on_mean + 1), -math.log(contrast) / (off_mean + 1)


def latency(waves, step_time):
    vdd = supply_level(waves)
    after = [edge for edge in logic_edges(waves, "req_on", vdd, rising=True) if edge >= step_time]
    if not after:
        raise MeasureError(f"{waves.path}: no ON request after the step at {step_time:.6g} s")
    return after[0] - step_time


def light_step_time(waves, after):
    """First time after the given one at which ln intensity starts to move."""
    time, light = waves.time, waves["lnip"]
    base = waves.value_at("lnip", after)
    for when, value in zip(time, light):
        if when > after and abs(value - base) > 1e-6:
            return last_before(time, when)
    raise MeasureError(f"{waves.path}: ln intensity never moves after {after:.6g} s")


def count_in(times, start, end):
    return sum(1 for value in times if start <= value < end)


def handshake_errors(waves, vdd):
    """Requests never acknowledged or never withdrawn, and an acknowledge still high at the end."""
    errors = 0
    # the pixel reads ack below mid-supply, so its request may fall while ack is
    # still rising: take ack as given where it has risen by a tenth of vdd
    ack_rises = crossings(waves.time, waves["ack"], ACK_SEEN * vdd, rising=True)
    for name in ("req_on", "req_off"):
        rises = logic_edges(waves, name, vdd, rising=True)
        falls = logic_edges(waves, name, vdd, rising=False)
        for rise in rises:
            acked = [edge for edge in ack_rises if edge >= rise]
            withdrawn = [edge for edge in falls if edge > rise]
            if not acked or not withdrawn or withdrawn[0] < acked[0]:
                errors += 1
        if waves[name][-1] > LOGIC_LEVEL * vdd:
            errors += 1
    if waves["ack"][-1] > LOGIC_LEVEL * vdd:
        errors += 1
    return errors


def armed_time(waves, vdd):
    rises = logic_edges(waves, "armed", vdd, rising=True)
    if not rises:
        raise MeasureError(f"{waves.path}: armed never rises")
    return rises[0]


def enable_time(waves, vdd):
    rises = logic_edges(waves, "en", vdd, rising=True)
    if not rises:
        raise MeasureError(f"{waves.path}: en never rises")
    return rises[-1]


def theta_window_count(theta_min, theta_max, span, dead):
    """Range of event counts that a ramp of the given ln span allows."""
    low = max(1, math.floor(span / (theta_max + dead)) - 1)
    high = math.ceil(span / theta_min)
    return low, high


def report(name, value):
    print(f"{name} = {value:.6g}")


def mismatch_sample(waves):
    """True for a mismatch sample, told by the offset of the bench's pair of identical
    devices, which the nominal run holds at zero."""
    return max(abs(value) for value in waves["mismatch"]) > MISMATCH_SENSED_V


def run_threshold(folder, currents=False):
    """Figures of the threshold ramps from nets, and with currents those that need the
    comparators' device currents, which only the schematic carries."""
    waves = Waveforms(os.path.join(folder, "threshold.txt"))
    results = {}
    # a mismatch sample ends after the on ramp, because only theta_on is read from it
    signs = ((1, "on"),) if mismatch_sample(waves) else ((1, "on"), (-1, "off"))
    for sign, label in signs:
        static, raw, headroom = thresholds(waves, sign)
        if len(static) < EVENTS_PER_RAMP:
            raise MeasureError(f"{waves.path}: {len(static)} {label.upper()} thresholds, at least {EVENTS_PER_RAMP} needed")
        results[label] = (mean(static), mean(raw), min(headroom), len(static))
    for label in results:
        report(f"theta_{label}", results[label][0])
    for label in results:
        report(f"theta_{label}_at_request", results[label][1])
    for label in results:
        report(f"{label}_thresholds", results[label][3])
    wrong, double, unprompted = wrong_sign_requests(waves), double_requests(waves), unprompted_requests(waves)
    report("protocol_errors", wrong + double + unprompted)
    report("wrong_sign_requests", wrong)
    report("double_requests", double)
    report("unprompted_requests", unprompted)
    report("vd_release_peak_mv", 1000 * release_peak(waves))
    if "off" not in results:
        return
    lines = both_lines(waves)
    kick, move = release_kick(waves, lines)
    report("vd_release_kick_mv", 1000 * kick)
    report("release_kick_pct", 100 * abs(kick) / move)
    report("amplifier_lag_us", 1e6 * kick_and_lag(lines[1], lines[-1])[1])
    for sign, label in ((1, "on"), (-1, "off")):
        report(f"release_step_{label}_mv", 1000 * mean([step for _, step in lines[sign]]))
        report(f"vd_slope_{label}_mv_per_us", 1e-3 * mean([rate for rate, _ in lines[sign]]))
    report("amplifier_gain", mean(event_gains(waves)))
    if not currents:
        return
    lags = event_lags(waves, lines)
    for sign, label in ((1, "on"), (-1, "off")):
        report(f"lag_{label}_us", 1e6 * mean([amplifier + comparator for amplifier, comparator, _, _ in lags[sign]]))
        report(f"comparator_lag_{label}_us", 1e6 * mean([lag[1] for lag in lags[sign]]))
        report(f"vd_static_trip_{label}", mean([lag[3] for lag in lags[sign]]))


def run_threshold_currents(folder):
    run_threshold(folder, currents=True)


def rate_events(waves, sign, rates=DRIFT_RATES):
    """The first events of each ramp of one sign, as {rate: events} for the rates given as
    (rate, events per ramp); each rate must bring its count."""
    events = ramp_events(waves, sign)
    chosen = {}
    for rate, count in rates:
        at_rate = [event for event in events if abs(abs(event[2]) - rate) <= RATE_TOLERANCE * rate]
        chosen[rate] = first_events(at_rate, count)
        if len(chosen[rate]) < count:
            raise MeasureError(f"{waves.path}: {len(chosen[rate])} {'ON' if sign > 0 else 'OFF'} events "
                               f"at {rate:g}/s, {count} needed")
    return chosen


def quiet_drift(waves, settle=QUIET_SETTLE, span=QUIET_SPAN):
    """Slope of vd in volts per second at constant light from armed to the first ramp, leaving out
    settle after armed."""
    vdd = supply_level(waves)
    ramps = [segment for segment in ramp_segments(waves.time, waves["lnip"]) if segment[1] - segment[0] > MIN_RAMP]
    if not ramps:
        raise MeasureError(f"{waves.path}: no light ramp after the quiet segment")
    armed, end = armed_time(waves, vdd), ramps[0][0]
    requests = [edge for edge in request_edges(waves, vdd) if armed <= edge <= end]
    if requests:
        raise MeasureError(f"{waves.path}: a request at {requests[0]:.6g} s in the leak's quiet segment")
    start = armed + settle
    if end - start < span:
        raise MeasureError(f"{waves.path}: {1e6 * max(0.0, end - start):.0f} us of constant light after armed "
                           f"settles, {1e6 * span:.0f} us needed for the leak")
    light = [value for when, value in zip(waves.time, waves["lnip"]) if start <= when <= end]
    if max(light) - min(light) > QUIET_LIGHT:
        raise MeasureError(f"{waves.path}: the light moves before the first ramp")
    return slope(waves.time, waves["vd"], start, end)


def vd_gain(lines):
    """Volts of vd per ln unit from the mean ramp slopes, where lines maps (sign, rate) to the
    (slope, step) lines of that sign and rate.  The leak adds the same slope to both signs."""
    points = [(-sign * rate, mean([line[0] for line in sign_lines])) for (sign, rate), sign_lines in lines.items()
              if sign_lines]
    if len({x for x, _ in points}) < 2:
        raise MeasureError("the gain of vd needs ramp lines of both signs")
    middle = mean([x for x, _ in points])
    spread = sum((x - middle) ** 2 for x, _ in points)
    level = mean([y for _, y in points])
    gain = sum((x - middle) * (y - level) for x, y in points) / spread
    if gain <= 0:
        raise MeasureError(f"vd moves {gain:.4g} V per ln unit, against the light")
    return gain


def request_point(events):
    """Mean ramp rate and mean of the rate times the time from release to request, as magnitudes."""
    return (mean([abs(event[2]) for event in events]),
            mean([abs(rate * (request - release)) for release, request, rate, _, _ in events]))


def drift_temperature(waves, currents=False):
    """Figures of one temperature's waveforms: Θ_s and τ of each sign from its request thresholds
    at the drift rates, with the leak R from vd's drift at constant light over its gain."""
    fast = DRIFT_RATES[0][0]
    drift = quiet_drift(waves)
    events = {sign: rate_events(waves, sign) for sign in (1, -1)}
    chosen = {sign: [event for rate, _ in DRIFT_RATES for event in events[sign][rate]] for sign in (1, -1)}
    lines = both_lines(waves, chosen)
    by_rate, taken = {}, {1: 0, -1: 0}
    for rate, _ in DRIFT_RATES:
        for sign in (1, -1):
            count = len(events[sign][rate])
            by_rate[sign, rate] = lines[sign][taken[sign]:taken[sign] + count]
            taken[sign] += count
    gain = vd_gain(by_rate)
    leak = -drift / gain
    figures = {"drift": drift, "leak": leak, "request": {}}
    for sign in (1, -1):
        points = [request_point(events[sign][rate]) for rate, _ in DRIFT_RATES]
        try:
            static, lag = static_and_lag(points, leak, sign)
        except SeparationError as error:
            raise MeasureError(f"{waves.path}: {'ON' if sign > 0 else 'OFF'} events: {error}") from None
        figures[sign] = (sign * static, lag)
        for (rate, _), (_, theta) in zip(DRIFT_RATES, points):
            figures["request"][sign, rate] = sign * theta
        trips = [rate * (departure - release) for release, _, rate, departure, _ in events[sign][fast]]
        figures["trip", sign] = mean(trips)
    figures["headroom"] = min(waves.value_at("vdd", departure) - waves.value_at("vd", departure)
                              for _, _, _, departure, _ in events[-1][fast])
    figures["vsg"] = balance_vsg(waves)
    figures["kick"] = release_kick(waves, lines, on_events=events[1][fast])
    figures["inversion"] = on_trip_inversion(waves, events[1][fast]) if currents else None
    figures["protocol"] = wrong_sign_requests(waves) + double_requests(waves) + unprompted_requests(waves)
    return figures


def run_drift(folder, currents=False):
    """Drift of the static thresholds at the request from 27 C to 0 and 70 C, and with currents the
    ON input's inversion at its trip, which needs its device current and gm."""
    temperatures = (0, 27, 70)
    results = {temperature: drift_temperature(Waveforms(os.path.join(folder, f"drift_{temperature}.txt")), currents)
               for temperature in temperatures}
    others = [temperature for temperature in temperatures if temperature != 27]
    for sign, label in ((1, "on"), (-1, "off")):
        report(f"theta_{label}_drift_pct", worst_drift_pct(results[27][sign][0], [results[t][sign][0] for t in others]))
    report("protocol_errors", sum(result["protocol"] for result in results.values()))
    for sign, label in ((1, "on"), (-1, "off")):
        report(f"theta_{label}_trip_drift_pct",
               worst_drift_pct(results[27]["trip", sign], [results[t]["trip", sign] for t in others]))
    for temperature, result in results.items():
        for sign, label in ((1, "on"), (-1, "off")):
            report(f"theta_{label}_{temperature}c", result[sign][0])
        for sign, label in ((1, "on"), (-1, "off")):
            report(f"lag_{label}_{temperature}c_us", 1e6 * result[sign][1])
        report(f"leak_{temperature}c_per_s", result["leak"])
        report(f"vd_drift_{temperature}c_mv_per_s", 1000 * result["drift"])
        for sign, label in ((1, "on"), (-1, "off")):
            for rate, _ in DRIFT_RATES:
                report(f"theta_{label}_request_{rate:g}_{temperature}c", result["request"][sign, rate])
        for sign, label in ((1, "on"), (-1, "off")):
            report(f"theta_{label}_trip_{temperature}c", result["trip", sign])
        report(f"vsg_balance_{temperature}c_mv", 1000 * result["vsg"])
        report(f"vsd_off_trip_{temperature}c_mv", 1000 * result["headroom"])
        if currents:
            report(f"on_trip_ic_{temperature}c", result["inversion"])
        kick, move = result["kick"]
        report(f"vd_release_kick_{temperature}c_mv", 1000 * kick)
        report(f"release_kick_{temperature}c_pct", 100 * abs(kick) / move)


def run_drift_currents(folder):
    run_drift(folder, currents=True)


LATENCY_RUNS = (
    ("latency", 100e-12),
    ("latency_300p", 300e-12),
    ("latency_1n", 1e-9),
    ("latency_3n", 3e-9),
    ("latency_10n", 10e-9),
)
PHOTOCURRENT_UNIT = 1e-9   # the bench photodiode gives this current at lnip = 0
LIGHT_TOLERANCE = 1e-3     # ln intensity before the step may differ this much from its run's


def run_latency(folder):
    """Latency of each photocurrent's run, all read before any is printed, so that a missing or
    wrong run prints nothing."""
    latencies, errors = {}, 0
    for name, current in LATENCY_RUNS:
        waves = Waveforms(os.path.join(folder, f"{name}.txt"))
        vdd = supply_level(waves)
        step = light_step_time(waves, armed_time(waves, vdd))

        # a run that kept another run's light would pass for this one
        light = waves.value_at("lnip", step)
        wanted = math.log(current / PHOTOCURRENT_UNIT)
        if abs(light - wanted) > LIGHT_TOLERANCE:
            raise MeasureError(f"{waves.path}: ln intensity {light:.6g} before the step, {wanted:.6g} expected")

        latencies[name] = latency(waves, step)
        errors += len(logic_edges(waves, "req_off", vdd, rising=True)) + double_requests(waves)
    for name, value in latencies.items():
        report(f"{name}_us", 1e6 * value)
    report("protocol_errors", errors)


def run_wakeup(folder):
    waves = Waveforms(os.path.join(folder, "wakeup.txt"))
    vdd = supply_level(waves)
    enable = enable_time(waves, vdd)
    armed = armed_time(waves, vdd)
    requests = request_edges(waves, vdd)
    report("wake_us", 1e6 * (armed - enable))
    report("spurious_events", count_in(requests, enable, waves.time[-1] + 1))
    vp_armed = waves.value_at("vp", armed)
    report("vp_drift_after_armed_mv", 1000 * (waves.value_at("vp", waves.time[-1]) - vp_armed))


def run_wakeup_step(folder, latency_limit=300e-6):
    for sign, label, request_name in ((-1, "down", "req_off"), (1, "up", "req_on")):
        path = os.path.join(folder, f"wakeup_{label}.txt")
        stepped = Waveforms(path)
        vdd = supply_level(stepped)
        armed = armed_time(stepped, vdd)
        step = light_step_time(stepped, armed)
        if stepped.time[-1] < step + latency_limit - 1e-6:
            raise MeasureError(f"{path}: ends before {1e6 * latency_limit:.0f} us after the light step")
        wanted = [edge for edge in logic_edges(stepped, request_name, vdd, rising=True)
                  if step <= edge <= step + latency_limit]
        other = "req_on" if sign < 0 else "req_off"
        unwanted = logic_edges(stepped, other, vdd, rising=True)
        early = [edge for edge in logic_edges(stepped, request_name, vdd, rising=True) if edge < step]
        report(f"step_{label}_errors", int(not wanted) + len(unwanted) + len(early))
        report(f"step_{label}_latency_us", 1e6 * (wanted[0] - step) if wanted else -1)


def run_channel(folder, theta_min=0.20, theta_max=0.30, ack_width=60e-6):
    waves = Waveforms(os.path.join(folder, "channel.txt"))
    vdd = supply_level(waves)
    enable = enable_time(waves, vdd)
    armed_time(waves, vdd)
    # the printed light carries about ten digits, so a PWL corner can show as a ramp of a few samples
    segments = [segment for segment in ramp_segments(waves.time, waves["lnip"]) if segment[1] - segment[0] > MIN_RAMP]
    if len(segments) != 2 or segments[0][2] <= 0 or segments[1][2] >= 0:
        raise MeasureError(f"{waves.path}: expected one rising and then one falling ramp")
    on = logic_edges(waves, "req_on", vdd, rising=True)
    off = logic_edges(waves, "req_off", vdd, rising=True)
    errors = 0
    counts = {}
    for (start, end, rate), wanted, unwanted, label in ((segments[0], on, off, "on"), (segments[1], off, on, "off")):
        span = abs(rate) * (end - start)
        low, high = theta_window_count(theta_min, theta_max, span, abs(rate) * ack_width)
        settle = end + 2e-4
        counted = count_in(wanted, start, settle)
        counts[label] = counted
        errors += 0 if low <= counted <= high else abs(counted - (low if counted < low else high))
        errors += count_in(unwanted, start, settle)
    quiet_windows = [(enable, segments[0][0]), (segments[0][1] + 2e-4, segments[1][0]),
                     (segments[1][1] + 2e-4, waves.time[-1] + 1)]
    spurious = sum(count_in(on + off, start, end) for start, end in quiet_windows)
    errors += spurious + handshake_errors(waves, vdd) + double_requests(waves)
    report("errors", errors)
    report("on_events", counts["on"])
    report("off_events", counts["off"])
    report("spurious_events", spurious)


def settle_time(time, values, start, end, tolerance=0.01):
    """Time from start until values stay within tolerance of their value at end."""
    final = interpolate(time, values, end)
    if final == 0:
        raise MeasureError("final value is zero")
    last_out = start
    for when, value in zip(time, values):
        if start <= when <= end and abs(value - final) > tolerance * abs(final):
            last_out = when
    if last_out > start + 0.8 * (end - start):
        raise MeasureError(f"still moving in the last fifth of the window before {end:.6g} s")
    return last_out - start


def slope(time, values, start, end):
    """Least-squares slope of values over [start, end]."""
    return line_fit(time, values, start, end)[0]


def trip_steps(waves, sign):
    """Move of vd from 2 us after each reset release to the comparator's static trip, one sign.
    A request that its comparator did not raise leaves no trip step, so it fails the run."""
    requests = ramp_requests(waves, sign)
    for _, request, _, departure, _ in requests:
        if departure is None:
            raise MeasureError(f"{waves.path}: a request at {request:.6g} s came while its comparator rested")
    return [waves.value_at("vd", departure) - waves.value_at("vd", release + 2e-6)
            for release, _, _, departure, _ in requests]


def leak_trip_time(waves, vdd, after):
    """First request of either sign after the given time, or None."""
    return next((edge for edge in request_edges(waves, vdd) if edge > after), None)


def run_leak(folder, guard=1e-3):
    drift_waves = Waveforms(os.path.join(folder, "leak_drift.txt"))
    vdd = supply_level(drift_waves)
    armed = armed_time(drift_waves, vdd)
    trip = leak_trip_time(drift_waves, vdd, armed)
    if trip is not None:
        report("leak_rate_hz", 1.0 / (trip - armed))
        report("leak_trip_ms", 1e3 * (trip - armed))
        report("vd_drift_mv_per_s", 1000 * slope(drift_waves.time, drift_waves["vd"], armed + guard, trip))
        return
    trip_waves = Waveforms(os.path.join(folder, "leak_trip.txt"))
    start, end = armed + guard, drift_waves.time[-1]
    drift = slope(drift_waves.time, drift_waves["vd"], start, end)
    steps = trip_steps(trip_waves, 1 if drift < 0 else -1)
    if not steps:
        raise MeasureError(f"{trip_waves.path}: no trip step of the sign that the drift approaches")
    step = mean(steps)
    report("leak_rate_hz", abs(drift / step))
    report("vd_drift_mv_per_s", 1000 * drift)
    report("trip_step_mv", 1000 * step)


def supply_dips(waves, vdd):
    """Intervals in which vdd falls below DIP_LEVEL of its level after the ramp, as (start, end)."""
    level = DIP_LEVEL * vdd
    rises = crossings(waves.time, waves["vdd"], level, rising=True)
    if waves["vdd"][0] >= level:
        rises.insert(0, waves.time[0])
    starts = [when for when in crossings(waves.time, waves["vdd"], level, rising=False) if when > rises[0]]
    dips = []
    for start in starts:
        ends = [when for when in rises if when > start]
        if not ends:
            raise MeasureError(f"{waves.path}: vdd does not recover from the dip at {start:.6g} s")
        dips.append((start, ends[0]))
    return dips


def run_startup(folder):
    waves = Waveforms(os.path.join(folder, "startup.txt"))
    vdd = supply_level(waves)
    rises = logic_edges(waves, "en", vdd, rising=True)
    falls = logic_edges(waves, "en", vdd, rising=False)
    if len(rises) < 2:
        raise MeasureError(f"{waves.path}: en must rise twice")
    dips = [(start, end) for start, end in supply_dips(waves, vdd)
            if waves.value_at("en", start) > LOGIC_LEVEL * vdd]
    if not dips:
        raise MeasureError(f"{waves.path}: no supply dip while en is high")

    # each settle window closes at the next en fall or dip
    stops = sorted(falls + [start for start, _ in dips])

    def window_end(start):
        later = [stop for stop in stops if stop > start]
        return (later[0] if later else waves.time[-1]) - 1e-6

    settles = [settle_time(waves.time, waves["master"], rise, window_end(rise)) for rise in rises]
    dip_settles = [settle_time(waves.time, waves["master"], end, window_end(end)) for _, end in dips]
    report("settle_us", 1e6 * max(settles + dip_settles))
    for index, value in enumerate(settles, start=1):
        report(f"settle_{index}_us", 1e6 * value)
    report("settle_dip_us", 1e6 * max(dip_settles))


def run_handshake(folder):
    waves = Waveforms(os.path.join(folder, "handshake.txt"))
    vdd = supply_level(waves)
    armed = armed_time(waves, vdd)
    on = [edge for edge in logic_edges(waves, "req_on", vdd, rising=True) if edge > armed]
    off = logic_edges(waves, "req_off", vdd, rising=True)
    acks = logic_edges(waves, "ack", vdd, rising=True)
    errors = handshake_errors(waves, vdd) + double_requests(waves)
    if not on or not acks:
        report("errors", errors + 1)
        return
    first_ack = acks[0]
    errors += count_in(off, 0.0, first_ack) + count_in(on, 0.0, first_ack) - 1
    report("errors", errors)
    report("ack_wait_us", 1e6 * (first_ack - on[0]))


REARM_TIME = 5e-6          # a request this soon after a reset release is the old event again


def request_sequence(waves, vdd):
    """Rising request edges in time order, as (time, +1) for ON and (time, -1) for OFF."""
    on = [(edge, 1) for edge in logic_edges(waves, "req_on", vdd, rising=True)]
    off = [(edge, -1) for edge in logic_edges(waves, "req_off", vdd, rising=True)]
    return sorted(on + off)


def request_errors(waves, rearm=REARM_TIME):
    """Errors of a run whose sign column gives the wanted sign of each event (+1 ON, -1 OFF, 0 none)
    and whose left column counts the events still wanted at the end."""
    vdd = supply_level(waves)
    signs = waves["sign"]
    if any(abs(value) > 1.05 for value in signs):
        raise MeasureError(f"{waves.path}: sign outside -1 to 1")
    left = waves["left"][-1]
    if left < -0.25 or abs(left - round(left)) > 0.25:
        raise MeasureError(f"{waves.path}: events left at the end is {left:.6g}, not a count")
    releases = logic_edges(waves, "ack", vdd, rising=False)
    requests = request_sequence(waves, vdd)
    if not requests:
        raise MeasureError(f"{waves.path}: no request at all")
    wrong = doubled = 0
    previous = None
    for when, sign in requests:
        release = last_before(releases, when)
        if sign != round(waves.value_at("sign", when)):
            wrong += 1
        elif previous is not None and (release is None or release < previous or when - release < rearm):
            doubled += 1
        previous = when
    return {
        "missed": round(left),
        "doubled": doubled,
        "wrong_sign": wrong,
        "double_requests": double_requests(waves),
        "handshake": handshake_errors(waves, vdd),
        "on_events": sum(1 for _, sign in requests if sign > 0),
        "off_events": sum(1 for _, sign in requests if sign < 0),
    }


def comparator_edges(waves):
    """Median time of cmp_on from 10% to 50% of vdd, and median fall rate of cmp_off from 90% to 80%,
    each taken before the request that it raised."""
    vdd = supply_level(waves)
    on_low = crossings(waves.time, waves["cmp_on"], 0.1 * vdd, rising=True)
    on_high = crossings(waves.time, waves["cmp_on"], 0.5 * vdd, rising=True)
    off_high = crossings(waves.time, waves["cmp_off"], 0.9 * vdd, rising=False)
    off_low = crossings(waves.time, waves["cmp_off"], 0.8 * vdd, rising=False)
    rise, fall = [], []
    for when, sign in request_sequence(waves, vdd):
        start = last_before(on_low if sign > 0 else off_high, when)
        end = last_before(on_high if sign > 0 else off_low, when)
        if start is None or end is None or end <= start:
            continue
        if sign > 0:
            rise.append(end - start)
        else:
            fall.append(0.1 * vdd / (end - start))
    return median(rise), median(fall)


def median(values):
    return sorted(values)[len(values) // 2] if values else None


def run_request_logic(folder):
    kinds = ("missed", "doubled", "wrong_sign", "double_requests", "handshake")
    waves = {suffix: Waveforms(os.path.join(folder, f"request_logic{suffix}.txt")) for suffix in ("", "_low")}
    runs = {suffix: request_errors(run) for suffix, run in waves.items()}
    report("errors", sum(run[kind] for run in runs.values() for kind in kinds))
    report("on_events", runs[""]["on_events"])
    report("off_events", runs[""]["off_events"])
    report("on_events_100pa", runs["_low"]["on_events"])
    report("off_events_100pa", runs["_low"]["off_events"])
    for kind in kinds:
        report(kind, sum(run[kind] for run in runs.values()))
    rise, fall = comparator_edges(waves[""])
    if rise is not None:
        report("cmp_on_rise_us", 1e6 * rise)
    if fall is not None:
        report("cmp_off_fall_mv_per_us", 1e-3 * fall)


def reset_releases(waves, vdd):
    """Times at which the reset gate lets go, where the higher of hold and ack falls through
    mid-supply."""
    held = [max(hold, ack) for hold, ack in zip(waves["hold"], waves["ack"])]
    return crossings(waves.time, held, LOGIC_LEVEL * vdd, rising=False)


def first_trip(waves, name, edges, releases):
    """Change of ln intensity from the last reset release before the first request on name,
    of its rising edges, to that request."""
    requests = [edge for edge in edges if edge > releases[0]]
    if not requests:
        raise MeasureError(f"{waves.path}: no {name} request after the reset release")
    request = requests[0]
    release = last_before(releases, request)
    return waves.value_at("lnip", request) - waves.value_at("lnip", release)


def run_trip(folder):
    waves = Waveforms(os.path.join(folder, "trip.txt"))
    vdd = supply_level(waves)
    releases = reset_releases(waves, vdd)
    if not releases:
        raise MeasureError(f"{waves.path}: the reset is never released")
    requests = {name: logic_edges(waves, name, vdd, rising=True) for name in ("req_on", "req_off")}
    early = [edge for edges in requests.values() for edge in edges if edge <= releases[0]]
    if early:
        raise MeasureError(f"{waves.path}: a request at {early[0]:.6g} s while the pixel is held in reset")
    report("on_step", first_trip(waves, "req_on", requests["req_on"], releases))
    report("off_step", first_trip(waves, "req_off", requests["req_off"], releases))
    report("on_events", len(requests["req_on"]))
    report("off_events", len(requests["req_off"]))


BENCHES = {
    "threshold": run_threshold,
    "threshold_currents": run_threshold_currents,
    "drift": run_drift,
    "drift_currents": run_drift_currents,
    "latency": run_latency,
    "wakeup": run_wakeup,
    "wakeup_step": run_wakeup_step,
    "channel": run_channel,
    "leak": run_leak,
    "startup": run_startup,
    "handshake": run_handshake,
    "request_logic": run_request_logic,
    "trip": run_trip,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments.dir)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
