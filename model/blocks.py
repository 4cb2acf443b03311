"""Block runs that give the model its parameters, each at the corner that signoff sets."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from epistep import waves
from epistep.converter import ROOT, simulate
from model.array import read_layout
from model.errors import ParameterError
from model.parameters import Parameters

DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"

# sampler windows: 20 ns of tracking and 8 ns of hold, a warm-up window first
SAMPLER_LEVELS = (0.03, 0.2, 0.35, 0.5, 0.65, 0.8, 0.97)
SLOPE_V_PER_NS = 0.01
WINDOW_NS, HOLD_NS, EDGE_NS = 20.0, 8.0, 0.2
HELD_AFTER_NS = 4.0

# comparator inputs from its trip point, each for one 10 ns clock period
DECISION_INPUTS_MV = (0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
CLOCK_NS, CLOCK_HIGH_NS, CLOCK_DELAY_NS = 10.0, 5.0, 3.0

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*(?: [-+\d.eE]+)?)\s*=\s*([-+\d.eE]+)\s*$", re.M)


def figures(log_text):
    """The `name = number` lines of an ngspice log; a name printed twice keeps its last value."""
    return {name: float(value) for name, value in FIGURE.findall(log_text)}


def needed(found, name, where):
    if name not in found:
        raise ParameterError(f"{where} printed no {name}")
    return found[name]


def deck(path, environment, extra=()):
    """A block deck with signoff's models and cells after its title line."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {environment.header}", f".include {environment.netlist}",
                      *body, *extra, ".end"]) + "\n"


def run(path, environment, folder, extra=()):
    simulate(deck(path, environment, extra), folder)
    return (folder / "run.log").read_text(errors="replace")


# array and parasitic

def loads(environment, folder):
    found = figures(run(DECKS / "loads.sp", environment, folder))
    array = needed(found, "array_f", "the loads run")
    table = sorted((float(name.split()[1]), value) for name, value in found.items() if name.startswith("parasitic_f "))
    if len(table) < 2:
        raise ParameterError("the loads run printed fewer than two parasitic levels")
    return array, tuple(level for level, _ in table), tuple(value for _, value in table)


# sampling switch

def sampler_stimulus(vdd):
    """Switch controls and input: each level once held flat and once crossing it at the slope."""
    windows = [(0.5, 0.0)] + [(level, slope) for level in SAMPLER_LEVELS for slope in (0.0, SLOPE_V_PER_NS)]
    period = WINDOW_NS + HOLD_NS
    samp, sampb, vin = ["0 0"], [f"0 {vdd}"], []
    ends = []
    for index, (level, slope) in enumerate(windows):
        rise = HOLD_NS + index * period
        end = rise + WINDOW_NS
        ends.append(end)
        samp += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {vdd}", f"{end:.3f}n {vdd}", f"{end + EDGE_NS:.3f}n 0"]
        sampb += [f"{rise:.3f}n {vdd}", f"{rise + EDGE_NS:.3f}n 0", f"{end:.3f}n 0", f"{end + EDGE_NS:.3f}n {vdd}"]

        # level set in the hold before the window, then a ramp over its last 5 ns where sloped
        change = rise - HOLD_NS + HELD_AFTER_NS + 1.0 if index else 0.0
        ramp_start = end - 5.0
        ramp_stop = end + HELD_AFTER_NS
        begin = level - slope * 5.0
        vin += [f"{change:.3f}n {begin:.6f}", f"{ramp_start:.3f}n {begin:.6f}",
                f"{ramp_stop:.3f}n {level + slope * HELD_AFTER_NS:.6f}"]
    stop = ends[-1] + HELD_AFTER_NS + 1.0
    lines = [f"vsamp sampsource 0 pwl({' '.join(samp)})", f"vsampb sampbsource 0 pwl({' '.join(sampb)})",
             f"vin insource 0 pwl({' '.join(vin)})",
             ".control", f"tran 0.1n {stop:.3f}n 0 0.05n",
             "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(top)", ".endc"]
    return windows, ends, lines


def tracking(windows, ends, table):
    """Pedestal (V) and delay (s) at each level from the held top plate after each window."""
    time = table["time"] * 1e9
    top = table["v(top)"]
    held = {}
    for (level, slope), end in zip(windows[1:], ends[1:]):
        held[(level, slope)] = float(np.interp(end + HELD_AFTER_NS, time, top))
    pedestal, delay = [], []
    for level in SAMPLER_LEVELS:
        flat = held[(level, 0.0)] - level
        lag = -(held[(level, SLOPE_V_PER_NS)] - level - flat) / (SLOPE_V_PER_NS * 1e9)
        pedestal.append(flat)
        delay.append(lag)
    return tuple(pedestal), tuple(delay)


def sampler(environment, folder):
    windows, ends, lines = sampler_stimulus(environment.vdd)
    run(DECKS / "sampler.sp", environment, folder, lines)
    return tracking(windows, ends, waves.read(folder / "waves.txt"))


# comparator

def decision_stimulus(vdd, vcm, offset_v):
    inputs = [100.0] + [sign * size for size in DECISION_INPUTS_MV for sign in (1, -1)]
    # each level from 0.5 ns into its period, after the comparator's reset
    levels = [offset_v + millivolts * 1e-3 for millivolts in inputs]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * CLOCK_NS + 0.5
        points += [(start, levels[index - 1]), (start + 0.1, levels[index])]
    inp = " ".join(f"{time:.3f}n {vcm + level / 2:.9f}" for time, level in points)
    inn = " ".join(f"{time:.3f}n {vcm - level / 2:.9f}" for time, level in points)
    stop = len(inputs) * CLOCK_NS
    lines = [f"vinp inpsource 0 pwl({inp})", f"vinn innsource 0 pwl({inn})",
             f"vclkc clkcsource 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n 100p 100p {CLOCK_HIGH_NS}n {CLOCK_NS}n)",
             ".control", f"tran 20p {stop:.3f}n 0 50p",
             "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(clkc) v(cp) v(cn)", ".endc"]
    return inputs, lines


def crossing(time, values, level, start, stop):
    """First rising crossing of level within [start, stop], interpolated; None if there is none."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[1:]:
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def decision_times(inputs, table, vdd):
    """Clock rise to the first output rise in each period, checked against the input's sign (s)."""
    time, half = table["time"], vdd / 2
    times = []
    for index, millivolts in enumerate(inputs):
        if index == 0:
            continue
        start = index * CLOCK_NS * 1e-9
        clock = crossing(time, table["v(clkc)"], half, start, start + CLOCK_NS * 1e-9)
        if clock is None:
            raise ParameterError(f"the decision run's clock did not rise in period {index}")
        stop = clock + CLOCK_HIGH_NS * 1e-9
        rises = {name: crossing(time, table[f"v({name})"], half, clock, stop) for name in ("cp", "cn")}
        risen = [name for name, when in rises.items() if when is not None]
        if len(risen) != 1:
            raise ParameterError(f"the comparator did not decide once at {millivolts:+g} mV from its trip point")
        if risen[0] != ("cp" if millivolts > 0 else "cn"):
            raise ParameterError(f"the comparator decided {risen[0]} at {millivolts:+g} mV from its trip point")
        times.append((abs(millivolts) * 1e-3, rises[risen[0]] - clock))
    return times


def fit_decision(times):
    """t0 and tau of t = t0 + tau ln(1 V/|v|), least squares."""
    if len(times) < 2 or len({size for size, _ in times}) < 2:
        raise ParameterError("a decision-time fit needs at least two input sizes")
    logs = np.array([math.log(1.0 / size) for size, _ in times])
    values = np.array([when for _, when in times])
    tau, t0 = np.polyfit(logs, values, 1)
    return float(t0), float(tau), float(np.max(np.abs(t0 + tau * logs - values)))


def decision(environment, folder, offset_v):
    inputs, lines = decision_stimulus(environment.vdd, environment.vcm, offset_v)
    run(DECKS / "decision.sp", environment, folder, lines)
    return fit_decision(decision_times(inputs, waves.read(folder / "waves.txt"), environment.vdd))


# the whole set

def measure(environment, corner, temperature_c, workers=4):
    """Every block run of the model at this corner, then its parameters and a record of the runs."""
    folder = environment.folder / "model"
    layout = read_layout(Path(environment.netlist).read_text())

    def bench(name):
        return figures(run(BENCHES / f"{name}.sp", environment, folder / name))

    with ThreadPoolExecutor(max(1, workers)) as pool:
        reference = pool.submit(bench, "reference")
        offset = pool.submit(bench, "offset")
        noise = pool.submit(bench, "noise")
        array = pool.submit(loads, environment, folder / "loads")
        tracked = pool.submit(sampler, environment, folder / "sampler")
        offset_v = needed(offset.result(), "vos_mv", "the offset bench") * 1e-3
        timed = pool.submit(decision, environment, folder / "decision", offset_v)

        array_f, parasitic_levels, parasitic_f = array.result()
        pedestal, delay = tracked.result()
        t0, tau, fit_error = timed.result()
        found_noise = noise.result()
        found_reference = reference.result()

    parameters = Parameters(
        corner=corner, vref=environment.vref, vcm=environment.vcm, temperature_c=temperature_c,
        layout=layout, unit_f=array_f / layout.total,
        parasitic_levels_v=parasitic_levels, parasitic_f=parasitic_f,
        sampler_levels_v=SAMPLER_LEVELS, pedestal_v=pedestal, delay_s=delay,
        offset_v=offset_v, noise_v=needed(found_noise, "vn_mv", "the noise bench") * 1e-3,
        t0_s=t0, tau_s=tau,
        start_s=needed(found_reference, "start_20ohm_ns", "the reference bench") * 1e-9,
        gap_s=needed(found_reference, "gap_20ohm_ns", "the reference bench") * 1e-9,
        reference_error_v=needed(found_reference, "vref_err_mv", "the reference bench") * 1e-3)
    checks = {"decision_fit_error_ps": fit_error * 1e12,
              "msb_decision_ns": needed(found_reference, "msb_20ohm_ns", "the reference bench")}
    return parameters, checks
