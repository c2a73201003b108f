#!/usr/bin/env python3
"""The real-number model's parameters from block simulations at one corner, its ramp threshold
against the transistors', its 5:1 triangle and its leak-event rate."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import measure
from measure import MeasureError, Waveforms
from netlist import NetlistError, printed_figures, run_deck, spice_value
from vr_leak import flatten, parse

K_OVER_Q = 8.617333e-5
RAMP_RATE = 1000.0
MODEL_STEP = 50e-9

# The triangle runs slower than the ramps, so that the dead time of each event (the request
# delay and the acknowledge, about 0.1 ms) costs about a tenth of a threshold, not a third.
CONTRAST = 5.0
TRIANGLE_RATE = 300.0
TRIANGLE_STEP = 1e-6
TRIANGLE_RUNS = 20
TRIANGLE_PERIODS = 3
LIGHT_AT = 200e-6
PIXEL = "pixel_core"
MODEL_SOURCES = ("model/event_channel.sv", "tb/model_tb.sv")

# amplifier deck times
RELEASE_SETTLED = 195e-6
RAMP_SETTLED = 595e-6
FIT_END = 900e-6

# front-end lag is read where the ramp passes 1 nA
FRONT_WINDOW = 0.05
# dc points each side of 1 nA in the slope fit
FRONT_SLOPE_SPAN = 0.1

# the forced ramp of vd runs this far past the larger trip
LAG_OVERRUN = 1.6
LAG_START = 10e-6
LAG_REST = 5e-6

ECHOED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def parameter_number(text):
    """A device parameter, which a subcircuit's parameter passes in as {(value)}."""
    inner = text.strip()
    while inner and inner[0] in "{(" and inner[-1] in "})":
        inner = inner[1:-1].strip()
    return spice_value(inner)


# input device sizes

def input_sizes(netlist):
    """W/L summed over the pmos devices with their gate on the amplifier's input (vr) or on vd,
    grouped by the net that their drain or source drives: vd, cmp_on, cmp_off."""
    sizes = {"vd": 0.0, "cmp_on": 0.0, "cmp_off": 0.0}
    for device in flatten(parse(netlist), PIXEL, "vd"):
        if device.model != "sg13_lv_pmos":
            continue
        drain, gate, source, _ = device.nets
        if (gate, drain) == ("vr", "vd") or (gate, source) == ("vr", "vd"):
            net = "vd"
        elif gate == "vd" and "cmp_on" in (drain, source):
            net = "cmp_on"
        elif gate == "vd" and "cmp_off" in (drain, source):
            net = "cmp_off"
        else:
            continue
        width = parameter_number(device.params.get("w", "0"))
        length = parameter_number(device.params.get("l", "0"))
        copies = parameter_number(device.params.get("m", "1")) * parameter_number(device.params.get("nf", "1"))
        if width <= 0 or length <= 0:
            raise BenchError(f"{device.path}: no width or length")
        sizes[net] += copies * width / length
    missing = [net for net, size in sizes.items() if size == 0]
    if missing:
        raise BenchError(f"no input device drives {' '.join(missing)}")
    return sizes


# block simulations

def deck_text(name, header, netlist, root, values=None):
    template = Path(root, "benches", f"model_{name}.sp").read_text()
    for key, value in (values or {}).items():
        template = template.replace(f"${key}", f"{value:.9g}")
    lines = template.replace("$ROOT", str(root)).splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError(f"benches/model_{name}.sp has no title line")
    leftover = re.findall(r"\$(?!ROOT)[a-z_]+\b", "\n".join(lines))
    unknown = [word for word in leftover if word not in ("$event_step", "$ramp_step", "$&pace_value")]
    if unknown:
        raise BenchError(f"benches/model_{name}.sp: {' '.join(unknown)} not given")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(folder, name, header, netlist, root, values=None):
    return run_deck(folder, f"model_{name}", deck_text(name, header, netlist, root, values))


def front_end(folder, output, u_t):
    """Balance, vsf at 1 nA, the follower's slope per e-fold of light as a share of u_t, the
    front end's lag at 1 nA, and the reference currents."""
    values = printed_figures(output, ECHOED, ("current_on", "current_d", "current_off", "balance"))
    table = Waveforms(os.path.join(folder, "model_front_dc.txt"), scale="v-sweep")
    slope, _ = measure.line_fit(table.time, table["xpix.vsf"], -FRONT_SLOPE_SPAN, FRONT_SLOPE_SPAN)
    if slope <= 0:
        raise BenchError("vsf does not rise with the light")
    vsf_1n = measure.interpolate(table.time, table["xpix.vsf"], 0.0)

    ramp = Waveforms(os.path.join(folder, "model_front_ramp.txt"))
    lags = [(measure.interpolate(table.time, table["xpix.vsf"], light) - vsf) / (slope * RAMP_RATE)
            for light, vsf in zip(ramp["lnip"], ramp["xpix.vsf"]) if abs(light) <= FRONT_WINDOW]
    if len(lags) < 3:
        raise BenchError("the front-end ramp has no samples near 1 nA")
    lag = measure.mean(lags)
    if lag <= 0:
        raise BenchError(f"the front end leads the light by {-1e6 * lag:.3g} us")
    return values, {"vsf_1n": vsf_1n, "front_ratio": slope / u_t, "front_tau": lag}


def leak_rate(folder, vdd):
    """Drift of vd in V/s after a reset release at constant light."""
    waves = Waveforms(os.path.join(folder, "model_leak.txt"))
    release = measure.crossings(waves.time, waves["hold"], 0.5 * vdd, rising=False)
    if len(release) != 1:
        raise BenchError("the leak deck must release the pixel once")
    start, end = release[0] + 1e-3, waves.time[-1]
    if end - start < 0.5e-3:
        raise BenchError(f"a comparator left its rest level {1e3 * (end - release[0]):.3g} ms after release")
    return measure.slope(waves.time, waves["xpix.vd"], start, end)


def first_order(time, target, start_value, tau):
    """A first-order lag of target(time) sampled on time, starting at start_value."""
    values = [start_value]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        middle = 0.5 * (target[index] + target[index - 1])
        values.append(middle + (values[-1] - middle) * math.exp(-step / tau))
    return values


def lag_fit(time, target, measured, start_value, low=0.2e-6, high=400e-6):
    """The first-order lag that best carries target onto measured, by a golden-section search
    over ln tau."""
    def error(log_tau):
        model = first_order(time, target, start_value, math.exp(log_tau))
        return sum((a - b) ** 2 for a, b in zip(model, measured))

    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    error_c, error_d = error(c), error(d)
    for _ in range(60):
        if error_c < error_d:
            b, d, error_d = d, c, error_c
            c = b - ratio * (b - a)
            error_c = error(c)
        else:
            a, c, error_c = c, d, error_d
            d = a + ratio * (b - a)
            error_d = error(d)
    tau = math.exp(0.5 * (a + b))
    if min(abs(tau - low), abs(tau - high)) / tau < 0.05:
        raise BenchError(f"the amplifier lag fit ends at its bound, {1e6 * tau:.3g} us")
    return tau


def amplifier(folder, balance, leak, vdd):
    """Closed-loop gain, release kick and lag of the differencing amplifier."""
    waves = Waveforms(os.path.join(folder, "model_amp.txt"))
    releases = measure.crossings(waves.time, waves["hold"], 0.5 * vdd, rising=False)
    if len(releases) != 1:
        raise BenchError("the amplifier deck must release the pixel once")
    release = releases[0]
    for name, level, rising in (("xpix.cmp_on", 0.1, True), ("xpix.cmp_off", -0.1, False)):
        rest = waves.value_at(name, release)
        if measure.crossings(waves.time, waves[name], rest + level, rising):
            raise BenchError(f"{name} left its rest level in the amplifier deck")
    vd, vsf = waves["xpix.vd"], waves["xpix.vsf"]
    settled = waves.value_at("xpix.vd", RELEASE_SETTLED)
    moved = waves.value_at("xpix.vd", RAMP_SETTLED) - settled - leak * (RAMP_SETTLED - RELEASE_SETTLED)
    follower = waves.value_at("xpix.vsf", RAMP_SETTLED) - waves.value_at("xpix.vsf", RELEASE_SETTLED)
    if follower <= 0:
        raise BenchError("the follower does not rise on the amplifier deck's ramp")
    gain = -moved / follower
    kick = settled - balance - leak * (RELEASE_SETTLED - release)

    reference = waves.value_at("xpix.vsf", release)
    picked = [index for index, when in enumerate(waves.time) if release <= when <= FIT_END]
    time = [waves.time[index] for index in picked]
    target = [balance + kick - gain * (vsf[index] - reference) + leak * (waves.time[index] - release) for index in picked]
    measured = [vd[index] for index in picked]
    return {"balance": balance, "gain": gain, "kick": kick, "amp_tau": lag_fit(time, target, measured, balance)}


def comparator_trips(folder, balance):
    """Distance from balance to each comparator's static trip, where its output has left the
    level it rests at in balance by the measurement's departure swing."""
    table = Waveforms(os.path.join(folder, "model_trips.txt"), scale="v-sweep")
    trips = {}
    for label, name, direction in (("on", "xpix.cmp_on", -1), ("off", "xpix.cmp_off", 1)):
        rest = measure.interpolate(table.time, table[name], balance)
        level = rest - direction * measure.CMP_DEPARTURE_V
        found = [vd for vd in measure.crossings(table.time, table[name], level, rising=False)
                 if (vd - balance) * direction > 0]
        if not found:
            raise BenchError(f"{name} never leaves its rest level on the {label.upper()} side of balance")
        nearest = min(found, key=lambda vd: abs(vd - balance))
        trips[label] = abs(nearest - balance)
    return trips


def comparator_lags(folder, balance, trips, vdd):
    """Time from the static trip to the comparator's departure, and from there to the request,
    with vd forced along the slope that the light ramp gives it."""
    results = {}
    for label, sign in (("on", -1), ("off", 1)):
        waves = Waveforms(os.path.join(folder, f"model_lag_{label}.txt"))
        name = f"xpix.cmp_{label}"
        crossing = measure.crossings(waves.time, waves["xpix.vd"], balance + sign * trips[label], rising=sign > 0)
        rest = waves.value_at(name, LAG_REST)
        departure = measure.crossings(waves.time, waves[name], rest - sign * measure.CMP_DEPARTURE_V, rising=sign < 0)
        request = measure.crossings(waves.time, waves[f"req_{label}"], 0.5 * vdd, rising=True)
        if not (crossing and departure and request):
            raise BenchError(f"the forced ramp did not trip the {label.upper()} comparator and raise its request")
        results[f"cmp_tau_{label}"] = departure[0] - crossing[0]
        results[f"request_delay_{label}"] = request[0] - departure[0]
        if results[f"cmp_tau_{label}"] <= 0 or results[f"request_delay_{label}"] <= 0:
            raise BenchError(f"the {label.upper()} comparator departs before its static trip or requests before it departs")
    return results


# model runs

def compile_model(folder, root, step):
    binary = os.path.join(folder, f"model_tb_{1e9 * step:.0f}ns.vvp")
    sources = [str(Path(root, source)) for source in MODEL_SOURCES]
    log = Path(folder, "model_compile.log")
    with open(log, "a") as handle:
        status = subprocess.run(["iverilog", "-g2012", f"-Pmodel_tb.STEP={step:.9g}", "-o", binary] + sources,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed, see {log}")
    return binary


def run_model(folder, binary, params, name, arguments):
    out = os.path.join(folder, f"{name}.txt")
    log = Path(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", binary, f"+model_params={params}", f"+out={out}"] + arguments,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?im)^\s*(fatal|error)", text) or "$finish called" not in text:
        raise BenchError(f"the model run {name} failed, see {log}")
    return Waveforms(out)


def ramp_theta(waves):
    static, _, _ = measure.thresholds(waves, 1)
    if len(static) < measure.EVENTS_PER_RAMP:
        raise BenchError(f"{waves.path}: {len(static)} ON thresholds, {measure.EVENTS_PER_RAMP} needed")
    return measure.mean(static)


def triangle(folder, binary, params, span):
    """Θ_ON and Θ_OFF of a 5:1 triangle, one period counted in each run, with the start stepped
    across one threshold."""
    period = 2.0 * math.log(CONTRAST) / TRIANGLE_RATE
    counts = []
    for run in range(TRIANGLE_RUNS):
        offset = span * run / TRIANGLE_RUNS
        waves = run_model(folder, binary, params, f"model_triangle_{run}",
                          ["+stimulus=triangle", f"+rate={TRIANGLE_RATE}", f"+offset={offset:.9g}", f"+periods={TRIANGLE_PERIODS}"])
        vdd = measure.supply_level(waves)
        bottom = LIGHT_AT - offset / TRIANGLE_RATE + period
        events = [(when, 1) for when in measure.logic_edges(waves, "req_on", vdd, rising=True)]
        events += [(when, -1) for when in measure.logic_edges(waves, "req_off", vdd, rising=True)]
        counts.append(measure.triangle_counts(sorted(events), bottom, period))
    return measure.triangle_thresholds(counts, CONTRAST)


def write_params(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


# bench

def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not a number", file=sys.stderr)
        return 1
    root = Path.cwd()
    os.environ["ROOT"] = str(root)
    u_t = K_OVER_Q * (temperature + 273.15)
    try:
        sizes = input_sizes(netlist)
        output = simulate(folder, "front", header, netlist, root)
        currents, front = front_end(folder, output, u_t)
        balance = currents["balance"]
        simulate(folder, "leak", header, netlist, root)
        leak = leak_rate(folder, vdd)
        simulate(folder, "amp", header, netlist, root)
        amp = amplifier(folder, balance, leak, vdd)
        simulate(folder, "trips", header, netlist, root, {"sweep_top": vdd})
        trips = comparator_trips(folder, balance)
        volts_per_efold = amp["gain"] * front["front_ratio"] * u_t
        slope = volts_per_efold * RAMP_RATE
        span = LAG_OVERRUN * max(trips.values())
        simulate(folder, "lags", header, netlist, root,
                 {"balance": balance, "slope": slope, "span": span, "end_time": LAG_START + span / slope})
        lags = comparator_lags(folder, balance, trips, vdd)
        simulate(folder, "ramp", header, netlist, root)
        transistor_theta = ramp_theta(Waveforms(os.path.join(folder, "model_ramp.txt")))

        n_on = currents["current_on"] / currents["current_d"] * sizes["vd"] / sizes["cmp_on"]
        n_off = currents["current_d"] / currents["current_off"] * sizes["cmp_off"] / sizes["vd"]
        params = {"temperature": temperature, "vdd": vdd, **front, **amp, "leak": leak, "n_on": n_on, "n_off": n_off,
                  "kappa_on": u_t * math.log(n_on) / trips["on"], "kappa_off": u_t * math.log(n_off) / trips["off"], **lags}
        params_path = os.path.join(folder, "model_params.txt")
        write_params(params_path, params)

        binary = compile_model(folder, root, MODEL_STEP)
        model_theta = ramp_theta(run_model(folder, binary, params_path, "model_ramp_model", ["+stimulus=ramp", f"+rate={RAMP_RATE}"]))
        binary = compile_model(folder, root, TRIANGLE_STEP)
        triangle_on, triangle_off = triangle(folder, binary, params_path, model_theta)
    except (BenchError, MeasureError, NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    r_leak = abs(leak) / volts_per_efold
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"theta_on_static = {(trips['on'] + params['kick']) / volts_per_efold:.6g}")
    print(f"theta_off_static = {-(trips['off'] - params['kick']) / volts_per_efold:.6g}")
    print(f"theta_on_transistors = {transistor_theta:.6g}")
    print(f"theta_on_model = {model_theta:.6g}")
    print(f"theta_on_error_pct = {100 * abs(model_theta - transistor_theta) / transistor_theta:.6g}")
    print(f"triangle_theta_on = {triangle_on:.6g}")
    print(f"triangle_theta_off = {triangle_off:.6g}")
    print(f"r_leak_per_s = {r_leak:.6g}")
    print(f"f_leak_hz = {r_leak / triangle_on:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
