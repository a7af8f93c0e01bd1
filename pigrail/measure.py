"""Figures of the whole-circuit benches, from the waveforms that a deck writes with wrdata.

Every mean is taken over whole burst periods: from the start of one burst of fired cycles to the
start of a later one, so that the charge on the output capacitance is the same at both ends.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

from pigrail import stress

PERIOD = 20e-9
GAP = 10


class MeasureError(Exception):
    pass


def load(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has no header that names its {data.shape[1] if data.size else 0} columns")
    columns = {name.lower(): data[:, at] for at, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (only {', '.join(columns)})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def at_times(time, values, when):
    return np.interp(when, time, values)


def fired_cycles(time, fire, threshold, period=PERIOD, sample=0.5):
    """(start of each whole cycle, whether it fired), FIRE read at the given fraction of each cycle."""
    starts = np.arange(0, time[-1] - period + 1e-15, period)
    level = at_times(time, fire, starts + sample * period)
    return starts, level > threshold


def burst_starts(starts, fired, after=0.0):
    begin = np.flatnonzero(fired[1:] & ~fired[:-1]) + 1
    return starts[begin][starts[begin] >= after]


def whole_bursts(starts, fired, after, before=math.inf):
    """(from, to): the first and last burst start in [after, before]."""
    found = [t for t in burst_starts(starts, fired, after) if t <= before]
    if len(found) < 2:
        raise MeasureError(f"fewer than two bursts start between {after:g} s and {min(before, starts[-1]):g} s, so no whole burst period")
    return found[0], found[-1]


def mean(time, values, window):
    start, stop = window
    if not stop > start:
        raise MeasureError("an empty window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return np.trapezoid(at_times(time, values, grid), grid) / (stop - start)


def peak_to_peak(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise MeasureError("fewer than two points in the window")
    return values[inside].max() - values[inside].min()


def longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def tone(time, values, frequency, start, periods):
    """Amplitude of the component at frequency over a whole number of its periods."""
    stop = start + periods / frequency
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {periods} periods from {start:g} s")
    grid = np.linspace(start, stop, periods * 4000 + 1)
    sample = at_times(time, values, grid)
    phase = 2 * np.pi * frequency * grid
    real = np.trapezoid(sample * np.cos(phase), grid)
    imaginary = np.trapezoid(sample * np.sin(phase), grid)
    return 2 * math.hypot(real, imaginary) / (stop - start)


@dataclasses.dataclass
class Steady:
    efficiency_pct: float
    ripple_mv: float
    burst_max: int
    vout_mean_v: float
    iload_ma: float
    window_ns: float


def burst_window(columns, vdd, after, before=math.inf):
    """(starts, fired, window) of a run: its cycles, and its whole burst periods in [after, before]."""
    starts, fired = fired_cycles(columns["time"], columns["fire"], vdd / 2)
    return starts, fired, whole_bursts(starts, fired, after, before)


def steady(columns, vdd, settle):
    time = columns["time"]
    starts, fired, window = burst_window(columns, vdd, settle)
    power_out = mean(time, columns["vout"] * columns["iload"], window)
    power_in = mean(time, columns["vin"] * columns["iin"], window)
    if power_in <= 0 or power_out <= 0:
        raise MeasureError("the input or output power is not positive: a current is measured with the wrong sign")
    inside = (starts >= window[0]) & (starts < window[1])
    return Steady(100 * power_out / power_in, 1e3 * peak_to_peak(time, columns["vout"], window), longest_run(fired[inside]),
                  mean(time, columns["vout"], window), 1e3 * mean(time, columns["iload"], window), 1e9 * (window[1] - window[0]))


def droop(columns, vdd, step, settle):
    """Pre-step mean over whole bursts before the step, less the lowest output after it."""
    time = columns["time"]
    window = burst_window(columns, vdd, settle, step)[2]
    before = mean(time, columns["vout"], window)
    after = columns["vout"][time >= step]
    if after.size < 2:
        raise MeasureError("the run ends at the step")
    return 1e3 * (before - after.min()), before


def settled_mean(columns, vdd, settle):
    return mean(columns["time"], columns["vout"], burst_window(columns, vdd, settle)[2])


def settle_time(columns, target, band):
    """First time after which the output never leaves target +- band."""
    time, vout = columns["time"], columns["vout"]
    outside = np.flatnonzero(np.abs(vout - target) > band)
    if outside.size == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        raise MeasureError(f"the output is still outside {target:g} +- {band:g} V at the end of the run")
    return time[outside[-1] + 1]


def cycle_means(time, values, starts):
    """Mean of values over each whole cycle that begins at one of starts."""
    return np.array([mean(time, values, (start, start + PERIOD)) for start in starts])


def no_load_current(columns, vdd, settle):
    """(input current, burst interval, static current), the first averaged over the burst rate that
    the output's decay sets (review finding R5).

    The run holds one burst after settle and then a window without pulses. The input current's
    static part is the mean over that window; each burst adds its input charge, and the bursts come
    as often as the output decays by the step that one burst gives. The static current returned is
    the median cycle of the window instead, which leaves out the limited supply's refill after the
    burst (one or two cycles of the window), so that it is the input with no pulses alone.
    """
    time = columns["time"]
    starts, fired = fired_cycles(time, columns["fire"], vdd / 2)
    chosen = starts >= settle
    if not fired[chosen].any():
        raise MeasureError("no burst after the settling time")
    found = np.flatnonzero(chosen & fired)
    first = last = found[0]
    # pulses closer than GAP cycles belong to one burst
    for index in found[1:]:
        if index - last >= GAP:
            break
        last = index
    burst = (starts[first], starts[last] + PERIOD)
    quiet = (burst[1] + GAP * PERIOD, starts[-1] + PERIOD)
    if fired[starts >= quiet[0]].any():
        raise MeasureError("a second burst came inside the quiet window; start the run lower or shorten it")
    if quiet[1] - quiet[0] < 20 * PERIOD:
        raise MeasureError("the quiet window is shorter than 20 cycles")
    static = mean(time, columns["iin"], quiet)
    charge = mean(time, columns["iin"] - static, burst) * (burst[1] - burst[0])
    pulse_free = float(np.median(cycle_means(time, columns["iin"], starts[starts >= quiet[0] - 1e-15])))
    rise = at_times(time, columns["vout"], burst[1] + PERIOD) - at_times(time, columns["vout"], burst[0])
    inside = (time >= quiet[0]) & (time <= quiet[1])
    slope = np.polyfit(time[inside], columns["vout"][inside], 1)[0]
    if rise <= 0 or slope >= 0:
        raise MeasureError("the burst does not lift the output, or the output does not decay between bursts")
    if pulse_free <= 0:
        raise MeasureError("the input current with no pulses is not positive: it is measured with the wrong sign")
    rate = -slope / rise
    return 1e6 * (static + charge * rate), 1 / rate, pulse_free


BLOCKS = ("core", "phase", "comp", "limit", "ctrl")
RATIO = 0.6


def losses(columns, vdd, settle):
    """Power of each block over whole burst periods, in uW, with the stage's own split, and each
    block's static power and energy per fired cycle.

    The core's input power is the output power, the divider's, the ideal loss of a 3:5 stage,
    (0.6 VIN - VOUT) times its output current, and what remains: drivers, bootstraps and plates.
    A block's static power is its median over the pulse-free cycles after settle (skipped cycles
    that follow a skipped one, so that no phase B of the cycle before spills in), and its energy per
    fired cycle is what the whole burst periods draw beyond that, over their fired cycles.
    """
    time = columns["time"]
    starts, fired, window = burst_window(columns, vdd, settle)
    vin = mean(time, columns["vin"], window)
    power = {name: mean(time, columns["vin"] * columns["i" + name], window) for name in BLOCKS}
    load = mean(time, columns["vout"] * columns["iload"], window)
    divider = mean(time, columns["vout"] * columns["idivider"], window)
    if min(*power.values(), load, divider) <= 0:
        raise MeasureError("a block's power is not positive: an ammeter is measured with the wrong sign")
    vout = mean(time, columns["vout"], window)
    current = (load + divider) / vout
    ideal = (RATIO * vin - vout) * current
    found = [(f"p_{name}_uw", 1e6 * value) for name, value in power.items()]
    found += [("p_divider_uw", 1e6 * divider), ("p_load_uw", 1e6 * load), ("p_ideal_loss_uw", 1e6 * ideal),
              ("p_core_overhead_uw", 1e6 * (power["core"] - load - divider - ideal)),
              ("efficiency_pct", 100 * load / sum(power.values()))]

    pulse_free = starts[1:][~fired[1:] & ~fired[:-1] & (starts[1:] >= settle)]
    if pulse_free.size < 3:
        raise MeasureError(f"only {pulse_free.size} pulse-free cycles after {settle:g} s, too few for the static power")
    inside = (starts >= window[0]) & (starts < window[1])
    count = int(fired[inside].sum())
    for name in BLOCKS:
        static = float(np.median(cycle_means(time, columns["vin"] * columns["i" + name], pulse_free)))
        found += [(f"static_{name}_uw", 1e6 * static),
                  (f"fired_{name}_pj", 1e12 * (power[name] - static) * (window[1] - window[0]) / count)]
    return found


def limited_supply(columns, settle):
    """Mean, lowest and highest VLIM from settle to the end of the run."""
    time = columns["time"]
    if not settle < time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the settling time {settle:g} s")
    vlim = columns["xdut.vlim"]
    inside = time >= settle
    return [("vlim_mean_v", mean(time, vlim, (settle, time[-1]))), ("vlim_min_v", float(vlim[inside].min())),
            ("vlim_max_v", float(vlim[inside].max()))]


def after(columns, settle):
    """Every column from settle on, for a run that starts from an initial condition."""
    inside = columns["time"] >= settle
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points after the settling time {settle:g} s")
    return {name: values[inside] for name, values in columns.items()}


FLYING = ("c1t", "c1b", "c2t", "c2b", "c3t", "c3b")


def rail_excursion(columns):
    """How far any flying-capacitor node goes below VSS or above VIN at the same instant."""
    return max(max(float(-columns[node].min()), float((columns[node] - columns["vin"]).max())) for node in FLYING)


def core_columns(columns):
    """The flying-capacitor nodes and FIRE of a run that saved the core's nodes, under their short names."""
    found = dict(columns)
    for node in FLYING:
        found[node] = stress.voltage(columns, node)
    if "fire" not in found:
        if "xdut.fire" not in columns:
            raise MeasureError("the run saved no FIRE")
        found["fire"] = columns["xdut.fire"]
    return found


def device_stress(columns, netlist):
    """(figures, description) of the largest voltage across any MOS of the core."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error.strerror}") from None
    worst = stress.worst(columns, stress.devices(text))
    return [("stress_max_v", worst.volts)], f"worst stress {worst.volts:.3f} V, {worst.pair} of {worst.device} at {worst.time * 1e6:.4f} us"


def _print(pairs):
    for name, value in pairs:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.measure")
    parser.add_argument("kind", choices=["steady", "startup", "restart", "powerup", "psrr", "loadstep", "noload", "losses", "limiter"])
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settle", type=float, default=0.0)
    parser.add_argument("--step", type=float)
    parser.add_argument("--stress", metavar="NETLIST", help="the core's schematic, for the stress of every MOS")
    args = parser.parse_args(argv)
    if args.kind in ("startup", "restart", "powerup", "limiter") and not args.stress:
        raise MeasureError(f"{args.kind} needs --stress")
    figures, notes = [], []
    if args.kind == "steady":
        columns = load(args.data, ["vout", "vin", "iin", "iload", "fire"])
        figures += dataclasses.asdict(steady(columns, args.vdd, args.settle)).items()
    elif args.kind in ("startup", "restart"):
        columns = core_columns(load(args.data, ["vout", "vin"]))
        vout = settled_mean(columns, args.vdd, args.settle)
        figures += [("vout_mean_v", vout), ("settle_us", 1e6 * settle_time(columns, vout, 0.03)),
                    ("rail_excursion_v", rail_excursion(columns))]
    elif args.kind == "powerup":
        columns = core_columns(load(args.data, ["vout", "vin", "xdut.vlim"]))
        figures += [("rail_excursion_v", rail_excursion(columns)), ("vlim_peak_v", float(columns["xdut.vlim"].max())),
                    ("vout_end_v", float(columns["vout"][-1]))]
    elif args.kind == "limiter":
        # the initial condition leaves the bootstraps' inner nodes off their cycle for the first
        # few pulses, so the stress is read from the settling time on
        columns = load(args.data, ["vin", "xdut.vlim"])
        figures += limited_supply(columns, args.settle)
        columns = after(columns, args.settle)
    elif args.kind == "losses":
        columns = load(args.data, ["vout", "vin", "fire", "iload", "idivider", *(f"i{name}" for name in BLOCKS)])
        figures += losses(columns, args.vdd, args.settle)
    elif args.kind == "psrr":
        columns = load(args.data, ["vout"])
        figures += [("out_1mhz_mv", 1e3 * tone(columns["time"], columns["vout"], 1e6, args.settle, 4))]
    elif args.kind == "loadstep":
        if args.step is None:
            raise MeasureError("loadstep needs --step")
        value, before = droop(load(args.data, ["vout", "fire"]), args.vdd, args.step, args.settle)
        figures += [("droop_mv", value), ("vout_before_v", before)]
    else:
        current, interval, static = no_load_current(load(args.data, ["vout", "iin", "fire"]), args.vdd, args.settle)
        figures += [("iin_ua", current), ("burst_interval_us", 1e6 * interval), ("static_uw", 1e6 * args.vdd * static)]
    if args.stress:
        found, note = device_stress(columns, args.stress)
        figures += found
        notes.append(note)
    _print(figures)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, stress.StressError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
